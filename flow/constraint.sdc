current_design cal_controller

# CLOCK
set period 250.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# PORTS
# Every input comes from a pin of the IP and is timed against clk, so the pins must be driven in
# step with it. cal_en, test_code and cmp_out are registered without a synchroniser.
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_input_delay -clock clk -max [expr 0.2 * $period] $inputs
set_input_delay -clock clk -min 0.0 $inputs

# About 20 fF of wire and receiver on every output
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max [expr 0.2 * $period] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
