current_design sialo_test

# clocks
create_clock -name clk_ref -period 10.0 [get_ports clk_ref]
create_clock -name clk_div -period 3.0 [get_ports clk_div]
set_clock_uncertainty 0.1 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_output_delay -clock clk_ref -max 2.0 [all_outputs]
set_output_delay -clock clk_ref -min 0.0 [all_outputs]

# asynchronous inputs
# Each is given the clock of its source so that every input has a delay, and
# the maximum delays below then replace the paths that the clocks would time.
set_input_delay 0.0 -clock clk_ref [get_ports {test gate_long}]
set_input_delay 0.0 -clock clk_div [get_ports ready]

# test and ready reach only asynchronous resets and sets, which the two-flop
# synchronisers release. The bound keeps
# their arrival at every flop within one divided period.
set_max_delay 3.0 -ignore_clock_latency -from [get_ports {test ready}]
set_false_path -hold -from [get_ports {test ready}]

# gate_long is held by the tester while test is low and is loaded into the
# timer only when the gate opens, several clk_ref periods after test rises.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports gate_long]
set_false_path -hold -from [get_ports gate_long]

# The gate is taken into clk_div by the three-flop gate synchroniser, so its
# path is bounded by one divided period and has no hold relation.
set_max_delay 3.0 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_pins {gate_sync[0]*/D}]
set_false_path -hold -from [get_clocks clk_ref] -to [get_pins {gate_sync[0]*/D}]

# The done flag is taken into clk_ref by the two-flop done synchroniser.
set_max_delay 3.0 -ignore_clock_latency -from [get_pins {count_done*/CLK}] -to [get_pins {done_sync[0]*/D}]
set_false_path -hold -from [get_pins {count_done*/CLK}] -to [get_pins {done_sync[0]*/D}]

# The count stops a divided period before its flag rises, and clk_ref takes it
# two periods after the flag is synchronised, so one clk_ref period bounds
# every bit and the bus needs no hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_pins {count_div*/CLK}] -to [get_clocks clk_ref]
set_false_path -hold -from [get_pins {count_div*/CLK}] -to [get_clocks clk_ref]
