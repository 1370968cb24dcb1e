current_design sialo_test

# clocks
# clk_div is timed at 2.6 ns, under the fastest divided clock (about 2.9 GHz
# over eight in the 2.4 GHz range at ff_hot, code 0, 2.78 ns).
create_clock -name clk_ref -period 10.0 [get_ports clk_ref]
create_clock -name clk_div -period 2.6 [get_ports clk_div]
set_clock_uncertainty 0.1 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_output_delay -clock clk_ref -max 2.0 [all_outputs]
set_output_delay -clock clk_ref -min 0.0 [all_outputs]

# asynchronous inputs
# Each takes the clock of its source so that every input has a delay. The
# maximum delays below replace the paths that these clocks would time.
set_input_delay 0.0 -clock clk_ref [get_ports {test gate_long}]
set_input_delay 0.0 -clock clk_div [get_ports ready]

# test and ready drive only asynchronous resets and sets, which the reset
# and ready synchronisers release, so they have no hold relation. The bound
# keeps their arrival at every flop within one divided period.
set_max_delay 2.6 -ignore_clock_latency -from [get_ports {test ready}]
set_false_path -hold -from [get_ports {test ready}]

# The tester holds gate_long from before test rises until the gate opens,
# at least four clk_ref periods later, so one period bounds it.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports gate_long]
set_false_path -hold -from [get_ports gate_long]

# clock crossings
# The gate enters clk_div through the two-flop gate synchroniser, bounded by
# one divided period so that the count stays within one.
set_max_delay 2.6 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_pins {gate_sync[0]*/D}]
set_false_path -hold -from [get_clocks clk_ref] -to [get_pins {gate_sync[0]*/D}]

# The done flag enters clk_ref through the two-flop done synchroniser.
set_max_delay 2.6 -ignore_clock_latency -from [get_pins {count_done*/CLK}] -to [get_pins {done_sync[0]*/D}]
set_false_path -hold -from [get_pins {count_done*/CLK}] -to [get_pins {done_sync[0]*/D}]

# The count is still from a divided period before its flag rises until
# clk_ref takes it, more than two clk_ref periods after. One period bounds
# every bit, and the bus needs no hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_pins {count_div*/CLK}] -to [get_clocks clk_ref]
set_false_path -hold -from [get_pins {count_div*/CLK}] -to [get_clocks clk_ref]
