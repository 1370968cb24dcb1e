.include sialo_gm.spice
.include sialo_bank.spice

.subckt sialo_core outp outn iref trim run code0 code1 code2 range vdd vss
XGM outp outn iref trim run vdd vss sialo_gm
XBANK outp outn code0 code1 code2 range run vdd vss sialo_bank

* fixed tank capacitance, about 0.25 pF a side
* it replaces the earlier 0.96 pF less the range unit, and is 9 fF above that difference
* because the unit's switch and bottom plate make it count for less than its mim
XCFP outp vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCFN outn vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

.ends sialo_core
