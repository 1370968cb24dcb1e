* sialo_spiral: written by spiral/spiral.py, do not edit
* 4 turns, W 20 um, S 2 um, Di 120 um, outer 292 um on met5
* L 4.5120 nH, 158.20 squares, 3164.0 um long
* series resistance follows met5_rs with tc1 from the simulator's tnom (27 C) and is divided by qscale, so Q scales with qscale
* oxide capacitance from met5_ca (aF/um2) and met5_cf (aF/um), half to each terminal
.subckt sialo_spiral a b vss
.param squares=158.2 area=63280 perimeter=6328
lseries a mid 4.51198e-09
rseries mid b {squares*met5_rs/qscale} tc1=0.0035
coxa a vss {(area*met5_ca+perimeter*met5_cf)*0.5e-18}
coxb b vss {(area*met5_ca+perimeter*met5_cf)*0.5e-18}
.ends sialo_spiral
