PUFICA saturation margins of the fold and output devices, schematic leaves only
.include ../ip/pufica.spice
.include drive.spice
.param vdd=3.3 vref=1.5 cload=2p g20=0

vsup vdd 0 {vdd}
x1 vdd 0 inp inn ref out g20 en pufica

* MODE AND ENABLE PINS, TIED TO THE SUPPLY OR TO 0
vg gsrc 0 {g20*vdd}
ve esrc 0 {vdd}
vp psrc 0 {vdd}
vd psrc nsrc dc 0

* The drawn leaves rename their devices, so this bench runs with signoff sim --schematic.
.control
op

* DRAIN CURRENT AND VDS - VDSAT OF THE DEVICES THAT SET HEADROOM
foreach dev xfold.xmnc1 xfold.xmn1 xout.xmd
  let ua = abs(@n.x1.{$dev}.nsg13_hv_nmos[ids]) * 1e6
  let margin = abs(@n.x1.{$dev}.nsg13_hv_nmos[vds]) - abs(@n.x1.{$dev}.nsg13_hv_nmos[vdss])
  echo {$dev} ua $&ua margin $&margin
end
foreach dev xfold.xmp1 xfold.xmc1 xout.xml
  let ua = abs(@n.x1.{$dev}.nsg13_hv_pmos[ids]) * 1e6
  let margin = abs(@n.x1.{$dev}.nsg13_hv_pmos[vds]) - abs(@n.x1.{$dev}.nsg13_hv_pmos[vdss])
  echo {$dev} ua $&ua margin $&margin
end
.endc
.end
