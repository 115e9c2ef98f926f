v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLASS-A OUTPUT STAGE} -60 -160 0 0 0.4 0.4 {}
T {MILLER COMPENSATION} 340 -160 0 0 0.4 0.4 {}
T {WIRE LOADS} -60 240 0 0 0.4 0.4 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -70 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -40 0 0 {name=p3 lab=o1}
C {iopin.sym} -400 -10 0 0 {name=p4 lab=out}
C {iopin.sym} -400 20 0 0 {name=p5 lab=vbpo}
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
C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=CC w=20u l=23u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 400 70 0 1 {name=l11 lab=cz}
C {lab_pin.sym} 400 130 0 1 {name=l12 lab=out}
T {0.69 pF, bottom plate on the driven out node, sized for 60 deg with the core extracted} 420 110 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 280 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 250 0 1 {name=l13 lab=out}
C {lab_pin.sym} 0 310 0 1 {name=l14 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 280 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 100 250 0 1 {name=l15 lab=cz}
C {lab_pin.sym} 100 310 0 1 {name=l16 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 280 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 250 0 1 {name=l17 lab=vbpo}
C {lab_pin.sym} 200 310 0 1 {name=l18 lab=vss}
