PUFICA gain error, offset and CMRR over input common mode
.include ../ip/pufica.spice
.include drive.spice
.param vdd=3.3 vref=1.5 cload=2p g20=0
.param fs={0.1/(1+g20)}
.csparam vddc={vdd}
.csparam fsc={fs}
.csparam gainc={10*(1+g20)}

vsup vdd 0 {vdd}
x1 vdd 0 inp inn ref out g20 en pufica

* MODE AND ENABLE PINS, TIED TO THE SUPPLY OR TO 0
vg gsrc 0 {g20*vdd}
ve esrc 0 {vdd}

vp psrc 0 dc {vdd} ac 0
vd psrc nsrc dc 0 ac 0

.control
set appendwrite
save v(out) v(ref) v(inp) v(inn) v(x1.xbias.s2)

* Set before any analysis, so that the sweep limits live in the constant plot
let cmstep = (vddc - 1.8) / 8
let cmstop = vddc + cmstep / 10

* BIAS CHECK
op
let bias_mv = v(x1.xbias.s2) * 1e3
print bias_mv

* INP FROM 1.8 V TO VDD IN EIGHT EQUAL STEPS, AT ZERO AND FULL-SCALE SENSE
foreach level 0 1
  let sense = $level * fsc
  alter vd dc=$&sense
  dc vp 1.8 $&cmstop $&cmstep
  let vcm = v(inp)
  let vid = v(inp) - v(inn)
  let vo = v(out) - v(ref)
  let nominal = gainc + 0 * vo
  settype notype vcm vid vo nominal
  write mismatch.raw vcm vid vo nominal
end

* 1 MHZ, DIFFERENTIAL THEN COMMON MODE, INP AT VDD
alter vd dc=0
alter @vd[acmag]=1
ac lin 1 1meg 1meg
let vo = v(out) - v(ref)
settype notype vo
write mismatch.raw vo
alter @vd[acmag]=0
alter @vp[acmag]=1
ac lin 1 1meg 1meg
let vo = v(out) - v(ref)
settype notype vo
write mismatch.raw vo
.endc
.end
