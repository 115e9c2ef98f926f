PUFICA model bench: the fold loaded by the core, o1 held at its operating point
.include @HEADER@
.include @NETLIST@

vsup vdd 0 {vdd}
xbias vdd 0 vbt vbp vbpc vbnc vbpo ena enb ldy pufica_bias
xcore inp inn ref out suma sumb vbt 0 tap10 tap20 fbg pufica_core
xsel vdd 0 g20 en tap10 tap20 fbg g20b g20d enb ena pufica_sel
xfold vdd 0 suma sumb o1 vbp vbpc vbnc pufica_fold
xwa suma 0 cparasitic C=10f
xwb sumb 0 cparasitic C=10f
xwt vbt 0 cparasitic C=10f
xw10 tap10 0 cparasitic C=5f
xw20 tap20 0 cparasitic C=5f
xwfb fbg 0 cparasitic C=5f
xwg g20b 0 cparasitic C=10f
xwd g20d 0 cparasitic C=10f
xwe ena 0 cparasitic C=10f
xwf enb 0 cparasitic C=10f
vg g20 0 {@G20@*vdd}
ve en 0 {vdd}
vr ref 0 {vref}
vo out 0 @OUT@
vip inp 0 @CM@
vin inn 0 @CM_INN@
vo1 o1 0 dc @O1@ ac 0
ia 0 suma dc 0 ac 0
ib 0 sumb dc 0 ac 0

.control
set appendwrite
op
@DEVICES@
let v_sp1 = v(xfold.sp1)
let v_sp2 = v(xfold.sp2)
let v_r1 = v(xfold.r1)
let v_r2 = v(xfold.r2)
let i_o1 = i(vo1)
print v_sp1 v_sp2 v_r1 v_r2 i_o1

* CURRENT GAIN FROM EACH SUMMING NODE, THEN THE ADMITTANCE AT O1
alter @ia[acmag]=1
ac dec 40 10k 1g
let io1 = i(vo1)
settype notype io1
write fold.raw io1
alter @ia[acmag]=0
alter @ib[acmag]=1
ac dec 40 10k 1g
let io1 = i(vo1)
settype notype io1
write fold.raw io1
alter @ib[acmag]=0
alter @vo1[acmag]=1
ac dec 40 10k 1g
let io1 = i(vo1)
settype notype io1
write fold.raw io1
.endc
.end
