PUFICA gain from sense plateaus, inp at vdd
.include ../ip/pufica.spice
.include drive.spice
.param vdd=3.3 vref=1.5 cload=2p g20=0
.param fs={0.1/(1+g20)}

vsup vdd 0 {vdd}
x1 vdd 0 inp inn ref out g20 en pufica

* MODE AND ENABLE PINS, TIED TO THE SUPPLY OR TO 0
vg gsrc 0 {g20*vdd}
ve esrc 0 {vdd}

* SENSE PLATEAUS 0, A FIFTH OF FULL SCALE AND FULL SCALE
vp psrc 0 {vdd}
vd psrc nsrc pwl(0 0 2u 0 2.001u {fs/5} 4u {fs/5} 4.001u {fs})

.tran 2n 6u
.meas tran vo0 avg par('v(out)-v(ref)') from=1.5u to=2u
.meas tran vo20 avg par('v(out)-v(ref)') from=3.5u to=4u
.meas tran vo100 avg par('v(out)-v(ref)') from=5.5u to=6u
.meas tran vi20 avg par('v(inp)-v(inn)') from=3.5u to=4u
.meas tran vi100 avg par('v(inp)-v(inn)') from=5.5u to=6u
.meas tran gain param='(vo100-vo20)/(vi100-vi20)'
.meas tran bias find v(x1.xbias.s2) at=1.9u
.meas tran bias_mv param='bias*1e3'

* CORE SOURCE NODES AT ZERO SENSE
.meas tran vs1 avg v(x1.xcore.s1) from=1.5u to=2u
.meas tran vs2 avg v(x1.xcore.s2) from=1.5u to=2u
.meas tran vs3 avg v(x1.xcore.s3) from=1.5u to=2u
.meas tran vs4 avg v(x1.xcore.s4) from=1.5u to=2u
.meas tran s12_uv param='(vs1-vs2)*1e6'
.meas tran s34_uv param='(vs3-vs4)*1e6'
.save v(out) v(ref) v(inp) v(inn) v(x1.xbias.s2)
.save v(x1.xcore.s1) v(x1.xcore.s2) v(x1.xcore.s3) v(x1.xcore.s4)
.end
