* static flop, rising edge of ck, cleared by rst high
.subckt sialo_detector_flop d q ck ckb rst rstb vdd vss

* master, transparent while ck is low
XMN1 d ckb m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP1 d ck m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* reset drives m2 high, so the slave reads a zero if it opens during reset
XMN2 m2 m1 m3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN3 m3 rstb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP2 m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP3 m2 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN4 m4 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP4 m4 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN5 m4 ck m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP5 m4 ckb m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* slave, transparent while ck is high
XMN6 m2 ck s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP6 m2 ckb s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN7 q s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN8 q rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP7 q s1 s2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP8 s2 rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN9 s3 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP9 s3 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN10 s3 ckb s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP10 s3 ck s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends sialo_detector_flop

.subckt sialo_detector outp outn vbn en run kicked clk_div trim ready code0 code1 code2 range vdd vss

* control
* small inverters and nand, they drive only gates
XMN1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN41 run_b run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP41 run_b run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN2 rst kicked rn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN3 rn en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP2 rst kicked vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP3 rst en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* reset inverter for the flops, pmos twice the nmos for equal edges
XMN40 rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP40 rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94

* reference divider, about 50 kohm while running
* every tap is a fixed share of vdd, so the resistor corner cancels in the offsets
* vb - vf sets the ready threshold, vb2 - vf the amplitude target
XMP4 top run_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRT top vb2 vss sky130_fd_pr__res_high_po w=0.69 l=29.94
XR2 vb2 vb vss sky130_fd_pr__res_high_po w=0.69 l=7.8
XRO vb vf vss sky130_fd_pr__res_high_po w=0.69 l=4.96
XRB vf bottom vss sky130_fd_pr__res_high_po w=0.69 l=63.6
* the divider floats in sleep, because the gates' resistors reach it from the tank at vdd
* 2 um foot switch, a few hundred ohms against the divider's 50 kohm
XMN52 bottom run vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tank coupling
* 3 um caps load each tank node with about 20 fF, 41 kohm puts the corner near 200 MHz
XCP outp gp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCN outn gn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XRP gp vf vss sky130_fd_pr__res_high_po w=0.35 l=40
XRN gn vf vss sky130_fd_pr__res_high_po w=0.35 l=40
* gates follow the tank while run is low, so a ring-down never drives them past a rail
XMSPP outp run gp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSPN outp run_b gp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSNP outn run gn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSNN outn run_b gn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* peak detector
* 4 um followers at a 10 uA sink, and a hold of about 0.1 pF that droops about 40 mV a tank period
* the hold is emptied from run until the kick, since the gates start from the tank at vdd
* in sleep the followers hold it near vdd with no path to ground
XMN5 vdd gp hold vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN6 vdd gn hold vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN7 hold vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 um clear switches in series, so the hold empties in the few nanoseconds from run to the kick
XMN8 hold rst hclear vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN51 hclear run vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCH hold vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* replica of the threshold
* matched to the followers, sink and hold, so only the threshold offset separates them
XMN9 vdd vb rep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN10 vdd vb rep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN11 rep vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the replica is cleared by a pair of switches matched to the hold's
XMN12 rep rst rclear vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN53 rclear run vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCR rep vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* replica of the amplitude target
XMN42 vdd vb2 target vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN43 vdd vb2 target vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN44 target vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* amplitude loop
* lbias carries 100 uA at 2.5 uA/um and sets the start current of every slice below
XMN45 lbias vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMP42 lbias lbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.3 nf=4 ad=5.8 as=8.7 pd=45.2 ps=67.8
XMP43 lbias run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* loop release, about 6 ns after the kick at tt
* the loop waits out the first growth from the kick, since an error taken while the
* envelope is still rising at the start current winds up the integrator
XRLD rst lrst_slow vss sky130_fd_pr__res_high_po w=0.35 l=60
XCLD lrst_slow vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XMN63 lrst_b lrst_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP63 lrst_b lrst_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN64 lrst lrst_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP64 lrst lrst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* envelope filter, 2 ns
* joined to the target until the release, so the pair starts balanced
XRLF hold hold_f vss sky130_fd_pr__res_high_po w=0.35 l=20
XCLF hold_f vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XMLFR hold_f lrst target vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* error amplifier, 30 uA
* 10 kohm of degeneration a side sets the loop's gain, and the pair stays linear over 0.3 V of error
XMP44 ltail lbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.3 nf=2 ad=1.74 as=3.48 pd=14.6 ps=29.2
XRLA ltail lsrca vss sky130_fd_pr__res_high_po w=0.35 l=11
XRLB ltail lsrcb vss sky130_fd_pr__res_high_po w=0.35 l=11
XMP45 ldump hold_f lsrca vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP46 lmirror target lsrcb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN46 ldump ldump vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN47 lmirror lmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN48 lup lmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP47 lup lup vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integrator
* a swing above the target charges lgate toward vdd and trims every slice at once
XMP48 lgate lup vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN49 lgate ldump vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCI lgate vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* until the release a copy of the lbias leg at four times its current holds lgate, so that
* lgate falls from vdd within about 2 ns of en and the slices start at their own current
XMLRP lrep lrep vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.3 nf=16 ad=23.2 as=24.6 pd=179 ps=190
XMLRD lrep lrst lgate vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=22.6 ps=45.2
XMLRN lrep vbn lsink vss sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=4 ad=5.8 as=8.7 pd=45.2 ps=67.8
XMLRS lsink lrst vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* lgate and lbias are lifted on run, not en, so the tail holds until the stop gate has
* ended clk_div
XMLOFF lgate run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start and trim current into the tail mirror
* the slices follow the bank's capacitance, about 0.1 mA of tail a code step and 0.24 mA
* for the range unit, so the first rise stays under the ceiling at the highest R_p
* the switches here and in the boost sit off with vdd across them in sleep, hence l 0.18
XMS0 trim lgate vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMS1 s1 lgate vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.3 nf=1 ad=0.36 as=0.36 pd=3.08 ps=3.08
XMW1 trim code0_b s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 s2 lgate vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.3 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XMW2 trim code1_b s2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3 s3 lgate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMW3 trim code2_b s3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS4 s4 lgate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMW4 trim range s4 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.18 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* an unselected slice's inner node is held at vdd, for the same reason as the boost's below;
* holding a selected one too would feed trim through its switch in sleep (0.36 mA at code 7)
XMK1 s1 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK2 s2 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK3 s3 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK4 s4 range_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start boost, from en until the kick
* fifteen more copies of the slices beside a copy of the tail mirror's diode at fifteen times
* its width, so the tail mirror's 1 pF gate reaches the start current within a few nanoseconds
XMN65 boost_b en bn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN66 bn rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP65 boost_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP66 boost_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN67 boost boost_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP67 boost boost_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* the stacks' inner nodes are held at vdd outside the boost, because a floating one was
* coupled 0.3 V past a rail by the fall of lgate at wake
XMH0 b0 boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMH1 b1 boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMH2 b2 boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMH3 b3 boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMH4 b4 boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMH5 c1 boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMH6 c2 boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMH7 c3 boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMH8 c4 boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB0 b0 lgate vdd vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.3 nf=5 ad=3.26 as=3.92 pd=27.5 ps=33
XMR0 trim boost_b b0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB1 b1 lgate vdd vdd sky130_fd_pr__pfet_01v8 w=18.75 l=0.3 nf=3 ad=3.63 as=3.63 pd=26.9 ps=26.9
XMV1 c1 code0_b b1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1 trim boost_b c1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 b2 lgate vdd vdd sky130_fd_pr__pfet_01v8 w=37.5 l=0.3 nf=6 ad=4.89 as=5.44 pd=40.8 ps=46.6
XMV2 c2 code1_b b2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2 trim boost_b c2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB3 b3 lgate vdd vdd sky130_fd_pr__pfet_01v8 w=75 l=0.3 nf=12 ad=9.79 as=10.9 pd=81.5 ps=91.7
XMV3 c3 code2_b b3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR3 trim boost_b c3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB4 b4 lgate vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=0.3 nf=10 ad=6.53 as=7.18 pd=55 ps=60.5
XMV4 c4 range b4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR4 trim boost_b c4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTB trim trim tbsrc vss sky130_fd_pr__nfet_01v8 w=150 l=0.3 nf=15 ad=21.8 as=23.2 pd=168 ps=179
XMTBS tbsrc rst tbsw vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=45.2 ps=67.8
* en in series, so the diode copy stays off when rst rises at a stop and the tail holds its
* running current until run falls; 80 um adds half to the switch's resistance
XMTBE tbsw en vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=90.4 ps=113

