current_design overshoot_calibration

# CLOCK
# The fast speed's 25 ns clock, derated 5% both ways.
create_clock -name clk -period 25.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# The first integrator's sign latch settles just after the rising edge and the second's just after
# the falling edge; each timeout flag comes with its sign.
set_input_delay 2.0 -clock clk [get_ports {sign1 timeout1}]
set_input_delay 2.0 -clock clk -clock_fall [get_ports {sign2 timeout2}]
set_input_delay 2.0 -clock clk [get_ports {speed rst_n}]

# OUTPUTS
# Codes and switch controls must land 5 ns before the rising edge, well ahead of each correction.
set_output_delay 5.0 -clock clk [all_outputs]

set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [all_inputs]
