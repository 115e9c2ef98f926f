PUFICA bias start-up on a supply ramp, judged on the tail reference Mref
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
save v(vdd) i(vr) @n.x1.xbias.xmstart.nsg13_hv_nmos[ids] @n.x1.xbias.xmref.nsg13_hv_nmos[ids]

* REFERENCE: DC OPERATING POINT AT THE FULL SUPPLY
* The ramp is held flat for this op, because a failed op falls back to a transient
* op that starts from the ramp's first value, 0 V.
alter @vsup[pwl] = [ 0 $&vddc 1 $&vddc ]
op
let iref = @n.x1.xbias.xmref.nsg13_hv_nmos[ids]
settype notype iref
write startup.raw iref

alter @vsup[pwl] = [ 0 0 $&tramp $&vddc ]
let tstop = tramp + 5e-6
let tmax = tstop / 2000
tran $&tmax $&tstop 0 $&tmax
let vdd = v(vdd)
let iref = @n.x1.xbias.xmref.nsg13_hv_nmos[ids]
let istart = @n.x1.xbias.xmstart.nsg13_hv_nmos[ids]
let ipin = i(vr)
settype notype vdd iref istart ipin
write startup.raw vdd iref istart ipin
.endc
.end
