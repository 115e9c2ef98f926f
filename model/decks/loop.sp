PUFICA model bench: loop gain by a Tian probe at out, inp at vdd
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/drive.spice
.param cload=2p

vsup vdd 0 {vdd}
xbias vdd 0 vbt vbp vbpc vbnc vbpo pufica_bias
xcore inp inn ref out suma sumb vbt 0 pufica_core
xfold vdd 0 suma sumb o1 vbp vbpc vbnc pufica_fold
xout vdd 0 o1 x vbpo pufica_out
vi x out dc 0 ac 0
ii 0 x dc 0 ac 0
xwa suma 0 cparasitic C=10f
xwb sumb 0 cparasitic C=10f
xwt vbt 0 cparasitic C=10f
vp psrc 0 {vdd}
vd psrc nsrc dc @SENSE@

.control
set appendwrite
save v(x) i(vi)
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
.endc
.end
