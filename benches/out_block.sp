PUFICA output stage alone into the divider and 2 pF, gain and range of out over o1
.include ../ip/pufica.spice
.include drive.spice
.param vdd=3.3 vref=1.5 cload=2p g20=0
.csparam vddc={vdd}

vsup vdd 0 {vdd}
xbias vdd 0 vbt vbp vbpc vbnc vbpo ena enb ldy pufica_bias
xcore inp inn ref out suma sumb vbt 0 tap10 tap20 fbg pufica_core
xsel vdd 0 g20 en tap10 tap20 fbg g20b g20d enb ena pufica_sel
xout vdd 0 o1 out vbpo g20b g20d enb ldy pufica_out

* FOLD NODES HELD WHERE THE FOLD PUTS THEM AT TT
vsa suma 0 {vdd-0.52}
vsb sumb 0 {vdd-0.52}

* o1 is swept rail to rail through 10 kOhm. It takes no DC current with en and ldy
* high, so the figures are the stage's own limits into its load.
vo1 o1src 0 dc 1
ro1 o1src o1 10k

vp psrc 0 {vdd}
vd psrc nsrc dc 0
vg gsrc 0 {g20*vdd}
ve esrc 0 {vdd}

.control
save v(out) v(ref) v(o1) v(vbpo) v(ldy)

* BIAS CHECK
op
let vbpo_drop = vddc - v(vbpo)
let ldy = v(ldy)
print vbpo_drop ldy

* RANGE OF OUT OVER o1
let stop = vddc + 0.005
dc vo1 0 $&stop 0.01
let span = v(out) - v(ref)
let out_max = vecmax(v(out))
let out_min = vecmin(v(out))
let span_max = vecmax(span)
let span_min = vecmin(span)
print out_max out_min span_max span_min

* o1 THAT HOLDS EACH END OF THE SPAN
meas dc o1_top find v(o1) when span=1
meas dc o1_bottom find v(o1) when span=0

* MARGIN BEYOND EACH END OF THE SPAN REF TO REF + 1 V
let margin_top = span_max - 1
let margin_bottom = -span_min
print margin_top margin_bottom

* GAIN AT THE TOP OF THE SPAN AGAINST MID-SPAN
* The load leaving saturation near vdd shows as the gain falling at out = ref + 1 V.
let gain = -deriv(v(out))
meas dc gain_top find gain when span=1
meas dc gain_mid find gain when span=0.5
let top_gain_ratio = gain_top / gain_mid
print top_gain_ratio
.endc
.end
