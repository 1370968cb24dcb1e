* sialo counter test mode with the test logic in the loop
.include ../cells/sialo.spice

.param vdd=1.8 code=0 range=0 qscale=1
.param met5_rs=0.0275 met5_ca=6.32 met5_cf=38.85
.param t_en=2n

* supplies
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}

* enable and reference rise together
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en+100p} {vdd})
Ren en_src en 50
Iref 0 iref pwl(0 0 {t_en} 0 {t_en+100p} 100u)
Riref iref 0 1meg

* code pins
Vcode0 code0_src 0 {vdd*(code-2*floor(code/2))}
Vcode1 code1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vcode2 code2_src 0 {vdd*floor(code/4)}
Rcode0 code0_src code0 50
Rcode1 code1_src code1 50
Rcode2 code2_src code2 50
Vrange range_src 0 {vdd*range}
Rrange range_src range 50

* tester: 100 MHz reference, test raised before the wake, short gate
Vclk_ref clk_ref_src 0 pulse(0 {vdd} 3n 100p 100p 4.9n 10n)
Rclk_ref clk_ref_src clk_ref 50
Vtest test_src 0 pwl(0 0 1n 0 1.1n {vdd})
Rtest test_src test 50
Rgate_long gate_long 0 50

XDUT vdd 0 iref en code0 code1 code2 range outp outn clk_div ready sialo

* output loads
XLOADCLK clk_div 0 0 vload vload clk_div_b sky130_fd_sc_hd__inv_1
XLOADREADY ready 0 0 vload vload ready_b sky130_fd_sc_hd__inv_1

* test logic
* The bridges and d_cosim default to 1 ns of delay, a third of a divided
* period, so each is given 10 ps.
abridge_in [clk_ref test gate_long clk_div ready]
+ [d_clk_ref d_test d_gate_long d_clk_div d_ready] to_digital
alogic [d_clk_ref d_test d_gate_long d_clk_div d_ready]
+ [d_count11 d_count10 d_count9 d_count8 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0
+ d_done d_sdo d_sdo_valid] sialo_test_logic
abridge_out [d_count11 d_count10 d_count9 d_count8 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0
+ d_done d_sdo d_sdo_valid]
+ [count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 done sdo sdo_valid] to_analog

.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model sialo_test_logic d_cosim(simulation="$ROOT/build/cosim/sialo_test_cosim.so" delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)

.option klu
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vdd) v(outp) v(outn) v(clk_div) v(ready) v(done)
+ v(count11) v(count10) v(count9) v(count8) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
* a 10 ps step: the count is judged against the tank frequency of the same run
* done comes about 149 ns after ready, and ready up to about 36 ns after en on the extracted
* core, so 220 ns leaves room for a start 30 ns slower than the slowest corner's
tran 10p 300n 0 10p
wrdata count.txt v(vdd) v(outp) v(outn) v(clk_div) v(ready) v(done)
+ v(count11) v(count10) v(count9) v(count8) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
.endc
.end
