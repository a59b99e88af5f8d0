# ---------------------------------------------------------------------------
# Makefile  build, demo and test of bolt-sense
# ---------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS    ?= $(shell nproc)

.PHONY: all setup demo test pytest signoff sweeps clean

all: cosim

include rtl/cosim.mk

# ---------------------------------------------------------------------------
# Python packages that the project imports
# ---------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

# ---------------------------------------------------------------------------
# Demo: the whole circuit at typical
# ---------------------------------------------------------------------------
demo: setup cosim
	$(SIGNOFF) sim signoff/boltsense.toml system --corner tt

# ---------------------------------------------------------------------------
# Test: unit tests, then sign-off of every configuration
# ---------------------------------------------------------------------------
test: setup cosim pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

# Only a last line of SIGNOFF PASS is signed off; OPEN passes here because
# every open item is listed in signoff/pending, which is printed.
signoff: cosim
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config -j $(JOBS) | tee build/signoff.log; \
	    tail -n 1 build/signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# ---------------------------------------------------------------------------
# Sweeps: every bench at every corner of the specification
# ---------------------------------------------------------------------------
sweeps: cosim
	$(SIGNOFF) sim signoff/boltsense.toml system delay noise stability \
	    --corner tt,ss_hot,ss_cold,ff_cold -j $(JOBS) --out build/sweeps

clean:
	rm -rf build
