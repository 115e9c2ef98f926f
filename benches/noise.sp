PUFICA input-referred noise, inp at vdd
.include ../ip/pufica.spice
.include drive.spice
.param vdd=3.3 vref=1.5 cload=2p g20=0
.param fs={0.1/(1+g20)}

vsup vdd 0 {vdd}
x1 vdd 0 inp inn ref out g20 en pufica

* MODE AND ENABLE PINS, TIED TO THE SUPPLY OR TO 0
vg gsrc 0 {g20*vdd}
ve esrc 0 {vdd}

vp psrc 0 dc {vdd}
vd psrc nsrc dc {fs/2} ac 1

* KLU breaks .noise, so the default solver stays
.control
* BIAS CHECK
op
let bias_mv = v(x1.xbias.s2) * 1e3
print bias_mv

noise v(out,ref) vd lin 1 100k 100k
setplot noise1
let en_nv = inoise_spectrum * 1e9
print en_nv

* SPECTRUM FOR THE DATASHEET
* en_nv stays on the single-point run above, and this sweep prints nothing. A single
* point gives no integrated-noise plot, so the sweep's spectrum is noise2.
noise v(out,ref) vd dec 20 1k 100meg
setplot noise2
write noise.raw inoise_spectrum
.endc
.end
