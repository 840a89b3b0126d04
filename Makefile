# ============================================================================
# Makefile  Jotile library build and tests
# ============================================================================
PYTHON     ?= $(or $(PYTHON_EXE),python3)
BUILD      := build
CMAKE_DIR  := $(BUILD)/cmake
JOBS       ?= 2
CELLS      := jt_inv_1 jt_tap jt_dicelatch_1 jt_mux2_1 jt_dicedff_1
KIT_CELLS  := sg13g2_dlhq_1
CONFIG     := signoff/jotile.toml
PYTEST_PIN := pytest==8.3.4

CORNERS    := typ_1p20V_25C slow_1p08V_125C
comma      := ,
CHAR_CELLS := jt_dicelatch_1,jt_mux2_1,jt_inv_1,jt_tap

# Each step prints its wall time as "step: NAME SECONDS s"
timed = start=$$(date +%s); $(1); status=$$?; echo "step: $(2) $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all gds lef extract lib specify kit-compare test deps unit ctest pytest-unit signoff pair-table seu-report clean

all: gds extract lib

# ----------------------------------------------------------------------------
# Generators, GDS and LEF
# ----------------------------------------------------------------------------
# A fault copy carries the original tree's cache, whose source directory is
# not this one. CMake would refuse it or build the other tree, so the cache
# is dropped and configured afresh.
gds:
	@cache=$(CMAKE_DIR)/CMakeCache.txt; \
	if [ -f $$cache ] && ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)" $$cache; then \
	  echo "make: $$cache belongs to another tree, configuring afresh"; rm -rf $(CMAKE_DIR); \
	fi
	cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build $(CMAKE_DIR) -j $(JOBS) --target jotile-gen
	$(CMAKE_DIR)/jotile-gen --gds $(BUILD)/gds --lef $(BUILD)/lef --cdl cdl $(CELLS)

lef: gds

extract: gds
	signoff extract $(CONFIG) $(CELLS) $(KIT_CELLS)

# ----------------------------------------------------------------------------
# Liberty from the extracted netlists, both corners at once
# ----------------------------------------------------------------------------
# Both corners run side by side, so that neither core waits for the last
# long job of a corner.
lib_corners = (pids=; \
  for corner in $(CORNERS); do \
    $(CMAKE_DIR)/jotile-char --corner $$corner --cells $(CHAR_CELLS) --jobs $(JOBS) \
      --lib $(BUILD)/lib/jotile_$$corner.lib --report $(BUILD)/lib/jotile_$$corner.txt & pids="$$pids $$!"; \
  done; \
  status=0; for pid in $$pids; do wait $$pid || status=1; done; exit $$status)

pytest_run = JOTILE_BUILD=$(CMAKE_DIR) $(PYTHON) -m pytest -q -p no:cacheprovider tests

lib: extract
	cmake --build $(CMAKE_DIR) -j $(JOBS) --target jotile-char
	@$(call timed,$(lib_corners),lib)

# Kit cells through the same benches, and the comparison report
KIT_COMPARE := sg13g2_inv_1,sg13g2_mux2_1,sg13g2_dlhq_1

kit-compare: lib
	signoff extract $(CONFIG) $(subst $(comma), ,$(KIT_COMPARE))
	@for corner in $(CORNERS); do \
	  $(CMAKE_DIR)/jotile-char --corner $$corner --cells $(KIT_COMPARE) --jobs $(JOBS) --library kit_$$corner \
	    --lib $(BUILD)/lib/kit_$$corner.lib --report $(BUILD)/lib/kit_$$corner.txt || exit 1; \
	done
	$(PYTHON) char/compare.py --out char/compare.rst --run "make kit-compare at commit $$(git rev-parse --short HEAD)"

# Verilog specify blocks from the committed typical Liberty
specify:
	$(PYTHON) char/specify.py lib/jotile_typ_1p20V_25C.lib verilog

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
deps:
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet $(PYTEST_PIN)

unit: ctest pytest-unit

ctest: gds extract deps
	cmake --build $(CMAKE_DIR) -j $(JOBS)
	@$(call timed,ctest --test-dir $(CMAKE_DIR) --output-on-failure,ctest)

pytest-unit: gds extract deps
	@$(call timed,$(pytest_run),pytest)

signoff: gds
	signoff run $(CONFIG)

pair-table:
	$(PYTHON) seu/pair_table.py

# After a whole signoff run, from its spec/values.csv and bench logs
seu-report:
	$(PYTHON) seu/report.py

# pytest runs mostly on one core, so make lib runs beside it
test: ctest
	cmake --build $(CMAKE_DIR) -j $(JOBS) --target jotile-char
	@($(call timed,$(pytest_run),pytest)) & tests=$$!; \
	($(call timed,$(lib_corners),lib)); lib=$$?; wait $$tests || exit 1; exit $$lib
	@status=0; start=$$(date +%s); signoff run $(CONFIG) || status=$$?; \
	echo "step: signoff $$(( $$(date +%s) - start )) s"; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
