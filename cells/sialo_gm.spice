.subckt sialo_gm outp outn iref run vdd vss

* cross-coupled pmos pair
* 96 um gives about 20 mS at 2 mA a side, half the negative conductance
XMP1 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=16 ad=27.8 as=27.8 pd=110 ps=110
XMP2 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=16 ad=27.8 as=27.8 pd=110 ps=110

* cross-coupled nmos pair
* half the pmos width for equal gm, minimum length for the least tank capacitance
XMN1 outp outn tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=13.9 as=13.9 pd=58 ps=58
XMN2 outn outp tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=13.9 as=13.9 pd=58 ps=58

* tail mirror, 40 to 1 from iref
* l 0.3 keeps the gate near 1 pF so the precharge is short, w/l 33 keeps vdsat near 0.15 V
XMREF iref iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMTAIL tail iref vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.3 nf=40 ad=116 as=116 pd=424 ps=424

* gating
* 2 um holds the mirror gate at ground in sleep so the tail is off, inverter pmos twice the nmos
XMOFF iref run_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMINVP run_b run vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMINVN run_b run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6

* fast start one-shot
* run_b through 20 kohm into 40 fF gives a window near 1 ns at tt
XRDLY run_b slow vss sky130_fd_pr__res_high_po w=0.35 l=21 
XCDLY slow vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
* 2 um nand drives the 3 um precharge gate
XMNAP1 pulse_b run mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMNAN2 mid slow vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMNAP3 pulse_b run vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMNAP4 pulse_b slow vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6

* precharge source, about 1 mA into the mirror gate while pulse_b is low
XMPRE iref pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.6 ps=6.6

.ends sialo_gm
