.include sialo_gm.spice
.include sialo_bank.spice

.subckt sialo_core outp outn iref trim run code0 code1 code2 range vdd vss
XGM outp outn iref trim run vdd vss sialo_gm
XBANK outp outn code0 code1 code2 range run vdd vss sialo_bank

* fixed tank capacitance, about 0.96 pF a side, keeps code 7 near 1.93 GHz at ff_hot where the trimmed pairs add the least
XCFP outp vss sky130_fd_pr__cap_mim_m3_1 w=21.8 l=21.8
XCFN outn vss sky130_fd_pr__cap_mim_m3_1 w=21.8 l=21.8

.ends sialo_core
