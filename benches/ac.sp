PUFICA closed-loop response into the load
.include ../ip/pufica.spice
.include drive.spice
.param vdd=3.3 vref=1.5 cload=2p g20=0
.param fs={0.1/(1+g20)}
.csparam vddc={vdd}

vsup vdd 0 {vdd}
x1 vdd 0 inp inn ref out g20 en pufica

* MODE AND ENABLE PINS, TIED TO THE SUPPLY OR TO 0
vg gsrc 0 {g20*vdd}
ve esrc 0 {vdd}

* 1 V DIFFERENTIAL, SPLIT ABOUT THE COMMON MODE
vp psrc 0 dc {vdd} ac 0.5
vd psrc nsrc dc {fs/2} ac 1

.control
set appendwrite
save v(out) v(ref) v(x1.xbias.s2)

* BIAS CHECK
op
let bias_mv = v(x1.xbias.s2) * 1e3
print bias_mv

* INP AT VDD, THEN AT 1.8 V
ac dec 40 10k 1g
let vo = v(out) - v(ref)
settype notype vo
write ac.raw vo
alter vp dc=1.8
ac dec 40 10k 1g
let vo = v(out) - v(ref)
settype notype vo
write ac.raw vo
.endc
.end
