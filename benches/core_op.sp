* sialo core operating point and small-signal loop gain at full tail current
.include ../cells/sialo_gm.spice
.include ../cells/sialo_bank.spice
.include ../cells/sialo_kick.spice
.include ../cells/sialo_buffer.spice
.include ../cells/sialo_detector.spice
.include ../spiral/sialo_spiral.spice

.param vdd=1.8 code=7 qscale=0.7
.param met5_rs=0.0275 met5_ca=6.32 met5_cf=38.85

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vrun run 0 {vdd}
Iref 0 iref 100u

* kicked held low keeps the detector in reset, so its loop draws no trim
Vkicked kicked 0 0
Vclk clk_div 0 0

Vcode0 code0 0 {vdd*(code-2*floor(code/2))}
Vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vcode2 code2 0 {vdd*floor(code/4)}

* sialo_core opened up, so that the pair's current can be sensed apart from the tank
Vsensep outp gmp 0
Vsensen outn gmn 0
Vtrim trim trim_core 0
XGM gmp gmn iref trim_core run vdd 0 sialo_gm
XBANK outp outn code0 code1 code2 0 run vdd 0 sialo_bank
XCFP outp 0 sky130_fd_pr__cap_mim_m3_1 w=21.8 l=21.8
XCFN outn 0 sky130_fd_pr__cap_mim_m3_1 w=21.8 l=21.8

* tank and its loads
XSPIRAL outp outn 0 sialo_spiral
XKICK outp outn en run kicked_kick run_late vdd 0 sialo_kick
XBUFFER outp outn iref run clk vdd 0 sialo_buffer
XDETECTOR outp outn iref en run kicked clk_div trim ready code0 code1 code2 0 vdd 0 sialo_detector
CWTAPP outp 0 15f
CWTAPN outn 0 15f
CWCLK clk 0 20f

* differential test current
Iinjp 0 outp dc 0 ac 1
Iinjn 0 outn dc 0 ac 1 180

.control
set num_threads=1
op
let tail_ma = @m.xgm.xmtail.msky130_fd_pr__nfet_01v8[id]*1e3
let tail_vds = v(xgm.tail)
let tail_vdsat = @m.xgm.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
let tail_margin = tail_vds - tail_vdsat
let common_mode = (v(outp)+v(outn))/2
let gate_bias = v(xgm.gp)
let nmos_vds = v(outp) - v(xgm.tail)
let nmos_vdsat = @m.xgm.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
let nmos_gm_ms = @m.xgm.xmn1.msky130_fd_pr__nfet_01v8[gm]*1e3
let pmos_vsd = v(vdd) - v(outp)
let pmos_vdsat = @m.xgm.xmp1.msky130_fd_pr__pfet_01v8[vdsat]
let pmos_gm_ms = @m.xgm.xmp1.msky130_fd_pr__pfet_01v8[gm]*1e3
let trim_ua = i(Vtrim)*1e6
print tail_ma tail_vds tail_vdsat tail_margin common_mode gate_bias
print nmos_vds nmos_vdsat nmos_gm_ms pmos_vsd pmos_vdsat pmos_gm_ms trim_ua

ac lin 601 1.2g 2.8g
let vd = v(outp) - v(outn)
let y_total = 1/vd
let y_pair = (i(Vsensep) - i(Vsensen))/2/vd
let y_tank = y_total - y_pair
let b_total = imag(y_total)
let g_pair = real(y_pair)
let g_tank = real(y_tank)
meas ac f0 when b_total=0 cross=1
meas ac g_pair_f0 find g_pair at=f0
meas ac g_tank_f0 find g_tank at=f0
let f0_ghz = f0*1e-9
let r_tank = 1/g_tank_f0
let loop_gain = -g_pair_f0/g_tank_f0
print f0_ghz r_tank loop_gain
.endc
.end
