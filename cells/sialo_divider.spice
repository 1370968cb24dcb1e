* tspc divide-by-two, toggles on the rising edge of ck, out held high while run is low
.subckt sialo_divider_stage ck out q run vdd vss

* input latch, transparent while ck is low
* the series pmos are twice the nmos to set n1 within a half period of 2.6 GHz at ss_cold
* mp1 is off in sleep with vdd across it, so l 0.18 cuts its leakage at ff_hot thirtyfold
XMP1 x out vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 nf=1 ad=0.7 as=0.7 pd=5.38 ps=5.38
XMP2 n1 ck x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 n1 out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharged stage
* 2 um series nmos discharge n2 early in the high phase, the precharge has the whole low phase
XMP3 n2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMN2 n2 n1 y vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3 y ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage, sized like the precharged stage for equal rise and fall of out
XMP4 out n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4 out ck z vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN5 z n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset holds out high, so n1 is driven low and n2 precharged while ck is low
* minimum size, it only fights the stage for the few gate delays after run falls
XMP5 out run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output buffer, drives the next stage's clock of about 10 fF
* the pmos is off in sleep, hence l 0.18
XMN6 q out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP6 q out vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 nf=1 ad=0.7 as=0.7 pd=5.38 ps=5.38
.ends sialo_divider_stage

* code latch, transparent while hold is low
.subckt sialo_divider_latch d q hold hold_b vdd vss
* minimum size: it changes at most once a wake and drives only its own gates; the pmos that
* sit off with vdd across them in sleep are l 0.18 for their leakage at ff_hot
XMINN d hold_b s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMINP d hold s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI1N sb s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI1P sb s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMFBN fb sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMFBP fb sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMKN fb hold s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMKP fb hold_b s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* drives the bank's bit inputs, up to four units of 1.5 um of gate each
XMON q sb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOP q sb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sialo_divider_latch

.subckt sialo_divider clk en code0 code1 code2 range clk_div run code0_l code1_l code2_l range_l vdd vss

* divide by eight
XS1 clk out1 q1 run vdd vss sialo_divider_stage
XS2 q1 out2 q2 run vdd vss sialo_divider_stage
XS3 q2 out3 q3 run vdd vss sialo_divider_stage

* enable input, minimum size
XMENN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMENP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* stop gate
* en is sampled on the falling edge of q3, so clk_div always ends with a whole pulse
* and ready, which clears at once, falls before the last edge. en high sets the gate
* at once, because q3 is held in reset until run rises.

* near minimum size throughout, with l 0.18 on the pmos that sit off in sleep

* master, transparent while q3d is high
XMD3P q3db q3d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMD3N q3db q3d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMMTN en q3d ma vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMMTP en q3db ma vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMMN1 mb ma m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMMN2 m1 clearb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMMP1 mb ma vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMMP2 mb clearb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMMFP mf mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMMFN mf mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMMKN mf q3db ma vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMMKP mf q3d ma vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* master output, forced high while en is high
XMMON1 master mb m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMMON2 m2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMMOP1 master mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMMOP2 master enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* slave, transparent while q3 is low
XMSTN master q3b sa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSTP master q3 sa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* the time-out clears the slave as well, because a tank that stops with q3 high never opens it
XMSN1 sb sa s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSN2 s1 clearb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSP1 sb sa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMSP2 sb clearb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSFN sf sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSFP sf sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMSKN sf q3 sa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSKP sf q3b sa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* gate, forced high while en is high
XMLN1 latched sb l1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMLN2 l1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMLP1 latched sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMLP2 latched enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* stop time-out clears the gate 11 to 20 ns after en falls, so run still falls when the
* tank never started or the clock path stopped within the last divided period. It is
* longer than two divided periods at every corner.
XMTOC timeout_top en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRTO timeout_top timeout vss sky130_fd_pr__res_high_po w=0.35 l=190
XCTO timeout vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XMTOD timeout en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* long first inverter limits crowbar current on the slow ramp
XMTO1P timeout_b timeout vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTO1N timeout_b timeout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTO2P clear timeout_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMTO2N clear timeout_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTO3P clearb clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMTO3N clearb clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output gate
* q3 reaches the nand two gates after the latch has closed, so an en edge near a rising q3 cannot cut a pulse
* minimum-size delay, 0.84 um nand for a 3 um driver
XMD1N q3b q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD1P q3b q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMD2N q3d q3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD2P q3d q3b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGN1 gateb q3d g1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMGN2 g1 latched vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMGP1 gateb q3d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMGP2 gateb latched vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* clk_div driver for about 25 fF (kit inverter, detector clock inverter, wire and a digital input)
XMON clk_div gateb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOP clk_div gateb vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 nf=1 ad=0.7 as=0.7 pd=5.38 ps=5.38

* run is held high until clk_div is low
* 1 um nmos so runb falls within a gate delay into the 7 um of run driver gate
XMRN1 runb latched vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN2 runb clk_div vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRP1 r1 latched vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMRP2 runb clk_div r1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94

* run driver for 100 fF, edges near 100 ps at ss_cold
XMRUNN run runb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRUNP run runb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.18 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* bank code and range, held while run is high, so a change while running reaches the bank at the next sleep
XL0 code0 code0_l run runb vdd vss sialo_divider_latch
XL1 code1 code1_l run runb vdd vss sialo_divider_latch
XL2 code2 code2_l run runb vdd vss sialo_divider_latch
XL3 range range_l run runb vdd vss sialo_divider_latch

CWOUT1 out1 vss 1f
CWQ1 q1 vss 2f
CWQ2 q2 vss 2f
.ends sialo_divider
