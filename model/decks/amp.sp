PUFICA model bench: the whole amplifier, closed loop, DC gain and noise
.include @HEADER@
.include @NETLIST@
@TOP@
.include @ROOT@/benches/drive.spice
.param cload=2p

vsup vdd 0 {vdd}
x1 vdd 0 inp inn ref out g20 en pufica
vp psrc 0 dc {vdd} ac 0.5
vd psrc nsrc dc @SENSE@ ac 1

* MODE AND ENABLE PINS
bg gsrc 0 v=@G20@*v(vdd)
be esrc 0 v=v(vdd)

.control
set appendwrite
* INPUT-REFERRED NOISE, INP AT VDD
* The noise runs first, because a save list would also drop its spectrum.
noise v(out,ref) vd lin 1 @NOISE_FREQUENCY@ @NOISE_FREQUENCY@
let en = inoise_spectrum
print en

save v(out) v(ref) v(x1.suma) v(x1.sumb) v(x1.o1) v(x1.xbias.s2)

* OPERATING POINT AND CLOSED LOOP, INP AT VDD THEN AT THE BOTTOM
foreach cm @CM_TOP@ @CM_LOW@
  alter vp dc=$cm
  op
  let bias_mv = v(x1.xbias.s2) * 1e3
  print bias_mv
  let op_suma = v(x1.suma)
  print op_suma
  let op_sumb = v(x1.sumb)
  print op_sumb
  let op_o1 = v(x1.o1)
  print op_o1
  let op_out = v(out)
  print op_out
  ac dec 40 10k 1g
  let vo = v(out) - v(ref)
  settype notype vo
  write amp.raw vo
end

* DC GAIN AT BOTH ENDS OF THE COMMON MODE
foreach cm @CM_TOP@ @CM_LOW@
  alter vp dc=$cm
  foreach sense 0 @FULL_SCALE@
    alter vd dc=$sense
    op
    let vo = v(out) - v(ref)
    print vo
  end
end

.endc
.end
