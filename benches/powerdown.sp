PUFICA supply, input and ref currents in power-down, full-scale sense at inp = vdd
.include ../ip/pufica.spice
.include drive.spice
.param vdd=3.3 vref=1.5 cload=2p g20=0
.param fs={0.1/(1+g20)}

vsup vdd 0 {vdd}
x1 vdd 0 inp inn ref out g20 en pufica
vp psrc 0 {vdd}
vd psrc nsrc {fs}

* EN LOW FROM THE START, G20 AT ITS LEVEL
vg gsrc 0 {g20*vdd}
ve esrc 0 0

.control
save i(vsup) i(vr) @rp[i] @rn[i] v(out) v(ref)
tran 5n 3u
meas tran isup avg i(vsup) from=2u to=3u
meas tran iref avg i(vr) from=2u to=3u
meas tran iinp avg @rp[i] from=2u to=3u
meas tran iinn avg @rn[i] from=2u to=3u
meas tran vout avg v(out) from=2u to=3u
meas tran vpin avg v(ref) from=2u to=3u

* CURRENTS INTO THE IP, OUT AGAINST REF
let idd_ua = -isup * 1e6
let iref_ua = abs(iref) * 1e6
let iinp_ua = iinp * 1e6
let iinn_ua = iinn * 1e6
let out_ref_mv = (vout - vpin) * 1e3
print idd_ua iref_ua iinp_ua iinn_ua out_ref_mv
.endc
.end
