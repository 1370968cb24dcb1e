sialo_test cosimulation smoke test

.param vdd=1.8 fdiv=286.5e6

* stimulus
vclk_ref clk_ref 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
vclk_div clk_div 0 pulse(0 {vdd} 0.37n 50p 50p {0.5/fdiv - 50p} {1/fdiv})
vtest test 0 pulse(0 {vdd} 15n 100p 100p 1u 2u)
vready ready 0 pulse(0 {vdd} 25n 100p 100p 1u 2u)

* gate_long rises once the 8-period gate is open and must not lengthen it
vgate_long gate_long 0 pulse(0 {vdd} 95n 100p 100p 1u 2u)

* logic
* The bridges and d_cosim default to 1 ns of delay, a third of a clk_div
* period, so each is given 10 ps.
abridge_in [clk_ref test gate_long clk_div ready]
+ [d_clk_ref d_test d_gate_long d_clk_div d_ready] to_digital
alogic [d_clk_ref d_test d_gate_long d_clk_div d_ready]
+ [d_count11 d_count10 d_count9 d_count8 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0 d_done d_sdo d_sdo_valid] sialo_test_logic
abridge_out [d_count11 d_count10 d_count9 d_count8 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0 d_done d_sdo d_sdo_valid]
+ [count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 done sdo sdo_valid] to_analog

.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
.model sialo_test_logic d_cosim(simulation="./sialo_test_cosim.so" delay=10p)
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=10p t_fall=10p)

.control
set num_threads=1
save count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 done sdo sdo_valid
tran 20p 400n

* assemble count
let last = length(time) - 1
let count = 0
foreach bit 11 10 9 8 7 6 5 4 3 2 1 0
  let count = 2 * count + (v(count$bit)[$&last] gt 0.9)
end
let valid = v(done)[$&last] gt 0.9
print count
print valid

* 80 ns of gate at 286.5 MHz holds 22.92 edges
if abs(count - 22.92) gt 1 | valid eq 0
  echo count out of range or not valid
  quit 1
end
.endc

.end
