.subckt sialo_bank outp outn code0 code1 code2 range run vdd vss

* common-mode bias for off units, 2 x 65 kohm from vdd while running
* 1 um switches are small against the resistors
XMBIASP top run_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XRBIAS1 top vcm vss sky130_fd_pr__res_high_po w=0.35 l=64
XRBIAS2 vcm bottom vss sky130_fd_pr__res_high_po w=0.35 l=64
XMBIASN bottom run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
* sleep holds vcm at vdd with the clamped tank, so the drop of the tank to its
* running common mode at wake carries the off switch nodes to mid-supply
* instead of below ground
XMVCMOFF vcm run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
* small run inverter, it drives one gate
XMINVP run_b run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMINVN run_b run vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6

* bit 0, one unit
XB0U0 outp outn code0 vcm vdd vss sialo_bank_unit

* bit 1, two units
XB1U0 outp outn code1 vcm vdd vss sialo_bank_unit
XB1U1 outp outn code1 vcm vdd vss sialo_bank_unit

* bit 2, four units
XB2U0 outp outn code2 vcm vdd vss sialo_bank_unit
XB2U1 outp outn code2 vcm vdd vss sialo_bank_unit
XB2U2 outp outn code2 vcm vdd vss sialo_bank_unit
XB2U3 outp outn code2 vcm vdd vss sialo_bank_unit

* range unit, three units, on in the 2.0 GHz range (range low), 0.72 pF a side
* repeated units keep the bit's q, and an off unit keeps its share of about 12%
* small range inverter, it drives only the three units' first gates
XMRANGEP range_b range vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMRANGEN range_b range vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XRU0 outp outn range_b vcm vdd vss sialo_bank_unit
XRU1 outp outn range_b vcm vdd vss sialo_bank_unit
XRU2 outp outn range_b vcm vdd vss sialo_bank_unit
.ends sialo_bank

.subckt sialo_bank_unit outp outn on vcm vdd vss

* 0.24 pF a side
XCP outp sp sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
XCN outn sn sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8

* series switch, about 20 ohm on, for a unit q near 35 at 2 GHz
XMSW sp gate sn vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=9.3 as=9.3 pd=40.6 ps=40.6

* pull-downs set the on switch at full gate drive
XMPDP sp gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMPDN sn gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6

* off units sit at vcm through 100 kohm so no junction swings more than about 0.1 V past a rail
* the minimum-size hold switch passes only the bias current
XRHP sp hold vss sky130_fd_pr__res_high_po w=0.35 l=97
XRHN sn hold vss sky130_fd_pr__res_high_po w=0.35 l=97
XMHOLD hold on_b vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6

* gate drive
* the second inverter drives the 32 um switch gate and the pull-downs, pmos twice the nmos
XMI1P on_b on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMI1N on_b on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMI2P gate on_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMI2N gate on_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6

.ends sialo_bank_unit
