PUFICA model bench: the core with the summing nodes held, over common mode and sense
.include @HEADER@
.include @NETLIST@

vsup vdd 0 {vdd}
xbias vdd 0 vbt vbp vbpc vbnc vbpo pufica_bias
xcore inp inn ref out suma sumb vbt 0 pufica_core
xwt vbt 0 cparasitic C=10f
vsa suma 0 @SUMA@
vsb sumb 0 @SUMB@
vr ref 0 @VREF@
vo out 0 dc @VREF@ ac 0
vip inp 0 dc {vdd} ac 0
vin inn 0 dc {vdd} ac 0

.control
set appendwrite
* DEVICES AT EACH COMMON-MODE STEP AND SENSE LEVEL
foreach cm @CM_STEPS@
  foreach sense @SENSE_STEPS@
    alter vip dc=$cm
    let vinn = $cm - $sense
    alter vin dc=$&vinn
    let vout = @VREF@ + @GAIN@ * $sense
    alter vo dc=$&vout
    op
@DEVICES@
    let v_s1 = v(xcore.s1)
    let v_s2 = v(xcore.s2)
    let v_s3 = v(xcore.s3)
    let v_s4 = v(xcore.s4)
    let v_tap = v(xcore.tap) - v(ref)
    let v_out = v(out) - v(ref)
    let i_divider = -i(vo)
    print v_s1 v_s2 v_s3 v_s4 v_tap v_out i_divider
  end
end

* SMALL SIGNAL AT EACH AC OPERATING POINT, SENSE THEN OUT DRIVEN
foreach cm @CM_TOP@ @CM_LOW@
  alter vip dc=$cm
  let vinn = $cm - @SENSE@
  alter vin dc=$&vinn
  let vout = @VREF@ + @GAIN@ * @SENSE@
  alter vo dc=$&vout
  alter @vip[acmag]=0.5
  alter @vin[acmag]=-0.5
  alter @vo[acmag]=0
  ac dec 40 10k 1g
  let id = i(vsb) - i(vsa)
  let tap = v(xcore.tap)
  settype notype id tap
  write core.raw id tap
  alter @vip[acmag]=0
  alter @vin[acmag]=0
  alter @vo[acmag]=1
  ac dec 40 10k 1g
  let id = i(vsa) - i(vsb)
  let tap = v(xcore.tap)
  settype notype id tap
  write core.raw id tap
  alter @vo[acmag]=0
end
.endc
.end
