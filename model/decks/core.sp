PUFICA model bench: the core with the summing nodes held, over common mode and sense
.include @HEADER@
.include @NETLIST@

vsup vdd 0 {vdd}
xbias vdd 0 vbt vbp vbpc vbnc vbpo ena enb ldy pufica_bias
xcore inp inn ref out suma sumb vbt 0 tap10 tap20 fbg pufica_core
xsel vdd 0 g20 en tap10 tap20 fbg g20b g20d enb ena pufica_sel
xwt vbt 0 cparasitic C=10f
xw10 tap10 0 cparasitic C=5f
xw20 tap20 0 cparasitic C=5f
xwfb fbg 0 cparasitic C=5f
xwg g20b 0 cparasitic C=10f
xwd g20d 0 cparasitic C=10f
xwe ena 0 cparasitic C=10f
xwf enb 0 cparasitic C=10f
vg g20 0 {@G20@*vdd}
ve en 0 {vdd}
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
    let v_fbg = v(fbg) - v(ref)
    let v_out = v(out) - v(ref)
    let i_divider = -i(vo)
    let g_switch = @SWITCH_GDS@
    print v_s1 v_s2 v_s3 v_s4 v_fbg v_out i_divider g_switch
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
  let gate = v(fbg)
  settype notype id gate
  write core.raw id gate
  alter @vip[acmag]=0
  alter @vin[acmag]=0
  alter @vo[acmag]=1
  ac dec 40 10k 1g
  let id = i(vsa) - i(vsb)
  let gate = v(fbg)
  settype notype id gate
  write core.raw id gate
  alter @vo[acmag]=0
end
.endc
.end
