.subckt sialo_kick outp outn en run kicked run_late vdd vss

* sleep clamps hold both tank nodes at vdd while run is low
* 4 um, small against the tank's capacitance, they only hold it at dc
XMCLP outp run vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=1.16 pd=5.2 ps=6.6
XMCLN outn run vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=1.16 pd=5.2 ps=6.6

* late run
* rises with run and falls once the tank has rung down and the clamps have lifted it to vdd
* 95 kohm into 0.16 pF holds it at least 10 ns after run falls at every corner
* small run inverter, it drives only the two switches of the delay
XMRUNP run_b run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMRUNN run_b run vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMLATEP late run_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XRLATE late sink vss sky130_fd_pr__res_high_po w=0.35 l=95
XMLATEN sink run_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCLATE late vss sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
* the nmos is the stronger side, so the stage trips late on the falling node
XMLSQ1P late_b late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLSQ1N late_b late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLSQ2P run_late late_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMLSQ2N run_late late_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6

* kick delay
* 330 kohm into 75 fF fires the kick about 17.5 ns after en at tt, some 3 ns after the core
* has released its coupled gates, so that both pairs conduct when it lands
* the ramp empties through 40 kohm rather than at once, since a sudden step pulls fire_b
* about 0.4 V below vss through the long squaring gate
XMCHG top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMDIS top en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XRDLY top ramp vss sky130_fd_pr__res_high_po w=0.35 l=330
XCDLY ramp vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XRDIS ramp dump vss sky130_fd_pr__res_high_po w=0.35 l=40
XMDIS2 dump en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
* small en inverter, it drives only the ramp's two switches
XMENP en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMENN en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6

* squaring, long first stage limits crowbar current on the slow ramp
XMSQ1P fire_b ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMSQ1N fire_b ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
* the second and third stages drive only the toggle's minimum gates
XMSQ2P fire fire_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMSQ2N fire fire_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMSQ3P fire_n fire vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMSQ3N fire_n fire vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6

* toggle on each rise of fire
* minimum size; the pmos that sit off with vdd across them in sleep are l 0.18
* the plate is never re-armed: each wake kicks it to the other rail, so it stays
* driven through the ring-down, the clamps' lift and any length of sleep
XMT1N toggle fire_n m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT1P toggle fire m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMM1N m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMM1P m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMM2N m3 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMM2P m3 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT2N m3 fire m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT2P m3 fire_n m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT3N m2 fire toggle vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT3P m2 fire_n toggle vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS1N side toggle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS1P side toggle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS2N s3 side vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2P s3 side vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT4N s3 fire_n toggle vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT4P s3 fire toggle vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* kick driver and its predrivers
* 24 um nmos and 60 um pmos hold the plate within about 0.1 V of either rail against
* the 0.1 pF from a swinging tank node. Both are off in sleep with vdd across, hence l 0.18.
XMPD1P side_b side vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMPD1N side_b side vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMPD2P predrive side_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=2 ad=1.7 as=2.3 pd=9.2 ps=12.6
XMPD2N predrive side_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=1.16 pd=5.2 ps=6.6
XMDRVP drive predrive vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.18 nf=8 ad=12.9 as=16.2 pd=71 ps=85
XMDRVN drive predrive vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.18 nf=4 ad=5.2 as=6.96 pd=29.2 ps=38.8

* kick capacitor, 0.1 pF gives about 70 mV on a 2.5 pF tank node, in either direction
XCKICK outp drive sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* dummy on the other node keeps the tank balanced
XCDUMMY outn vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* kicked to the detector, small since it drives only the detector's reset gate
XMKB1P kicked_b fire vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMKB1N kicked_b fire vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMKB2P kicked kicked_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMKB2N kicked kicked_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6

CWRAMP ramp vss 2f
CWDRIVE drive vss 5f
CWKICKED kicked vss 10f
CWLATE late vss 2f
.ends sialo_kick
