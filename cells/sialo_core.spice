.include sialo_gm.spice
.include sialo_bank.spice

.subckt sialo_core outp outn iref trim run code0 code1 code2 vdd vss
XGM outp outn iref trim run vdd vss sialo_gm
XBANK outp outn code0 code1 code2 run vdd vss sialo_bank

* fixed tank capacitance, 0.9 pF a side
XCFP outp vss sky130_fd_pr__cap_mim_m3_1 w=20.2 l=20.2
XCFN outn vss sky130_fd_pr__cap_mim_m3_1 w=20.2 l=20.2

.ends sialo_core
