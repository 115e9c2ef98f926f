* LEAF CELLS
.include ../build/netlist/pufica_bias.spice
.include ../build/netlist/pufica_core.spice
.include ../build/netlist/pufica_fold.spice
.include ../build/netlist/pufica_out.spice
.include ../build/netlist/pufica_sel.spice

.subckt pufica vdd vss inp inn ref out g20 en
xbias vdd vss vbt vbp vbpc vbnc vbpo ena enb ldy pufica_bias
xcore inp inn ref out suma sumb vbt vss tap10 tap20 fbg pufica_core
xsel vdd vss g20 en tap10 tap20 fbg g20b g20d enb ena pufica_sel
xfold vdd vss suma sumb o1 vbp vbpc vbnc pufica_fold
xout vdd vss o1 out vbpo g20b g20d enb ldy pufica_out

* WIRING BETWEEN THE BLOCKS
xwa suma vss cparasitic C=10f
xwb sumb vss cparasitic C=10f
xwt vbt vss cparasitic C=10f
xw10 tap10 vss cparasitic C=5f
xw20 tap20 vss cparasitic C=5f
xwfb fbg vss cparasitic C=5f
xwg g20b vss cparasitic C=10f
xwd g20d vss cparasitic C=10f
xwe ena vss cparasitic C=10f
xwf enb vss cparasitic C=10f
.ends pufica
