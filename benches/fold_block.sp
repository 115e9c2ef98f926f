PUFICA fold alone, current gain from the summing nodes into o1 with o1 held
.include ../ip/pufica.spice
.include drive.spice
.param vdd=3.3 vref=1.5 cload=2p g20=0
.param vo1=0.96
.csparam delta=0.25e-6

vsup vdd 0 {vdd}
vfold vdd vddf 0          ; the fold's own supply current, both sources
xbias vdd 0 vbt vbp vbpc vbnc vbpo ena enb ldy pufica_bias
xfold vddf 0 suma sumb o1 vbp vbpc vbnc pufica_fold
xout vdd 0 o1 out vbpo g20b g20d enb ldy pufica_out

* ENABLE AND MODE LINES THROUGH THE SOURCE IMPEDANCE
vena enasrc 0 {vdd}
rena enasrc ena 50
venb enbsrc 0 0
renb enbsrc enb 50
vg20b g20bsrc 0 {vdd}
rg20b g20bsrc g20b 50
vg20d g20dsrc 0 0
rg20d g20dsrc g20d 50

* UNUSED DRIVE INPUTS
vp psrc 0 {vdd}
vd psrc nsrc dc 0
vg gsrc 0 {g20*vdd}
ve esrc 0 {vdd}

* CORE DC CURRENTS
* Two copies of the core's tails on each summing node carry its DC current at every
* corner, and their drains are the feed's source impedance.
xta1 suma vbt 0 0 sg13_hv_nmos w=120u l=4u ng=8
xta4 suma vbt 0 0 sg13_hv_nmos w=120u l=4u ng=8
xtb2 sumb vbt 0 0 sg13_hv_nmos w=120u l=4u ng=8
xtb3 sumb vbt 0 0 sg13_hv_nmos w=120u l=4u ng=8

* DIFFERENTIAL STEP
* Each summing current moves by delta either way, so their difference moves by 4 delta.
isa 0 suma dc 0
isb sumb 0 dc 0

* o1 held near where the amplifier puts it (0.92 to 1.02 V over the corners)
vo1 o1 0 dc {vo1}

.control
save v(vdd) v(suma) v(sumb) v(o1) v(vbt) v(vbp) v(xfold.nd) v(xfold.sp1) v(xfold.sp2) i(vo1) i(vsup) i(vfold)

* STEP BOTH WAYS
alter isa dc = -$&delta
alter isb dc = -$&delta
op
let io1_low = i(vo1)
alter isa dc = $&delta
alter isb dc = $&delta
op
let io1_high = i(vo1)

* o1 current from the fold against the summing-current difference
let current_gain = (io1_high - op1.io1_low) / (4 * delta)
print current_gain

* OPERATING POINT AT ZERO STEP
alter isa dc = 0
alter isb dc = 0
op
let fold_drop = v(vdd) - v(suma)
let o1_dc_ua = i(vo1) * 1e6
let nd = v(xfold.nd)
let idd_ua = -i(vsup) * 1e6
let source_ua = i(vfold) * 1e6 / 2
print fold_drop o1_dc_ua nd idd_ua source_ua
.endc
.end
