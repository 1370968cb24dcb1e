* sialo clock path, buffer and divider from a sine on the tank nodes
.include ../cells/sialo_kick.spice
.include ../cells/sialo_buffer.spice
.include ../cells/sialo_divider.spice
.include ../cells/sialo_detector.spice

* 2.6 GHz is above the fastest tank that any corner reaches (2.51 GHz at ff, 1.62 V, 100 C)
* and 0.32 V is the detector's lowest threshold (tt), the least swing at which ready can rise
.param vdd=1.8 fin=2.6e9
.param vpk=0.32 vcm=1.0 t_en=1n

* supplies
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}

* enable and reference rise together
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en+100p} {vdd})
Ren en_src en 50
Iref 0 iref pwl(0 0 {t_en} 0 {t_en+100p} 100u)
Riref iref 0 1meg

* tank stand-in, vpk is the peak differential swing
Vinp inp_src 0 sin({vcm} {vpk/2} {fin})
Vinn inn_src 0 sin({vcm} {-vpk/2} {fin})
Rinp inp_src outp 50
Rinn inn_src outn 50

* the core's reference diode, and the kick with its clamps on the tank nodes
XMREF iref iref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XKICK outp outn en run kicked run_late vdd 0 sialo_kick
XBUFFER outp outn iref run clk vdd 0 sialo_buffer
XDIVIDER clk en 0 0 0 0 clk_div run code0_l code1_l code2_l range_l vdd 0 sialo_divider

* clk_div drives the detector's clock input and a kit inverter, as in the macro
XDETECTOR outp outn iref en run kicked clk_div trim ready code0_l code1_l code2_l range_l vdd 0 sialo_detector
* the tail mirror's reference, which the amplitude loop's trim draws from, stands in as its diode and feed
Itref vdd trim 120u
XMTREF trim trim 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XLOADCLK clk_div 0 0 vload vload clk_div_b sky130_fd_sc_hd__inv_1
XLOADREADY ready 0 0 vload vload ready_b sky130_fd_sc_hd__inv_1

* wires as in the macro
CWIREF iref 0 20f
CWRUN run 0 20f
* the core's and the bank's enable gates, about 10 um, stand in as a capacitor
CGATES run 0 20f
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
