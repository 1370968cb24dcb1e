* sialo clock path, buffer and divider from a sine on the tank nodes
.include ../cells/sialo_core.spice
.include ../cells/sialo_kick.spice
.include ../cells/sialo_buffer.spice
.include ../cells/sialo_divider.spice
.include ../cells/sialo_detector.spice

* 3.0 GHz is above the 2.4 GHz range's fastest tank (about 2.8 GHz at ff_hot, code 0),
* and 0.32 V is the detector's lowest threshold (tt), the least swing at which ready can rise
.param vdd=1.8 fin=3.0e9
.param vpk=0.32 vcm=1.0 t_en=1n

* tank stand-in values
* rp is the tank's loss at code 0 in the 2.4 GHz range, its weakest drive. The blocks here
* load each side with 106 to 133 fF and 0.16 to 0.29 mS, so ct leaves room for cload and the
* drive makes up gload. The nodes then swing vpk at ss and up to 8% more at ff_hot.
.param rp=1.7k lt=4.51n cload=120f ct={2/(pow(6.2831853*fin, 2)*lt) - cload}
.param gload=0.29m vdrive={vpk*(1 + gload*rp/2)}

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
* a sine through half of rp on each side into a parallel tank at fin, so the clock path's
* loads see the tank's impedance and not a stiff source
Vinp inp_src 0 sin({vcm} {vdrive/2} {fin})
Vinn inn_src 0 sin({vcm} {-vdrive/2} {fin})
Rinp inp_src outp {rp/2}
Rinn inn_src outn {rp/2}
Ltank outp outn {lt}
Ctankp outp 0 {ct}
Ctankn outn 0 {ct}

* clock path and its loads
XKICK outp outn en run kicked run_late vdd 0 sialo_kick
XBUFFER outp outn iref run clk vdd 0 sialo_buffer
XDIVIDER clk en 0 0 0 0 clk_div run code0_l code1_l code2_l range_l vdd 0 sialo_divider
XDETECTOR outp outn iref en run kicked clk_div trim ready code0_l code1_l code2_l range_l vdd 0 sialo_detector
XLOADCLK clk_div 0 0 vload vload clk_div_b sky130_fd_sc_hd__inv_1
XLOADREADY ready 0 0 vload vload ready_b sky130_fd_sc_hd__inv_1

* the core loads iref, trim, run and the latched code as in the macro
* its tank pins are held at vcm so that it cannot pull the stand-in, and its own supply
* keeps its tail out of the clock path's current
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

.save v(vdd) v(outp) v(outn) v(clk_div) i(Vdd)
.tran 5p 60n 0 5p

.option klu
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
run
wrdata divider.txt v(vdd) v(outp) v(outn) v(clk_div) i(Vdd)
.endc
.end
