* sialo wake from sleep
.include ../cells/sialo.spice

.param vdd=1.8 code=0 range=0 qscale=1
.param met5_rs=0.0275 met5_ca=6.32 met5_cf=38.85
.param t_en=2n
* t_step must match waveform.py's --step in the configuration, which tests/test_waveform.py checks
.param t_step=130n

* supplies
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}

* enable and reference rise together, and the reference steps by 20% late in the run
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en+100p} {vdd})
Ren en_src en 50
Iref 0 iref pwl(0 0 {t_en} 0 {t_en+100p} 100u {t_step} 100u {t_step+100p} 120u)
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

XDUT vdd 0 iref en code0 code1 code2 range outp outn clk_div ready sialo

* output loads
XLOADCLK clk_div 0 0 vload vload clk_div_b sky130_fd_sc_hd__inv_1
XLOADREADY ready 0 0 vload vload ready_b sky130_fd_sc_hd__inv_1

.save v(vdd) v(outp) v(outn) v(clk_div) v(ready) v(en) i(Vdd) v(xdut.trim)
* a 10 ps step, 40 points a period at the fastest tank; a 5 ps copy at tt, code 0, qscale 1
* moved ready by 0.03 ns, the swing by 0.1% and the wake overshoot by 0.9 points
.tran 10p 200n 0 10p

.option klu
.control
set num_threads=1
run
let en_share = v(en)/v(vdd)
let ready_share = v(ready)/v(vdd)
meas tran en_time when en_share=0.5 rise=1
meas tran ready_time when ready_share=0.5 rise=1
let ready_ns = (ready_time - en_time)*1e9
print ready_ns
* clear of the reference step at t_step
meas tran supply avg i(Vdd) from=90n to=120n
let idd_ma = -supply*1e3
print idd_ma
wrdata wake.txt v(outp) v(outn) v(clk_div) v(ready) v(xdut.trim)
.endc
.end
