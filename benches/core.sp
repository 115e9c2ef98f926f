PUFICA core alone, gain spread over input common mode
.include ../ip/pufica.spice
.include drive.spice
.param vdd=3.3 vref=1.5 cload=2p g20=0
.csparam vddc={vdd}
.csparam fsc={0.1/(1+g20)}

vsup vdd 0 {vdd}
xbias vdd 0 vbt vbp vbpc vbnc vbpo ena enb ldy pufica_bias
xcore inp inn ref out suma sumb vbt 0 tap10 tap20 fbg pufica_core
xsel vdd 0 g20 en tap10 tap20 fbg g20b g20d enb ena pufica_sel

* FOLD NODES HELD WHERE THE FOLD PUTS THEM AT TT
vsa suma 0 {vdd-0.52}
vsb sumb 0 {vdd-0.52}

* out is forced at ref and 1 V above it, and the summing-current difference is
* interpolated to zero, so no loop closes around the core
vout outsrc 0 dc {vref}
rout outsrc out 50

vp psrc 0 {vdd}
vd psrc nsrc dc 0
vg gsrc 0 {g20*vdd}
ve esrc 0 {vdd}

.control
save v(out) v(ref) v(inp) v(inn) i(vsa) i(vsb)
let cmstep = (vddc - 1.8) / 8
let cmstop = vddc + cmstep / 10

* ZERO AND FULL-SCALE SENSE, OUT AT REF AND REF + 1 V
foreach level 0 1
  let sense = $level * fsc
  alter vd dc=$&sense
  foreach lift 0 1
    alter vout dc=1.5+$lift
    dc vp 1.8 $&cmstop $&cmstep
    let isum = i(vsb) - i(vsa)
    let vo = v(out) - v(ref)
    let vid = v(inp) - v(inn)
  end
end

* NULL OF EACH SENSE LEVEL, THEN THE GAIN BETWEEN THEM
let out0 = dc1.vo + (dc2.vo - dc1.vo) * dc1.isum / (dc1.isum - dc2.isum)
let out1 = dc3.vo + (dc4.vo - dc3.vo) * dc3.isum / (dc3.isum - dc4.isum)
let gain = (out1 - out0) / (dc3.vid - dc1.vid)
let step = 0
while step < length(gain)
  let value = gain[step]
  echo gain = $&value
  let step = step + 1
end
let spread_pct = 100 * (vecmax(gain) - vecmin(gain)) / mean(gain)
print spread_pct
.endc
.end