* code inverters
XMN60 code0_b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP60 code0_b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN61 code1_b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP61 code1_b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN62 code2_b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP62 code2_b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN68 range_b range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP68 range_b range vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* clock
* pmos twice the nmos for equal edges
XMN13 clkn clk_div vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP5 clkn clk_div vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMN14 clkp clkn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP6 clkp clkn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94

* comparator, evaluates while clk_div is high
* l 0.3 input pair for an offset small against the threshold offset, minimum-size reset switches
XMP7 tail clkn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP8 p1 rep tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP9 p2 hold tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP10 x1 x2 p1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP11 x2 x1 p2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN15 x1 x2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN16 x2 x1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN17 p1 clkn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN18 p2 clkn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN19 x1 clkn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN20 x2 clkn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* decision latch
* minimum size, with the series pmos widened for their stacks
XMN21 above x2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN22 above rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN23 above aboven vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP12 a1 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMP13 a2 rst a1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMP14 above aboven a2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMN24 aboven x1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN25 aboven above vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP15 a3 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP16 aboven above a3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* qualifier, sampled on the falling edge of clk_div
XF1 above q1 clkn clkp rst rstb vdd vss sialo_detector_flop
XF2 q1 q2 clkn clkp rst rstb vdd vss sialo_detector_flop
XF3 q2 q3 clkn clkp rst rstb vdd vss sialo_detector_flop
XF4 q3 q4 clkn clkp rst rstb vdd vss sialo_detector_flop

* four-input and of the qualifier, series nmos widened for the stack of four
XMN26 setn q1 n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN27 n1 q2 n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN28 n2 q3 n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN29 n3 q4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* reset holds the stack's inner nodes at ground, since the four inputs fall together at reset
* and would couple the floating nodes about 0.4 V below ground
XMN54 n1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN55 n2 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN56 n3 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP17 setn q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP18 setn q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP19 setn q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP20 setn q4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN30 set setn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP21 set setn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ready latch, en low clears it through one gate
* series devices widened for their stacks
XMN31 readyb set r1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN32 readyb ready r1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN33 r1 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP22 r2 set vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMP23 readyb ready r2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMP24 readyb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output driver, kit inverter and wire
* pmos twice the nmos for equal edges
XMN34 ready readyb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP25 ready readyb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

CWHOLD hold vss 2f
CWREP rep vss 2f
CWCLK clkn vss 5f
.ends sialo_detector
