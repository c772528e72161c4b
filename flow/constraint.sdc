current_design trim_search

# The tester drives clk with its 25 MHz trim clock inverted, so the search runs
# on the falling edge of the tester's clock. The tester moves rst_n and start,
# and the converter's CLK, on its rising edge, which is the falling edge of clk.
create_clock -name trim_clock -period 40 -waveform {0 20} [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks trim_clock]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# rst_n and start from the tester, and msb (D3) from the converter's output
# register, change within 6 ns after the tester's rising edge
set inputs [get_ports {rst_n start msb}]
set_input_delay -clock trim_clock -clock_fall -max 6.0 $inputs
set_input_delay -clock trim_clock -clock_fall -min 0.5 $inputs

# the tester strobes trim and done on its next rising edge
set_output_delay -clock trim_clock -clock_fall -max 2.0 [all_outputs]
set_output_delay -clock trim_clock -clock_fall -min 0.0 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
