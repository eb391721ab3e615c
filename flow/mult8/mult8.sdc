# Edder's 8x8 multiplier at the specification's 10 ns clock
current_design mult8

create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# every input, the clock too, driven by the kit's buf_4; every output loads 10 fF
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# 5% derates, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets from the mean clock arrival at the registers (the reset is timed as a data input)
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs [get_ports {a[*] b[*] rst_n}]
set_input_delay {*}$outside -max 2.0 $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
