* sialo stop at eight phases of a divided period
.include ../cells/sialo.spice

.param vdd=1.8 code=0 qscale=1
.param met5_rs=0.0275 met5_ca=6.32 met5_cf=38.85
.param t_en=2n t_off=1

* supplies
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}

* enable rises at t_en and falls at t_off, the reference stays on
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en+100p} {vdd} {t_off} {vdd} {t_off+100p} 0)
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

XDUT vdd 0 iref en code0 code1 code2 outp outn clk_div ready sialo

* output loads
XLOADCLK clk_div 0 0 vload vload clk_div_b sky130_fd_sc_hd__inv_1
XLOADREADY ready 0 0 vload vload ready_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* reference run finds the divided clock's phase after start-up
save v(vdd) v(en) v(clk_div)
tran 5p 100n 0 5p
let clock_share = v(clk_div)/v(vdd)
meas tran first_rise when clock_share=0.5 rise=1 td=70n
meas tran fifth_rise when clock_share=0.5 rise=5 td=70n
let divided = (fifth_rise - first_rise)/4
set first_rise = $&first_rise
set divided = $&divided

* one stop for each eighth of a divided period
save v(en) v(clk_div) v(ready) v(xdut.run) v(outp) v(outn) v(vdd) v(iref) v(code0) v(code1) v(code2)
+ v(xdut.xcore.xbank.bottom) v(xdut.xcore.xbank.run_b) v(xdut.xcore.xbank.top) v(xdut.xcore.xbank.vcm)
+ v(xdut.xcore.xgm.mid) v(xdut.xcore.xgm.pulse_b) v(xdut.xcore.xgm.run_b) v(xdut.xcore.xgm.slow) v(xdut.xcore.xgm.tail)
+ v(xdut.xcore.xbank.xb0u0.gate) v(xdut.xcore.xbank.xb0u0.hold) v(xdut.xcore.xbank.xb0u0.on_b) v(xdut.xcore.xbank.xb0u0.sn) v(xdut.xcore.xbank.xb0u0.sp)
+ v(xdut.xcore.xbank.xb1u0.gate) v(xdut.xcore.xbank.xb1u0.hold) v(xdut.xcore.xbank.xb1u0.on_b) v(xdut.xcore.xbank.xb1u0.sn) v(xdut.xcore.xbank.xb1u0.sp)
+ v(xdut.xcore.xbank.xb1u1.gate) v(xdut.xcore.xbank.xb1u1.hold) v(xdut.xcore.xbank.xb1u1.on_b) v(xdut.xcore.xbank.xb1u1.sn) v(xdut.xcore.xbank.xb1u1.sp)
+ v(xdut.xcore.xbank.xb2u0.gate) v(xdut.xcore.xbank.xb2u0.hold) v(xdut.xcore.xbank.xb2u0.on_b) v(xdut.xcore.xbank.xb2u0.sn) v(xdut.xcore.xbank.xb2u0.sp)
+ v(xdut.xcore.xbank.xb2u1.gate) v(xdut.xcore.xbank.xb2u1.hold) v(xdut.xcore.xbank.xb2u1.on_b) v(xdut.xcore.xbank.xb2u1.sn) v(xdut.xcore.xbank.xb2u1.sp)
+ v(xdut.xcore.xbank.xb2u2.gate) v(xdut.xcore.xbank.xb2u2.hold) v(xdut.xcore.xbank.xb2u2.on_b) v(xdut.xcore.xbank.xb2u2.sn) v(xdut.xcore.xbank.xb2u2.sp)
+ v(xdut.xcore.xbank.xb2u3.gate) v(xdut.xcore.xbank.xb2u3.hold) v(xdut.xcore.xbank.xb2u3.on_b) v(xdut.xcore.xbank.xb2u3.sn) v(xdut.xcore.xbank.xb2u3.sp)
foreach phase 0 1 2 3 4 5 6 7
  let stop_time = $first_rise + $phase*$divided/8 - 50p
  let end_time = stop_time + 2*$divided + 10n
  alterparam t_off = $&stop_time
  reset
  tran 5p $&end_time 0 5p
  wrdata stop{$phase}.txt all
end
.endc
.end
