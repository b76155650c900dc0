# ----------------------------------------------------------------------------
# Makefile   views, tests and sign-off of cliff-tiles
# ----------------------------------------------------------------------------

RUST_BIN                ?= /root/.cargo/bin
export RUSTUP_HOME      ?= /root/.rustup
export CARGO_HOME       ?= $(CURDIR)/build/cargo
export CARGO_TARGET_DIR ?= $(CURDIR)/build/target
export PATH             := $(RUST_BIN):$(PATH)

PYTHON ?= $(or $(PYTHON_EXE),python3)
PYLIB  := build/pylib
TILES  := $(CARGO_TARGET_DIR)/release/tiles

.PHONY: all setup tiles views test signoff ci review crossings lut clean

all: views

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

setup: $(PYLIB)/.installed

# pytest goes beside the interpreter that has the klayout module, so the GDS
# read-back runs on the same KLayout as the rest of the flow.
$(PYLIB)/.installed:
	mkdir -p $(PYLIB)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --target $(PYLIB) pytest
	$(PYTHON) -c 'import klayout.db' 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check --target $(PYLIB) klayout
	$(PYTHON) -c 'import numpy' 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check --target $(PYLIB) numpy
	touch $@

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

tiles:
	cargo build --release --locked

views: tiles
	$(TILES) primitives --cells cells/primitives.toml --out build
	$(TILES) ota --out build

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

# The Python tests run as two pytest processes side by side, one a core.
# The first takes the files named below, the second every other file, so a
# new file is never left out. The files that run `signoff extract` into
# build/extracted (mim, mirror and resistor benches) stay in the second.
# The split gave 346 s and 327 s on one core each at commit d809603, and
# 356 s and 465 s at commit 7b2bd75 (doc/ci.rst, section 1).
PYTEST       := PYTHONPATH=$(PYLIB) $(PYTHON) -m pytest -q -p no:cacheprovider
PYTEST_FIRST := tests/test_thdcheck.py tests/test_lut_interpolation.py \
                tests/test_lut.py tests/test_ota_design.py tests/test_opcheck.py \
                tests/test_servo.py

test: setup views
	cargo test --release --locked
	$(PYTEST) $(PYTEST_FIRST) > build/pytest-first.txt 2>&1 & first=$$!; \
	$(PYTEST) tests $(addprefix --ignore=,$(PYTEST_FIRST)); second=$$?; \
	wait $$first; first=$$?; \
	echo "---- pytest $(PYTEST_FIRST)"; cat build/pytest-first.txt; \
	echo "---- pytest exit: $$first for the named files, $$second for the rest"; \
	[ $$first -eq 0 ] && [ $$second -eq 0 ]

signoff: views
	signoff run signoff/primitives.toml
	signoff run signoff/ota.toml

review:
	for deck in benches/review/case*.sp; do \
	  benches/review/run.sh $$deck build/review/$$(basename $$deck .sp) || exit 1; \
	done

ci:
	bash .ci/run

# Not part of CI: the OTA's crossings of plan section 6.3 on the schematic,
# one ngspice run per thread on two cores (doc/crossings.md). signoff sim
# exits with an error while a crossing misses a row.
CROSSINGS := ss_0c_v057,ff_85c_v057,ss_0c_rclow,ff_85c_rchigh,ss_0c_rlow,ss_0c_clow

crossings: views
	signoff sim benches/crossings/crossings.toml op loop --schematic \
	  --corner $(CROSSINGS) --samples 0 -j 2 --out build/crossings

# ----------------------------------------------------------------------------
# Lookup tables
# ----------------------------------------------------------------------------

# Not part of CI. Each ngspice run takes one thread, four at a time on cores
# 2 to 5, and the gm/ID and junction tables are committed.
LUT_CORES ?= 2-5
LUT_JOBS  ?= 4

lut: setup
	PYTHONPATH=$(PYLIB) taskset -c $(LUT_CORES) $(PYTHON) lut/sweep.py --jobs $(LUT_JOBS)
	PYTHONPATH=$(PYLIB) taskset -c $(LUT_CORES) $(PYTHON) lut/junction.py --jobs $(LUT_JOBS)

clean:
	rm -rf build
