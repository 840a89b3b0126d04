# ============================================================================
# test_rule_table.py  jotile-rules against the kit's rule values
# ============================================================================
import json
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

# ----------------------------------------------------------------------------
# Inputs and expected rules
# ----------------------------------------------------------------------------
REPO_DIR        = Path(__file__).resolve().parents[1]
DEFAULT_BUILD   = REPO_DIR / "build" / "cmake"
KIT_JSON        = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks",
                       "sg13g2_tech_default.json")
TOLERANCE       = 1e-9
TIMEOUT_SECONDS = 30

# Rules that the library's cells touch, in the kit deck's names.
REQUIRED_RULES = (
    "grid",
    "Act_a", "Act_b", "Act_c", "Act_d", "Act_e",
    "Gat_a", "Gat_b", "Gat_c", "Gat_d", "Gat_e",
    "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f", "Cnt_g1", "Cnt_g2",
    "M1_a", "M1_b", "M1_c", "M1_c1", "M1_d",
    "V1_a", "V1_b", "V1_c", "V1_c1",
    "Mn_a", "Mn_b", "Mn_c", "Mn_d",
    "Vn_a", "Vn_b", "Vn_c", "Vn_c1",
    "pSD_a", "pSD_b", "pSD_c", "pSD_c1", "pSD_d", "pSD_d1", "pSD_i", "pSD_j",
    "NW_a", "NW_b", "NW_c", "NW_d", "NW_e", "NW_f",
    "LU_c", "LU_d",
)

OWN_RULES = {
    "Dev_w":         0.305,
    "Gate_straight": 0.0,
    "M2_endcap":     0.05,
    "M3_endcap":     0.05,
}

TABLE_LINE = re.compile(r"([A-Za-z][A-Za-z0-9_]*) (-?\d+(?:\.\d+)?) (own|kit)")


class TableError(Exception):
    pass


class TableMismatch(Exception):
    pass


# ----------------------------------------------------------------------------
# Parsing and comparison
# ----------------------------------------------------------------------------
def parse_table(text):
    """Name to (value, own). Every line must parse, names sorted and unique."""
    lines = text.splitlines()
    if not lines:
        raise TableError("rule table is empty")

    table = {}
    previous = None
    for number, line in enumerate(lines, start=1):
        match = TABLE_LINE.fullmatch(line)
        if match is None:
            raise TableError(f"line {number} garbled: {line!r}")
        name, value, kind = match.groups()
        if name in table:
            raise TableError(f"line {number} repeats {name}")
        if previous is not None and name < previous:
            raise TableError(f"line {number} out of order: {name} after {previous}")
        table[name] = (float(value), kind == "own")
        previous = name
    return table


def compare(table, kit_rules):
    """Raises TableMismatch listing every difference from the kit."""
    problems = []
    for name in REQUIRED_RULES:
        if name not in table:
            problems.append(f"{name} missing from the table")

    for name, (value, own) in table.items():
        if own:
            if name in kit_rules:
                problems.append(f"{name} is marked own but the kit defines it")
            continue
        if name not in kit_rules:
            problems.append(f"{name} is marked kit but the kit does not define it")
            continue
        kit_value = float(kit_rules[name])
        if not math.isclose(value, kit_value, rel_tol=0.0, abs_tol=TOLERANCE):
            problems.append(f"{name} is {value!r}, the kit says {kit_value!r}")

    for name, value in OWN_RULES.items():
        entry = table.get(name)
        if entry is None or not entry[1]:
            problems.append(f"own rule {name} missing or not marked own")
        elif not math.isclose(entry[0], value, rel_tol=0.0, abs_tol=TOLERANCE):
            problems.append(f"own rule {name} is {entry[0]!r}, expected {value!r}")

    if problems:
        raise TableMismatch("\n".join(problems))


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def rules_executable():
    build = Path(os.environ.get("JOTILE_BUILD", DEFAULT_BUILD))
    if not build.is_absolute():
        build = REPO_DIR / build
    return build if build.is_file() else build / "jotile-rules"


