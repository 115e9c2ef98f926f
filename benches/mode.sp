PUFICA mode change at 50 mV of sense, 10 to 20 V/V and back
.include ../ip/pufica.spice
.include drive.spice
.param vdd=3.3 vref=1.5 cload=2p g20=0

vsup vdd 0 {vdd}
x1 vdd 0 inp inn ref out g20 en pufica
vp psrc 0 {vdd}
vd psrc nsrc 0.05
ve esrc 0 {vdd}

* G20 RISES AT 2 US AND FALLS AT 4 US, 1 NS EDGES, FROM THE LEVEL THAT g20 SETS
vg gsrc 0 pwl(0 {g20*vdd} 2u {g20*vdd} 2.001u {(1-g20)*vdd} 4u {(1-g20)*vdd} 4.001u {g20*vdd})

.control
save v(g20) v(out) v(ref) v(x1.xbias.s2)

* BIAS CHECK
op
let bias_mv = v(x1.xbias.s2) * 1e3
print bias_mv

tran 0.5n 6u 0 0.5n
let mode = v(g20)
let vo = v(out) - v(ref)
settype notype mode vo
write mode.raw mode vo
.endc
.end
