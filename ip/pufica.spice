* LEAF CELLS
.include ../build/netlist/pufica_bias.spice
.include ../build/netlist/pufica_core.spice
.include ../build/netlist/pufica_fold.spice
.include ../build/netlist/pufica_out.spice
.include ../build/netlist/pufica_sel.spice

.subckt pufica vdd vss inp inn ref out g20 en
xbias vdd vss vbt vbp vbpc vbnc vbpo ena enb ldy pufica_bias
xcore inp inn ref_w out_w suma sumb vbt vss tap10 tap20 fbg pufica_core
xsel vdd vss g20 en tap10 tap20 fbg g20b g20d enb ena pufica_sel
xfold vdd vss suma sumb o1 vbp vbpc vbnc pufica_fold
xout vdd vss o1_w out vbpo g20b g20d enb ldy pufica_out

xwiring vss suma sumb vbt tap10 tap20 fbg g20b g20d ena enb vbp vbpc vbnc vbpo ldy o1 o1_w out out_w ref ref_w pufica_wiring
.ends pufica

* WIRING BETWEEN THE BLOCKS
* From the drawn top cell as make wiring gives them, on the layout of the sign-off run
* of signoff/top.toml of 2026-12-25: each net's capacitance is the flat extraction's
* less the leaves' own, and each trunk's resistance the same difference in Magic's RC
* extraction, between the leaves' terminals. A trunk's capacitance is split between its
* ends.
* A trunk's two ends are NET and NET_w; the loop bench instances the same subcircuit.
.subckt pufica_wiring vss suma sumb vbt tap10 tap20 fbg g20b g20d ena enb vbp vbpc vbnc vbpo ldy o1 o1_w out out_w ref ref_w
xwa suma vss cparasitic C=8.1f
xwb sumb vss cparasitic C=8.2f
xwt vbt vss cparasitic C=13.2f
xw10 tap10 vss cparasitic C=7.8f
xw20 tap20 vss cparasitic C=10.2f
xwfb fbg vss cparasitic C=2.4f
xwg g20b vss cparasitic C=32.0f
xwd g20d vss cparasitic C=31.3f
xwe ena vss cparasitic C=21.3f
xwf enb vss cparasitic C=31.9f
xwp vbp vss cparasitic C=34.5f
xwpc vbpc vss cparasitic C=26.5f
xwnc vbnc vss cparasitic C=24.6f
xwpo vbpo vss cparasitic C=15.0f
xwl ldy vss cparasitic C=9.4f
xwo1a o1 vss cparasitic C=10.2f
xwo1b o1_w vss cparasitic C=10.2f
xwouta out vss cparasitic C=23.6f
xwoutb out_w vss cparasitic C=23.6f
rwo1 o1 o1_w 21.7
rwout out out_w 8.8
rwref ref ref_w 3.1
.ends pufica_wiring
