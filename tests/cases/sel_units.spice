* pufica_sel as a schematic and as drawn: fingers, a swapped drain and a dummy
.subckt pufica_sel vdd vss g20 en tap10 tap20 fbg g20b g20d enb ena
XMS10 tap10 g20b fbg vss sg13_hv_nmos w=16u l=0.45u ng=2
XMS20 tap20 g20d fbg vss sg13_hv_nmos w=16u l=0.45u ng=2
XMPG1 g20b g20 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
.ends

.subckt pufica_sel vdd vss g20 en tap10 tap20 fbg g20b g20d enb ena
X0 tap20 g20d fbg vss sg13_hv_nmos w=8u l=0.45u
X1 vdd g20 g20b vdd sg13_hv_pmos w=2u l=0.45u
X2 fbg g20b tap10 vss sg13_hv_nmos w=8u l=0.45u
X3 tap10 g20b fbg vss sg13_hv_nmos w=8u l=0.45u
X4 vss vss vss vss sg13_hv_nmos w=8u l=0.45u
X5 fbg g20d tap20 vss sg13_hv_nmos w=8u l=0.45u
Cw0 fbg vss 1e-15
.ends
