current_design cusp_wake

set period 40.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n pd}]
set_load 0.01 [get_ports {en hold ready}]

set_output_delay -clock clk -max 8.0 [get_ports {en hold ready}]
set_output_delay -clock clk -min 0.0 [get_ports {en hold ready}]

# PD and RST_N clear every register and close the clock gate without a clock, and their release is
# retimed by the two-register synchroniser. The counter keeps its reset value until the second stage
# rises, so a late release cannot upset it. The release therefore keeps only a bound of a quarter
# period and no hold check.
set_input_delay -clock clk 0.0 [get_ports {rst_n pd}]
set_max_delay -ignore_clock_latency -from [get_ports {rst_n pd}] [expr {$period / 4}]
set_false_path -hold -from [get_ports {rst_n pd}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
