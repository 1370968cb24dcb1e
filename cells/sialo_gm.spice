.subckt sialo_gm outp outn iref tref run vdd vss

* cross-coupled pmos pair, sets the tank's common mode
* 96 um gives about 20 mS at 2 mA a side, half the negative conductance
XMP1 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=16 ad=27.8 as=27.8 pd=110 ps=110
XMP2 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=16 ad=27.8 as=27.8 pd=110 ps=110

* nmos pair, each gate coupled from the opposite tank node
XMN1 outp gn tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=13.9 as=13.9 pd=58 ps=58
XMN2 outn gp tail vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=13.9 as=13.9 pd=58 ps=58

* coupling
* 14 um is about eight times the nmos gate, so the gates see about 0.9 of the swing
* 10 kohm settles the gates in about 5 ns and costs the tank 1 to 5% of its q
XCCP outp gp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCCN outn gn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XRGP gp nbias vss sky130_fd_pr__res_high_po w=0.35 l=10
XRGN gn nbias vss sky130_fd_pr__res_high_po w=0.35 l=10

* gates follow the tank while run is low, so a ring-down never drives them past a rail
XMSHPP outp run gp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMSHPN outp run_b gp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMSHNP outn run gn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMSHNN outn run_b gn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6

* reference mirror
* the tail takes its reference through a pmos copy of iref, so the amplitude loop can
* draw current from tref without moving the other blocks' bias on iref
XMREF iref iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMCOPY pref iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMPREF pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=22.6 ps=45.2
XMPTAIL tref pref vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.3 nf=2 ad=4.1 as=8.1 pd=30.6 ps=61.2

* tail mirror, 40 to 1
* l 0.3 keeps the gate near 1 pF so the precharge is short, w/l 33 keeps vdsat near 0.15 V
XMTREF tref tref vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMTAIL tail tref vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.3 nf=40 ad=116 as=116 pd=424 ps=424

* nmos gate bias, 200 uA
* a 24th-size copy of the pair over 1.25 kohm puts the tail's drain near 0.25 V
XMPBIAS nbias pref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.3 nf=4 ad=5.8 as=8.7 pd=45.2 ps=67.8
XMNBIAS nbias nbias nsrc vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XRNBIAS nsrc nsw vss sky130_fd_pr__res_high_po w=1.41 l=4
XMNBSW nsw run vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6

* gating
* sleep grounds the mirror gates and lifts the pmos mirror and the gate bias to vdd
XMOFF iref run_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMTOFF tref run_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMPOFF pref run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMBOFF nbias run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMINVP run_b run vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMINVN run_b run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6

* fast start one-shots
* run_b through 20 kohm into 40 fF ends pulse1_b near 1 ns after run at tt, 80 kohm more ends pulse_b near 5 ns
XRDLY1 run_b slow1 vss sky130_fd_pr__res_high_po w=0.35 l=20
XCDLY1 slow1 vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
XRDLY slow1 slow vss sky130_fd_pr__res_high_po w=0.35 l=80
XCDLY slow vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
XMNAN1 pulse_b run mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMNAN2 mid slow vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMNAP1 pulse_b run vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMNAP2 pulse_b slow vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMNAN3 pulse1_b run mid1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMNAN4 mid1 slow1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMNAP3 pulse1_b run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMNAP4 pulse1_b slow1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6

* iref precharge, about 1 mA while pulse1_b is low
XMPRE iref pulse1_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.6 ps=6.6

* fast start, while pulse_b is low
* the tail mirror's gate is pulled up beside a switched copy of its diode at five times the width,
* so it sits near its running voltage whatever the pull-up's corner, and settles from there
XMPULSEP pulse pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMPULSEN pulse pulse_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMPRET tref pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMTBOOST tref tref tbsw vss sky130_fd_pr__nfet_01v8 w=50 l=0.3 nf=5 ad=7.25 as=8.7 pd=56 ps=67
XMTBSW tbsw pulse vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=22.6 ps=45.2
* the coupled gates are held at vdd while the tank falls to its common mode, so the tail
* stays saturated at every corner, and then settle to nbias through their resistors
XMGUPP gp pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMGUPN gn pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6

.ends sialo_gm
