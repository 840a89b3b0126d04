# ============================================================================
# test_generator_errors.py  jotile-gen refusals leave no view behind
# ============================================================================
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
REPO_DIR        = Path(__file__).resolve().parents[1]
BUILD_DIR       = REPO_DIR / os.environ.get("JOTILE_BUILD", "build/cmake")
GENERATOR       = BUILD_DIR / "jotile-gen"
CDL_DIR         = REPO_DIR / "cdl"
UNKNOWN_CELL    = "nokit_cell"
RUN_SECONDS     = 120
BUILD_SECONDS   = 900

# Planted rule breaks, with the rule and layer that check_cell() must report
# for each (core/src/checks.cpp).
RULE_BREAKS = {
    "narrow_nmos":       ("Dev_w", "GatPoly"),
    "implant_near_gate": ("pSD_i", "pSD"),
}

OUTER_MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES",
                        "CMAKE_BUILD_PARALLEL_LEVEL")


def run(command, cwd, timeout):
    environment = {key: value for key, value in os.environ.items()
                   if key not in OUTER_MAKE_VARIABLES}
    try:
        return subprocess.run([str(part) for part in command], cwd=cwd, env=environment,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired as error:
        pytest.fail(f"{command[0]} timed out after {timeout} s\n{error.stdout}\n{error.stderr}")


def tree(root):
    return sorted(str(path.relative_to(root)) for path in root.rglob("*"))


def generate(executable, cells, workdir, cdl_dir):
    gds_dir, lef_dir = workdir / "gds", workdir / "lef"
    gds_dir.mkdir()
    lef_dir.mkdir()
    before = tree(workdir)

    # Run inside workdir, so views written to the default folders would show
    # up in the tree as well.
    result = run([executable, "--gds", gds_dir, "--lef", lef_dir, "--cdl", cdl_dir, *cells],
                 workdir, RUN_SECONDS)
    return result, before, tree(workdir)


def assert_refused(result, before, after):
    assert result.returncode != 0, f"exit code 0\n{result.stdout}\n{result.stderr}"
    assert after == before, f"files written: {sorted(set(after) - set(before))}"


@pytest.fixture(scope="module")
def generator():
    if not GENERATOR.is_file() or not os.access(GENERATOR, os.X_OK):
        pytest.fail(f"{GENERATOR} missing, run make gds first")
    return GENERATOR


# ----------------------------------------------------------------------------
# Unknown cell
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("cells", [[UNKNOWN_CELL], ["jt_inv_1", UNKNOWN_CELL]],
                         ids=["alone", "after a good cell"])
def test_unknown_cell_refused(generator, tmp_path, cells):
    result, before, after = generate(generator, cells, tmp_path, CDL_DIR)

    assert_refused(result, before, after)
    assert UNKNOWN_CELL in result.stderr, f"stderr does not name {UNKNOWN_CELL}\n{result.stderr}"


# ----------------------------------------------------------------------------
# Missing CDL
# ----------------------------------------------------------------------------
def test_missing_cdl_refused(generator, tmp_path):
    empty_cdl = tmp_path / "cdl"
    empty_cdl.mkdir()
    result, before, after = generate(generator, ["jt_inv_1"], tmp_path, empty_cdl)

    assert_refused(result, before, after)
    assert str(empty_cdl / "jt_inv_1.cdl") in result.stderr, \
        f"stderr does not name the missing CDL\n{result.stderr}"


# ----------------------------------------------------------------------------
# Generators that break a rule
# ----------------------------------------------------------------------------
# Sources only, so the copy is configured afresh and never sees the
# original tree's cache.
def skip_build_and_history(folder, names):
    skipped = {"__pycache__"}
    if Path(folder) == REPO_DIR:
        skipped |= {"build", ".git"}
    return [name for name in names if name in skipped]


@pytest.fixture(scope="module", params=sorted(RULE_BREAKS))
def broken_generator(request, tmp_path_factory):
    for tool in ("patch", "cmake"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found on PATH")
    fault_patch = REPO_DIR / "tests" / "faults" / f"{request.param}.patch"
    if not fault_patch.is_file():
        pytest.fail(f"{fault_patch} missing")

    copy = (tmp_path_factory.mktemp(request.param) / "tree").resolve()
    shutil.copytree(REPO_DIR, copy, symlinks=True, ignore=skip_build_and_history)
    build = copy / "build" / "cmake"

    steps = [
        ["patch", "-p1", "--forward", "--batch", "--fuzz=0", "-i", fault_patch],
        ["cmake", "-S", copy, "-B", build, "-DCMAKE_BUILD_TYPE=Release"],
        ["cmake", "--build", build, "-j", "1", "--target", "jotile-gen"],
    ]
    for command in steps:
        result = run(command, copy, BUILD_SECONDS)
        if result.returncode != 0:
            pytest.fail(f"{' '.join(map(str, command))} exit code {result.returncode}\n"
                        f"{result.stdout}\n{result.stderr}")
    rule, layer = RULE_BREAKS[request.param]
    return {"executable": build / "jotile-gen", "cdl": copy / "cdl", "rule": rule, "layer": layer}


@pytest.mark.parametrize("cells", [["jt_inv_1"], ["jt_tap", "jt_inv_1"]],
                         ids=["alone", "after a good cell"])
def test_rule_break_refused(broken_generator, tmp_path, cells):
    result, before, after = generate(broken_generator["executable"], cells, tmp_path,
                                     broken_generator["cdl"])

    assert_refused(result, before, after)
    rule, layer = broken_generator["rule"], broken_generator["layer"]
    line = re.compile(rf"^jotile-gen: jt_inv_1: {rule} {layer} ", re.MULTILINE)
    assert line.search(result.stderr), f"stderr names no {rule} violation on {layer}\n{result.stderr}"


def test_rule_break_spares_other_cells(broken_generator, tmp_path):
    result, _, after = generate(broken_generator["executable"], ["jt_tap"], tmp_path,
                                broken_generator["cdl"])

    assert result.returncode == 0, f"exit code {result.returncode}\n{result.stderr}"
    assert after == ["gds", "gds/jt_tap.gds", "lef", "lef/jt_tap.lef"], f"files: {after}"
