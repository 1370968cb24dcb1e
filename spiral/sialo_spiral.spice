* sialo_spiral: written by spiral/spiral.py, do not edit
* 4 turns, W 20 um, S 2 um, Di 120 um, outer 292 um on met5
* L 4.5120 nH, 158.20 squares, 3164.0 um long
* series resistance follows met5_rs at the kit's nominal temperature and is divided by qscale, so Q scales with qscale
* oxide capacitance from met5_ca (aF/um2) and met5_cf (aF/um), half to each terminal
.subckt sialo_spiral a b vss
.param squares=158.2 area=63280 perimeter=6328
* temperature coefficients and nominal temperature of the kit's sky130_fd_pr__res_generic_m5
.model sialo_spiral_met5 r tc1=0.0035 tc2=-7.5e-07 tnom=30
lseries a mid 4.51198e-09
rseries mid b sialo_spiral_met5 r={squares*met5_rs/qscale}
coxa a vss {(area*met5_ca+perimeter*met5_cf)*0.5e-18}
coxb b vss {(area*met5_ca+perimeter*met5_cf)*0.5e-18}
.ends sialo_spiral
