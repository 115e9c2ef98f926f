v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist pufica"
template="name=x1"
spice_sym_def="* pufica: SPICE top level in ip/pufica.spice, included by the testbench"
}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 120 -120 120 120 {}
L 4 120 120 -120 120 {}
L 4 -120 120 -120 -120 {}
L 4 0 -160 0 -120 {}
L 4 0 120 0 160 {}
L 4 -160 -80 -120 -80 {}
L 4 -160 -40 -120 -40 {}
L 4 -160 0 -120 0 {}
L 4 120 0 160 0 {}
L 4 -160 40 -120 40 {}
L 4 -160 80 -120 80 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
B 5 -162.5 -82.5 -157.5 -77.5 {name=inp dir=in}
B 5 -162.5 -42.5 -157.5 -37.5 {name=inn dir=in}
B 5 -162.5 -2.5 -157.5 2.5 {name=ref dir=inout}
B 5 157.5 -2.5 162.5 2.5 {name=out dir=out}
B 5 -162.5 37.5 -157.5 42.5 {name=g20 dir=in}
B 5 -162.5 77.5 -157.5 82.5 {name=en dir=in}
T {vdd} 5 -115 0 0 0.2 0.2 {}
T {vss} 5 100 0 0 0.2 0.2 {}
T {inp} -115 -90 0 0 0.2 0.2 {}
T {inn} -115 -50 0 0 0.2 0.2 {}
T {ref} -115 -10 0 0 0.2 0.2 {}
T {out} 115 -10 0 1 0.2 0.2 {}
T {g20} -115 30 0 0 0.2 0.2 {}
T {en} -115 70 0 0 0.2 0.2 {}
T {@symname} -35 -45 0 0 0.3 0.3 {}
T {ip/pufica.spice} -45 -10 0 0 0.15 0.15 {}
T {@name} 125 -140 0 0 0.2 0.2 {}
