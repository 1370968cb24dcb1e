* sialo wakes and stops at eight phases of a divided period, with a code step
.include ../cells/sialo.spice

.param vdd=1.8 code=0 range=0 qscale=1
.param met5_rs=0.0275 met5_ca=6.32 met5_cf=38.85
* each wake lasts past ready and three divided periods at the slowest start: ready comes
* about 34 ns after en at ss_cold, code 0, on the extracted core, and three periods take 11 ns
.param t_en=2n t_on=75n t_sleep=20n

* each wake runs one eighth of a divided period longer than the one before
* the divided period is estimated from the code, from the tune bench at tt on the extracted core
* (2.293 GHz at code 0, 1.752 GHz at code 7), and stop.py measures the phases that it gave
.param divided={8/(2.29e9-0.077e9*code)}
.param step={divided/8}
.param cycle={t_on+t_sleep}
.param rise0={t_en}
.param rise1={t_en+1*cycle+0*step}
.param rise2={t_en+2*cycle+1*step}
.param rise3={t_en+3*cycle+3*step}
.param rise4={t_en+4*cycle+6*step}
.param rise5={t_en+5*cycle+10*step}
.param rise6={t_en+6*cycle+15*step}
.param rise7={t_en+7*cycle+21*step}
.param rise8={t_en+8*cycle+28*step}
.param t_code={rise7+t_on-10n}
* the last wake runs at the stepped code, so it gets 12 ns more for a slower start
.param t_last={t_on+8*step+12n}
.param t_end={rise8+t_last+t_sleep}

* supplies
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}

* nine wakes, each followed by 20 ns of sleep; the reference stays on
Ven en_src 0 pwl(0 0
+ {rise0} 0 {rise0+100p} {vdd} {rise0+t_on} {vdd} {rise0+t_on+100p} 0
+ {rise1} 0 {rise1+100p} {vdd} {rise1+t_on+1*step} {vdd} {rise1+t_on+1*step+100p} 0
+ {rise2} 0 {rise2+100p} {vdd} {rise2+t_on+2*step} {vdd} {rise2+t_on+2*step+100p} 0
+ {rise3} 0 {rise3+100p} {vdd} {rise3+t_on+3*step} {vdd} {rise3+t_on+3*step+100p} 0
+ {rise4} 0 {rise4+100p} {vdd} {rise4+t_on+4*step} {vdd} {rise4+t_on+4*step+100p} 0
+ {rise5} 0 {rise5+100p} {vdd} {rise5+t_on+5*step} {vdd} {rise5+t_on+5*step+100p} 0
+ {rise6} 0 {rise6+100p} {vdd} {rise6+t_on+6*step} {vdd} {rise6+t_on+6*step+100p} 0
+ {rise7} 0 {rise7+100p} {vdd} {rise7+t_on+7*step} {vdd} {rise7+t_on+7*step+100p} 0
+ {rise8} 0 {rise8+100p} {vdd} {rise8+t_last} {vdd} {rise8+t_last+100p} 0)
Ren en_src en 50
Iref 0 iref pwl(0 0 {t_en} 0 {t_en+100p} 100u)
Riref iref 0 1meg

* code pins step from code to 7-code while the eighth wake runs
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)}
Vcode0 code0_src 0 pwl(0 {vdd*bit0} {t_code} {vdd*bit0} {t_code+100p} {vdd*(1-bit0)})
Vcode1 code1_src 0 pwl(0 {vdd*bit1} {t_code} {vdd*bit1} {t_code+100p} {vdd*(1-bit1)})
Vcode2 code2_src 0 pwl(0 {vdd*bit2} {t_code} {vdd*bit2} {t_code+100p} {vdd*(1-bit2)})
Rcode0 code0_src code0 50
Rcode1 code1_src code1 50
Rcode2 code2_src code2 50
Vrange range_src 0 {vdd*range}
Rrange range_src range 50

XDUT vdd 0 iref en code0 code1 code2 range outp outn clk_div ready sialo

* output loads
XLOADCLK clk_div 0 0 vload vload clk_div_b sky130_fd_sc_hd__inv_1
XLOADREADY ready 0 0 vload vload ready_b sky130_fd_sc_hd__inv_1

* every node: the extracted core's nets are named only once signoff has extracted it,
* and stop.py takes the device voltage over every device of the five blocks in run.sp
.save all
.save v(vdd) v(en) v(clk_div) v(ready) v(code0) v(xdut.run) v(xdut.run_late)
.tran 20p {t_end} 0 20p

.option klu
.control
set num_threads=1
set filetype=binary
run
linearize
write stop.raw
.endc
.end
