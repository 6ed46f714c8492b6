current_design gause_ctrl

# CLOCK
set period 1000
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# The asynchronous inputs are timed against CLK as if they were synchronous, which bounds
# their paths into the synchronisers, the clear and the clock gate
set inputs [list [get_ports RST_N] [get_ports RDY] [get_ports TEST_EN] [get_ports TEST_STEP] [get_ports {ATT[*]}]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]
set_input_delay [expr {0.2 * $period}] -clock clk $inputs
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
