# saimp_ctrl constraints
current_design saimp_ctrl

set period 50.0
set io_budget [expr {0.2 * $period}]

# 20 MHz clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# START, TRIM_LOAD, MODE and RST_N are asynchronous and enter through two-flop synchronisers.
# TRIM_IN is held from TRIM_LOAD's edge until four cycles after it, so it has no single-cycle path.
set_false_path -from [get_ports {start trim_load mode rst_n trim_in[*]}]

# outputs to the front end and the pins
set_output_delay $io_budget -clock clk [all_outputs]
set_load 0.05 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
