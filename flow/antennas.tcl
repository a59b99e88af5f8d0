# ---------------------------------------------------------------------------
# antennas.tcl  antenna check of the routed bs_cal
# ---------------------------------------------------------------------------

if {![info exists ::env(DESIGN_ODB)] || $::env(DESIGN_ODB) eq ""} {
    error "antennas: DESIGN_ODB is not set"
}

read_db $::env(DESIGN_ODB)
check_antennas -verbose
