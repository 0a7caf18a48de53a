current_design sc_ctrl

create_clock -name clk -period 25000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# the rising-edge flop of the macro clock toggles on every clk edge, so its output is clk divided by two,
# which the XOR passes to filter_clk at the half rate
create_generated_clock -name filter_clk -source [get_ports clk] -divide_by 2 \
  [get_pins -of_objects [get_cells clock_rise*] -filter "direction == output"]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the host's strobes, the enable and rate requests and the chip's reset come from other clocks and meet a
# synchroniser each, so they keep only a bound on wire delay and no hold check
set host_inputs [get_ports {rst_n en_req half_req trim_we trim_d[*]}]
set_input_delay 0 -clock clk $host_inputs
set_max_delay 5 -ignore_clock_latency -from $host_inputs
set_false_path -hold -from $host_inputs

# en, half, trim and ready are static levels for the analog blocks and the host, and filter_clk must reach
# its pin within the same bound of clk
set_output_delay 0 -clock clk [all_outputs]
set_max_delay 10 -to [all_outputs]
