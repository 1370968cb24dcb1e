.subckt sialo_buffer outp outn iref run clk vdd vss

* tank coupling
* the pair is ac-coupled because it needs about 1.2 V of gate bias at ss_cold, above the tank's common mode
* 40 fF passes 0.8 of the swing and loads each tank node with under 13 fF
* 12 kohm settles the gates within about 1 ns of run and costs the tank under 1% of its q
XCP outp gp sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCN outn gn sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XRGP gp bias vss sky130_fd_pr__res_high_po w=0.35 l=12
XRGN gn bias vss sky130_fd_pr__res_high_po w=0.35 l=12

* sleep switches
* they short the coupling caps from the fall of run, so the gates follow the tank through
* its ring-down and its lift to vdd and never leave it. The nmos carry the low half of the
* ring, where the pmos with its gate at vss is off.
* minimum size, since they only hold dc
XMSWP outp run gp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSWN outn run gn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSWPN outp run_b gp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSWNN outn run_b gn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* run inverter for the nmos switches, minimum size since it drives two minimum gates
XMRUNP run_b run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMRUNN run_b run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* replica bias, 50 uA
* a third-size copy of the pair over 6 kohm puts the pair's tail node near 0.25 V at every corner
* the current is set by how fast the bias must settle after run rises
XMRS pbias iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRPD pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRPO bias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMREP bias bias rsrc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRREP rsrc rsw vss sky130_fd_pr__res_high_po w=0.35 l=6
XMRSW rsw run vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, three copies of the core's reference diode for 300 uA
XMTAIL1 tail iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMTAIL2 tail iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMTAIL3 tail iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* input pair
* 6 um at 150 uA sits near moderate inversion for gm, at about 7 fF of gate
XMINP mirror gp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMINN amp gn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6

* mirror load
* 8 um keeps the pmos gate drive near 1.1 V at ss_cold, so the pair stays saturated at 1.62 V
XMLOADD mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLOADO amp mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* sleep pull-ups, minimum size
* the pair stays on in sleep with its gates at vdd, so both drains are held high
XMOFFD mirror run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOFFO amp run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* enable latch, set by run only while amp is low and cleared at once by run low
* the first clk edge after run rises is then always an amplifier edge, never a cut pulse
* minimum size off the clock path, the pmos that are off in sleep at l 0.18
XMINVN ampb amp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMINVP ampb amp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMSN1 setb ampb s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMSN2 s1 run vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMSP1 setb ampb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSP2 setb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMGN1 gate setb g1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMGN2 g1 gateb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMGP1 gate setb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.18 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMGP2 gate gateb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.18 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMHN1 gateb gate h1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMHN2 h1 run vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMHP1 gateb gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHP2 gateb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* first stage, a nand that holds clk low until the latch is set
* the wide pmos raises the trip point toward the middle of the amplifier's swing
XMNAP1 clkb amp vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.02 as=1.02 pd=7.58 ps=7.58
XMNAP2 clkb gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNAN1 clkb amp stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNAN2 stack gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clock driver for the first tspc stage and 10 fF of wire
* the pmos is off in sleep with vdd across it, so l 0.18 cuts its leakage at ff_hot thirtyfold
XMDRVN clk clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDRVP clk clkb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.18 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

CWGP gp vss 1f
CWGN gn vss 1f
CWTAIL tail vss 2f
CWAMP amp vss 2f
.ends sialo_buffer
