.include sialo_gm.spice
.include sialo_bank.spice

.subckt sialo_core outp outn iref trim run code0 code1 code2 range vdd vss
XGM outp outn iref trim run vdd vss sialo_gm
XBANK outp outn code0 code1 code2 range run vdd vss sialo_bank

* fixed tank capacitance, about 0.24 pF a side: the 0.96 pF that kept code 7 near 1.93 GHz
* at ff_hot, less the range unit's 0.72 pF that is on in the 2.0 GHz range
XCFP outp vss sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
XCFN outn vss sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8

.ends sialo_core
