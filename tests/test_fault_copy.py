# ============================================================================
# test_fault_copy.py  fault copy builds apart from its original tree
# ============================================================================
import os
import shutil
import subprocess
from pathlib import Path

import pytest

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
REPO_DIR        = Path(__file__).resolve().parents[1]
FAULT_PATCH     = REPO_DIR / "tests" / "faults" / "wider_pmos.patch"
VIEW_DIRS       = ("build/gds", "build/lef")
CACHE           = Path("build", "cmake", "CMakeCache.txt")
CHANGED_GDS     = Path("build", "gds", "jt_inv_1.gds")
KEPT_VIEWS      = (Path("build", "gds", "jt_tap.gds"), Path("build", "lef", "jt_inv_1.lef"),
                   Path("build", "lef", "jt_tap.lef"))
TIMEOUT_SECONDS = 900

# Flags of an outer make (make unit) would hand its jobserver to the copy's
# build, so they are dropped and the copy builds on one job of its own.
OUTER_MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES",
                        "CMAKE_BUILD_PARALLEL_LEVEL")


def clean_environment():
    return {key: value for key, value in os.environ.items() if key not in OUTER_MAKE_VARIABLES}


def run(command, cwd):
    try:
        return subprocess.run(command, cwd=cwd, env=clean_environment(), stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=TIMEOUT_SECONDS)
    except subprocess.TimeoutExpired as error:
        pytest.fail(f"{' '.join(command)} timed out after {TIMEOUT_SECONDS} s\n{error.output}")


def snapshot(root):
    views = {}
    for folder in VIEW_DIRS:
        for path in sorted((root / folder).iterdir()):
            views[path.relative_to(root)] = (path.read_bytes(), path.stat().st_mtime_ns)
    return views


def cache_entries(path):
    entries = {}
    for line in path.read_text().splitlines():
        if line and not line.startswith(("#", "//")) and "=" in line:
            key, value = line.split("=", 1)
            entries[key.split(":", 1)[0]] = value
    return entries


# ----------------------------------------------------------------------------
# Fault copy
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def fault_copy(tmp_path_factory):
    for tool in ("patch", "make", "cmake"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found on PATH")
    needed = [REPO_DIR / folder for folder in VIEW_DIRS] + [REPO_DIR / CACHE, FAULT_PATCH]
    missing = [str(path.relative_to(REPO_DIR)) for path in needed if not path.exists()]
    if missing:
        pytest.fail(f"missing {missing}, run make gds first")
    before = snapshot(REPO_DIR)
    if not before:
        pytest.fail("build/gds and build/lef are empty, run make gds first")

    copy = (tmp_path_factory.mktemp("fault") / "tree").resolve()
    shutil.copytree(REPO_DIR, copy, symlinks=True)
    original_gds = (copy / CHANGED_GDS).read_bytes()

    patched = run(["patch", "-p1", "--forward", "--batch", "--fuzz=0", "-i", str(FAULT_PATCH)], copy)
    if patched.returncode != 0:
        pytest.fail(f"{FAULT_PATCH.name} does not apply\n{patched.stdout}")

    built = run(["make", "gds", "JOBS=1"], copy)
    return {"copy": copy, "before": before, "original_gds": original_gds, "make": built}


@pytest.fixture(scope="module")
def built_copy(fault_copy):
    make = fault_copy["make"]
    if make.returncode != 0:
        pytest.fail(f"make gds in the fault copy exit code {make.returncode}\n{make.stdout}")
    return fault_copy


# ----------------------------------------------------------------------------
# Copy build
# ----------------------------------------------------------------------------
def test_copy_drops_foreign_cache(built_copy):
    assert "belongs to another tree, configuring afresh" in built_copy["make"].stdout, \
        f"make did not drop the carried cache\n{built_copy['make'].stdout}"


def test_copy_cache_names_copy(built_copy):
    copy = built_copy["copy"]
    entries = cache_entries(copy / CACHE)

    assert entries.get("CMAKE_HOME_DIRECTORY") == str(copy), \
        f"CMAKE_HOME_DIRECTORY {entries.get('CMAKE_HOME_DIRECTORY')!r}, copy is {copy}"
    assert entries.get("CMAKE_CACHEFILE_DIR") == str(copy / CACHE.parent), \
        f"CMAKE_CACHEFILE_DIR {entries.get('CMAKE_CACHEFILE_DIR')!r}"

    original = str(REPO_DIR)
    stale = {key: value for key, value in entries.items()
             if value == original or value.startswith(original + os.sep)}
    assert not stale, f"cache entries still in the original tree: {stale}"


def test_copy_gds_changes(built_copy):
    copy = built_copy["copy"]
    fresh = (copy / CHANGED_GDS).read_bytes()
    assert fresh != built_copy["original_gds"], f"{CHANGED_GDS} unchanged by {FAULT_PATCH.name}"
    assert fresh != (REPO_DIR / CHANGED_GDS).read_bytes(), f"{CHANGED_GDS} equals the original's"


@pytest.mark.parametrize("view", KEPT_VIEWS, ids=str)
def test_copy_other_views_kept(built_copy, view):
    assert (built_copy["copy"] / view).read_bytes() == (REPO_DIR / view).read_bytes(), \
        f"{view} of the fault copy differs from the original's"


# ----------------------------------------------------------------------------
# Original tree
# ----------------------------------------------------------------------------
def test_original_views_untouched(fault_copy):
    before = fault_copy["before"]
    after = snapshot(REPO_DIR)

    assert sorted(after) == sorted(before), f"views now {sorted(map(str, after))}"
    for view, (data, mtime) in before.items():
        assert after[view][0] == data, f"{view} content changed"
        assert after[view][1] == mtime, f"{view} mtime changed"
