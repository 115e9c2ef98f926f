v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {pufica.sym} 0 0 0 0 {name=x1}
C {iopin.sym} 0 -160 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 160 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 -80 0 0 {name=p3 lab=inp}
C {ipin.sym} -160 -40 0 0 {name=p4 lab=inn}
C {iopin.sym} -160 0 0 0 {name=p5 lab=ref}
C {opin.sym} 160 0 0 0 {name=p6 lab=out}
C {ipin.sym} -160 40 0 0 {name=p7 lab=g20}
C {ipin.sym} -160 80 0 0 {name=p8 lab=en}
