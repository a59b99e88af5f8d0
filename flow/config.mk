# ---------------------------------------------------------------------------
# config.mk  bs_cal in the stock flow on sky130hd
# ---------------------------------------------------------------------------

FLOW_DIR     := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))
LIBERTY_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------

export DESIGN_NAME        = bs_cal
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/bs_cal.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------------------
# Synthesis
# ---------------------------------------------------------------------------

# The kit's half-adder map turns the cycle counters into ripple chains of ha
# cells, 0.6 ns over the cycle at the slow corner. Plain gates let abc build
# the zero tests flat.
export ADDER_MAP_FILE :=

# OR3 and OR4 take 0.7 to 0.9 ns at the slow corner (stacked PMOS), and abc
# picks them from the typical Liberty. Timing repair only resizes them, so
# they are kept out of synthesis and repair.
export DONT_USE_CELLS = sky130_fd_sc_hd__or3* sky130_fd_sc_hd__or4*

# ABC_CLOCK_PERIOD_IN_PS is left to the flow. It takes the SDC's 4.0 (ns) as
# picoseconds, so abc maps for least delay, which the slow corner needs.

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------

export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.55

# ---------------------------------------------------------------------------
# Timing repair
# ---------------------------------------------------------------------------

export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.05
export TNS_END_PERCENT    = 100

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

export NUM_CORES = 1
