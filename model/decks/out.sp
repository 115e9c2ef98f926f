PUFICA model bench: the output stage loaded by the divider and 2 pF, both ports held
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/drive.spice
.param cload=2p

vsup vdd 0 {vdd}
xbias vdd 0 vbt vbp vbpc vbnc vbpo ena enb ldy pufica_bias
xcore inp inn ref out suma sumb vbt 0 tap10 tap20 fbg pufica_core
xsel vdd 0 g20 en tap10 tap20 fbg g20b g20d enb ena pufica_sel
xout vdd 0 o1 out vbpo g20b g20d enb ldy pufica_out
xwt vbt 0 cparasitic C=10f
xw10 tap10 0 cparasitic C=5f
xw20 tap20 0 cparasitic C=5f
xwfb fbg 0 cparasitic C=5f
xwg g20b 0 cparasitic C=10f
xwd g20d 0 cparasitic C=10f
xwe ena 0 cparasitic C=10f
xwf enb 0 cparasitic C=10f
vsa suma 0 @SUMA@
vsb sumb 0 @SUMB@
vp psrc 0 @CM@
vd psrc nsrc @SENSE@
bg gsrc 0 v=@G20@*v(vdd)
be esrc 0 v=v(vdd)
vo1 o1 0 dc @O1@ ac 0
vout out 0 dc @OUT@ ac 0

.control
set appendwrite
op
@DEVICES@
let i_out = i(vout)
print i_out

* Y PARAMETERS, O1 DRIVEN THEN OUT DRIVEN
alter @vo1[acmag]=1
ac dec 40 10k 1g
let i1 = i(vo1)
let i2 = i(vout)
settype notype i1 i2
write out.raw i1 i2
alter @vo1[acmag]=0
alter @vout[acmag]=1
ac dec 40 10k 1g
let i1 = i(vo1)
let i2 = i(vout)
settype notype i1 i2
write out.raw i1 i2
.endc
.end
