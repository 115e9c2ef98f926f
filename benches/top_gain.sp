PUFICA gain error against the selected gain, pins and top-level nets only, inp at vdd
.include ../ip/pufica.spice
.include drive.spice
.param vdd=3.3 vref=1.5 cload=2p g20=0
.param fs={0.1/(1+g20)}
.param gsel={10*(1+g20)}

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
.meas tran gain_err_pct param='100*(gain/gsel-1)'
* the tail bias line, labelled in the top cell
.meas tran vbt_mv find par('1000*v(x1.vbt)') at=1.9u
.save v(out) v(ref) v(inp) v(inn) v(x1.vbt)
.end
