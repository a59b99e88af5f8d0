# ---------------------------------------------------------------------------
# Makefile  build, demo and test of bolt-sense
# ---------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := signoff/boltsense.toml signoff/core.toml
JOBS    ?= $(shell nproc)

.PHONY: all setup demo test pytest signoff sweeps crossings contributions latency wiring symmetry datasheet records layout clean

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
# Offset before trim by device group, mismatch left on one group at a time,
# on the schematic (datasheet, section 5.3)
# ---------------------------------------------------------------------------
contributions: cosim
	$(PYTHON) benches/contributions.py --corners tt,ff_cold --samples 24 --jobs $(JOBS) \
	    --out build/contributions

# ---------------------------------------------------------------------------
# Latency of the front end against IREF, with IIN at the same current, for a
# flash whose slices sit at different references (datasheet, section 5.8)
# ---------------------------------------------------------------------------
latency: layout
	$(SIGNOFF) sim signoff/boltsense.toml frontend --corner tt,ss_hot \
	    --at iref=3.75u,6u,8.25u -j $(JOBS) --out build/latency

# ---------------------------------------------------------------------------
# Wiring spread: the delay bench at ss_cold on the extracted core with its
# wiring capacitance as extracted and scaled by the kit's high capacitance
# corner (datasheet, section 5.2)
# ---------------------------------------------------------------------------
# The factors come from the kit's rescap/res_high__cap_high__lin.spice. 1.347
# is cli2s_vpp, on the capacitance to substrate of the finger capacitors, and
# 1.62 is cm3m2_vpp, metal3 over metal2 fingers, the largest factor of any
# layer that the core draws (poly to metal4). The li, metal1 and metal2
# finger capacitors themselves move by 1.115 to 1.225.
WIRING_DIR    := build/wiring
WIRING_SCALES ?= 1 1.347 1.62

wiring: layout
	$(SIGNOFF) extract signoff/core.toml bs_core
	@for scale in $(WIRING_SCALES); do \
	    $(PYTHON) benches/scale_wiring.py build/extracted/bs_core.spice $$scale \
	        $(WIRING_DIR)/bs_core_x$$scale.spice || exit 1; \
	done
	@status=0; for scale in $(WIRING_SCALES); do \
	    $(SIGNOFF) sim signoff/wiring.toml delay -D scale=$$scale --corner ss_cold \
	        -j 1 --out $(WIRING_DIR)/x$$scale || status=1; \
	done; exit $$status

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
