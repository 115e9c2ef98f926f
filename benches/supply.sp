PUFICA supply current, idle and full scale
.include ../ip/pufica.spice
.include drive.spice
.param vdd=3.3 vref=1.5 cload=2p g20=0
.param fs={0.1/(1+g20)}

vsup vdd 0 {vdd}
x1 vdd 0 inp inn ref out g20 en pufica

* MODE AND ENABLE PINS, TIED TO THE SUPPLY OR TO 0
vg gsrc 0 {g20*vdd}
ve esrc 0 {vdd}

vp psrc 0 {vdd}
vd psrc nsrc pwl(0 0 2u 0 2.001u {fs})

.control
save i(vsup) v(x1.xbias.s2)
tran 2n 4u
meas tran idle avg i(vsup) from=1u to=2u
meas tran full avg i(vsup) from=3u to=4u
meas tran bias avg v(x1.xbias.s2) from=1u to=2u

* BIAS CHECK, ON THE TRANSIENT
let bias_mv = bias * 1e3
print bias_mv

* BOTH ARE JUDGED
let idd_ma = -idle * 1e3
print idd_ma
let idd_ma = -full * 1e3
print idd_ma
.endc
.end
