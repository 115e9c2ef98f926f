v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS SOURCES} -60 -160 0 0 0.4 0.4 {}
T {PMOS CASCODES} -60 40 0 0 0.4 0.4 {}
T {NMOS CASCODE MIRROR} -60 240 0 0 0.4 0.4 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -70 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -40 0 0 {name=p3 lab=suma}
C {iopin.sym} -400 -10 0 0 {name=p4 lab=sumb}
C {iopin.sym} -400 20 0 0 {name=p5 lab=o1}
C {iopin.sym} -400 50 0 0 {name=p6 lab=vbp}
C {iopin.sym} -400 80 0 0 {name=p7 lab=vbpc}
C {iopin.sym} -400 110 0 0 {name=p8 lab=vbnc}
C {sg13g2_pr/rppd.sym} 100 -100 0 0 {name=RP1 w=4u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -130 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 100 -70 0 1 {name=l2 lab=sp1}
T {1.25 kOhm for 0.2 V, 4 um wide as its mismatch leads the offset} 120 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 500 -100 0 0 {name=RP2 w=4u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -130 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 500 -70 0 1 {name=l4 lab=sp2}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=2u w=360u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=sp1}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=suma}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vdd}
T {160 uA, wide for Vdsat 0.2 V so the fold drop stays near 0.5 V} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP2 l=2u w=360u ng=18 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=sp2}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=sumb}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 150 0 0 {name=MC1 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l13 lab=suma}
C {lab_pin.sym} -20 150 0 0 {name=l14 lab=vbpc}
C {lab_pin.sym} 20 180 0 1 {name=l15 lab=o1}
C {lab_pin.sym} 20 150 0 1 {name=l16 lab=vdd}
T {40 uA, short for a fold pole far above crossover} 40 190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 150 0 0 {name=MC2 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l17 lab=sumb}
C {lab_pin.sym} 380 150 0 0 {name=l18 lab=vbpc}
C {lab_pin.sym} 420 180 0 1 {name=l19 lab=nd}
C {lab_pin.sym} 420 150 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 350 0 0 {name=MNC1 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=l21 lab=o1}
C {lab_pin.sym} -20 350 0 0 {name=l22 lab=vbnc}
C {lab_pin.sym} 20 380 0 1 {name=l23 lab=n1}
C {lab_pin.sym} 20 350 0 1 {name=l24 lab=vss}
T {cascode, keeps o1 floor near 0.6 V} 40 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 350 0 0 {name=MNC2 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 320 0 1 {name=l25 lab=nd}
C {lab_pin.sym} 380 350 0 0 {name=l26 lab=vbnc}
C {lab_pin.sym} 420 380 0 1 {name=l27 lab=n2}
C {lab_pin.sym} 420 350 0 1 {name=l28 lab=vss}
T {diode side on sumb, o1 side on suma for negative feedback} 440 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MN1 l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l29 lab=n1}
C {lab_pin.sym} -20 500 0 0 {name=l30 lab=nd}
C {lab_pin.sym} 20 530 0 1 {name=l31 lab=r1}
C {lab_pin.sym} 20 500 0 1 {name=l32 lab=vss}
T {40 uA, long for matching} 40 540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 500 0 0 {name=MN2 l=4u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l33 lab=n2}
C {lab_pin.sym} 380 500 0 0 {name=l34 lab=nd}
C {lab_pin.sym} 420 530 0 1 {name=l35 lab=r2}
C {lab_pin.sym} 420 500 0 1 {name=l36 lab=vss}
C {sg13g2_pr/rppd.sym} 100 600 0 0 {name=RN1 w=4u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 570 0 1 {name=l37 lab=r1}
C {lab_pin.sym} 100 630 0 1 {name=l38 lab=vss}
T {2.5 kOhm, 0.1 V degeneration, 4 um wide for matching} 120 610 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 500 600 0 0 {name=RN2 w=4u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 570 0 1 {name=l39 lab=r2}
C {lab_pin.sym} 500 630 0 1 {name=l40 lab=vss}
