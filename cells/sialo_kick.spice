.subckt sialo_kick outp outn en run kicked vdd vss

* sleep clamps hold both tank nodes at vdd while run is low
* 4 um, small against the tank's capacitance, they only hold it at dc
XMCLP outp run vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=1.16 pd=5.2 ps=6.6
XMCLN outn run vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=1.16 pd=5.2 ps=6.6

* kick delay
* charges through about 95 kohm into 45 fF so the kick fires about 4.5 ns after en at tt
* en low discharges it at once, so the kick re-arms within a few ns of sleep
* small switches, the ramp current is set by the resistor
XMCHG top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XRDLY top ramp vss sky130_fd_pr__res_high_po w=0.35 l=95
XCDLY ramp vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XMDIS ramp en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
* small en inverter
XMENP en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMENN en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6

* squaring, long first stage limits crowbar current on the slow ramp
XMSQ1P fire_b ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMSQ1N fire_b ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
* the second stage drives the kick driver's 12 um of gate
XMSQ2P fire fire_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMSQ2N fire fire_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6

* kick driver steps the kick capacitor's far plate from vdd to vss on fire
XMDRVP drive fire vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.7 as=2.3 pd=9.2 ps=12.6
XMDRVN drive fire vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=1.16 pd=5.2 ps=6.6

* kick capacitor, 0.1 pF gives about 70 mV on a 2.5 pF tank node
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
.ends sialo_kick
