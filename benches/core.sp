* sialo drawn core tank frequency
.include ../cells/sialo_core.spice
.include ../cells/sialo_kick.spice
.include ../cells/sialo_buffer.spice
.include ../cells/sialo_divider.spice
.include ../cells/sialo_detector.spice
.include ../spiral/sialo_spiral.spice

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

* the drawn core with the spiral outside it, the kick, and its loads
XCORE outp outn iref trim run code0_l code1_l code2_l range_l vdd 0 sialo_core
XSPIRAL outp outn 0 sialo_spiral
XKICK outp outn en run kicked run_late vdd 0 sialo_kick
XBUFFER outp outn iref run clk vdd 0 sialo_buffer
XDIVIDER clk en code0 code1 code2 range clk_div run code0_l code1_l code2_l range_l vdd 0 sialo_divider
XDETECTOR outp outn iref en run kicked clk_div trim ready code0_l code1_l code2_l range_l vdd 0 sialo_detector

* wires between the blocks, as in the top level
CWTAPP outp 0 15f
CWTAPN outn 0 15f
CWIREF iref 0 20f
CWRUN run 0 20f
CWCLK clk 0 10f
CWKICKED kicked 0 5f
CWTRIM trim 0 10f
CWRUNLATE run_late 0 20f
CWCODE0 code0_l 0 10f
CWCODE1 code1_l 0 10f
CWCODE2 code2_l 0 10f
CWRANGE range_l 0 10f
CWCLKDIV clk_div 0 10f

* output loads
XLOADCLK clk_div 0 0 vload vload clk_div_b sky130_fd_sc_hd__inv_1
XLOADREADY ready 0 0 vload vload ready_b sky130_fd_sc_hd__inv_1

* a second core for the tank capacitance, running, with its tank nodes held at the
* first core's common mode and one side driven at a time
XCAP capp capn iref_cap trim_cap vdd code0 code1 code2 range vdd 0 sialo_core
Icap 0 iref_cap 100u
Vcapp capp 0 dc 1.2 ac 1
Vcapn capn 0 dc 1.2 ac 0

.save v(outp) v(outn) v(clk_div) v(ready) i(Vdd) i(Vcapp) i(Vcapn)
* a 10 ps step, as in the tune bench
.tran 10p 90n 0 10p

.control
set num_threads=1
run
wrdata core.txt v(outp) v(outn) v(clk_div) v(ready) i(Vdd)
meas tran common_mode avg v(outp) from=80n to=90n
let hold = common_mode
alter vcapp dc = hold
alter vcapn dc = hold
ac lin 1 2g 2g
let tank_c_p = -imag(i(vcapp)) / (2 * pi * 2g)
set tank_c_p_value = "$&tank_c_p"
alter vcapp ac = 0
alter vcapn ac = 1
ac lin 1 2g 2g
let tank_c_n = -imag(i(vcapn)) / (2 * pi * 2g)
let tank_c_p = $tank_c_p_value
let tank_c_p_ff = tank_c_p * 1e15
let tank_c_n_ff = tank_c_n * 1e15
let tank_c_diff_pct = 200 * abs(tank_c_p - tank_c_n) / (tank_c_p + tank_c_n)
print tank_c_p_ff tank_c_n_ff tank_c_diff_pct
.endc
.end
