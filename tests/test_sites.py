# ============================================================================
# test_sites.py  OpenROAD rows from the Jotile site LEF
# ============================================================================
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

import pytest

# ----------------------------------------------------------------------------
# Inputs and expected rows
# ----------------------------------------------------------------------------
CASE_DIR        = Path(__file__).resolve().parent / "cases" / "sites"
REPO_DIR        = CASE_DIR.parents[2]
SITE_LEF        = REPO_DIR / "lef" / "jotile_site.lef"
KIT_LEF_DIR     = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef")
KIT_LEFS        = ("sg13g2_tech.lef", "sg13g2_stdcell.lef")
TIMEOUT_SECONDS = 240

# OpenDB reports LEF orientations N and FS as R0 and MX.
ODB_ORIENT = {"N": "R0", "FS": "MX"}

ROW_PATTERN = (
    ("JotileSite", "N"),
    ("JotileSite", "FS"),
    ("JotileSite", "N"),
    ("CoreSite",   "FS"),
)

SITE_HEIGHT_UM = {
    "JotileSite": 5.04,
    "CoreSite":   3.78,
}

HYBRID_SITE = "JotileRows"


# ----------------------------------------------------------------------------
# Listing parser
# ----------------------------------------------------------------------------
class ListingError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name:   str
    site:   str
    orient: str
    x:      int
    y:      int
    height: int


@dataclass(frozen=True)
class Listing:
    status:  int
    message: str
    dbu:     int
    rows:    tuple


FLOORPLAN_LINE = re.compile(r"FLOORPLAN (\d+)(?: (.*))?")
DBU_LINE       = re.compile(r"DBU ([1-9]\d*)")
ROW_LINE       = re.compile(
    r"ROW (\S+) (\S+) (R0|R90|R180|R270|MX|MY|MXR90|MYR90) (-?\d+) (-?\d+) ([1-9]\d*)")
ROWS_LINE      = re.compile(r"ROWS (\d+)")


def parse_listing(output):
    status = message = dbu = count = None
    rows = []

    for number, raw in enumerate(output.splitlines(), start=1):
        line = raw.rstrip()
        keyword = line.split(" ", 1)[0]
        if keyword not in ("FLOORPLAN", "DBU", "ROW", "ROWS"):
            continue
        if count is not None:
            raise ListingError(f"line {number} after the ROWS line: {line!r}")

        if keyword == "FLOORPLAN":
            match = FLOORPLAN_LINE.fullmatch(line)
            if match is None or status is not None:
                raise ListingError(f"line {number} unexpected: {line!r}")
            status, message = int(match.group(1)), match.group(2) or ""
        elif keyword == "DBU":
            match = DBU_LINE.fullmatch(line)
            if match is None or status is None or dbu is not None:
                raise ListingError(f"line {number} unexpected: {line!r}")
            dbu = int(match.group(1))
        elif keyword == "ROW":
            match = ROW_LINE.fullmatch(line)
            if match is None or dbu is None:
                raise ListingError(f"line {number} unexpected: {line!r}")
            name, site, orient, x, y, height = match.groups()
            rows.append(Row(name, site, orient, int(x), int(y), int(height)))
        else:
            match = ROWS_LINE.fullmatch(line)
            if match is None or dbu is None:
                raise ListingError(f"line {number} unexpected: {line!r}")
            count = int(match.group(1))

    if status is None or dbu is None or count is None:
        raise ListingError("row listing missing or cut short")
    if count != len(rows):
        raise ListingError(f"ROWS line says {count}, {len(rows)} ROW lines read")
    return Listing(status, message, dbu, tuple(rows))


# ----------------------------------------------------------------------------
# Row checks
# ----------------------------------------------------------------------------
def to_dbu(listing, microns):
    return round(microns * listing.dbu)


def pattern_rows(listing):
    return sorted((row for row in listing.rows if row.site != HYBRID_SITE),
                  key=lambda row: row.y)


def check_hybrid_rows(listing):
    rows = pattern_rows(listing)
    summary = "\n".join(f"  {row}" for row in rows)

    sites = {row.site for row in rows}
    assert {"JotileSite", "CoreSite"} <= sites, f"sites made: {sorted(sites)}\n{summary}"

    for row in rows:
        assert row.height == to_dbu(listing, SITE_HEIGHT_UM[row.site]), \
            f"{row.name} height {row.height} for site {row.site}"

    # At least one row past the first period, so the CoreSite to JotileSite
    # boundary is checked as well.
    assert len(rows) > len(ROW_PATTERN), f"{len(rows)} pattern rows\n{summary}"

    for index, row in enumerate(rows):
        site, lef_orient = ROW_PATTERN[index % len(ROW_PATTERN)]
        assert (row.site, row.orient) == (site, ODB_ORIENT[lef_orient]), \
            f"row {index} is {row.site} {row.orient}, pattern wants {site} {lef_orient}\n{summary}"

    core_orients = {row.orient for row in rows if row.site == "CoreSite"}
    assert core_orients == {ODB_ORIENT["FS"]}, f"CoreSite orientations {core_orients}"

    # Neighbouring rows share a rail, so each row starts where the one below ends.
    for lower, upper in zip(rows, rows[1:]):
        assert upper.y == lower.y + lower.height, \
            f"{lower.name} ends at y={lower.y + lower.height}, {upper.name} starts at y={upper.y}"

    origins_x = {row.x for row in rows}
    assert len(origins_x) == 1, f"row origins x: {sorted(origins_x)}"


