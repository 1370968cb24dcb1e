* sialo tank frequency and swing
.include ../cells/sialo.spice

.param vdd=1.8 code=0 range=0 qscale=1
.param met5_rs=0.0275 met5_ca=6.32 met5_cf=38.85
.param t_en=1n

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

XDUT vdd 0 iref en code0 code1 code2 range outp outn clk_div ready sialo

* output loads
XLOADCLK clk_div 0 0 vload vload clk_div_b sky130_fd_sc_hd__inv_1
XLOADREADY ready 0 0 vload vload ready_b sky130_fd_sc_hd__inv_1

.save v(vdd) v(outp) v(outn) v(clk_div) v(ready) v(en) i(Vdd) v(xdut.trim)
.tran 10p 80n 0 10p

.option klu
.control
set num_threads=1
run
wrdata tune.txt v(outp) v(outn) v(clk_div) v(ready) v(xdut.trim)
.endc
.end
