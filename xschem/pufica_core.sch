v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT AND FEEDBACK TRANSCONDUCTORS} -60 -140 0 0 0.4 0.4 {}
T {DEGENERATION} -60 120 0 0 0.4 0.4 {}
T {SPLIT TAILS} -60 300 0 0 0.4 0.4 {}
T {GAIN DIVIDER} -60 560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -70 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -40 0 0 {name=p3 lab=ref}
C {iopin.sym} -400 -10 0 0 {name=p4 lab=out}
C {iopin.sym} -400 20 0 0 {name=p5 lab=suma}
C {iopin.sym} -400 50 0 0 {name=p6 lab=sumb}
C {iopin.sym} -400 80 0 0 {name=p7 lab=vbt}
C {iopin.sym} -400 110 0 0 {name=p8 lab=vss}
C {iopin.sym} -400 140 0 0 {name=p9 lab=tap10}
C {iopin.sym} -400 170 0 0 {name=p10 lab=tap20}
C {iopin.sym} -400 200 0 0 {name=p11 lab=fbg}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=3u w=120u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=suma}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=s1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {gm/Id 9.6 at 60 uA, moderate inversion} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M2 l=3u w=120u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=sumb}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=s2}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {matches M1} 340 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M3 l=3u w=120u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=sumb}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=fbg}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=s3}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {copy of M1 so gm and curvature cancel} 640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M4 l=3u w=120u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=suma}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=ref}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=s4}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
T {matches M3} 940 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 100 200 0 0 {name=RI1 w=2u l=7.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 170 0 1 {name=l17 lab=s1}
C {lab_pin.sym} 100 230 0 1 {name=l18 lab=mi}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=RI2 w=2u l=7.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 1 {name=l19 lab=mi}
C {lab_pin.sym} 200 230 0 1 {name=l20 lab=s2}
T {two 1 kOhm units, R n near 2/gm} 240 200 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 700 200 0 0 {name=RF1 w=2u l=7.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 170 0 1 {name=l21 lab=s3}
C {lab_pin.sym} 700 230 0 1 {name=l22 lab=mf}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=RF2 w=2u l=7.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 1 {name=l23 lab=mf}
C {lab_pin.sym} 800 230 0 1 {name=l24 lab=s4}
T {same units as R_in} 840 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MT1 l=4u w=120u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l25 lab=s1}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=vbt}
C {lab_pin.sym} 20 430 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l28 lab=vss}
T {60 uA, Vdsat 0.2 V for the feedback pair's 0.55 V sources, 15 um fingers as the pairs} 40 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=MT2 l=4u w=120u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l29 lab=s2}
C {lab_pin.sym} 280 400 0 0 {name=l30 lab=vbt}
C {lab_pin.sym} 320 430 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MT3 l=4u w=120u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l33 lab=s3}
C {lab_pin.sym} 580 400 0 0 {name=l34 lab=vbt}
C {lab_pin.sym} 620 430 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l36 lab=vss}
T {start-up is judged on this tail} 640 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=MT4 l=4u w=120u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l37 lab=s4}
C {lab_pin.sym} 880 400 0 0 {name=l38 lab=vbt}
C {lab_pin.sym} 920 430 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l40 lab=vss}
C {sg13g2_pr/rppd.sym} 0 650 0 0 {name=RTC w=4u l=11.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 620 0 1 {name=l41 lab=out}
C {lab_pin.sym} 0 680 0 1 {name=l42 lab=d1}
T {centring segment, 0.61 unit, gain 10.0 at mid common mode (tt)} 20 700 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 100 650 0 0 {name=RT1 w=4u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 620 0 1 {name=l43 lab=d1}
C {lab_pin.sym} 100 680 0 1 {name=l44 lab=d2}
T {1.25 kOhm unit, 4 um wide so one unit matches to 0.18 %} 120 700 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 650 0 0 {name=RT2 w=4u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 620 0 1 {name=l45 lab=d2}
C {lab_pin.sym} 200 680 0 1 {name=l46 lab=d3}
C {sg13g2_pr/rppd.sym} 300 650 0 0 {name=RT3 w=4u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 620 0 1 {name=l47 lab=d3}
C {lab_pin.sym} 300 680 0 1 {name=l48 lab=d4}
C {sg13g2_pr/rppd.sym} 400 650 0 0 {name=RT4 w=4u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 620 0 1 {name=l49 lab=d4}
C {lab_pin.sym} 400 680 0 1 {name=l50 lab=d5}
C {sg13g2_pr/rppd.sym} 500 650 0 0 {name=RT5 w=4u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 620 0 1 {name=l51 lab=d5}
C {lab_pin.sym} 500 680 0 1 {name=l52 lab=d6}
C {sg13g2_pr/rppd.sym} 600 650 0 0 {name=RT6 w=4u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 620 0 1 {name=l53 lab=d6}
C {lab_pin.sym} 600 680 0 1 {name=l54 lab=d7}
C {sg13g2_pr/rppd.sym} 700 650 0 0 {name=RT7 w=4u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 620 0 1 {name=l55 lab=d7}
C {lab_pin.sym} 700 680 0 1 {name=l56 lab=d8}
C {sg13g2_pr/rppd.sym} 800 650 0 0 {name=RT8 w=4u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 620 0 1 {name=l57 lab=d8}
C {lab_pin.sym} 800 680 0 1 {name=l58 lab=d9}
C {sg13g2_pr/rppd.sym} 900 650 0 0 {name=RT9 w=4u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 620 0 1 {name=l59 lab=d9}
C {lab_pin.sym} 900 680 0 1 {name=l60 lab=d10}
C {sg13g2_pr/rppd.sym} 1000 650 0 0 {name=RT10 w=4u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 620 0 1 {name=l61 lab=d10}
C {lab_pin.sym} 1000 680 0 1 {name=l62 lab=d11}
C {sg13g2_pr/rppd.sym} 1100 650 0 0 {name=RT11 w=4u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 620 0 1 {name=l63 lab=d11}
C {lab_pin.sym} 1100 680 0 1 {name=l64 lab=d12}
C {sg13g2_pr/rppd.sym} 1200 650 0 0 {name=RT12 w=4u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 620 0 1 {name=l65 lab=d12}
C {lab_pin.sym} 1200 680 0 1 {name=l66 lab=d13}
C {sg13g2_pr/rppd.sym} 1300 650 0 0 {name=RT13 w=4u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 620 0 1 {name=l67 lab=d13}
C {lab_pin.sym} 1300 680 0 1 {name=l68 lab=d14}
C {sg13g2_pr/rppd.sym} 1400 650 0 0 {name=RT14 w=4u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 620 0 1 {name=l69 lab=d14}
C {lab_pin.sym} 1400 680 0 1 {name=l70 lab=d15}
C {sg13g2_pr/rppd.sym} 1500 650 0 0 {name=RT15 w=4u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 620 0 1 {name=l71 lab=d15}
C {lab_pin.sym} 1500 680 0 1 {name=l72 lab=d16}
C {sg13g2_pr/rppd.sym} 1600 650 0 0 {name=RT16 w=4u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 620 0 1 {name=l73 lab=d16}
C {lab_pin.sym} 1600 680 0 1 {name=l74 lab=d17}
C {sg13g2_pr/rppd.sym} 1700 650 0 0 {name=RT17 w=4u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 620 0 1 {name=l75 lab=d17}
C {lab_pin.sym} 1700 680 0 1 {name=l76 lab=tap10}
C {sg13g2_pr/rppd.sym} 1800 650 0 0 {name=RB2 w=4u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 620 0 1 {name=l77 lab=tap10}
C {lab_pin.sym} 1800 680 0 1 {name=l78 lab=tap20}
T {10 V/V takes two units over ref} 1820 700 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1900 650 0 0 {name=RB1 w=4u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 620 0 1 {name=l79 lab=tap20}
C {lab_pin.sym} 1900 680 0 1 {name=l80 lab=ref}
T {20 V/V takes one, ratio exactly twice; 40 uA into ref at full scale} 1920 720 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -100 650 0 0 {name=RD1 w=4u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 620 0 1 {name=l61 lab=vss}
C {lab_pin.sym} -100 680 0 1 {name=l62 lab=vss}
C {sg13g2_pr/rppd.sym} 2000 650 0 0 {name=RD2 w=4u l=19.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 620 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2000 680 0 1 {name=l64 lab=vss}
T {end dummies of the divider row} 2020 690 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=RD3 w=2u l=7.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 170 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1000 230 0 1 {name=l82 lab=vss}
C {sg13g2_pr/rppd.sym} 1100 200 0 0 {name=RD4 w=2u l=7.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 170 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1100 230 0 1 {name=l84 lab=vss}
T {end dummies of the R_in and R_fb row} 1140 200 0 0 0.15 0.15 {}
