* sialo clock path, buffer and divider from a sine on the tank nodes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/sialo_buffer.spice
.include ../cells/sialo_divider.spice

.param vdd=1.8 fin=2.3e9
.param vpk=0.3 vcm=1.0 t_en=1n
.csparam fin={fin}
.csparam tstop=60n

* supplies
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}

* tank stand-in, vpk is the peak differential swing
Vinp inp_src 0 sin({vcm} {vpk/2} {fin})
Vinn inn_src 0 sin({vcm} {-vpk/2} {fin})
Rinp inp_src outp 50
Rinn inn_src outn 50
Ctankp outp 0 0.5p
Ctankn outn 0 0.5p

* reference diode like the core's
Iref 0 iref 100u
XMREF iref iref 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

Ven en_src 0 pwl(0 0 {t_en} 0 {t_en+100p} {vdd})
Ren en_src en 50

XBUFFER outp outn iref run clk vdd 0 sialo_buffer
XDIVIDER clk en clk_div run vdd 0 sialo_divider

* wires and the core's enable gates
Cclk clk 0 10f
Crun run 0 100f
Cclkdiv clk_div 0 10f
XLOADCLK clk_div 0 0 vload vload clk_div_b sky130_fd_sc_hd__inv_1

.save v(vdd) v(outp) v(outn) v(clk_div) i(Vdd)
.tran 2p 60n 0 2p

.control
set num_threads=1
run
let clk_share = v(clk_div)/v(vdd)
let in_diff = v(outp) - v(outn)
let failures = 0

* last 17 rising edges of clk_div, newest first, and the fall after each
let rises = vector(17)
let falls = vector(16)
let limit = tstop
let k = 0
while k < 17
  let edge = -1
  meas tran edge when clk_share=0.5 rise=LAST to=$&limit
  if edge < 0
    let failures = failures + 1
    break
  end
  let rises[k] = edge
  let limit = edge - 1p
  let k = k + 1
end
let k = 0
if failures > 0
  let k = 16
end
while k < 16
  let edge = -1
  let start = rises[k+1]
  meas tran edge when clk_share=0.5 fall=1 from=$&start
  if edge < 0
    let failures = failures + 1
    break
  end
  let falls[k] = edge
  let k = k + 1
end

* input period from ten sine periods inside the window
let first_in = -1
let tenth_in = -1
let start = rises[16]
if failures > 0
  let start = 0
end
meas tran first_in when in_diff=0 rise=1 from=$&start
meas tran tenth_in when in_diff=0 rise=11 from=$&start
if first_in < 0
  let failures = failures + 1
end
if tenth_in < 0
  let failures = failures + 1
end

let supply = 1
meas tran supply avg i(Vdd) from=40n to=60n
if supply > 0
  let failures = failures + 1
end

let period = (rises[0] - rises[16])/16
if tstop - rises[0] > 2*period
  echo clk_div stopped before the end of the run
  let failures = failures + 1
end

if failures > 0
  echo measure failed so no figures are given
else
  let in_period = (tenth_in - first_in)/10
  let divide_ratio = period/in_period
  let high_fraction = vecmin(falls - rises[1,16])/period
  let idd_ma = -supply*1e3
  print divide_ratio
  print high_fraction
  print idd_ma
end
.endc
.end
