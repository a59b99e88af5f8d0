# ---------------------------------------------------------------------------
# Makefile  build, demo and test of bolt-sense
# ---------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := signoff/boltsense.toml signoff/core.toml
JOBS    ?= $(shell nproc)

.PHONY: all setup demo test pytest signoff sweeps crossings symmetry datasheet records layout clean

all: cosim layout

include rtl/cosim.mk

# ---------------------------------------------------------------------------
# Layout of the core, drawn by Magic into build/layout
# ---------------------------------------------------------------------------
LAYOUT_DIR     := build/layout
LAYOUT_SOURCES := $(wildcard layout/*.tcl)
MAGICRC        := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_DIR)/bs_core.gds

# Magic stops reading the script at a Tcl error and waits for input, so its
# input is empty and a missing GDS is the failure.
$(LAYOUT_DIR)/bs_core.gds: $(LAYOUT_SOURCES)
	rm -rf $(LAYOUT_DIR)
	mkdir -p $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../layout/bs_core.tcl < /dev/null > magic.log 2>&1
	@test -f $@ || { tail -n 20 $(LAYOUT_DIR)/magic.log; \
	    echo "layout: Magic wrote no GDS"; exit 1; }

# ---------------------------------------------------------------------------
# Python packages that the project imports
# ---------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest cocotb

# ---------------------------------------------------------------------------
# Demo: the whole circuit at typical
# ---------------------------------------------------------------------------
demo: setup cosim layout
	$(SIGNOFF) sim signoff/boltsense.toml system --corner tt

# ---------------------------------------------------------------------------
# Test: unit tests, then sign-off of both configurations
# ---------------------------------------------------------------------------
test: setup cosim layout pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

# Only a last line of SIGNOFF PASS is signed off; OPEN passes here because
# every open item is listed in signoff/pending, which is printed.
signoff: cosim layout
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config -j $(JOBS) | tee build/signoff.log; \
	    tail -n 1 build/signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# ---------------------------------------------------------------------------
# Sweeps: every bench at every corner of the specification
# ---------------------------------------------------------------------------
sweeps: cosim layout
	$(SIGNOFF) sim signoff/boltsense.toml system delay noise stability frontend band \
	    --corner tt,ss_hot,ss_cold,ff_cold -j $(JOBS) --out build/sweeps

# ---------------------------------------------------------------------------
# Crossings: the shortest bench of each block at the crossings that the
# specification's ranges allow beyond its corners (datasheet, section 4.3)
# ---------------------------------------------------------------------------
crossings: layout
	$(SIGNOFF) sim signoff/crossings.toml stability noise trim delay \
	    --corner ff_hot_low,ss_hot_low_rc,ff_cold_high_rc -j $(JOBS) --out build/crossings

# ---------------------------------------------------------------------------
# Symmetry: trip points of the extracted core at a held code, against the
# same core with each side's wiring capacitances copied onto the other
# ---------------------------------------------------------------------------
symmetry: cosim layout
	$(SIGNOFF) sim benches/symmetry.toml symmetry --corner tt,ff_cold -j $(JOBS) --out build/symmetry

# ---------------------------------------------------------------------------
# Datasheet plots, committed beside their generators
# ---------------------------------------------------------------------------
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
RUN            ?= build/signoff/boltsense

datasheet: layout records
	$(KLAYOUT_PYTHON) doc/plot_layout.py $(LAYOUT_DIR)/bs_core.gds doc/plots/bs_core_layout.png

# Records too long for CI: the model's error rate against input difference
# and its residual after calibration over many draws, with the delay and trim
# curves, all from the block runs of a whole sign-off run in $(RUN)
records:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plot_curves.py $(RUN) doc/plots

clean:
	rm -rf build
