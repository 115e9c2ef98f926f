PUFICA operating point at inp = vdd, zero sense, with saturation margins
.include ../ip/pufica.spice
.include drive.spice
.param vdd=3.3 vref=1.5 cload=2p g20=0
.param fs={0.1/(1+g20)}

vsup vdd 0 {vdd}
x1 vdd 0 inp inn ref out g20 en pufica

* MODE AND ENABLE PINS, TIED TO THE SUPPLY OR TO 0
vg gsrc 0 {g20*vdd}
ve esrc 0 {vdd}
vp psrc 0 {vdd}
vd psrc nsrc dc 0

.control
op
let fold_drop = v(vdd) - v(x1.suma)
let o1 = v(x1.o1)
let fbg = v(x1.fbg)
let idd_ua = -i(vsup) * 1e6
print fold_drop o1 fbg idd_ua

* CORE DEVICES FROM THE NETS LABELLED IN ITS LAYOUT
* The extracted core renames its devices, so M1 and MT3 give their Vds alone.
let m1_vds = v(x1.suma) - v(x1.xcore.s1)
let mt3_vds = v(x1.xcore.s3)
print m1_vds mt3_vds

* FOLD AND OUTPUT DEVICES FROM THE NETS LABELLED IN THEIR LAYOUTS
let mp1_vds = v(x1.xfold.sp1) - v(x1.suma)
let mc1_vds = v(x1.suma) - v(x1.o1)
let mnc1_vds = v(x1.o1) - v(x1.xfold.n1)
let mn1_vds = v(x1.xfold.n1) - v(x1.xfold.r1)
let md_vds = v(out)
let ml_vds = v(vdd) - v(out)
print mp1_vds mc1_vds mnc1_vds mn1_vds md_vds ml_vds
.endc
.end
