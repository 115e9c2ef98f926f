PUFICA gain from sense plateaus, inp at vdd
.include ../ip/pufica.spice
.include drive.spice
.param vdd=3.3 vref=1.5 cload=2p

vsup vdd 0 {vdd}
x1 vdd 0 inp inn ref out pufica

* SENSE PLATEAUS 0, 20 AND 100 MV
vp psrc 0 {vdd}
vd psrc nsrc pwl(0 0 2u 0 2.001u 0.02 4u 0.02 4.001u 0.1)

.tran 2n 6u
.meas tran vo0 avg par('v(out)-v(ref)') from=1.5u to=2u
.meas tran vo20 avg par('v(out)-v(ref)') from=3.5u to=4u
.meas tran vo100 avg par('v(out)-v(ref)') from=5.5u to=6u
.meas tran vi20 avg par('v(inp)-v(inn)') from=3.5u to=4u
.meas tran vi100 avg par('v(inp)-v(inn)') from=5.5u to=6u
.meas tran gain param='(vo100-vo20)/(vi100-vi20)'
.meas tran iref find @n.x1.xbias.xmref.nsg13_hv_nmos[ids] at=1.9u
.meas tran iref_ua param='iref*1e6'
.save v(out) v(ref) v(inp) v(inn) @n.x1.xbias.xmref.nsg13_hv_nmos[ids]
.end
