v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -560 0 0 {name=p2 lab=vss}
C {iopin.sym} -500 -520 0 0 {name=p3 lab=vbt}
C {iopin.sym} -500 -480 0 0 {name=p4 lab=vbp}
C {iopin.sym} -500 -440 0 0 {name=p5 lab=vbpc}
C {iopin.sym} -500 -400 0 0 {name=p6 lab=vbnc}
C {iopin.sym} -500 -360 0 0 {name=p7 lab=vbpo}
C {iopin.sym} -500 -320 0 0 {name=p8 lab=ena}
C {iopin.sym} -500 -280 0 0 {name=p9 lab=enb}
C {iopin.sym} -500 -240 0 0 {name=p10 lab=ldy}
T {beta multiplier, 20 uA per branch at tt} -20 -700 0 0 0.3 0.3 {}
T {The multiplier biases its own cascodes through RC and MNC1.
Taking them from vbpc and vbnc would close a second loop
through MP3, and ngspice then cannot find the DC operating
point of the amplifier at ss_cold.} -20 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=MP1 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=vpg}
C {lab_pin.sym} 20 -470 0 1 {name=l3 lab=t1}
C {lab_pin.sym} 20 -500 0 1 {name=l4 lab=vdd}
T {long L, matched to MP2} 140 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -380 0 0 {name=MPC1 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -410 0 1 {name=l5 lab=t1}
C {lab_pin.sym} -20 -380 0 0 {name=l6 lab=vpc}
C {lab_pin.sym} 20 -350 0 1 {name=l7 lab=vnc}
C {lab_pin.sym} 20 -380 0 1 {name=l8 lab=vdd}
T {fold cascode density} 140 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -140 0 0 {name=MNC1 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l143 lab=vnc}
C {lab_pin.sym} -20 -140 0 0 {name=l144 lab=vnc}
C {lab_pin.sym} 20 -110 0 1 {name=l145 lab=vbt}
C {lab_pin.sym} 20 -140 0 1 {name=l146 lab=vss}
T {2x MNC2, keeps MNC2 out of triode} 140 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -20 0 0 {name=Mref l=4u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l9 lab=vbt}
C {lab_pin.sym} -20 -20 0 0 {name=l10 lab=vbt}
C {lab_pin.sym} 20 10 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -20 0 1 {name=l12 lab=vss}
T {tail unit, 1:3 to core tails} 140 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -500 0 0 {name=MP2 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -530 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 440 -500 0 0 {name=l14 lab=vpg}
C {lab_pin.sym} 480 -470 0 1 {name=l15 lab=t2}
C {lab_pin.sym} 480 -500 0 1 {name=l16 lab=vdd}
T {matched to MP1} 600 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -380 0 0 {name=MPC2 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -410 0 1 {name=l17 lab=t2}
C {lab_pin.sym} 440 -380 0 0 {name=l18 lab=vpc}
C {lab_pin.sym} 480 -350 0 1 {name=l19 lab=vpg}
C {lab_pin.sym} 480 -380 0 1 {name=l20 lab=vdd}
T {matched to MPC1} 600 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 -260 0 0 {name=RC w=2u l=180u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -290 0 1 {name=l147 lab=vpg}
C {lab_pin.sym} 480 -230 0 1 {name=l148 lab=vpc}
T {0.47 V at tt, sets MP1 and MP2 vds} 600 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -140 0 0 {name=MNC2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -170 0 1 {name=l21 lab=vpc}
C {lab_pin.sym} 440 -140 0 0 {name=l22 lab=vnc}
C {lab_pin.sym} 480 -110 0 1 {name=l23 lab=a2}
C {lab_pin.sym} 480 -140 0 1 {name=l24 lab=vss}
T {holds MN2 drain fixed} 600 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -20 0 0 {name=MN2 l=4u w=160u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -50 0 1 {name=l25 lab=a2}
C {lab_pin.sym} 440 -20 0 0 {name=l26 lab=vbt}
C {lab_pin.sym} 480 10 0 1 {name=l27 lab=s2}
C {lab_pin.sym} 480 -20 0 1 {name=l28 lab=vss}
T {4x Mref for constant gm} 600 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 130 0 0 {name=RS w=2u l=37.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 100 0 1 {name=l29 lab=s2}
C {lab_pin.sym} 480 160 0 1 {name=l30 lab=vss}
T {sets 20 uA at tt} 600 120 0 0 0.2 0.2 {}
T {vbnc, fold NMOS cascode} 900 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -500 0 0 {name=MP3 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -530 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 900 -500 0 0 {name=l32 lab=vpg}
C {lab_pin.sym} 940 -470 0 1 {name=l33 lab=vbnc}
C {lab_pin.sym} 940 -500 0 1 {name=l34 lab=vdd}
T {half of MP1, no cascode} 1060 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -140 0 0 {name=MN3 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -170 0 1 {name=l35 lab=vbnc}
C {lab_pin.sym} 900 -140 0 0 {name=l36 lab=vbnc}
C {lab_pin.sym} 940 -110 0 1 {name=l37 lab=n1}
C {lab_pin.sym} 940 -140 0 1 {name=l38 lab=vss}
T {fold cascode density} 1060 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -20 0 0 {name=MN4 l=3u w=1.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -50 0 1 {name=l39 lab=n1}
C {lab_pin.sym} 900 -20 0 0 {name=l40 lab=vbnc}
C {lab_pin.sym} 940 10 0 1 {name=l41 lab=n2}
C {lab_pin.sym} 940 -20 0 1 {name=l42 lab=vss}
T {triode, sets bottom vds} 1060 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 130 0 0 {name=R2 w=2u l=76.81u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 100 0 1 {name=l43 lab=n2}
C {lab_pin.sym} 940 160 0 1 {name=l44 lab=vss}
T {4x fold degeneration} 1060 120 0 0 0.2 0.2 {}
T {vbpc, stacked fold replica} 1360 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1400 -560 0 0 {name=R3 w=2u l=157.64u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -590 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1400 -530 0 1 {name=l46 lab=c1}
T {16x fold degeneration} 1520 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -460 0 0 {name=MP4 l=2u w=3.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 -490 0 1 {name=l47 lab=c1}
C {lab_pin.sym} 1360 -460 0 0 {name=l48 lab=vbpc}
C {lab_pin.sym} 1400 -430 0 1 {name=l49 lab=c2}
C {lab_pin.sym} 1400 -460 0 1 {name=l50 lab=vdd}
T {triode, fold source vds} 1520 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -340 0 0 {name=MP5 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 -370 0 1 {name=l51 lab=c2}
C {lab_pin.sym} 1360 -340 0 0 {name=l52 lab=vbpc}
C {lab_pin.sym} 1400 -310 0 1 {name=l53 lab=vbpc}
C {lab_pin.sym} 1400 -340 0 1 {name=l54 lab=vdd}
T {fold cascode density} 1520 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 -140 0 0 {name=MN5 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -170 0 1 {name=l55 lab=vbpc}
C {lab_pin.sym} 1360 -140 0 0 {name=l56 lab=vbnc}
C {lab_pin.sym} 1400 -110 0 1 {name=l57 lab=k1}
C {lab_pin.sym} 1400 -140 0 1 {name=l58 lab=vss}
T {copy of MN3} 1520 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 -20 0 0 {name=MN6 l=3u w=1.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -50 0 1 {name=l59 lab=k1}
C {lab_pin.sym} 1360 -20 0 0 {name=l60 lab=vbnc}
C {lab_pin.sym} 1400 10 0 1 {name=l61 lab=k2}
C {lab_pin.sym} 1400 -20 0 1 {name=l62 lab=vss}
T {copy of MN4} 1520 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 130 0 0 {name=R4 w=2u l=76.81u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 100 0 1 {name=l63 lab=k2}
C {lab_pin.sym} 1400 160 0 1 {name=l64 lab=vss}
T {copy of R2} 1520 120 0 0 0.2 0.2 {}
T {vbp, fold source replica} 1820 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1860 -560 0 0 {name=R5 w=2u l=78.68u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1860 -590 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1860 -530 0 1 {name=l66 lab=b1}
T {8x fold degeneration} 1980 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 -460 0 0 {name=MP6 l=2u w=45u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 -490 0 1 {name=l67 lab=b1}
C {lab_pin.sym} 1820 -460 0 0 {name=l68 lab=vbp}
C {lab_pin.sym} 1860 -430 0 1 {name=l69 lab=vbp}
C {lab_pin.sym} 1860 -460 0 1 {name=l70 lab=vdd}
T {1/8 of fold source} 1980 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 -140 0 0 {name=MN7 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 -170 0 1 {name=l71 lab=vbp}
C {lab_pin.sym} 1820 -140 0 0 {name=l72 lab=vbnc}
C {lab_pin.sym} 1860 -110 0 1 {name=l73 lab=b2}
C {lab_pin.sym} 1860 -140 0 1 {name=l74 lab=vss}
T {cascode, supply rejection} 1980 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 -20 0 0 {name=MN8 l=4u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 -50 0 1 {name=l75 lab=b2}
C {lab_pin.sym} 1820 -20 0 0 {name=l76 lab=vbt}
C {lab_pin.sym} 1860 10 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1860 -20 0 1 {name=l78 lab=vss}
T {copy of Mref, 20 uA} 1980 -30 0 0 0.2 0.2 {}
T {vbpo, output load} 2280 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -500 0 0 {name=MP7 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -530 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 2280 -500 0 0 {name=l80 lab=vbpo}
C {lab_pin.sym} 2320 -470 0 1 {name=l81 lab=vbpo}
C {lab_pin.sym} 2320 -500 0 1 {name=l82 lab=vdd}
T {1/20 of output load} 2440 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -140 0 0 {name=MN9 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -170 0 1 {name=l83 lab=vbpo}
C {lab_pin.sym} 2280 -140 0 0 {name=l84 lab=vbnc}
C {lab_pin.sym} 2320 -110 0 1 {name=l85 lab=o2}
C {lab_pin.sym} 2320 -140 0 1 {name=l86 lab=vss}
T {cascode, supply rejection} 2440 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -20 0 0 {name=MN10 l=4u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -50 0 1 {name=l87 lab=o2}
C {lab_pin.sym} 2280 -20 0 0 {name=l88 lab=vbt}
C {lab_pin.sym} 2320 10 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 2320 -20 0 1 {name=l90 lab=vss}
T {half of Mref, 10 uA} 2440 -30 0 0 0.2 0.2 {}
T {start-up} 2740 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2760 -500 0 0 {name=MPU l=80u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -530 0 1 {name=l91 lab=su}
C {lab_pin.sym} 2740 -500 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 2780 -470 0 1 {name=l93 lab=sx}
C {lab_pin.sym} 2780 -500 0 1 {name=l94 lab=vdd}
T {weak pull-up, about 1 uA} 2900 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 -140 0 0 {name=MSENSE l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 -170 0 1 {name=l95 lab=sx}
C {lab_pin.sym} 2740 -140 0 0 {name=l96 lab=vbt}
C {lab_pin.sym} 2780 -110 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 2780 -140 0 1 {name=l98 lab=vss}
T {pulls sx low once vbt is up} 2900 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 -20 0 0 {name=Mstart l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 -50 0 1 {name=l99 lab=vpg}
C {lab_pin.sym} 2740 -20 0 0 {name=l100 lab=sx}
C {lab_pin.sym} 2780 10 0 1 {name=l101 lab=vbt}
C {lab_pin.sym} 2780 -20 0 1 {name=l102 lab=vss}
T {pulls vpg into vbt when off} 2900 -30 0 0 0.2 0.2 {}
T {vbpo released once the fold carries the tails} 2280 -1300 0 0 0.3 0.3 {}
T {vbt comes up before the 7.6 pF of vbp, so the tails pull suma and sumb to ground until
the fold sources carry three quarters of their current. A load turned on before that drives
out to its ceiling. MPX copies a fold source and MNXS the tails it feeds plus a tenth, so rdy
rises, and MPD3 lets go of vbpo, only once the fold can hold the summing nodes. MPL and MNL
then raise ldy once the load carries most of its current, and only then does the output
stage let go of its driver's gate, so out comes up from below under the loop's control.} 2280 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2320 -1100 0 0 {name=RX w=2u l=157.64u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2320 -1130 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} 2320 -1070 0 1 {name=l201 lab=x1}
T {16x fold degeneration, copy of R3} 2440 -1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -1000 0 0 {name=MPX l=2u w=22.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -1030 0 1 {name=l202 lab=x1}
C {lab_pin.sym} 2280 -1000 0 0 {name=l203 lab=vbp}
C {lab_pin.sym} 2320 -970 0 1 {name=l204 lab=rdy}
C {lab_pin.sym} 2320 -1000 0 1 {name=l205 lab=vdd}
T {one finger of MP6, 1/16 of a fold source, 10 uA} 2440 -1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -880 0 0 {name=MNXS l=4u w=17u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -910 0 1 {name=l206 lab=rdy}
C {lab_pin.sym} 2280 -880 0 0 {name=l207 lab=vbt}
C {lab_pin.sym} 2320 -850 0 1 {name=l208 lab=vss}
C {lab_pin.sym} 2320 -880 0 1 {name=l209 lab=vss}
T {8.5 uA, 0.85 of MPX: a tail pair's 120 uA plus a tenth of the fold's 160 uA, scaled by 16} 2440 -890 0 0 0.2 0.2 {}
T {POWER-DOWN} 3300 -1300 0 0 0.3 0.3 {}
T {en low: the multiplier's and the fold's PMOS gates and vbpo go to vdd, vbt, vbnc and rdy
and ldy to vss, and the start-up pull-up is opened while sx is held low, so Mstart cannot fire
and no path from vdd to vss remains. Minimum devices, they only hold gates.} 3300 -1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -1000 0 0 {name=MPD1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -1030 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} 3280 -1000 0 0 {name=l211 lab=ena}
C {lab_pin.sym} 3320 -970 0 1 {name=l212 lab=vpg}
C {lab_pin.sym} 3320 -1000 0 1 {name=l213 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -1000 0 0 {name=MPD2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -1030 0 1 {name=l214 lab=vdd}
C {lab_pin.sym} 3480 -1000 0 0 {name=l215 lab=ena}
C {lab_pin.sym} 3520 -970 0 1 {name=l216 lab=vbp}
C {lab_pin.sym} 3520 -1000 0 1 {name=l217 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -1000 0 0 {name=MPD3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -1030 0 1 {name=l218 lab=vdd}
C {lab_pin.sym} 3680 -1000 0 0 {name=l219 lab=rdy}
C {lab_pin.sym} 3720 -970 0 1 {name=l220 lab=vbpo}
C {lab_pin.sym} 3720 -1000 0 1 {name=l221 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -1000 0 0 {name=MPL l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -1030 0 1 {name=l246 lab=vdd}
C {lab_pin.sym} 2680 -1000 0 0 {name=l247 lab=vbpo}
C {lab_pin.sym} 2720 -970 0 1 {name=l248 lab=ldy}
C {lab_pin.sym} 2720 -1000 0 1 {name=l249 lab=vdd}
T {copy of MP7, 1/20 of the load} 2840 -1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -880 0 0 {name=MNL l=4u w=17u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -910 0 1 {name=l250 lab=ldy}
C {lab_pin.sym} 2680 -880 0 0 {name=l251 lab=vbt}
C {lab_pin.sym} 2720 -850 0 1 {name=l252 lab=vss}
C {lab_pin.sym} 2720 -880 0 1 {name=l253 lab=vss}
T {copy of MNXS, trips at 85 % of the load current} 2840 -890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4100 -850 0 0 {name=MND5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 -880 0 1 {name=l254 lab=ldy}
C {lab_pin.sym} 4080 -850 0 0 {name=l255 lab=enb}
C {lab_pin.sym} 4120 -820 0 1 {name=l256 lab=vss}
C {lab_pin.sym} 4120 -850 0 1 {name=l257 lab=vss}
T {holds vbpo at vdd until rdy, against MN10's 10 uA} 3840 -1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 -850 0 0 {name=MND1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -880 0 1 {name=l222 lab=vbt}
C {lab_pin.sym} 3280 -850 0 0 {name=l223 lab=enb}
C {lab_pin.sym} 3320 -820 0 1 {name=l224 lab=vss}
C {lab_pin.sym} 3320 -850 0 1 {name=l225 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 -850 0 0 {name=MND2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -880 0 1 {name=l226 lab=vbnc}
C {lab_pin.sym} 3480 -850 0 0 {name=l227 lab=enb}
C {lab_pin.sym} 3520 -820 0 1 {name=l228 lab=vss}
C {lab_pin.sym} 3520 -850 0 1 {name=l229 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 -850 0 0 {name=MND3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -880 0 1 {name=l230 lab=rdy}
C {lab_pin.sym} 3680 -850 0 0 {name=l231 lab=enb}
C {lab_pin.sym} 3720 -820 0 1 {name=l232 lab=vss}
C {lab_pin.sym} 3720 -850 0 1 {name=l233 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 -850 0 0 {name=MND4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 -880 0 1 {name=l234 lab=sx}
C {lab_pin.sym} 3880 -850 0 0 {name=l235 lab=enb}
C {lab_pin.sym} 3920 -820 0 1 {name=l236 lab=vss}
C {lab_pin.sym} 3920 -850 0 1 {name=l237 lab=vss}
T {holds Mstart off} 4040 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2760 -620 0 0 {name=MPUEN l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -650 0 1 {name=l238 lab=vdd}
C {lab_pin.sym} 2740 -620 0 0 {name=l239 lab=enb}
C {lab_pin.sym} 2780 -590 0 1 {name=l240 lab=su}
C {lab_pin.sym} 2780 -620 0 1 {name=l241 lab=vdd}
T {opens the pull-up in power-down, else it would fight MND4} 2900 -630 0 0 0.2 0.2 {}
T {CASCODE LINE DECOUPLING} 1800 -700 0 0 0.3 0.3 {}
T {vpc reaches vpg only through RC (23 kOhm), so the drawn line's capacitance to
ground kept it from following vdd above about 100 kHz, and the multiplier's current
moved with the supply. CPC ties it to vdd; it charges through RC in about 50 ns.} 1800 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 -500 0 0 {name=CPC1 w=26u l=26u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1900 -530 0 1 {name=l300 lab=vpc}
C {lab_pin.sym} 1900 -470 0 1 {name=l301 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2100 -500 0 0 {name=CPC2 w=26u l=26u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2100 -530 0 1 {name=l302 lab=vpc}
C {lab_pin.sym} 2100 -470 0 1 {name=l303 lab=vdd}
T {2.06 pF in two, the largest square the generator draws is 30 um; bottom plates on vdd} 1900 -430 0 0 0.15 0.15 {}