def check_hybrid_period(listing):
    rows = pattern_rows(listing)
    hybrid = sorted((row for row in listing.rows if row.site == HYBRID_SITE),
                    key=lambda row: row.y)
    length = len(ROW_PATTERN)
    summary = "\n".join(f"  {row}" for row in listing.rows)

    assert hybrid and len(rows) > length, \
        f"{len(hybrid)} {HYBRID_SITE} rows, {len(rows)} pattern rows\n{summary}"
    assert len(hybrid) == len(rows) // length, \
        f"{len(hybrid)} {HYBRID_SITE} rows for {len(rows)} pattern rows\n{summary}"

    # Period and member heights as OpenROAD reports them
    period = hybrid[0].height
    first_period = rows[:length]
    assert [row.site for row in first_period] == [site for site, _ in ROW_PATTERN], \
        f"first period is not the pattern\n{summary}"
    pattern_height = sum(row.height for row in first_period)
    assert pattern_height == period, \
        f"member sites add up to {pattern_height}, {HYBRID_SITE} is {period} high\n{summary}"
    assert rows[length].y - rows[0].y == period, \
        f"second period starts {rows[length].y - rows[0].y} above the first\n{summary}"

    for index, row in enumerate(hybrid):
        assert (row.x, row.y, row.orient, row.height) == \
            (rows[0].x, rows[0].y + index * period, ODB_ORIENT["N"], period), str(row)


# ----------------------------------------------------------------------------
# OpenROAD runs
# ----------------------------------------------------------------------------
def run_openroad(script, workdir):
    executable = shutil.which("openroad")
    if executable is None:
        pytest.fail("openroad not found on PATH")

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    inputs = [Path(pdk_root) / KIT_LEF_DIR / name for name in KIT_LEFS]
    inputs += [SITE_LEF, CASE_DIR / "top.v", CASE_DIR / "setup.tcl", CASE_DIR / script]
    missing = [str(path) for path in inputs if not path.is_file()]
    if missing:
        pytest.fail(f"missing inputs: {missing}")

    command = [executable, "-exit", "-no_init", "-no_splash", str(CASE_DIR / script)]
    try:
        result = subprocess.run(command, cwd=workdir, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=TIMEOUT_SECONDS)
    except subprocess.TimeoutExpired as error:
        pytest.fail(f"openroad timed out after {TIMEOUT_SECONDS} s on {script}\n{error.output}")

    (Path(workdir) / "openroad.log").write_text(result.stdout)
    if result.returncode != 0:
        pytest.fail(f"openroad exit code {result.returncode} on {script}\n{result.stdout}")
    return result.stdout


def run_case(tmp_path_factory, script):
    output = run_openroad(script, tmp_path_factory.mktemp(Path(script).stem))
    try:
        listing = parse_listing(output)
    except ListingError as error:
        pytest.fail(f"{script}: {error}\n{output}")
    return output, listing


@pytest.fixture(scope="module")
def additional_sites_run(tmp_path_factory):
    return run_case(tmp_path_factory, "additional_sites.tcl")


@pytest.fixture(scope="module")
def hybrid_rows_run(tmp_path_factory):
    return run_case(tmp_path_factory, "hybrid_rows.tcl")


# ----------------------------------------------------------------------------
# CoreSite with JotileSite as additional site
# ----------------------------------------------------------------------------
def test_additional_sites_refused(additional_sites_run):
    output, listing = additional_sites_run

    errors = [line for line in output.splitlines() if line.startswith("[ERROR IFP-0054]")]
    assert errors, f"no IFP-0054 error\n{output}"
    assert "JotileSite" in errors[0] and "CoreSite" in errors[0], errors[0]
    assert (listing.status, listing.message) == (1, "IFP-0054"), \
        f"initialize_floorplan returned {listing.status} {listing.message!r}"


def test_additional_sites_makes_no_jotile_rows(additional_sites_run):
    _, listing = additional_sites_run

    # OpenROAD 26Q2 has cut the CoreSite rows before it refuses the
    # additional site, so only JotileSite rows must be absent.
    jotile_rows = [row for row in listing.rows if row.site == "JotileSite"]
    assert listing.rows and not jotile_rows, (
        f"{len(jotile_rows)} JotileSite rows of {len(listing.rows)} after the refusal:\n"
        + "\n".join(f"  {row}" for row in listing.rows))


# ----------------------------------------------------------------------------
# JotileRows row pattern
# ----------------------------------------------------------------------------
def test_hybrid_floorplan_completes(hybrid_rows_run):
    output, listing = hybrid_rows_run

    errors = [line for line in output.splitlines() if line.startswith("[ERROR")]
    assert not errors, "\n".join(errors)
    assert listing.status == 0, f"initialize_floorplan returned {listing.message!r}"


