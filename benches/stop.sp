* sialo wakes and stops at eight phases of a divided period, with a code step
.include ../cells/sialo.spice

.param vdd=1.8 code=0 range=0 qscale=1 iref_held=0 probe_all=0
.param met5_rs=0.0275 met5_ca=6.32 met5_cf=38.85
* each wake lasts past ready and three divided periods at the slowest start: ready comes
* about 62 ns after en at ss_cold, code 0, on the extracted core, and three periods take 11 ns
.param t_en=2n t_on=75n t_sleep=20n
* en falls within two divided periods of the end of t_on, 10 ns at the slowest clock
.param t_fall=10n
.param cycle={t_on+t_fall+t_sleep}
* the last wake runs at the stepped code, so it gets 12 ns more for a slower start
.param t_last=12n
.param t_code={t_en+7*cycle+t_on-10n}
.param t_end={t_en+9*cycle+t_last}
.csparam supply={vdd}
.csparam iref_held={iref_held}
.csparam probe_all={probe_all}
.csparam t_en={t_en}
.csparam t_on={t_on}
.csparam t_fall={t_fall}
.csparam cycle={cycle}
.csparam t_last={t_last}

* supplies
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}

* nine wakes, each followed by at least 20 ns of sleep
* each fall of en is placed by the control section below from the clk_div edges of its own
* wake; these are placeholders after the end of each wake, which it rewrites in time
Ven en_src 0 pwl(0 0
+ {t_en} 0 {t_en+100p} {vdd} {t_en+t_on+t_fall} {vdd} {t_en+t_on+t_fall+100p} 0)
Ren en_src en 50
* with iref_held=0 the reference falls and rises with en
Iref 0 iref pwl(0 0 {t_en} 0 {t_en+100p} 100u)
Riref iref 0 1meg

* code pins step from code to 7-code while the eighth wake runs
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)}
Vcode0 code0_src 0 pwl(0 {vdd*bit0} {t_code} {vdd*bit0} {t_code+100p} {vdd*(1-bit0)})
Vcode1 code1_src 0 pwl(0 {vdd*bit1} {t_code} {vdd*bit1} {t_code+100p} {vdd*(1-bit1)})
Vcode2 code2_src 0 pwl(0 {vdd*bit2} {t_code} {vdd*bit2} {t_code+100p} {vdd*(1-bit2)})
Rcode0 code0_src code0 50
Rcode1 code1_src code1 50
Rcode2 code2_src code2 50
Vrange range_src 0 {vdd*range}
Rrange range_src range 50

XDUT vdd 0 iref en code0 code1 code2 range outp outn clk_div ready sialo

* output loads
XLOADCLK clk_div 0 0 vload vload clk_div_b sky130_fd_sc_hd__inv_1
XLOADREADY ready 0 0 vload vload ready_b sky130_fd_sc_hd__inv_1

.tran 20p {t_end} 0 20p

.option klu
.control
set num_threads=1
set filetype=binary
* with probe_all every node, since the extracted core's nets are named only once signoff has
* extracted it and stop.py takes the device voltage over every device of the five blocks in
* run.sp; that is about 2 GB a run, so the stop rows alone save only what they read
if probe_all > 0.5
  save all
end
save v(vdd) v(en) v(clk_div) v(ready) v(code0) v(outp) v(outn) v(xdut.run) v(xdut.run_late)
let half = supply/2
let rises = vector(9)*cycle + t_en
let pauses = rises + t_on
let pauses[8] = pauses[8] + t_last
let falls = pauses + t_fall

* the run pauses at the end of each wake, and en then falls at the wake's phase, one eighth
* of a divided period more each wake, after the next rise of clk_div
let wake = 0
let pause = pauses[0]
stop when time = $&pause
run
while wake < 9
  let edge0 = -1
  let edge4 = -1
  meas tran edge0 when v(clk_div)=$&half rise=last
  let before = edge0 - 10p
  meas tran edge1 when v(clk_div)=$&half rise=last to=$&before
  let before = edge1 - 10p
  meas tran edge2 when v(clk_div)=$&half rise=last to=$&before
  let before = edge2 - 10p
  meas tran edge3 when v(clk_div)=$&half rise=last to=$&before
  let before = edge3 - 10p
  meas tran edge4 when v(clk_div)=$&half rise=last to=$&before
  if edge4 < rises[wake]
    echo "stop.sp: fewer than five clk_div rises before the end of wake $&wake"
    quit 1
  end
  let phase = wake/8
  if wake > 7
    let phase = 0
  end
  * the 100 ps edge is centred on the phase
  let falls[wake] = edge0 + (edge0 - edge4)/4*(1 + phase) - 50p

  set enwave = "0 0"
  set irefwave = "0 0"
  let index = 0
  while index < 9
    let rise = rises[index]
    let risen = rise + 100p
    let fall = falls[index]
    let fallen = fall + 100p
    set enwave = "$enwave $&rise 0 $&risen $&supply $&fall $&supply $&fallen 0"
    set irefwave = "$irefwave $&rise 0 $&risen 100u $&fall 100u $&fallen 0"
    let index = index + 1
  end
  alter @ven[pwl] = [ $enwave ]
  if iref_held < 0.5
    alter @iref[pwl] = [ $irefwave ]
  end

  delete all
  let wake = wake + 1
  if wake < 9
    let pause = pauses[wake]
    stop when time = $&pause
  end
  resume
end
write stop.raw
.endc
.end
