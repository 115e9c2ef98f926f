v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TAP SWITCHES} -60 -160 0 0 0.4 0.4 {}
T {MODE INVERTERS} 440 -160 0 0 0.4 0.4 {}
T {ENABLE INVERTERS} 940 -160 0 0 0.4 0.4 {}
T {NMOS only: a p+ diffusion on a tap would sit in a vdd well one unit above ref,
and forward-bias into vdd while the supply is below ref.
g20 rising opens S10 one inverter delay before S20 closes, and g20 falling closes S10
one delay before S20 opens. Either overlap is well under 1 ns against a loop time
constant of 20 ns, so fbg neither floats nor shorts for long enough to show at out.} -60 -330 0 0 0.2 0.2 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -70 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -40 0 0 {name=p3 lab=g20}
C {iopin.sym} -400 -10 0 0 {name=p4 lab=en}
C {iopin.sym} -400 20 0 0 {name=p5 lab=tap10}
C {iopin.sym} -400 50 0 0 {name=p6 lab=tap20}
C {iopin.sym} -400 80 0 0 {name=p7 lab=fbg}
C {iopin.sym} -400 110 0 0 {name=p8 lab=g20b}
C {iopin.sym} -400 140 0 0 {name=p9 lab=g20d}
C {iopin.sym} -400 170 0 0 {name=p10 lab=enb}
C {iopin.sym} -400 200 0 0 {name=p11 lab=ena}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MS10 l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tap10}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=g20b}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=fbg}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {590 Ohm at ss_hot, vdd 3.0 V, fbg at 1.6 V, body effect included; about 14 fC into fbg as it opens} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MS20 l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=tap20}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=g20d}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=fbg}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
T {copy of MS10, so the switch that closes takes back about the charge the other leaves} 240 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -50 0 0 {name=MPG1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -80 0 1 {name=l9 lab=vq}
C {lab_pin.sym} 480 -50 0 0 {name=l10 lab=g20}
C {lab_pin.sym} 520 -20 0 1 {name=l11 lab=g20b}
C {lab_pin.sym} 520 -50 0 1 {name=l12 lab=vq}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=MNG1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l13 lab=g20b}
C {lab_pin.sym} 480 100 0 0 {name=l14 lab=g20}
C {lab_pin.sym} 520 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 520 100 0 1 {name=l16 lab=vss}
T {minimum inverters, they drive gates only} 540 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -50 0 0 {name=MPG2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -80 0 1 {name=l17 lab=vq}
C {lab_pin.sym} 680 -50 0 0 {name=l18 lab=g20b}
C {lab_pin.sym} 720 -20 0 1 {name=l19 lab=g20d}
C {lab_pin.sym} 720 -50 0 1 {name=l20 lab=vq}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 100 0 0 {name=MNG2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l21 lab=g20d}
C {lab_pin.sym} 680 100 0 0 {name=l22 lab=g20b}
C {lab_pin.sym} 720 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 720 100 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -50 0 0 {name=MPE1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -80 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 980 -50 0 0 {name=l26 lab=en}
C {lab_pin.sym} 1020 -20 0 1 {name=l27 lab=enb}
C {lab_pin.sym} 1020 -50 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=MNE1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l29 lab=enb}
C {lab_pin.sym} 980 100 0 0 {name=l30 lab=en}
C {lab_pin.sym} 1020 130 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -50 0 0 {name=MPE2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -80 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1180 -50 0 0 {name=l34 lab=enb}
C {lab_pin.sym} 1220 -20 0 1 {name=l35 lab=ena}
C {lab_pin.sym} 1220 -50 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=MNE2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l37 lab=ena}
C {lab_pin.sym} 1180 100 0 0 {name=l38 lab=enb}
C {lab_pin.sym} 1220 130 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=l40 lab=vss}
T {QUIET MODE SUPPLY} 440 260 0 0 0.4 0.4 {}
T {The closed tap switch's gate sits at the inverter's supply, and its channel and
overlap capacitance couple that supply into fbg, which the loop takes as sense.
RQ, CQ1 and CQ2 filter the mode inverters' supply (0.5 us), so that 1 MHz on vdd reaches
the switch gates 10 dB down. The inverters draw no static current, so vq sits at vdd.} 440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 450 0 0 {name=RQ w=0.5u l=480u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 420 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 500 480 0 1 {name=l42 lab=vq}
T {250 kOhm at tt} 520 460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 700 450 0 0 {name=CQ1 w=26u l=26u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 700 420 0 1 {name=l43 lab=vq}
C {lab_pin.sym} 700 480 0 1 {name=l44 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 450 0 0 {name=CQ2 w=26u l=26u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 900 420 0 1 {name=l45 lab=vq}
C {lab_pin.sym} 900 480 0 1 {name=l46 lab=vss}
T {2.06 pF in two, bottom plates on vss; a switch gate's charge takes 60 mV from them} 700 510 0 0 0.15 0.15 {}
