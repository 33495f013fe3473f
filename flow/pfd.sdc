# ------------------------------------------------------------------------------
# pfd.sdc : clocks, derate and port budgets of the pfd
# ------------------------------------------------------------------------------

current_design pfd

set clk_period 50.0

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

# REF and FB are 20 MHz and meet in phase at lock. Both are timed as one
# family, so the reset path from either flip-flop is checked against the other.
create_clock -name ref -period $clk_period [get_ports REF]
create_clock -name fb  -period $clk_period [get_ports FB]
set_clock_uncertainty 0.1 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_input_delay  [expr {0.2 * $clk_period}] -clock ref [get_ports EN]
set_output_delay [expr {0.2 * $clk_period}] -clock ref [get_ports {UP UPB}]
set_output_delay [expr {0.2 * $clk_period}] -clock fb  [get_ports {DN DNB}]
set_load         0.02 [all_outputs]
