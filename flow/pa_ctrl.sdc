current_design pa_ctrl

set period 20.0
set budget [expr {0.2 * $period}]

# CLOCK
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# PORT BUDGETS
# Delays count from the mean clock arrival at the registers once the tree is built, so
# the flow reads this file again after clock tree synthesis.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set data_inputs [get_ports {rst_n cal_start cal_level[*] tx_en tx_level[*] shape_en shape_code[*]}]

set_input_delay {*}$outside -max $budget $data_inputs
set_input_delay {*}$outside -min 0.0 $data_inputs

# The comparator decides within half a period of the cmp_clk edge.
set_input_delay {*}$outside -max [expr {0.5 * $period}] [get_ports cmp]
set_input_delay {*}$outside -min 0.0 [get_ports cmp]

set_output_delay {*}$outside -max $budget [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
