* sialo detector threshold and clock path lowest clean swing from a rising sine on the tank nodes
.include ../cells/sialo_core.spice
.include ../cells/sialo_kick.spice
.include ../cells/sialo_buffer.spice
.include ../cells/sialo_divider.spice
.include ../cells/sialo_detector.spice

.param vdd=1.8 fin=2.6e9 vcm=1.0
.param t_en=2n t_ramp=12n t_end=162n
.param swing_from=0.15 swing_to=0.6
* tank stand-in as in the divider bench, tuned with the blocks' own load to fin
.param rp=1.7k lt=4.51n cload=120f ct={2/(pow(6.2831853*fin, 2)*lt) - cload}
.param gload=0.29m drive={1 + gload*rp/2}

* supplies
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vcore vcore 0 {vdd}

* enable and reference rise together
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en+100p} {vdd})
Ren en_src en 50
Iref 0 iref pwl(0 0 {t_en} 0 {t_en+100p} 100u)
Riref iref 0 1meg

* tank stand-in
* the peak differential drive rises linearly from t_ramp to t_end through half of rp on
* each side into a parallel tank at fin, and threshold.py measures the swing on the tank
* nodes themselves
Binp outp_src 0 V = {vcm} + 0.5*drive*(swing_from + (swing_to-swing_from)*max(0, time-t_ramp)/(t_end-t_ramp))*sin(2*pi*fin*time)
Binn outn_src 0 V = {vcm} - 0.5*drive*(swing_from + (swing_to-swing_from)*max(0, time-t_ramp)/(t_end-t_ramp))*sin(2*pi*fin*time)
Routp outp_src outp {rp/2}
Routn outn_src outn {rp/2}
Ltank outp outn {lt}
Ctankp outp 0 {ct}
Ctankn outn 0 {ct}

* clock path, detector and output loads
XKICK outp outn en run kicked run_late vdd 0 sialo_kick
XBUFFER outp outn iref run clk vdd 0 sialo_buffer
XDIVIDER clk en 0 0 0 0 clk_div run code0_l code1_l code2_l range_l vdd 0 sialo_divider
XDETECTOR outp outn iref en run kicked clk_div trim ready code0_l code1_l code2_l range_l vdd 0 sialo_detector
XLOADCLK clk_div 0 0 vload vload clk_div_b sky130_fd_sc_hd__inv_1
XLOADREADY ready 0 0 vload vload ready_b sky130_fd_sc_hd__inv_1

* the core loads iref, trim, run and the latched code, with its tank pins held at vcm
XCORE core_p core_n iref trim run code0_l code1_l code2_l range_l vcore 0 sialo_core
Vcorep core_p 0 {vcm}
Vcoren core_n 0 {vcm}

* wires as in the macro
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

.save v(vdd) v(outp) v(outn) v(clk_div) v(ready)
.tran 5p {t_end} 0 5p

.option klu
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
run
wrdata threshold.txt v(vdd) v(outp) v(outn) v(clk_div) v(ready)
.endc
.end