def test_hybrid_rows_follow_pattern(hybrid_rows_run):
    _, listing = hybrid_rows_run
    check_hybrid_rows(listing)


def test_hybrid_site_rows_span_whole_periods(hybrid_rows_run):
    _, listing = hybrid_rows_run

    # OpenROAD also places rows of the hybrid site itself, one per complete
    # period of the pattern, on top of the rows of its member sites.
    check_hybrid_period(listing)


# ----------------------------------------------------------------------------
# Parser and checks on bad listings
# ----------------------------------------------------------------------------
GOOD_LISTING = """\
[INFO IFP-0049] Added 6 rows from site JotileRows row pattern.
FLOORPLAN 0
DBU 1000
ROW ROW_0 JotileSite R0 10080 18900 5040
ROW ROW_1 JotileSite MX 10080 23940 5040
ROW ROW_2 JotileSite R0 10080 28980 5040
ROW ROW_3 CoreSite MX 10080 34020 3780
ROW ROW_4 JotileSite R0 10080 37800 5040
ROWS 5
"""


def test_parser_reads_good_listing():
    listing = parse_listing(GOOD_LISTING)
    assert (listing.status, listing.dbu, len(listing.rows)) == (0, 1000, 5)
    check_hybrid_rows(listing)


@pytest.mark.parametrize("output", [
    "",
    "\n\n",
    "[INFO ODB-0227] LEF file: jotile_site.lef\n",
    "Segmentation fault (core dumped)\n",
    GOOD_LISTING.replace("ROWS 5\n", ""),
    GOOD_LISTING.replace("ROWS 5", "ROWS 6"),
    GOOD_LISTING.replace("DBU 1000\n", ""),
    GOOD_LISTING.replace("FLOORPLAN 0\n", ""),
    GOOD_LISTING.replace("ROW ROW_3 CoreSite MX 10080 34020 3780", "ROW ROW_3 CoreSite"),
    GOOD_LISTING.replace("10080 23940", "10080 23.94"),
    GOOD_LISTING.replace(" MX ", " FS ", 1),
    GOOD_LISTING + "ROW ROW_5 JotileSite MX 10080 42840 5040\n",
    GOOD_LISTING.replace("ROWS 5", "ROWS five"),
], ids=["empty", "blank", "log only", "crash", "no end", "count", "no dbu",
        "no status", "short row", "micron origin", "lef orient", "row after end",
        "word count"])
def test_parser_rejects_bad_output(output):
    with pytest.raises(ListingError):
        parse_listing(output)


@pytest.mark.parametrize("old, new", [
    ("ROW ROW_3 CoreSite MX", "ROW ROW_3 CoreSite R0"),
    ("ROW ROW_1 JotileSite MX", "ROW ROW_1 JotileSite R0"),
    ("CoreSite MX 10080 34020 3780", "JotileSite R0 10080 34020 5040"),
    ("10080 37800", "10080 38000"),
    ("ROW ROW_4 JotileSite R0 10080 37800 5040\nROWS 5", "ROWS 4"),
    ("JotileSite R0 10080 37800", "JotileSite R0 10000 37800"),
    ("CoreSite MX 10080 34020 3780", "CoreSite MX 10080 34020 5040"),
], ids=["core n", "no alternation", "no core", "gap", "one period", "offset x",
        "core height"])
def test_check_rejects_bad_rows(old, new):
    assert old in GOOD_LISTING
    listing = parse_listing(GOOD_LISTING.replace(old, new))
    with pytest.raises(AssertionError):
        check_hybrid_rows(listing)


def test_check_rejects_no_rows():
    listing = replace(parse_listing(GOOD_LISTING), rows=())
    with pytest.raises(AssertionError):
        check_hybrid_rows(listing)


# ----------------------------------------------------------------------------
# Period check on bad listings
# ----------------------------------------------------------------------------
HYBRID_LISTING = GOOD_LISTING.replace(
    "ROWS 5", "ROW ROW_5 JotileRows R0 10080 18900 18900\nROWS 6")


def test_period_check_reads_good_listing():
    check_hybrid_period(parse_listing(HYBRID_LISTING))


@pytest.mark.parametrize("old, new", [
    ("JotileRows R0 10080 18900 18900", "JotileRows R0 10080 18900 18480"),
    ("CoreSite MX 10080 34020 3780", "CoreSite MX 10080 34020 3360"),
    ("CoreSite MX 10080 34020 3780", "JotileSite MX 10080 34020 3780"),
    ("10080 37800", "10080 38220"),
    ("JotileRows R0 10080 18900", "JotileRows MX 10080 18900"),
    ("ROW ROW_5 JotileRows R0 10080 18900 18900\nROWS 6", "ROWS 5"),
], ids=["hybrid height", "member height", "member site", "step", "orient", "no hybrid row"])
def test_period_check_rejects_bad_rows(old, new):
    assert old in HYBRID_LISTING
    listing = parse_listing(HYBRID_LISTING.replace(old, new))
    with pytest.raises(AssertionError):
        check_hybrid_period(listing)
