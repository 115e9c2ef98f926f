PUFICA wake-up from en rising, full-scale sense at inp = vdd
.include ../ip/pufica.spice
.include drive.spice
.param vdd=3.3 vref=1.5 cload=2p g20=0
.param fs={0.1/(1+g20)}
.csparam vddc={vdd}

vsup vdd 0 {vdd}
x1 vdd 0 inp inn ref out g20 en pufica
vp psrc 0 {vdd}
vd psrc nsrc {fs}
vg gsrc 0 {g20*vdd}

* EN RISES AT 2 US WITH A 1 NS EDGE
ve esrc 0 pwl(0 0 2u 0 2.001u {vdd})

.control
set appendwrite
save v(en) v(out) v(ref) v(x1.xbias.s2) v(x1.xbias.sx)

* REFERENCE: DC OPERATING POINT WITH EN HIGH
alter @ve[pwl] = [ 0 $&vddc 1 $&vddc ]
op
let bias = v(x1.xbias.s2)
settype notype bias
write wakeup.raw bias

* POWER-DOWN, THEN EN RISES
alter @ve[pwl] = [ 0 0 2e-6 0 2.001e-6 $&vddc ]
tran 2n 7u 0 2n
let en = v(en)
let vo = v(out) - v(ref)
let bias = v(x1.xbias.s2)
let start_gate = v(x1.xbias.sx)
settype notype en vo bias start_gate
write wakeup.raw en vo bias start_gate
.endc
.end
