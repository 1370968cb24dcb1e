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
XMREF iref iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMCOPY pref iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMPREF pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=5.8 pd=22.6 ps=45.2
* tref gets only a base of about 7 uA here, which keeps the mirror alive if the loop trims
* the rest. The detector sources the start current and the loop's correction into trim.
XMPTAIL tref pref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
* run_b through 20 kohm into 40 fF ends pulse1_b near 1 ns after run at tt
* 300 kohm more ends pulse_b near 14 ns, after the common mode has fallen at the start current
XRDLY1 run_b slow1 vss sky130_fd_pr__res_high_po w=0.35 l=20
XCDLY1 slow1 vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
XRDLY slow1 slow vss sky130_fd_pr__res_high_po w=0.35 l=300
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

* tail precharge, while pulse1_b is low
* tref is pulled up beside a switched copy of its diode at five times the width, then falls through
* its own diode to the start current that the detector sources into trim. Held for the whole of
* pulse_b, it kept the tail at full current, and at ff_hot the pmos pair alone grew the tank past
* its ceiling before the kick.
XMP1INVP pulse1 pulse1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMP1INVN pulse1 pulse1_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMPRET tref pulse1_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMTBOOST tref tref tbsw vss sky130_fd_pr__nfet_01v8 w=50 l=0.3 nf=5 ad=7.25 as=8.7 pd=56 ps=67
XMTBSW tbsw pulse1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=22.6 ps=45.2

* gate driver enable
XMPULSEP pulse pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMPULSEN pulse pulse_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6

* coupled gate drivers, while pulse_b is low
* each copies the nbias leg at 1.25 times its current and holds its gate at the bias while the
* common mode falls. A gate held at vdd instead is coupled 0.3 V past the supply by the swing.
XMGSRCP gp_source pref vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.3 nf=5 ad=7.25 as=8.7 pd=56 ps=67
XMGSWP gp pulse_b gp_source vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMGDIOP gp gp gp_foot vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=1 ad=2.18 as=2.18 pd=15.6 ps=15.6
XRGDP gp_foot gp_switch vss sky130_fd_pr__res_high_po w=1.76 l=4
XMGENP gp_switch pulse vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMGSRCN gn_source pref vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.3 nf=5 ad=7.25 as=8.7 pd=56 ps=67
XMGSWN gn pulse_b gn_source vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMGDION gn gn gn_foot vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=1 ad=2.18 as=2.18 pd=15.6 ps=15.6
XRGDN gn_foot gn_switch vss sky130_fd_pr__res_high_po w=1.76 l=4
XMGENN gn_switch pulse vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6

.ends sialo_gm
