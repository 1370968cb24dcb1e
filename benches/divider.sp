* sialo clock path, buffer and divider from a sine on the tank nodes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/sialo_buffer.spice
.include ../cells/sialo_divider.spice

.param vdd=1.8 fin=2.3e9
.param vpk=0.3 vcm=1.0 t_en=1n

* supplies
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}

* tank stand-in, vpk is the peak differential swing
Vinp inp_src 0 sin({vcm} {vpk/2} {fin})
Vinn inn_src 0 sin({vcm} {-vpk/2} {fin})
Rinp inp_src outp 50
Rinn inn_src outn 50
Ctankp outp 0 0.5p
Ctankn outn 0 0.5p

* reference diode like the core's
Iref 0 iref 100u
XMREF iref iref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

Ven en_src 0 pwl(0 0 {t_en} 0 {t_en+100p} {vdd})
Ren en_src en 50

XBUFFER outp outn iref run clk vdd 0 sialo_buffer
XDIVIDER clk en clk_div run vdd 0 sialo_divider

* wires and the core's enable gates
Cclk clk 0 10f
Crun run 0 100f
Cclkdiv clk_div 0 10f
XLOADCLK clk_div 0 0 vload vload clk_div_b sky130_fd_sc_hd__inv_1

.save v(vdd) v(outp) v(outn) v(clk_div) i(Vdd)
.tran 2p 60n 0 2p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
run
wrdata divider.txt v(vdd) v(outp) v(outn) v(clk_div) i(Vdd)
.endc
.end
