* nets of every device of the five blocks, written by benches/stop.py --nets
.save v(clk_div) v(code0) v(code1) v(code2) v(en) v(iref)
.save v(outn) v(outp) v(ready) v(vdd) v(xdut.clk) v(xdut.code0_l)
.save v(xdut.code1_l) v(xdut.code2_l) v(xdut.kicked) v(xdut.run) v(xdut.run_late) v(xdut.trim)
.save v(xdut.xbuffer.amp) v(xdut.xbuffer.ampb) v(xdut.xbuffer.bias) v(xdut.xbuffer.clkb) v(xdut.xbuffer.g1) v(xdut.xbuffer.gate)
.save v(xdut.xbuffer.gateb) v(xdut.xbuffer.gn) v(xdut.xbuffer.gp) v(xdut.xbuffer.h1) v(xdut.xbuffer.mirror) v(xdut.xbuffer.pbias)
.save v(xdut.xbuffer.rsrc) v(xdut.xbuffer.rsw) v(xdut.xbuffer.run_b) v(xdut.xbuffer.s1) v(xdut.xbuffer.setb) v(xdut.xbuffer.stack)
.save v(xdut.xbuffer.tail) v(xdut.xcore.xbank.bottom) v(xdut.xcore.xbank.run_b) v(xdut.xcore.xbank.top) v(xdut.xcore.xbank.vcm) v(xdut.xcore.xbank.xb0u0.gate)
.save v(xdut.xcore.xbank.xb0u0.hold) v(xdut.xcore.xbank.xb0u0.on_b) v(xdut.xcore.xbank.xb0u0.sn) v(xdut.xcore.xbank.xb0u0.sp) v(xdut.xcore.xbank.xb1u0.gate) v(xdut.xcore.xbank.xb1u0.hold)
.save v(xdut.xcore.xbank.xb1u0.on_b) v(xdut.xcore.xbank.xb1u0.sn) v(xdut.xcore.xbank.xb1u0.sp) v(xdut.xcore.xbank.xb1u1.gate) v(xdut.xcore.xbank.xb1u1.hold) v(xdut.xcore.xbank.xb1u1.on_b)
.save v(xdut.xcore.xbank.xb1u1.sn) v(xdut.xcore.xbank.xb1u1.sp) v(xdut.xcore.xbank.xb2u0.gate) v(xdut.xcore.xbank.xb2u0.hold) v(xdut.xcore.xbank.xb2u0.on_b) v(xdut.xcore.xbank.xb2u0.sn)
.save v(xdut.xcore.xbank.xb2u0.sp) v(xdut.xcore.xbank.xb2u1.gate) v(xdut.xcore.xbank.xb2u1.hold) v(xdut.xcore.xbank.xb2u1.on_b) v(xdut.xcore.xbank.xb2u1.sn) v(xdut.xcore.xbank.xb2u1.sp)
.save v(xdut.xcore.xbank.xb2u2.gate) v(xdut.xcore.xbank.xb2u2.hold) v(xdut.xcore.xbank.xb2u2.on_b) v(xdut.xcore.xbank.xb2u2.sn) v(xdut.xcore.xbank.xb2u2.sp) v(xdut.xcore.xbank.xb2u3.gate)
.save v(xdut.xcore.xbank.xb2u3.hold) v(xdut.xcore.xbank.xb2u3.on_b) v(xdut.xcore.xbank.xb2u3.sn) v(xdut.xcore.xbank.xb2u3.sp) v(xdut.xcore.xgm.gn) v(xdut.xcore.xgm.gp)
.save v(xdut.xcore.xgm.mid) v(xdut.xcore.xgm.mid1) v(xdut.xcore.xgm.nbias) v(xdut.xcore.xgm.nsrc) v(xdut.xcore.xgm.nsw) v(xdut.xcore.xgm.pref)
.save v(xdut.xcore.xgm.pulse) v(xdut.xcore.xgm.pulse1_b) v(xdut.xcore.xgm.pulse_b) v(xdut.xcore.xgm.run_b) v(xdut.xcore.xgm.slow) v(xdut.xcore.xgm.slow1)
.save v(xdut.xcore.xgm.tail) v(xdut.xcore.xgm.tbsw) v(xdut.xdetector.a1) v(xdut.xdetector.a2) v(xdut.xdetector.a3) v(xdut.xdetector.above)
.save v(xdut.xdetector.aboven) v(xdut.xdetector.bottom) v(xdut.xdetector.clkn) v(xdut.xdetector.clkp) v(xdut.xdetector.enb) v(xdut.xdetector.gn)
.save v(xdut.xdetector.gp) v(xdut.xdetector.hclear) v(xdut.xdetector.hold) v(xdut.xdetector.lbias) v(xdut.xdetector.ldump) v(xdut.xdetector.lmirror)
.save v(xdut.xdetector.ltail) v(xdut.xdetector.n1) v(xdut.xdetector.n2) v(xdut.xdetector.n3) v(xdut.xdetector.p1) v(xdut.xdetector.p2)
.save v(xdut.xdetector.q1) v(xdut.xdetector.q2) v(xdut.xdetector.q3) v(xdut.xdetector.q4) v(xdut.xdetector.r1) v(xdut.xdetector.r2)
.save v(xdut.xdetector.rclear) v(xdut.xdetector.readyb) v(xdut.xdetector.rep) v(xdut.xdetector.rn) v(xdut.xdetector.rst) v(xdut.xdetector.rstb)
.save v(xdut.xdetector.run_b) v(xdut.xdetector.set) v(xdut.xdetector.setn) v(xdut.xdetector.tail) v(xdut.xdetector.target) v(xdut.xdetector.top)
.save v(xdut.xdetector.vb) v(xdut.xdetector.vb2) v(xdut.xdetector.vf) v(xdut.xdetector.x1) v(xdut.xdetector.x2) v(xdut.xdetector.xf1.m1)
.save v(xdut.xdetector.xf1.m2) v(xdut.xdetector.xf1.m3) v(xdut.xdetector.xf1.m4) v(xdut.xdetector.xf1.s1) v(xdut.xdetector.xf1.s2) v(xdut.xdetector.xf1.s3)
.save v(xdut.xdetector.xf2.m1) v(xdut.xdetector.xf2.m2) v(xdut.xdetector.xf2.m3) v(xdut.xdetector.xf2.m4) v(xdut.xdetector.xf2.s1) v(xdut.xdetector.xf2.s2)
.save v(xdut.xdetector.xf2.s3) v(xdut.xdetector.xf3.m1) v(xdut.xdetector.xf3.m2) v(xdut.xdetector.xf3.m3) v(xdut.xdetector.xf3.m4) v(xdut.xdetector.xf3.s1)
.save v(xdut.xdetector.xf3.s2) v(xdut.xdetector.xf3.s3) v(xdut.xdetector.xf4.m1) v(xdut.xdetector.xf4.m2) v(xdut.xdetector.xf4.m3) v(xdut.xdetector.xf4.m4)
.save v(xdut.xdetector.xf4.s1) v(xdut.xdetector.xf4.s2) v(xdut.xdetector.xf4.s3) v(xdut.xdivider.clear) v(xdut.xdivider.clearb) v(xdut.xdivider.enb)
.save v(xdut.xdivider.g1) v(xdut.xdivider.gateb) v(xdut.xdivider.l1) v(xdut.xdivider.latched) v(xdut.xdivider.m1) v(xdut.xdivider.m2)
.save v(xdut.xdivider.ma) v(xdut.xdivider.master) v(xdut.xdivider.mb) v(xdut.xdivider.mf) v(xdut.xdivider.out1) v(xdut.xdivider.out2)
.save v(xdut.xdivider.out3) v(xdut.xdivider.q1) v(xdut.xdivider.q2) v(xdut.xdivider.q3) v(xdut.xdivider.q3b) v(xdut.xdivider.q3d)
.save v(xdut.xdivider.q3db) v(xdut.xdivider.r1) v(xdut.xdivider.runb) v(xdut.xdivider.sa) v(xdut.xdivider.sb) v(xdut.xdivider.sf)
.save v(xdut.xdivider.timeout) v(xdut.xdivider.timeout_b) v(xdut.xdivider.timeout_top) v(xdut.xdivider.xl0.fb) v(xdut.xdivider.xl0.s) v(xdut.xdivider.xl0.sb)
.save v(xdut.xdivider.xl1.fb) v(xdut.xdivider.xl1.s) v(xdut.xdivider.xl1.sb) v(xdut.xdivider.xl2.fb) v(xdut.xdivider.xl2.s) v(xdut.xdivider.xl2.sb)
.save v(xdut.xdivider.xs1.n1) v(xdut.xdivider.xs1.n2) v(xdut.xdivider.xs1.x) v(xdut.xdivider.xs1.y) v(xdut.xdivider.xs1.z) v(xdut.xdivider.xs2.n1)
.save v(xdut.xdivider.xs2.n2) v(xdut.xdivider.xs2.x) v(xdut.xdivider.xs2.y) v(xdut.xdivider.xs2.z) v(xdut.xdivider.xs3.n1) v(xdut.xdivider.xs3.n2)
.save v(xdut.xdivider.xs3.x) v(xdut.xdivider.xs3.y) v(xdut.xdivider.xs3.z) v(xdut.xkick.drive) v(xdut.xkick.en_b) v(xdut.xkick.fire)
.save v(xdut.xkick.fire_b) v(xdut.xkick.fire_n) v(xdut.xkick.kicked_b) v(xdut.xkick.late) v(xdut.xkick.late_b) v(xdut.xkick.m1)
.save v(xdut.xkick.m2) v(xdut.xkick.m3) v(xdut.xkick.predrive) v(xdut.xkick.ramp) v(xdut.xkick.run_b) v(xdut.xkick.s3)
.save v(xdut.xkick.side) v(xdut.xkick.side_b) v(xdut.xkick.sink) v(xdut.xkick.toggle) v(xdut.xkick.top)
