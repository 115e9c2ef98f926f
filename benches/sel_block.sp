PUFICA selector alone, on-resistance of the closed tap switch at fbg = 1.6 V
.include ../ip/pufica.spice
.include drive.spice
.param vdd=3.3 vref=1.5 cload=2p g20=0
.csparam vddc={vdd}

vsup vdd 0 {vdd}
xsel vdd 0 g20 en tap10 tap20 fbg g20b g20d enb ena pufica_sel

* LOAD: THE CORE'S FEEDBACK PAIR ON FBG, THE DIVIDER ON THE TAPS
xcore inp inn ref out suma sumb vbt 0 tap10 tap20 fbg pufica_core
vsa suma 0 {vdd-0.52}
vsb sumb 0 {vdd-0.52}
vbt vbt 0 0.8
vp psrc 0 {vdd}
vd psrc nsrc 0

* FBG HELD AT 1.6 V, THE DIVIDER'S TOP DRIVEN SO THAT BOTH TAPS SIT NEAR IT
vf fbg 0 1.6
vout outsrc 0 {vref}
rout outsrc out 50
vg gsrc 0 0
ve esrc 0 {vdd}

.control
save i(vf) v(tap10) v(tap20) v(fbg)

* EACH MODE: THE DIVIDER IS LIFTED 1 MV ABOVE FBG, AND THE CLOSED SWITCH'S VOLTAGE
* AND CURRENT READ AGAINST THE LEVEL RUN
foreach select 0 1
  let level = $select * vddc
  alter vg dc=$&level
  alter vr dc=1.6
  alter vout dc=1.6
  op
  let level_current = i(vf)
  set base = $&level_current
  alter vr dc=1.601
  alter vout dc=1.601
  op
  let across = (1 - $select) * v(tap10) + $select * v(tap20) - v(fbg)
  let ohms = across / abs(i(vf) - $base)
  echo ron = $&ohms
end
.endc
.end
