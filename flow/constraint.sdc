# ---------------------------------------------------------------------------
# constraint.sdc  bs_cal at 250 MHz
# ---------------------------------------------------------------------------

current_design bs_cal

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------

create_clock -name clk -period 4.0 [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]

# ---------------------------------------------------------------------------
# Comparator decision
# ---------------------------------------------------------------------------

# OUTP is launched by the comparator on the rising edge of CLK and settles
# between 0.3 ns and its clock-to-output limit of 1.8 ns after it.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports dec]
set_input_delay -clock clk -max 1.8 [get_ports dec]
set_input_delay -clock clk -min 0.3 [get_ports dec]

# ---------------------------------------------------------------------------
# Reset
# ---------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports rst_n]
set_input_delay -clock clk 0.0 [get_ports rst_n]

# rst_n has no timing relation to clk. It clears the two synchroniser stages
# alone, and their release is resynchronised there, so its paths are false.
# The synchroniser's output to the other registers keeps its recovery and
# removal checks.
set_false_path -from [get_ports rst_n]

# ---------------------------------------------------------------------------
# Outputs to the trim DAC and the comparator's park switches
# ---------------------------------------------------------------------------

# The buffers of the trim DAC are given 1.0 ns before the next edge and need
# no hold time. Each output drives 10 fF of wire and buffer gate.
set outputs [get_ports {park done trim[*]}]
set_output_delay -clock clk -max 1.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_load 0.010 $outputs

# ---------------------------------------------------------------------------
# Derates
# ---------------------------------------------------------------------------

# The flow repairs against the same 5 % derates that the timing read-back
# applies.
set_timing_derate -early 0.95
set_timing_derate -late  1.05
