* LEAF CELLS
.include ../build/netlist/pufica_bias.spice
.include ../build/netlist/pufica_core.spice
.include ../build/netlist/pufica_fold.spice
.include ../build/netlist/pufica_out.spice

.subckt pufica vdd vss inp inn ref out
xbias vdd vss vbt vbp vbpc vbnc vbpo pufica_bias
xcore inp inn ref out suma sumb vbt vss pufica_core
xfold vdd vss suma sumb o1 vbp vbpc vbnc pufica_fold
xout vdd vss o1 out vbpo pufica_out

* WIRING BETWEEN THE BLOCKS
xwa suma vss cparasitic C=10f
xwb sumb vss cparasitic C=10f
xwt vbt vss cparasitic C=10f
.ends pufica
