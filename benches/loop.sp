PUFICA loop gain by a Tian probe at out, zero and full-scale sense
.include ../ip/pufica.spice
.include drive.spice
.param vdd=3.3 vref=1.5 cload=2p g20=0
.csparam fsc={0.1/(1+g20)}

vsup vdd 0 {vdd}

* LEAVES WIRED AS THE TOP LEVEL, LOOP BROKEN AT OUT
xbias vdd 0 vbt vbp vbpc vbnc vbpo ena enb ldy pufica_bias
xcore inp inn ref_w out_w suma sumb vbt 0 tap10 tap20 fbg pufica_core
xsel vdd 0 g20 en tap10 tap20 fbg g20b g20d enb ena pufica_sel
xfold vdd 0 suma sumb o1 vbp vbpc vbnc pufica_fold
xout vdd 0 o1_w x vbpo g20b g20d enb ldy pufica_out
vi x out dc 0 ac 0
ii 0 x dc 0 ac 0

* WIRING OF IP/PUFICA.SPICE; the break sits between the output stage and out's trunk
xwiring 0 suma sumb vbt tap10 tap20 fbg g20b g20d ena enb vbp vbpc vbnc vbpo ldy o1 o1_w out out_w
+ ref ref_w pufica_wiring

vp psrc 0 {vdd}
vd psrc nsrc dc 0
vg gsrc 0 {g20*vdd}
ve esrc 0 {vdd}

.control
set appendwrite
save v(x) i(vi) v(xbias.s2)

* BIAS CHECK
op
let bias_mv = v(xbias.s2) * 1e3
print bias_mv

* ZERO SENSE, THEN FULL SCALE
foreach level 0 1
  let sense = $level * fsc
  alter vd dc=$&sense
  alter @vi[acmag]=1
  alter @ii[acmag]=0
  ac dec 40 10k 2g
  let vx = v(x)
  let ix = i(vi)
  settype notype vx ix
  write loop.raw vx ix
  alter @vi[acmag]=0
  alter @ii[acmag]=1
  ac dec 40 10k 2g
  let vx = v(x)
  let ix = i(vi)
  settype notype vx ix
  write loop.raw vx ix
end
.endc
.end
