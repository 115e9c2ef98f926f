PUFICA gain error, offset and CMRR over input common mode
.include ../ip/pufica.spice
.include drive.spice
.param vdd=3.3 vref=1.5 cload=2p
.csparam vddc={vdd}

vsup vdd 0 {vdd}
x1 vdd 0 inp inn ref out pufica

vp psrc 0 dc {vdd} ac 0
vd psrc nsrc dc 0 ac 0

.control
set appendwrite
save v(out) v(ref) v(inp) v(inn) @n.x1.xbias.xmref.nsg13_hv_nmos[ids]

* Set before any analysis, so that the sweep limits live in the constant plot
let cmstep = (vddc - 1.8) / 8
let cmstop = vddc + cmstep / 10

* BIAS CHECK
op
let iref_ua = @n.x1.xbias.xmref.nsg13_hv_nmos[ids] * 1e6
print iref_ua

* INP FROM 1.8 V TO VDD IN EIGHT EQUAL STEPS, AT 0 AND 100 MV
foreach sense 0 0.1
  alter vd dc=$sense
  dc vp 1.8 $&cmstop $&cmstep
  let vcm = v(inp)
  let vid = v(inp) - v(inn)
  let vo = v(out) - v(ref)
  settype notype vcm vid vo
  write mismatch.raw vcm vid vo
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
