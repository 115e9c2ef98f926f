PUFICA supply rejection against frequency, inp held at the supply's DC level
.include ../ip/pufica.spice
.include drive.spice
.param vdd=3.3 vref=1.5 cload=2p g20=0
.param fs={0.1/(1+g20)}

* en follows the supply as when tied to it, inp and inn stay put
vsup vdd 0 dc {vdd} ac 0
x1 vdd 0 inp inn ref out g20 en pufica
vp psrc 0 dc {vdd}
vd psrc nsrc dc {fs/2} ac 0
bg gsrc 0 v={g20}*v(vdd)
be esrc 0 v=v(vdd)

.control
set appendwrite
save v(out) v(ref) v(x1.xbias.s2)

* BIAS CHECK
op
let bias_mv = v(x1.xbias.s2) * 1e3
print bias_mv

* DIFFERENTIAL, THEN SUPPLY
alter @vd[acmag]=1
ac dec 20 1k 100meg
let vo = v(out) - v(ref)
settype notype vo
write psrr.raw vo
alter @vd[acmag]=0
alter @vsup[acmag]=1
ac dec 20 1k 100meg
let vo = v(out) - v(ref)
settype notype vo
write psrr.raw vo
.endc
.end
