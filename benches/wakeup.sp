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
save v(en) v(out) v(ref) @n.x1.xbias.xmstart.nsg13_hv_nmos[ids] @n.x1.xbias.xmref.nsg13_hv_nmos[ids]

* REFERENCE: DC OPERATING POINT WITH EN HIGH
alter @ve[pwl] = [ 0 $&vddc 1 $&vddc ]
op
let iref = @n.x1.xbias.xmref.nsg13_hv_nmos[ids]
settype notype iref
write wakeup.raw iref

* POWER-DOWN, THEN EN RISES
alter @ve[pwl] = [ 0 0 2e-6 0 2.001e-6 $&vddc ]
tran 2n 7u 0 2n
let en = v(en)
let vo = v(out) - v(ref)
let iref = @n.x1.xbias.xmref.nsg13_hv_nmos[ids]
let istart = @n.x1.xbias.xmstart.nsg13_hv_nmos[ids]
settype notype en vo iref istart
write wakeup.raw en vo iref istart
.endc
.end
