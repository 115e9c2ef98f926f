PUFICA settling after a full-scale sense step
.include ../ip/pufica.spice
.include drive.spice
.param vdd=3.3 vref=1.5 cload=2p g20=0
.param fs={0.1/(1+g20)}

vsup vdd 0 {vdd}
x1 vdd 0 inp inn ref out g20 en pufica

* MODE AND ENABLE PINS, TIED TO THE SUPPLY OR TO 0
vg gsrc 0 {g20*vdd}
ve esrc 0 {vdd}

* 0 TO FULL SCALE AND BACK, 1 NS EDGES
vp psrc 0 {vdd}
vd psrc nsrc pwl(0 0 1u 0 1.001u {fs} 2u {fs} 2.001u 0)

.control
set appendwrite
save v(out) v(ref) v(psrc) v(nsrc) v(x1.xbias.s2)

* BIAS CHECK
op
let bias_mv = v(x1.xbias.s2) * 1e3
print bias_mv

* INP AT VDD, THEN AT 1.8 V
tran 0.2n 3u 0 0.5n
let vid = v(psrc) - v(nsrc)
let vo = v(out) - v(ref)
settype notype vid vo
write settle.raw vid vo
alter vp dc=1.8
tran 0.2n 3u 0 0.5n
let vid = v(psrc) - v(nsrc)
let vo = v(out) - v(ref)
settype notype vid vo
write settle.raw vid vo
.endc
.end
