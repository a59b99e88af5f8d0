# ---------------------------------------------------------------------------
# timing.tcl  worst slack of the routed bs_cal at one corner
# ---------------------------------------------------------------------------

foreach name {LIBERTY_FILE DESIGN_ODB DESIGN_SPEF SDC_FILE PATHS_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "timing: $name is not set"
    }
}

# ---------------------------------------------------------------------------
# Design, one corner
# ---------------------------------------------------------------------------

read_liberty $::env(LIBERTY_FILE)
read_db $::env(DESIGN_ODB)
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# The SDC sets the same derates. They are set again here because the figures
# are defined with them.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

read_spef $::env(DESIGN_SPEF)

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

# Recovery and removal on the synchronised reset count as setup and hold.
set sta_recovery_removal_checks_enabled 1

check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# ---------------------------------------------------------------------------
# Paths for review
# ---------------------------------------------------------------------------

set paths [open $::env(PATHS_REPORT) w]
close $paths
report_parasitic_annotation -report_unannotated >> $::env(PATHS_REPORT)
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 >> $::env(PATHS_REPORT)
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 >> $::env(PATHS_REPORT)
