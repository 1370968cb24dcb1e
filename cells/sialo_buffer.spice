.subckt sialo_buffer outp outn iref run clk vdd vss

* tank coupling
* the tank common mode falls near 0.8 V at ss_cold, too low to bias the pair directly
XCP outp gp sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCN outn gn sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XRGP gp bias vss sky130_fd_pr__res_high_po w=0.35 l=12
XRGN gn bias vss sky130_fd_pr__res_high_po w=0.35 l=12

* sleep clamps hold the gates at vdd, so the coupling caps see no step when the tank is clamped
XMCLP gp run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCLN gn run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* replica bias, 25 uA
* a quarter-size copy of the pair over 12 kohm puts the pair's tail node near 0.3 V at every corner
XMRS pbias iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XMRPD pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRPO bias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMREP bias bias rsrc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRREP rsrc rsw vss sky130_fd_pr__res_high_po w=0.35 l=14
XMRSW rsw run vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, three copies of the core's reference diode for 300 uA
XMTAIL1 tail iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMTAIL2 tail iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMTAIL3 tail iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* input pair
XMINP mirror gp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMINN amp gn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6

* mirror load
XMLOADD mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLOADO amp mirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* sleep pull-ups, the pair stays on with its gates at vdd
XMOFFD mirror run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOFFO amp run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* first stage, a nand that forces clk low while run is low
XMNAP1 clkb amp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNAP2 clkb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNAN1 clkb amp stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNAN2 stack run vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clock driver
XMDRVN clk clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDRVP clk clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

CWGP gp vss 1f
CWGN gn vss 1f
CWTAIL tail vss 2f
CWAMP amp vss 2f
.ends sialo_buffer
