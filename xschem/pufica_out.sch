v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLASS-A OUTPUT STAGE} -60 -160 0 0 0.4 0.4 {}
T {MILLER COMPENSATION} 340 -160 0 0 0.4 0.4 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -70 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -40 0 0 {name=p3 lab=o1}
C {iopin.sym} -400 -10 0 0 {name=p4 lab=out}
C {iopin.sym} -400 20 0 0 {name=p5 lab=vbpo}
C {iopin.sym} -400 50 0 0 {name=p6 lab=g20b}
C {iopin.sym} -400 80 0 0 {name=p7 lab=g20d}
C {iopin.sym} -400 110 0 0 {name=p8 lab=enb}
C {iopin.sym} -400 140 0 0 {name=p9 lab=ldy}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -50 0 0 {name=ML l=1u w=400u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -50 0 0 {name=l2 lab=vbpo}
C {lab_pin.sym} 20 -20 0 1 {name=l3 lab=out}
C {lab_pin.sym} 20 -50 0 1 {name=l4 lab=vdd}
T {200 uA, Vdsat 0.17 V so out reaches 2.5 V at vdd 3.0 V} 40 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MD l=1u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=out}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=o1}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
T {Vgs near 0.95 V, above the fold's o1 floor} 40 140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 -50 0 0 {name=RZ w=2u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -80 0 1 {name=l9 lab=o1}
C {lab_pin.sym} 400 -20 0 1 {name=l10 lab=cz}
T {about 1/gm of MD, moves the zero out} 420 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=CC1 w=20u l=13.3u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 400 70 0 1 {name=l11 lab=cz}
C {lab_pin.sym} 400 130 0 1 {name=l12 lab=out}
T {0.40 pF, held in both modes, bottom plate on the driven out node} 420 110 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 100 0 0 {name=CC2 w=20u l=9.7u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 800 70 0 1 {name=l19 lab=cx}
C {lab_pin.sym} 800 130 0 1 {name=l20 lab=out}
T {0.29 pF, out at 20 V/V; with CC1 the 0.69 pF that gives 63 deg at 10 V/V} 820 110 0 0 0.15 0.15 {}
T {MODE SWITCH AND PLATE HOLD} 740 -160 0 0 0.4 0.4 {}
T {At 20 V/V CC2 leaves the loop and its plate is held at a replica of o1, so that it
comes back at o1's level. Held at vss or at out it would store up to 0.5 pC and kick
out by 0.5 V on the way back to 10 V/V.} 740 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -50 0 0 {name=MSW l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -80 0 1 {name=l21 lab=cz}
C {lab_pin.sym} 760 -50 0 0 {name=l22 lab=g20b}
C {lab_pin.sym} 800 -20 0 1 {name=l23 lab=cx}
C {lab_pin.sym} 800 -50 0 1 {name=l24 lab=vss}
T {plates near 1 V, so 2 V of gate drive; in series with RZ for CC2 only} 820 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -50 0 0 {name=MHOLD l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -80 0 1 {name=l25 lab=cx}
C {lab_pin.sym} 1080 -50 0 0 {name=l26 lab=g20d}
C {lab_pin.sym} 1120 -20 0 1 {name=l27 lab=rep}
C {lab_pin.sym} 1120 -50 0 1 {name=l28 lab=vss}
T {copy of MSW} 1140 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -50 0 0 {name=MPR l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -80 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1380 -50 0 0 {name=l30 lab=vbpo}
C {lab_pin.sym} 1420 -20 0 1 {name=l31 lab=rep}
C {lab_pin.sym} 1420 -50 0 1 {name=l32 lab=vdd}
T {1/20 of ML, 10 uA, off in power-down with the load} 1440 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 100 0 0 {name=MNR l=1u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l33 lab=rep}
C {lab_pin.sym} 1380 100 0 0 {name=l34 lab=rep}
C {lab_pin.sym} 1420 130 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1420 100 0 1 {name=l36 lab=vss}
T {1/20 of MD, so rep sits at o1's level} 1440 140 0 0 0.15 0.15 {}
T {POWER-DOWN} -60 400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MOFF l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l37 lab=o1}
C {lab_pin.sym} -20 500 0 0 {name=l38 lab=enb}
C {lab_pin.sym} 20 530 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l40 lab=vss}
T {driver off, so out rests at ref through the divider} 40 540 0 0 0.15 0.15 {}
T {After en rises and until the bias raises ldy, o1 is pulled to vdd. The driver then holds
out low while the load comes on, and the loop brings out up from below. Released with o1 at
its floor, the load would carry out up to 0.6 V past its final value before o1 caught up.} 300 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 600 0 0 {name=MPO1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l46 lab=enb}
C {lab_pin.sym} 320 630 0 1 {name=l47 lab=ou}
C {lab_pin.sym} 320 600 0 1 {name=l48 lab=vdd}
T {open in power-down, where MOFF holds o1} 340 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 720 0 0 {name=MPO2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 690 0 1 {name=l49 lab=ou}
C {lab_pin.sym} 280 720 0 0 {name=l50 lab=ldy}
C {lab_pin.sym} 320 750 0 1 {name=l51 lab=o1}
C {lab_pin.sym} 320 720 0 1 {name=l52 lab=vdd}
T {outdrives the fold's 40 uA pull on o1 until ldy} 340 760 0 0 0.15 0.15 {}
