PUFICA bias alone, tail current over the supply and the fold's current against the tails
.include ../ip/pufica.spice
.include drive.spice
.param vdd=3.3 vref=1.5 cload=2p g20=0

vsup vdd 0 {vdd}
xbias vdd 0 vbt vbp vbpc vbnc vbpo en enb ldy pufica_bias

* LOADS
* The core's tails on vbt, the fold on vbp, vbpc and vbnc, the output stage on vbpo. The
* core's vss pin returns through vtail, so i(vtail) is the four tails' current, and the
* fold's vdd pin through vfold, so i(vfold) is its two sources' current. fbg is joined to
* tap10 directly, as the 10 V/V switch would.
xcore inp inn ref out suma sumb vbt tails tap10 tap20 tap10 pufica_core
vtail tails 0 dc 0
xfold foldvdd 0 suma sumb o1 vbp vbpc vbnc pufica_fold
vfold vdd foldvdd dc 0
xout vdd 0 o1 out vbpo g20b g20d enb ldy pufica_out

* INPUTS
* inp, ena and the 10 V/V select follow the supply, enb and g20d sit at 0
bp psrc 0 v=v(vdd)
vd psrc nsrc dc 0
be esrc 0 v=v(vdd)
rb bsrc enb 50
vb bsrc 0 dc 0
bgb gbsrc 0 v=v(vdd)
rgb gbsrc g20b 50
rgd gdsrc g20d 50
vgd gdsrc 0 dc 0
vg gsrc 0 dc 0

* OUT HELD AT REF
vout outsrc 0 dc {vref}
rout outsrc out 50

.control
save i(vtail) i(vfold) v(xbias.s2) v(vbt)
dc vsup 3.0 3.6 0.3
let itail_ua = abs(i(vtail)) * 1e6
let vs2_mv = v(xbias.s2) * 1e3
print itail_ua vs2_mv v(vbt)

* CHANGE FROM 3.0 TO 3.6 V, AGAINST THE CURRENT AT 3.3 V
let itail_30 = itail_ua[0]
let itail_33 = itail_ua[1]
let itail_36 = itail_ua[2]
let tail_change_pct = 100 * abs(itail_36 - itail_30) / itail_33
print itail_33 tail_change_pct

* ONE TAIL AND THE FOLD AGAINST THE TAILS, AT THE CORNER'S SUPPLY
op
let tail_ua = abs(i(vtail)) * 1e6 / 4
let fold_tail_ratio = abs(i(vfold)) / abs(i(vtail))
print tail_ua fold_tail_ratio
.endc
.end
