v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=sump}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=sumn}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=vcm}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=dly0}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=dly1}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=dly2}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=dly3}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=dly4}
C {iopin.sym} -400 -160 0 0 {name=p13 lab=gain0}
C {iopin.sym} -400 -140 0 0 {name=p14 lab=gain1}
C {iopin.sym} -400 -120 0 0 {name=p15 lab=gain2}
C {iopin.sym} -400 -100 0 0 {name=p16 lab=gain3}
C {iopin.sym} -400 -80 0 0 {name=p17 lab=gain4}
C {iopin.sym} -400 -60 0 0 {name=p18 lab=vddd}
C {iopin.sym} -400 -40 0 0 {name=p19 lab=vss}
T {series arms} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=6.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=outp}
T {R_lat 1.61 kohm: alpha = 0.5 against R_L} -40 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 220 0 0 0 {name=R2 w=1e-6 l=6.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 220 30 0 0 {name=l4 lab=outn}
T {R_lat} 180 45 0 0 0.15 0.15 {}
T {cross arms, fixed part 29 units} 0 180 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C1 model=cap_cmim w=8.57e-6 l=8.57e-6 m=29 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l5 lab=outn}
C {lab_pin.sym} 0 330 0 0 {name=l6 lab=inp}
T {unit 8.57 um (0.112 pF); with the off switches' junctions, code 16 keeps the 52-unit tau of the first cut} -40 345 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 220 300 0 0 {name=C2 model=cap_cmim w=8.57e-6 l=8.57e-6 m=29 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l7 lab=outp}
C {lab_pin.sym} 220 330 0 0 {name=l8 lab=inn}
T {bottom plate on the driven side} 180 345 0 0 0.15 0.15 {}
T {delay bank: binary units switched in from the driving side, junction capacitance of the off switches counted in the fixed part} 0 480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C3 model=cap_cmim w=8.57e-6 l=8.57e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l9 lab=outn}
C {lab_pin.sym} 0 630 0 0 {name=l10 lab=da0}
T {1 unit, bottom plate on the switch side} -40 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 600 0 0 {name=M1 l=0.13u w=35u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 630 0 0 {name=l11 lab=da0}
C {lab_pin.sym} 200 600 0 0 {name=l12 lab=dlyb0}
C {lab_pin.sym} 240 570 0 0 {name=l13 lab=inp}
C {lab_pin.sym} 240 600 0 0 {name=l14 lab=inp}
T {35u per unit, as M9} 180 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 600 0 0 {name=M2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 570 0 0 {name=l15 lab=da0}
C {lab_pin.sym} 420 600 0 0 {name=l16 lab=dlyb0}
C {lab_pin.sym} 460 630 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 460 600 0 0 {name=l18 lab=vss}
T {keeper: holds the off unit at the output for the dc point, carries no signal} 400 645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 660 600 0 0 {name=C4 model=cap_cmim w=8.57e-6 l=8.57e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 660 570 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 660 630 0 0 {name=l20 lab=da1}
T {2 units, bottom plate on the switch side} 620 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 600 0 0 {name=M3 l=0.13u w=70u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 630 0 0 {name=l21 lab=da1}
C {lab_pin.sym} 860 600 0 0 {name=l22 lab=dlyb1}
C {lab_pin.sym} 900 570 0 0 {name=l23 lab=inp}
C {lab_pin.sym} 900 600 0 0 {name=l24 lab=inp}
T {35u per unit, as M9} 840 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=M4 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 0 {name=l25 lab=da1}
C {lab_pin.sym} 1080 600 0 0 {name=l26 lab=dlyb1}
C {lab_pin.sym} 1120 630 0 0 {name=l27 lab=outn}
C {lab_pin.sym} 1120 600 0 0 {name=l28 lab=vss}
T {keeper: holds the off unit at the output for the dc point, carries no signal} 1060 645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1320 600 0 0 {name=C5 model=cap_cmim w=8.57e-6 l=8.57e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 1320 630 0 0 {name=l30 lab=da2}
T {4 units, bottom plate on the switch side} 1280 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 600 0 0 {name=M5 l=0.13u w=140u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 630 0 0 {name=l31 lab=da2}
C {lab_pin.sym} 1520 600 0 0 {name=l32 lab=dlyb2}
C {lab_pin.sym} 1560 570 0 0 {name=l33 lab=inp}
C {lab_pin.sym} 1560 600 0 0 {name=l34 lab=inp}
T {35u per unit, as M9} 1500 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 600 0 0 {name=M6 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 570 0 0 {name=l35 lab=da2}
C {lab_pin.sym} 1740 600 0 0 {name=l36 lab=dlyb2}
C {lab_pin.sym} 1780 630 0 0 {name=l37 lab=outn}
C {lab_pin.sym} 1780 600 0 0 {name=l38 lab=vss}
T {keeper: holds the off unit at the output for the dc point, carries no signal} 1720 645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1980 600 0 0 {name=C6 model=cap_cmim w=8.57e-6 l=8.57e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1980 570 0 0 {name=l39 lab=outn}
C {lab_pin.sym} 1980 630 0 0 {name=l40 lab=da3}
T {8 units, bottom plate on the switch side} 1940 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 600 0 0 {name=M7 l=0.13u w=280u ng=56 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 630 0 0 {name=l41 lab=da3}
C {lab_pin.sym} 2180 600 0 0 {name=l42 lab=dlyb3}
C {lab_pin.sym} 2220 570 0 0 {name=l43 lab=inp}
C {lab_pin.sym} 2220 600 0 0 {name=l44 lab=inp}
T {35u per unit, as M9} 2160 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 600 0 0 {name=M8 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 570 0 0 {name=l45 lab=da3}
C {lab_pin.sym} 2400 600 0 0 {name=l46 lab=dlyb3}
C {lab_pin.sym} 2440 630 0 0 {name=l47 lab=outn}
C {lab_pin.sym} 2440 600 0 0 {name=l48 lab=vss}
T {keeper: holds the off unit at the output for the dc point, carries no signal} 2380 645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2640 600 0 0 {name=C7 model=cap_cmim w=8.57e-6 l=8.57e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 2640 570 0 0 {name=l49 lab=outn}
C {lab_pin.sym} 2640 630 0 0 {name=l50 lab=da4}
T {16 units, bottom plate on the switch side} 2600 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 600 0 0 {name=M9 l=0.13u w=560u ng=112 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 630 0 0 {name=l51 lab=da4}
C {lab_pin.sym} 2840 600 0 0 {name=l52 lab=dlyb4}
C {lab_pin.sym} 2880 570 0 0 {name=l53 lab=inp}
C {lab_pin.sym} 2880 600 0 0 {name=l54 lab=inp}
T {560u pmos, body on the driving side: at ss and -40 C its on-resistance is 0.47% of the 16-unit branch at 6.2 MHz and moves 0.24% from the trim point; an nmos has 0.57 V of gate drive there} 2820 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 600 0 0 {name=M10 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 570 0 0 {name=l55 lab=da4}
C {lab_pin.sym} 3060 600 0 0 {name=l56 lab=dlyb4}
C {lab_pin.sym} 3100 630 0 0 {name=l57 lab=outn}
C {lab_pin.sym} 3100 600 0 0 {name=l58 lab=vss}
T {keeper: holds the off unit at the output for the dc point, carries no signal} 3040 645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 860 0 0 {name=C8 model=cap_cmim w=8.57e-6 l=8.57e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 830 0 0 {name=l59 lab=outp}
C {lab_pin.sym} 0 890 0 0 {name=l60 lab=db0}
T {1 unit, bottom plate on the switch side} -40 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 860 0 0 {name=M11 l=0.13u w=35u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 890 0 0 {name=l61 lab=db0}
C {lab_pin.sym} 200 860 0 0 {name=l62 lab=dlyb0}
C {lab_pin.sym} 240 830 0 0 {name=l63 lab=inn}
C {lab_pin.sym} 240 860 0 0 {name=l64 lab=inn}
T {35u per unit, as M19} 180 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 860 0 0 {name=M12 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 830 0 0 {name=l65 lab=db0}
C {lab_pin.sym} 420 860 0 0 {name=l66 lab=dlyb0}
C {lab_pin.sym} 460 890 0 0 {name=l67 lab=outp}
C {lab_pin.sym} 460 860 0 0 {name=l68 lab=vss}
T {keeper: holds the off unit at the output for the dc point, carries no signal} 400 905 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 660 860 0 0 {name=C9 model=cap_cmim w=8.57e-6 l=8.57e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 660 830 0 0 {name=l69 lab=outp}
C {lab_pin.sym} 660 890 0 0 {name=l70 lab=db1}
T {2 units, bottom plate on the switch side} 620 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 860 0 0 {name=M13 l=0.13u w=70u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 890 0 0 {name=l71 lab=db1}
C {lab_pin.sym} 860 860 0 0 {name=l72 lab=dlyb1}
C {lab_pin.sym} 900 830 0 0 {name=l73 lab=inn}
C {lab_pin.sym} 900 860 0 0 {name=l74 lab=inn}
T {35u per unit, as M19} 840 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 860 0 0 {name=M14 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 830 0 0 {name=l75 lab=db1}
C {lab_pin.sym} 1080 860 0 0 {name=l76 lab=dlyb1}
C {lab_pin.sym} 1120 890 0 0 {name=l77 lab=outp}
C {lab_pin.sym} 1120 860 0 0 {name=l78 lab=vss}
T {keeper: holds the off unit at the output for the dc point, carries no signal} 1060 905 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1320 860 0 0 {name=C10 model=cap_cmim w=8.57e-6 l=8.57e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1320 830 0 0 {name=l79 lab=outp}
C {lab_pin.sym} 1320 890 0 0 {name=l80 lab=db2}
T {4 units, bottom plate on the switch side} 1280 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 860 0 0 {name=M15 l=0.13u w=140u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 890 0 0 {name=l81 lab=db2}
C {lab_pin.sym} 1520 860 0 0 {name=l82 lab=dlyb2}
C {lab_pin.sym} 1560 830 0 0 {name=l83 lab=inn}
C {lab_pin.sym} 1560 860 0 0 {name=l84 lab=inn}
T {35u per unit, as M19} 1500 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 860 0 0 {name=M16 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 830 0 0 {name=l85 lab=db2}
C {lab_pin.sym} 1740 860 0 0 {name=l86 lab=dlyb2}
C {lab_pin.sym} 1780 890 0 0 {name=l87 lab=outp}
C {lab_pin.sym} 1780 860 0 0 {name=l88 lab=vss}
T {keeper: holds the off unit at the output for the dc point, carries no signal} 1720 905 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1980 860 0 0 {name=C11 model=cap_cmim w=8.57e-6 l=8.57e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1980 830 0 0 {name=l89 lab=outp}
C {lab_pin.sym} 1980 890 0 0 {name=l90 lab=db3}
T {8 units, bottom plate on the switch side} 1940 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 860 0 0 {name=M17 l=0.13u w=280u ng=56 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 890 0 0 {name=l91 lab=db3}
C {lab_pin.sym} 2180 860 0 0 {name=l92 lab=dlyb3}
C {lab_pin.sym} 2220 830 0 0 {name=l93 lab=inn}
C {lab_pin.sym} 2220 860 0 0 {name=l94 lab=inn}
T {35u per unit, as M19} 2160 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 860 0 0 {name=M18 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 830 0 0 {name=l95 lab=db3}
C {lab_pin.sym} 2400 860 0 0 {name=l96 lab=dlyb3}
C {lab_pin.sym} 2440 890 0 0 {name=l97 lab=outp}
C {lab_pin.sym} 2440 860 0 0 {name=l98 lab=vss}
T {keeper: holds the off unit at the output for the dc point, carries no signal} 2380 905 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2640 860 0 0 {name=C12 model=cap_cmim w=8.57e-6 l=8.57e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 2640 830 0 0 {name=l99 lab=outp}
C {lab_pin.sym} 2640 890 0 0 {name=l100 lab=db4}
T {16 units, bottom plate on the switch side} 2600 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 860 0 0 {name=M19 l=0.13u w=560u ng=112 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 890 0 0 {name=l101 lab=db4}
C {lab_pin.sym} 2840 860 0 0 {name=l102 lab=dlyb4}
C {lab_pin.sym} 2880 830 0 0 {name=l103 lab=inn}
C {lab_pin.sym} 2880 860 0 0 {name=l104 lab=inn}
T {560u pmos, body on the driving side: at ss and -40 C its on-resistance is 0.47% of the 16-unit branch at 6.2 MHz and moves 0.24% from the trim point; an nmos has 0.57 V of gate drive there} 2820 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 860 0 0 {name=M20 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 830 0 0 {name=l105 lab=db4}
C {lab_pin.sym} 3060 860 0 0 {name=l106 lab=dlyb4}
C {lab_pin.sym} 3100 890 0 0 {name=l107 lab=outp}
C {lab_pin.sym} 3100 860 0 0 {name=l108 lab=vss}
T {keeper: holds the off unit at the output for the dc point, carries no signal} 3040 905 0 0 0.15 0.15 {}
T {gain bank: binary legs steered to the summing node or dumped to vcm} 0 1100 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1220 0 0 {name=R3 w=0.5e-6 l=1064.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1190 0 0 {name=l109 lab=outp}
C {lab_pin.sym} 0 1250 0 0 {name=l110 lab=gp0}
T {547.0 kohm: 0.65% step x 1} -40 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1220 0 0 {name=M21 l=0.13u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1250 0 0 {name=l111 lab=sump}
C {lab_pin.sym} 200 1220 0 0 {name=l112 lab=gainb0}
C {lab_pin.sym} 240 1190 0 0 {name=l113 lab=gp0}
C {lab_pin.sym} 240 1220 0 0 {name=l114 lab=gp0}
T {15u per leg step, as M29} 180 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1220 0 0 {name=M22 l=0.13u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1250 0 0 {name=l115 lab=vcm}
C {lab_pin.sym} 420 1220 0 0 {name=l116 lab=gain0}
C {lab_pin.sym} 460 1190 0 0 {name=l117 lab=gp0}
C {lab_pin.sym} 460 1220 0 0 {name=l118 lab=gp0}
T {same as the summing-node switch, so the load on the lattice does not move with the code} 400 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 660 1220 0 0 {name=R4 w=0.5e-6 l=532.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 1190 0 0 {name=l119 lab=outp}
C {lab_pin.sym} 660 1250 0 0 {name=l120 lab=gp1}
T {273.5 kohm: 0.65% step x 2} 620 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1220 0 0 {name=M23 l=0.13u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1250 0 0 {name=l121 lab=sump}
C {lab_pin.sym} 860 1220 0 0 {name=l122 lab=gainb1}
C {lab_pin.sym} 900 1190 0 0 {name=l123 lab=gp1}
C {lab_pin.sym} 900 1220 0 0 {name=l124 lab=gp1}
T {15u per leg step, as M29} 840 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1220 0 0 {name=M24 l=0.13u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1250 0 0 {name=l125 lab=vcm}
C {lab_pin.sym} 1080 1220 0 0 {name=l126 lab=gain1}
C {lab_pin.sym} 1120 1190 0 0 {name=l127 lab=gp1}
C {lab_pin.sym} 1120 1220 0 0 {name=l128 lab=gp1}
T {same as the summing-node switch, so the load on the lattice does not move with the code} 1060 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1320 1220 0 0 {name=R5 w=0.5e-6 l=265.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 1190 0 0 {name=l129 lab=outp}
C {lab_pin.sym} 1320 1250 0 0 {name=l130 lab=gp2}
T {136.8 kohm: 0.65% step x 4} 1280 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1220 0 0 {name=M25 l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 1250 0 0 {name=l131 lab=sump}
C {lab_pin.sym} 1520 1220 0 0 {name=l132 lab=gainb2}
C {lab_pin.sym} 1560 1190 0 0 {name=l133 lab=gp2}
C {lab_pin.sym} 1560 1220 0 0 {name=l134 lab=gp2}
T {15u per leg step, as M29} 1500 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1220 0 0 {name=M26 l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1250 0 0 {name=l135 lab=vcm}
C {lab_pin.sym} 1740 1220 0 0 {name=l136 lab=gain2}
C {lab_pin.sym} 1780 1190 0 0 {name=l137 lab=gp2}
C {lab_pin.sym} 1780 1220 0 0 {name=l138 lab=gp2}
T {same as the summing-node switch, so the load on the lattice does not move with the code} 1720 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1980 1220 0 0 {name=R6 w=0.5e-6 l=132.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1980 1190 0 0 {name=l139 lab=outp}
C {lab_pin.sym} 1980 1250 0 0 {name=l140 lab=gp3}
T {68.4 kohm: 0.65% step x 8} 1940 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1220 0 0 {name=M27 l=0.13u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1250 0 0 {name=l141 lab=sump}
C {lab_pin.sym} 2180 1220 0 0 {name=l142 lab=gainb3}
C {lab_pin.sym} 2220 1190 0 0 {name=l143 lab=gp3}
C {lab_pin.sym} 2220 1220 0 0 {name=l144 lab=gp3}
T {15u per leg step, as M29} 2160 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 1220 0 0 {name=M28 l=0.13u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2440 1250 0 0 {name=l145 lab=vcm}
C {lab_pin.sym} 2400 1220 0 0 {name=l146 lab=gain3}
C {lab_pin.sym} 2440 1190 0 0 {name=l147 lab=gp3}
C {lab_pin.sym} 2440 1220 0 0 {name=l148 lab=gp3}
T {same as the summing-node switch, so the load on the lattice does not move with the code} 2380 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2640 1220 0 0 {name=R7 w=0.5e-6 l=66.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2640 1190 0 0 {name=l149 lab=outp}
C {lab_pin.sym} 2640 1250 0 0 {name=l150 lab=gp4}
T {34.2 kohm: 0.65% step x 16} 2600 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 1220 0 0 {name=M29 l=0.13u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 1250 0 0 {name=l151 lab=sump}
C {lab_pin.sym} 2840 1220 0 0 {name=l152 lab=gainb4}
C {lab_pin.sym} 2880 1190 0 0 {name=l153 lab=gp4}
C {lab_pin.sym} 2880 1220 0 0 {name=l154 lab=gp4}
T {240u pmos, body on the leg: 0.39% of the 34 kohm leg at ss and -40 C, 0.20% move from the trim point} 2820 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 1220 0 0 {name=M30 l=0.13u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 1250 0 0 {name=l155 lab=vcm}
C {lab_pin.sym} 3060 1220 0 0 {name=l156 lab=gain4}
C {lab_pin.sym} 3100 1190 0 0 {name=l157 lab=gp4}
C {lab_pin.sym} 3100 1220 0 0 {name=l158 lab=gp4}
T {same as the summing-node switch, so the load on the lattice does not move with the code} 3040 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1480 0 0 {name=R8 w=0.5e-6 l=1064.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1450 0 0 {name=l159 lab=outn}
C {lab_pin.sym} 0 1510 0 0 {name=l160 lab=gn0}
T {as the outp leg} -40 1525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1480 0 0 {name=M31 l=0.13u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1510 0 0 {name=l161 lab=sumn}
C {lab_pin.sym} 200 1480 0 0 {name=l162 lab=gainb0}
C {lab_pin.sym} 240 1450 0 0 {name=l163 lab=gn0}
C {lab_pin.sym} 240 1480 0 0 {name=l164 lab=gn0}
T {15u per leg step, as M39} 180 1525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1480 0 0 {name=M32 l=0.13u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1510 0 0 {name=l165 lab=vcm}
C {lab_pin.sym} 420 1480 0 0 {name=l166 lab=gain0}
C {lab_pin.sym} 460 1450 0 0 {name=l167 lab=gn0}
C {lab_pin.sym} 460 1480 0 0 {name=l168 lab=gn0}
T {same as the summing-node switch, so the load on the lattice does not move with the code} 400 1525 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 660 1480 0 0 {name=R9 w=0.5e-6 l=532.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 1450 0 0 {name=l169 lab=outn}
C {lab_pin.sym} 660 1510 0 0 {name=l170 lab=gn1}
T {as the outp leg} 620 1525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1480 0 0 {name=M33 l=0.13u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1510 0 0 {name=l171 lab=sumn}
C {lab_pin.sym} 860 1480 0 0 {name=l172 lab=gainb1}
C {lab_pin.sym} 900 1450 0 0 {name=l173 lab=gn1}
C {lab_pin.sym} 900 1480 0 0 {name=l174 lab=gn1}
T {15u per leg step, as M39} 840 1525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1480 0 0 {name=M34 l=0.13u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1510 0 0 {name=l175 lab=vcm}
C {lab_pin.sym} 1080 1480 0 0 {name=l176 lab=gain1}
C {lab_pin.sym} 1120 1450 0 0 {name=l177 lab=gn1}
C {lab_pin.sym} 1120 1480 0 0 {name=l178 lab=gn1}
T {same as the summing-node switch, so the load on the lattice does not move with the code} 1060 1525 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1320 1480 0 0 {name=R10 w=0.5e-6 l=265.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 1450 0 0 {name=l179 lab=outn}
C {lab_pin.sym} 1320 1510 0 0 {name=l180 lab=gn2}
T {as the outp leg} 1280 1525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1480 0 0 {name=M35 l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 1510 0 0 {name=l181 lab=sumn}
C {lab_pin.sym} 1520 1480 0 0 {name=l182 lab=gainb2}
C {lab_pin.sym} 1560 1450 0 0 {name=l183 lab=gn2}
C {lab_pin.sym} 1560 1480 0 0 {name=l184 lab=gn2}
T {15u per leg step, as M39} 1500 1525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1480 0 0 {name=M36 l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1510 0 0 {name=l185 lab=vcm}
C {lab_pin.sym} 1740 1480 0 0 {name=l186 lab=gain2}
C {lab_pin.sym} 1780 1450 0 0 {name=l187 lab=gn2}
C {lab_pin.sym} 1780 1480 0 0 {name=l188 lab=gn2}
T {same as the summing-node switch, so the load on the lattice does not move with the code} 1720 1525 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1980 1480 0 0 {name=R11 w=0.5e-6 l=132.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1980 1450 0 0 {name=l189 lab=outn}
C {lab_pin.sym} 1980 1510 0 0 {name=l190 lab=gn3}
T {as the outp leg} 1940 1525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1480 0 0 {name=M37 l=0.13u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1510 0 0 {name=l191 lab=sumn}
C {lab_pin.sym} 2180 1480 0 0 {name=l192 lab=gainb3}
C {lab_pin.sym} 2220 1450 0 0 {name=l193 lab=gn3}
C {lab_pin.sym} 2220 1480 0 0 {name=l194 lab=gn3}
T {15u per leg step, as M39} 2160 1525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 1480 0 0 {name=M38 l=0.13u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2440 1510 0 0 {name=l195 lab=vcm}
C {lab_pin.sym} 2400 1480 0 0 {name=l196 lab=gain3}
C {lab_pin.sym} 2440 1450 0 0 {name=l197 lab=gn3}
C {lab_pin.sym} 2440 1480 0 0 {name=l198 lab=gn3}
T {same as the summing-node switch, so the load on the lattice does not move with the code} 2380 1525 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2640 1480 0 0 {name=R12 w=0.5e-6 l=66.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2640 1450 0 0 {name=l199 lab=outn}
C {lab_pin.sym} 2640 1510 0 0 {name=l200 lab=gn4}
T {as the outp leg} 2600 1525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 1480 0 0 {name=M39 l=0.13u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 1510 0 0 {name=l201 lab=sumn}
C {lab_pin.sym} 2840 1480 0 0 {name=l202 lab=gainb4}
C {lab_pin.sym} 2880 1450 0 0 {name=l203 lab=gn4}
C {lab_pin.sym} 2880 1480 0 0 {name=l204 lab=gn4}
T {240u pmos, body on the leg: 0.39% of the 34 kohm leg at ss and -40 C, 0.20% move from the trim point} 2820 1525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 1480 0 0 {name=M40 l=0.13u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 1510 0 0 {name=l205 lab=vcm}
C {lab_pin.sym} 3060 1480 0 0 {name=l206 lab=gain4}
C {lab_pin.sym} 3100 1450 0 0 {name=l207 lab=gn4}
C {lab_pin.sym} 3100 1480 0 0 {name=l208 lab=gn4}
T {same as the summing-node switch, so the load on the lattice does not move with the code} 3040 1525 0 0 0.15 0.15 {}
T {code inverters} 0 1720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1840 0 0 {name=M41 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=l209 lab=gainb0}
C {lab_pin.sym} -20 1840 0 0 {name=l210 lab=gain0}
C {lab_pin.sym} 20 1810 0 0 {name=l211 lab=vddd}
C {lab_pin.sym} 20 1840 0 0 {name=l212 lab=vddd}
T {minimum size: static code, gate load only} -40 1885 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1840 0 0 {name=M42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1810 0 0 {name=l213 lab=gainb0}
C {lab_pin.sym} 200 1840 0 0 {name=l214 lab=gain0}
C {lab_pin.sym} 240 1870 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 240 1840 0 0 {name=l216 lab=vss}
T {minimum size} 180 1885 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1840 0 0 {name=M43 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1870 0 0 {name=l217 lab=gainb1}
C {lab_pin.sym} 420 1840 0 0 {name=l218 lab=gain1}
C {lab_pin.sym} 460 1810 0 0 {name=l219 lab=vddd}
C {lab_pin.sym} 460 1840 0 0 {name=l220 lab=vddd}
T {minimum size: static code, gate load only} 400 1885 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1840 0 0 {name=M44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1810 0 0 {name=l221 lab=gainb1}
C {lab_pin.sym} 640 1840 0 0 {name=l222 lab=gain1}
C {lab_pin.sym} 680 1870 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 680 1840 0 0 {name=l224 lab=vss}
T {minimum size} 620 1885 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1840 0 0 {name=M45 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1870 0 0 {name=l225 lab=gainb2}
C {lab_pin.sym} 860 1840 0 0 {name=l226 lab=gain2}
C {lab_pin.sym} 900 1810 0 0 {name=l227 lab=vddd}
C {lab_pin.sym} 900 1840 0 0 {name=l228 lab=vddd}
T {minimum size: static code, gate load only} 840 1885 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1840 0 0 {name=M46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1810 0 0 {name=l229 lab=gainb2}
C {lab_pin.sym} 1080 1840 0 0 {name=l230 lab=gain2}
C {lab_pin.sym} 1120 1870 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 1120 1840 0 0 {name=l232 lab=vss}
T {minimum size} 1060 1885 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1840 0 0 {name=M47 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1870 0 0 {name=l233 lab=gainb3}
C {lab_pin.sym} 1300 1840 0 0 {name=l234 lab=gain3}
C {lab_pin.sym} 1340 1810 0 0 {name=l235 lab=vddd}
C {lab_pin.sym} 1340 1840 0 0 {name=l236 lab=vddd}
T {minimum size: static code, gate load only} 1280 1885 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1840 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1810 0 0 {name=l237 lab=gainb3}
C {lab_pin.sym} 1520 1840 0 0 {name=l238 lab=gain3}
C {lab_pin.sym} 1560 1870 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1560 1840 0 0 {name=l240 lab=vss}
T {minimum size} 1500 1885 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1840 0 0 {name=M49 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1870 0 0 {name=l241 lab=gainb4}
C {lab_pin.sym} 1740 1840 0 0 {name=l242 lab=gain4}
C {lab_pin.sym} 1780 1810 0 0 {name=l243 lab=vddd}
C {lab_pin.sym} 1780 1840 0 0 {name=l244 lab=vddd}
T {minimum size: static code, gate load only} 1720 1885 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 1840 0 0 {name=M50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 1810 0 0 {name=l245 lab=gainb4}
C {lab_pin.sym} 1960 1840 0 0 {name=l246 lab=gain4}
C {lab_pin.sym} 2000 1870 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 2000 1840 0 0 {name=l248 lab=vss}
T {minimum size} 1940 1885 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=M51 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l249 lab=dlyb0}
C {lab_pin.sym} -20 2100 0 0 {name=l250 lab=dly0}
C {lab_pin.sym} 20 2070 0 0 {name=l251 lab=vddd}
C {lab_pin.sym} 20 2100 0 0 {name=l252 lab=vddd}
T {minimum size: static code, gate load only} -40 2145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2100 0 0 {name=M52 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2070 0 0 {name=l253 lab=dlyb0}
C {lab_pin.sym} 200 2100 0 0 {name=l254 lab=dly0}
C {lab_pin.sym} 240 2130 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 240 2100 0 0 {name=l256 lab=vss}
T {minimum size} 180 2145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2100 0 0 {name=M53 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 2130 0 0 {name=l257 lab=dlyb1}
C {lab_pin.sym} 420 2100 0 0 {name=l258 lab=dly1}
C {lab_pin.sym} 460 2070 0 0 {name=l259 lab=vddd}
C {lab_pin.sym} 460 2100 0 0 {name=l260 lab=vddd}
T {minimum size: static code, gate load only} 400 2145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2100 0 0 {name=M54 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2070 0 0 {name=l261 lab=dlyb1}
C {lab_pin.sym} 640 2100 0 0 {name=l262 lab=dly1}
C {lab_pin.sym} 680 2130 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 680 2100 0 0 {name=l264 lab=vss}
T {minimum size} 620 2145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 2100 0 0 {name=M55 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 2130 0 0 {name=l265 lab=dlyb2}
C {lab_pin.sym} 860 2100 0 0 {name=l266 lab=dly2}
C {lab_pin.sym} 900 2070 0 0 {name=l267 lab=vddd}
C {lab_pin.sym} 900 2100 0 0 {name=l268 lab=vddd}
T {minimum size: static code, gate load only} 840 2145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2100 0 0 {name=M56 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2070 0 0 {name=l269 lab=dlyb2}
C {lab_pin.sym} 1080 2100 0 0 {name=l270 lab=dly2}
C {lab_pin.sym} 1120 2130 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 1120 2100 0 0 {name=l272 lab=vss}
T {minimum size} 1060 2145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 2100 0 0 {name=M57 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 2130 0 0 {name=l273 lab=dlyb3}
C {lab_pin.sym} 1300 2100 0 0 {name=l274 lab=dly3}
C {lab_pin.sym} 1340 2070 0 0 {name=l275 lab=vddd}
C {lab_pin.sym} 1340 2100 0 0 {name=l276 lab=vddd}
T {minimum size: static code, gate load only} 1280 2145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 2100 0 0 {name=M58 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 2070 0 0 {name=l277 lab=dlyb3}
C {lab_pin.sym} 1520 2100 0 0 {name=l278 lab=dly3}
C {lab_pin.sym} 1560 2130 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 1560 2100 0 0 {name=l280 lab=vss}
T {minimum size} 1500 2145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 2100 0 0 {name=M59 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2130 0 0 {name=l281 lab=dlyb4}
C {lab_pin.sym} 1740 2100 0 0 {name=l282 lab=dly4}
C {lab_pin.sym} 1780 2070 0 0 {name=l283 lab=vddd}
C {lab_pin.sym} 1780 2100 0 0 {name=l284 lab=vddd}
T {minimum size: static code, gate load only} 1720 2145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 2100 0 0 {name=M60 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 2070 0 0 {name=l285 lab=dlyb4}
C {lab_pin.sym} 1960 2100 0 0 {name=l286 lab=dly4}
C {lab_pin.sym} 2000 2130 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 2000 2100 0 0 {name=l288 lab=vss}
T {minimum size} 1940 2145 0 0 0.15 0.15 {}
