PUFICA bias start-up on a supply ramp, judged on the voltage across the multiplier resistor
.include ../ip/pufica.spice
.include drive.spice
.param vdd=3.3 vref=1.5 cload=2p tramp=10u g20=0
.csparam tramp={tramp}
.csparam vddc={vdd}

* SUPPLY RAMP, INP AND EN FOLLOW VDD
vsup vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
x1 vdd 0 inp inn ref out g20 en pufica
bp psrc 0 v = v(vdd)
bg gsrc 0 v={g20}*v(vdd)
be esrc 0 v=v(vdd)
vd psrc nsrc dc 0

.control
set appendwrite
save v(vdd) i(vr) v(x1.xbias.s2) v(x1.xbias.sx)

* REFERENCE: DC OPERATING POINT AT THE FULL SUPPLY
* The ramp is held flat for this op, because a failed op falls back to a transient
* op that starts from the ramp's first value, 0 V.
alter @vsup[pwl] = [ 0 $&vddc 1 $&vddc ]
op
let bias = v(x1.xbias.s2)
settype notype bias
write startup.raw bias

alter @vsup[pwl] = [ 0 0 $&tramp $&vddc ]
let tstop = tramp + 5e-6
let tmax = tstop / 2000
tran $&tmax $&tstop 0 $&tmax
let vdd = v(vdd)
let bias = v(x1.xbias.s2)
let start_gate = v(x1.xbias.sx)
let ipin = i(vr)
settype notype vdd bias start_gate ipin
write startup.raw vdd bias start_gate ipin
.endc
.end