@pytest.fixture(scope="module")
def kit_rules():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    path = Path(pdk_root) / KIT_JSON
    if not path.is_file():
        pytest.fail(f"kit rule file missing: {path}")
    rules = json.loads(path.read_text())["drc_rules"]
    if not rules:
        pytest.fail(f"no rules in {path}")
    return rules


@pytest.fixture(scope="module")
def table_text():
    executable = rules_executable()
    if not executable.is_file():
        pytest.fail(f"jotile-rules not built: {executable}")
    try:
        result = subprocess.run([str(executable)], stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, timeout=TIMEOUT_SECONDS)
    except subprocess.TimeoutExpired:
        pytest.fail(f"jotile-rules timed out after {TIMEOUT_SECONDS} s")
    if result.returncode != 0:
        pytest.fail(f"jotile-rules exit code {result.returncode}\n{result.stderr}")
    return result.stdout


def without_line(text, name):
    kept = [line for line in text.splitlines() if line.split(" ", 1)[0] != name]
    assert len(kept) == len(text.splitlines()) - 1, f"{name} not in the table"
    return "\n".join(kept) + "\n"


def replaced_line(text, name, new_line):
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.split(" ", 1)[0] == name)
    lines[index] = new_line
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Product table
# ----------------------------------------------------------------------------
def test_table_matches_kit(table_text, kit_rules):
    compare(parse_table(table_text), kit_rules)


def test_values_print_exact_digits(table_text, kit_rules):
    table = parse_table(table_text)
    assert table["Act_d"] == (float(kit_rules["Act_d"]), False)
    assert "Act_d 0.122 kit" in table_text.splitlines()
    assert "Dev_w 0.305 own" in table_text.splitlines()


# ----------------------------------------------------------------------------
# Doctored tables must fail
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["M1_b", "grid", "LU_d", "V1_c1", "Mn_d", "Dev_w", "M2_endcap"])
def test_missing_rule_fails(table_text, kit_rules, name):
    with pytest.raises(TableMismatch, match=name):
        compare(parse_table(without_line(table_text, name)), kit_rules)


@pytest.mark.parametrize("line", ["Act_d 0.12 kit", "Gat_c 0.185 kit", "M1_c 0.005 kit",
                                  "V1_b 0.215 kit", "Mn_c 0.0 kit", "Mn_d 0.143 kit",
                                  "Dev_w 0.3 own", "M2_endcap 0.045 own"])
def test_differing_value_fails(table_text, kit_rules, line):
    name = line.split(" ", 1)[0]
    with pytest.raises(TableMismatch, match=name):
        compare(parse_table(replaced_line(table_text, name, line)), kit_rules)


def test_own_rule_in_kit_fails(table_text, kit_rules):
    with pytest.raises(TableMismatch, match="Act_a"):
        compare(parse_table(replaced_line(table_text, "Act_a", "Act_a 0.15 own")), kit_rules)


def test_kit_rule_unknown_to_kit_fails(table_text, kit_rules):
    with pytest.raises(TableMismatch, match="Dev_w"):
        compare(parse_table(replaced_line(table_text, "Dev_w", "Dev_w 0.305 kit")), kit_rules)


@pytest.mark.parametrize("line", [
    "Act_a 0.15",
    "Act_a 0,15 kit",
    "Act_a 0.15 kit extra",
    "Act_a  0.15 kit",
    "Act_a 0.15 KIT",
    "Act_a 1.5e-1 kit",
    "",
])
def test_garbled_line_raises(table_text, line):
    with pytest.raises(TableError):
        parse_table(replaced_line(table_text, "Act_a", line))


def test_repeated_and_unsorted_lines_raise(table_text):
    lines = table_text.splitlines()
    with pytest.raises(TableError, match="repeats"):
        parse_table("\n".join([lines[0]] + lines))
    with pytest.raises(TableError, match="out of order"):
        parse_table("\n".join(lines[1:] + [lines[0]]))


def test_empty_output_raises():
    with pytest.raises(TableError):
        parse_table("")
