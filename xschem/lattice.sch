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
T {R_lat 1.62 kohm: alpha = 0.5 against R_L} -40 45 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 220 0 0 0 {name=R2 w=1e-6 l=6.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 220 30 0 0 {name=l4 lab=outn}
T {R_lat} 180 45 0 0 0.15 0.15 {}
T {cross arms, fixed part 36 units (0.70 of code 16)} 0 180 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C1 model=cap_cmim w=8.15e-6 l=8.15e-6 m=36 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l5 lab=outn}
C {lab_pin.sym} 0 330 0 0 {name=l6 lab=inp}
T {unit 8.15 um: 0.101 pF, one delay step} -40 345 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 220 300 0 0 {name=C2 model=cap_cmim w=8.15e-6 l=8.15e-6 m=36 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l7 lab=outp}
C {lab_pin.sym} 220 330 0 0 {name=l8 lab=inn}
T {bottom plate on the driven side} 180 345 0 0 0.15 0.15 {}
T {delay bank, binary units switched to the far node} 0 480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C3 model=cap_cmim w=8.15e-6 l=8.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l9 lab=da0}
C {lab_pin.sym} 0 630 0 0 {name=l10 lab=inp}
T {1 units} -40 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 600 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 570 0 0 {name=l11 lab=da0}
C {lab_pin.sym} 200 600 0 0 {name=l12 lab=dly0}
C {lab_pin.sym} 240 630 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 240 600 0 0 {name=l14 lab=vss}
T {ron x c_bit under 2%% of tau} 180 645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 440 600 0 0 {name=C4 model=cap_cmim w=8.15e-6 l=8.15e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 440 570 0 0 {name=l15 lab=da1}
C {lab_pin.sym} 440 630 0 0 {name=l16 lab=inp}
T {2 units} 400 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 600 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 570 0 0 {name=l17 lab=da1}
C {lab_pin.sym} 640 600 0 0 {name=l18 lab=dly1}
C {lab_pin.sym} 680 630 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 680 600 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 880 600 0 0 {name=C5 model=cap_cmim w=8.15e-6 l=8.15e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 880 570 0 0 {name=l21 lab=da2}
C {lab_pin.sym} 880 630 0 0 {name=l22 lab=inp}
T {4 units} 840 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 0 {name=l23 lab=da2}
C {lab_pin.sym} 1080 600 0 0 {name=l24 lab=dly2}
C {lab_pin.sym} 1120 630 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 1120 600 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1320 600 0 0 {name=C6 model=cap_cmim w=8.15e-6 l=8.15e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l27 lab=da3}
C {lab_pin.sym} 1320 630 0 0 {name=l28 lab=inp}
T {8 units} 1280 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 600 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 570 0 0 {name=l29 lab=da3}
C {lab_pin.sym} 1520 600 0 0 {name=l30 lab=dly3}
C {lab_pin.sym} 1560 630 0 0 {name=l31 lab=outn}
C {lab_pin.sym} 1560 600 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1760 600 0 0 {name=C7 model=cap_cmim w=8.15e-6 l=8.15e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 1760 570 0 0 {name=l33 lab=da4}
C {lab_pin.sym} 1760 630 0 0 {name=l34 lab=inp}
T {16 units} 1720 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 600 0 0 {name=M5 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l35 lab=da4}
C {lab_pin.sym} 1960 600 0 0 {name=l36 lab=dly4}
C {lab_pin.sym} 2000 630 0 0 {name=l37 lab=outn}
C {lab_pin.sym} 2000 600 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C8 model=cap_cmim w=8.15e-6 l=8.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l39 lab=db0}
C {lab_pin.sym} 0 830 0 0 {name=l40 lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 800 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 770 0 0 {name=l41 lab=db0}
C {lab_pin.sym} 200 800 0 0 {name=l42 lab=dly0}
C {lab_pin.sym} 240 830 0 0 {name=l43 lab=outp}
C {lab_pin.sym} 240 800 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 440 800 0 0 {name=C9 model=cap_cmim w=8.15e-6 l=8.15e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 440 770 0 0 {name=l45 lab=db1}
C {lab_pin.sym} 440 830 0 0 {name=l46 lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 800 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 770 0 0 {name=l47 lab=db1}
C {lab_pin.sym} 640 800 0 0 {name=l48 lab=dly1}
C {lab_pin.sym} 680 830 0 0 {name=l49 lab=outp}
C {lab_pin.sym} 680 800 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 880 800 0 0 {name=C10 model=cap_cmim w=8.15e-6 l=8.15e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 880 770 0 0 {name=l51 lab=db2}
C {lab_pin.sym} 880 830 0 0 {name=l52 lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 800 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 770 0 0 {name=l53 lab=db2}
C {lab_pin.sym} 1080 800 0 0 {name=l54 lab=dly2}
C {lab_pin.sym} 1120 830 0 0 {name=l55 lab=outp}
C {lab_pin.sym} 1120 800 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1320 800 0 0 {name=C11 model=cap_cmim w=8.15e-6 l=8.15e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l57 lab=db3}
C {lab_pin.sym} 1320 830 0 0 {name=l58 lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 800 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 770 0 0 {name=l59 lab=db3}
C {lab_pin.sym} 1520 800 0 0 {name=l60 lab=dly3}
C {lab_pin.sym} 1560 830 0 0 {name=l61 lab=outp}
C {lab_pin.sym} 1560 800 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1760 800 0 0 {name=C12 model=cap_cmim w=8.15e-6 l=8.15e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 1760 770 0 0 {name=l63 lab=db4}
C {lab_pin.sym} 1760 830 0 0 {name=l64 lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 800 0 0 {name=M10 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 770 0 0 {name=l65 lab=db4}
C {lab_pin.sym} 1960 800 0 0 {name=l66 lab=dly4}
C {lab_pin.sym} 2000 830 0 0 {name=l67 lab=outp}
C {lab_pin.sym} 2000 800 0 0 {name=l68 lab=vss}
T {gain bank: binary legs steered to the summing node or dumped to vcm} 0 980 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=R3 w=0.5e-6 l=1064.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1070 0 0 {name=l69 lab=outp}
C {lab_pin.sym} 0 1130 0 0 {name=l70 lab=gp0}
T {547.0 kohm: 0.65% step x 1} -40 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1100 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1070 0 0 {name=l71 lab=sump}
C {lab_pin.sym} 200 1100 0 0 {name=l72 lab=gain0}
C {lab_pin.sym} 240 1130 0 0 {name=l73 lab=gp0}
C {lab_pin.sym} 240 1100 0 0 {name=l74 lab=vss}
T {ron near 0.5%% of the leg} 180 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1100 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1070 0 0 {name=l75 lab=vcm}
C {lab_pin.sym} 420 1100 0 0 {name=l76 lab=gainb0}
C {lab_pin.sym} 460 1130 0 0 {name=l77 lab=gp0}
C {lab_pin.sym} 460 1100 0 0 {name=l78 lab=vss}
C {sg13g2_pr/rppd.sym} 660 1100 0 0 {name=R4 w=0.5e-6 l=532.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 1070 0 0 {name=l79 lab=outp}
C {lab_pin.sym} 660 1130 0 0 {name=l80 lab=gp1}
T {273.5 kohm: 0.65% step x 2} 620 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1100 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1070 0 0 {name=l81 lab=sump}
C {lab_pin.sym} 860 1100 0 0 {name=l82 lab=gain1}
C {lab_pin.sym} 900 1130 0 0 {name=l83 lab=gp1}
C {lab_pin.sym} 900 1100 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1100 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1070 0 0 {name=l85 lab=vcm}
C {lab_pin.sym} 1080 1100 0 0 {name=l86 lab=gainb1}
C {lab_pin.sym} 1120 1130 0 0 {name=l87 lab=gp1}
C {lab_pin.sym} 1120 1100 0 0 {name=l88 lab=vss}
C {sg13g2_pr/rppd.sym} 1320 1100 0 0 {name=R5 w=0.5e-6 l=265.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 1070 0 0 {name=l89 lab=outp}
C {lab_pin.sym} 1320 1130 0 0 {name=l90 lab=gp2}
T {136.8 kohm: 0.65% step x 4} 1280 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1100 0 0 {name=M13 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1070 0 0 {name=l91 lab=sump}
C {lab_pin.sym} 1520 1100 0 0 {name=l92 lab=gain2}
C {lab_pin.sym} 1560 1130 0 0 {name=l93 lab=gp2}
C {lab_pin.sym} 1560 1100 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1100 0 0 {name=M18 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1070 0 0 {name=l95 lab=vcm}
C {lab_pin.sym} 1740 1100 0 0 {name=l96 lab=gainb2}
C {lab_pin.sym} 1780 1130 0 0 {name=l97 lab=gp2}
C {lab_pin.sym} 1780 1100 0 0 {name=l98 lab=vss}
C {sg13g2_pr/rppd.sym} 1980 1100 0 0 {name=R6 w=0.5e-6 l=132.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1980 1070 0 0 {name=l99 lab=outp}
C {lab_pin.sym} 1980 1130 0 0 {name=l100 lab=gp3}
T {68.4 kohm: 0.65% step x 8} 1940 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1100 0 0 {name=M14 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1070 0 0 {name=l101 lab=sump}
C {lab_pin.sym} 2180 1100 0 0 {name=l102 lab=gain3}
C {lab_pin.sym} 2220 1130 0 0 {name=l103 lab=gp3}
C {lab_pin.sym} 2220 1100 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 1100 0 0 {name=M19 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 1070 0 0 {name=l105 lab=vcm}
C {lab_pin.sym} 2400 1100 0 0 {name=l106 lab=gainb3}
C {lab_pin.sym} 2440 1130 0 0 {name=l107 lab=gp3}
C {lab_pin.sym} 2440 1100 0 0 {name=l108 lab=vss}
C {sg13g2_pr/rppd.sym} 2640 1100 0 0 {name=R7 w=0.5e-6 l=66.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2640 1070 0 0 {name=l109 lab=outp}
C {lab_pin.sym} 2640 1130 0 0 {name=l110 lab=gp4}
T {34.2 kohm: 0.65% step x 16} 2600 1145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 1100 0 0 {name=M15 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 1070 0 0 {name=l111 lab=sump}
C {lab_pin.sym} 2840 1100 0 0 {name=l112 lab=gain4}
C {lab_pin.sym} 2880 1130 0 0 {name=l113 lab=gp4}
C {lab_pin.sym} 2880 1100 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 1100 0 0 {name=M20 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 1070 0 0 {name=l115 lab=vcm}
C {lab_pin.sym} 3060 1100 0 0 {name=l116 lab=gainb4}
C {lab_pin.sym} 3100 1130 0 0 {name=l117 lab=gp4}
C {lab_pin.sym} 3100 1100 0 0 {name=l118 lab=vss}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=R8 w=0.5e-6 l=1064.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1270 0 0 {name=l119 lab=outn}
C {lab_pin.sym} 0 1330 0 0 {name=l120 lab=gn0}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1300 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1270 0 0 {name=l121 lab=sumn}
C {lab_pin.sym} 200 1300 0 0 {name=l122 lab=gain0}
C {lab_pin.sym} 240 1330 0 0 {name=l123 lab=gn0}
C {lab_pin.sym} 240 1300 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1300 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1270 0 0 {name=l125 lab=vcm}
C {lab_pin.sym} 420 1300 0 0 {name=l126 lab=gainb0}
C {lab_pin.sym} 460 1330 0 0 {name=l127 lab=gn0}
C {lab_pin.sym} 460 1300 0 0 {name=l128 lab=vss}
C {sg13g2_pr/rppd.sym} 660 1300 0 0 {name=R9 w=0.5e-6 l=532.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 1270 0 0 {name=l129 lab=outn}
C {lab_pin.sym} 660 1330 0 0 {name=l130 lab=gn1}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1300 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1270 0 0 {name=l131 lab=sumn}
C {lab_pin.sym} 860 1300 0 0 {name=l132 lab=gain1}
C {lab_pin.sym} 900 1330 0 0 {name=l133 lab=gn1}
C {lab_pin.sym} 900 1300 0 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1300 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1270 0 0 {name=l135 lab=vcm}
C {lab_pin.sym} 1080 1300 0 0 {name=l136 lab=gainb1}
C {lab_pin.sym} 1120 1330 0 0 {name=l137 lab=gn1}
C {lab_pin.sym} 1120 1300 0 0 {name=l138 lab=vss}
C {sg13g2_pr/rppd.sym} 1320 1300 0 0 {name=R10 w=0.5e-6 l=265.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 1270 0 0 {name=l139 lab=outn}
C {lab_pin.sym} 1320 1330 0 0 {name=l140 lab=gn2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1300 0 0 {name=M23 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1270 0 0 {name=l141 lab=sumn}
C {lab_pin.sym} 1520 1300 0 0 {name=l142 lab=gain2}
C {lab_pin.sym} 1560 1330 0 0 {name=l143 lab=gn2}
C {lab_pin.sym} 1560 1300 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1300 0 0 {name=M28 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1270 0 0 {name=l145 lab=vcm}
C {lab_pin.sym} 1740 1300 0 0 {name=l146 lab=gainb2}
C {lab_pin.sym} 1780 1330 0 0 {name=l147 lab=gn2}
C {lab_pin.sym} 1780 1300 0 0 {name=l148 lab=vss}
C {sg13g2_pr/rppd.sym} 1980 1300 0 0 {name=R11 w=0.5e-6 l=132.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1980 1270 0 0 {name=l149 lab=outn}
C {lab_pin.sym} 1980 1330 0 0 {name=l150 lab=gn3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1300 0 0 {name=M24 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1270 0 0 {name=l151 lab=sumn}
C {lab_pin.sym} 2180 1300 0 0 {name=l152 lab=gain3}
C {lab_pin.sym} 2220 1330 0 0 {name=l153 lab=gn3}
C {lab_pin.sym} 2220 1300 0 0 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 1300 0 0 {name=M29 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 1270 0 0 {name=l155 lab=vcm}
C {lab_pin.sym} 2400 1300 0 0 {name=l156 lab=gainb3}
C {lab_pin.sym} 2440 1330 0 0 {name=l157 lab=gn3}
C {lab_pin.sym} 2440 1300 0 0 {name=l158 lab=vss}
C {sg13g2_pr/rppd.sym} 2640 1300 0 0 {name=R12 w=0.5e-6 l=66.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2640 1270 0 0 {name=l159 lab=outn}
C {lab_pin.sym} 2640 1330 0 0 {name=l160 lab=gn4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 1300 0 0 {name=M25 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 1270 0 0 {name=l161 lab=sumn}
C {lab_pin.sym} 2840 1300 0 0 {name=l162 lab=gain4}
C {lab_pin.sym} 2880 1330 0 0 {name=l163 lab=gn4}
C {lab_pin.sym} 2880 1300 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 1300 0 0 {name=M30 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 1270 0 0 {name=l165 lab=vcm}
C {lab_pin.sym} 3060 1300 0 0 {name=l166 lab=gainb4}
C {lab_pin.sym} 3100 1330 0 0 {name=l167 lab=gn4}
C {lab_pin.sym} 3100 1300 0 0 {name=l168 lab=vss}
T {code inverters} 0 1480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l169 lab=gainb0}
C {lab_pin.sym} -20 1600 0 0 {name=l170 lab=gain0}
C {lab_pin.sym} 20 1570 0 0 {name=l171 lab=vddd}
C {lab_pin.sym} 20 1600 0 0 {name=l172 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1600 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1570 0 0 {name=l173 lab=gainb0}
C {lab_pin.sym} 200 1600 0 0 {name=l174 lab=gain0}
C {lab_pin.sym} 240 1630 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 240 1600 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1600 0 0 {name=M32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1630 0 0 {name=l177 lab=gainb1}
C {lab_pin.sym} 420 1600 0 0 {name=l178 lab=gain1}
C {lab_pin.sym} 460 1570 0 0 {name=l179 lab=vddd}
C {lab_pin.sym} 460 1600 0 0 {name=l180 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1600 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1570 0 0 {name=l181 lab=gainb1}
C {lab_pin.sym} 640 1600 0 0 {name=l182 lab=gain1}
C {lab_pin.sym} 680 1630 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 680 1600 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1600 0 0 {name=M33 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1630 0 0 {name=l185 lab=gainb2}
C {lab_pin.sym} 860 1600 0 0 {name=l186 lab=gain2}
C {lab_pin.sym} 900 1570 0 0 {name=l187 lab=vddd}
C {lab_pin.sym} 900 1600 0 0 {name=l188 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1600 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1570 0 0 {name=l189 lab=gainb2}
C {lab_pin.sym} 1080 1600 0 0 {name=l190 lab=gain2}
C {lab_pin.sym} 1120 1630 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1120 1600 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1600 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1630 0 0 {name=l193 lab=gainb3}
C {lab_pin.sym} 1300 1600 0 0 {name=l194 lab=gain3}
C {lab_pin.sym} 1340 1570 0 0 {name=l195 lab=vddd}
C {lab_pin.sym} 1340 1600 0 0 {name=l196 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1600 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1570 0 0 {name=l197 lab=gainb3}
C {lab_pin.sym} 1520 1600 0 0 {name=l198 lab=gain3}
C {lab_pin.sym} 1560 1630 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1560 1600 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1600 0 0 {name=M35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1630 0 0 {name=l201 lab=gainb4}
C {lab_pin.sym} 1740 1600 0 0 {name=l202 lab=gain4}
C {lab_pin.sym} 1780 1570 0 0 {name=l203 lab=vddd}
C {lab_pin.sym} 1780 1600 0 0 {name=l204 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 1600 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 1570 0 0 {name=l205 lab=gainb4}
C {lab_pin.sym} 1960 1600 0 0 {name=l206 lab=gain4}
C {lab_pin.sym} 2000 1630 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 2000 1600 0 0 {name=l208 lab=vss}
