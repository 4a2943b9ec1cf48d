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
T {cross arms, fixed part 36 units} 0 180 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C1 model=cap_cmim w=8.91e-6 l=8.91e-6 m=36 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l5 lab=outn}
C {lab_pin.sym} 0 330 0 0 {name=l6 lab=inp}
T {unit 8.91 um (0.120 pF), 52 units at code 16, so one code is 1.92% of tau. Code 16 sits on the band-edge leakage optimum at typical found on transistors, where y between samples leads its samples by 9 deg (doc/failures.rst)} -40 345 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 220 300 0 0 {name=C2 model=cap_cmim w=8.91e-6 l=8.91e-6 m=36 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l7 lab=outp}
C {lab_pin.sym} 220 330 0 0 {name=l8 lab=inn}
T {bottom plate on the driven side} 180 345 0 0 0.15 0.15 {}
T {delay bank: binary units switched in from the driving side, junction capacitance of the off switches counted in the fixed part} 0 480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C3 model=cap_cmim w=8.91e-6 l=8.91e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l9 lab=outn}
C {lab_pin.sym} 0 630 0 0 {name=l10 lab=da0}
T {1 unit, bottom plate on the switch side} -40 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 600 0 0 {name=M1 l=0.13u w=35u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 630 0 0 {name=l11 lab=da0}
C {lab_pin.sym} 200 600 0 0 {name=l12 lab=dlyb0a}
C {lab_pin.sym} 240 570 0 0 {name=l13 lab=inp}
C {lab_pin.sym} 240 600 0 0 {name=l14 lab=inp}
T {35u per unit, as M13} 180 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 600 0 0 {name=M2 l=0.13u w=35u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 570 0 0 {name=l15 lab=da0}
C {lab_pin.sym} 420 600 0 0 {name=l16 lab=dly0a}
C {lab_pin.sym} 460 630 0 0 {name=l17 lab=inp}
C {lab_pin.sym} 460 600 0 0 {name=l18 lab=vss}
T {35u per unit, as the pmos beside it} 400 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 600 0 0 {name=M3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 570 0 0 {name=l19 lab=da0}
C {lab_pin.sym} 640 600 0 0 {name=l20 lab=dlyb0a}
C {lab_pin.sym} 680 630 0 0 {name=l21 lab=outn}
C {lab_pin.sym} 680 600 0 0 {name=l22 lab=vss}
T {keeper: holds the off unit at the output for the dc point, carries no signal} 620 645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 880 600 0 0 {name=C4 model=cap_cmim w=8.91e-6 l=8.91e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 880 570 0 0 {name=l23 lab=outn}
C {lab_pin.sym} 880 630 0 0 {name=l24 lab=da1}
T {2 units, bottom plate on the switch side} 840 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 600 0 0 {name=M4 l=0.13u w=70u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 630 0 0 {name=l25 lab=da1}
C {lab_pin.sym} 1080 600 0 0 {name=l26 lab=dlyb1a}
C {lab_pin.sym} 1120 570 0 0 {name=l27 lab=inp}
C {lab_pin.sym} 1120 600 0 0 {name=l28 lab=inp}
T {35u per unit, as M13} 1060 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 600 0 0 {name=M5 l=0.13u w=70u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 570 0 0 {name=l29 lab=da1}
C {lab_pin.sym} 1300 600 0 0 {name=l30 lab=dly1a}
C {lab_pin.sym} 1340 630 0 0 {name=l31 lab=inp}
C {lab_pin.sym} 1340 600 0 0 {name=l32 lab=vss}
T {35u per unit, as the pmos beside it} 1280 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 600 0 0 {name=M6 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 570 0 0 {name=l33 lab=da1}
C {lab_pin.sym} 1520 600 0 0 {name=l34 lab=dlyb1a}
C {lab_pin.sym} 1560 630 0 0 {name=l35 lab=outn}
C {lab_pin.sym} 1560 600 0 0 {name=l36 lab=vss}
T {keeper: holds the off unit at the output for the dc point, carries no signal} 1500 645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1760 600 0 0 {name=C5 model=cap_cmim w=8.91e-6 l=8.91e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1760 570 0 0 {name=l37 lab=outn}
C {lab_pin.sym} 1760 630 0 0 {name=l38 lab=da2}
T {4 units, bottom plate on the switch side} 1720 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 600 0 0 {name=M7 l=0.13u w=140u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 630 0 0 {name=l39 lab=da2}
C {lab_pin.sym} 1960 600 0 0 {name=l40 lab=dlyb2a}
C {lab_pin.sym} 2000 570 0 0 {name=l41 lab=inp}
C {lab_pin.sym} 2000 600 0 0 {name=l42 lab=inp}
T {35u per unit, as M13} 1940 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=M8 l=0.13u w=140u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 0 {name=l43 lab=da2}
C {lab_pin.sym} 2180 600 0 0 {name=l44 lab=dly2a}
C {lab_pin.sym} 2220 630 0 0 {name=l45 lab=inp}
C {lab_pin.sym} 2220 600 0 0 {name=l46 lab=vss}
T {35u per unit, as the pmos beside it} 2160 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 600 0 0 {name=M9 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 570 0 0 {name=l47 lab=da2}
C {lab_pin.sym} 2400 600 0 0 {name=l48 lab=dlyb2a}
C {lab_pin.sym} 2440 630 0 0 {name=l49 lab=outn}
C {lab_pin.sym} 2440 600 0 0 {name=l50 lab=vss}
T {keeper: holds the off unit at the output for the dc point, carries no signal} 2380 645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2640 600 0 0 {name=C6 model=cap_cmim w=8.91e-6 l=8.91e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 2640 570 0 0 {name=l51 lab=outn}
C {lab_pin.sym} 2640 630 0 0 {name=l52 lab=da3}
T {8 units, bottom plate on the switch side} 2600 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 600 0 0 {name=M10 l=0.13u w=280u ng=56 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 630 0 0 {name=l53 lab=da3}
C {lab_pin.sym} 2840 600 0 0 {name=l54 lab=dlyb3a}
C {lab_pin.sym} 2880 570 0 0 {name=l55 lab=inp}
C {lab_pin.sym} 2880 600 0 0 {name=l56 lab=inp}
T {35u per unit, as M13} 2820 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 600 0 0 {name=M11 l=0.13u w=280u ng=56 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 570 0 0 {name=l57 lab=da3}
C {lab_pin.sym} 3060 600 0 0 {name=l58 lab=dly3a}
C {lab_pin.sym} 3100 630 0 0 {name=l59 lab=inp}
C {lab_pin.sym} 3100 600 0 0 {name=l60 lab=vss}
T {35u per unit, as the pmos beside it} 3040 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 600 0 0 {name=M12 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 570 0 0 {name=l61 lab=da3}
C {lab_pin.sym} 3280 600 0 0 {name=l62 lab=dlyb3a}
C {lab_pin.sym} 3320 630 0 0 {name=l63 lab=outn}
C {lab_pin.sym} 3320 600 0 0 {name=l64 lab=vss}
T {keeper: holds the off unit at the output for the dc point, carries no signal} 3260 645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3520 600 0 0 {name=C7 model=cap_cmim w=8.91e-6 l=8.91e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 3520 570 0 0 {name=l65 lab=outn}
C {lab_pin.sym} 3520 630 0 0 {name=l66 lab=da4}
T {16 units, bottom plate on the switch side} 3480 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3740 600 0 0 {name=M13 l=0.13u w=560u ng=112 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3760 630 0 0 {name=l67 lab=da4}
C {lab_pin.sym} 3720 600 0 0 {name=l68 lab=dlyb4a}
C {lab_pin.sym} 3760 570 0 0 {name=l69 lab=inp}
C {lab_pin.sym} 3760 600 0 0 {name=l70 lab=inp}
T {560u transmission gate with the next nmos: at ss and -40 C the pair is under 0.5% of the 16-unit branch at 6.2 MHz and moves under 0.3% from the trim point. Body on the driving side keeps the well off outn} 3700 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 600 0 0 {name=M14 l=0.13u w=560u ng=112 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 570 0 0 {name=l71 lab=da4}
C {lab_pin.sym} 3940 600 0 0 {name=l72 lab=dly4a}
C {lab_pin.sym} 3980 630 0 0 {name=l73 lab=inp}
C {lab_pin.sym} 3980 600 0 0 {name=l74 lab=vss}
T {nmos half of the gate: the pmos alone opened at the low end of the y swing at ss and -40 C and put the third harmonic of the lattice at -39 dB} 3920 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4180 600 0 0 {name=M15 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4200 570 0 0 {name=l75 lab=da4}
C {lab_pin.sym} 4160 600 0 0 {name=l76 lab=dlyb4a}
C {lab_pin.sym} 4200 630 0 0 {name=l77 lab=outn}
C {lab_pin.sym} 4200 600 0 0 {name=l78 lab=vss}
T {keeper: holds the off unit at the output for the dc point, carries no signal} 4140 645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 860 0 0 {name=C8 model=cap_cmim w=8.91e-6 l=8.91e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 830 0 0 {name=l79 lab=outp}
C {lab_pin.sym} 0 890 0 0 {name=l80 lab=db0}
T {1 unit, bottom plate on the switch side} -40 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 860 0 0 {name=M16 l=0.13u w=35u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 890 0 0 {name=l81 lab=db0}
C {lab_pin.sym} 200 860 0 0 {name=l82 lab=dlyb0b}
C {lab_pin.sym} 240 830 0 0 {name=l83 lab=inn}
C {lab_pin.sym} 240 860 0 0 {name=l84 lab=inn}
T {35u per unit, as M28} 180 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 860 0 0 {name=M17 l=0.13u w=35u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 830 0 0 {name=l85 lab=db0}
C {lab_pin.sym} 420 860 0 0 {name=l86 lab=dly0b}
C {lab_pin.sym} 460 890 0 0 {name=l87 lab=inn}
C {lab_pin.sym} 460 860 0 0 {name=l88 lab=vss}
T {35u per unit, as the pmos beside it} 400 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 860 0 0 {name=M18 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 830 0 0 {name=l89 lab=db0}
C {lab_pin.sym} 640 860 0 0 {name=l90 lab=dlyb0b}
C {lab_pin.sym} 680 890 0 0 {name=l91 lab=outp}
C {lab_pin.sym} 680 860 0 0 {name=l92 lab=vss}
T {keeper: holds the off unit at the output for the dc point, carries no signal} 620 905 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 880 860 0 0 {name=C9 model=cap_cmim w=8.91e-6 l=8.91e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 880 830 0 0 {name=l93 lab=outp}
C {lab_pin.sym} 880 890 0 0 {name=l94 lab=db1}
T {2 units, bottom plate on the switch side} 840 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 860 0 0 {name=M19 l=0.13u w=70u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 890 0 0 {name=l95 lab=db1}
C {lab_pin.sym} 1080 860 0 0 {name=l96 lab=dlyb1b}
C {lab_pin.sym} 1120 830 0 0 {name=l97 lab=inn}
C {lab_pin.sym} 1120 860 0 0 {name=l98 lab=inn}
T {35u per unit, as M28} 1060 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 860 0 0 {name=M20 l=0.13u w=70u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 830 0 0 {name=l99 lab=db1}
C {lab_pin.sym} 1300 860 0 0 {name=l100 lab=dly1b}
C {lab_pin.sym} 1340 890 0 0 {name=l101 lab=inn}
C {lab_pin.sym} 1340 860 0 0 {name=l102 lab=vss}
T {35u per unit, as the pmos beside it} 1280 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 860 0 0 {name=M21 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 830 0 0 {name=l103 lab=db1}
C {lab_pin.sym} 1520 860 0 0 {name=l104 lab=dlyb1b}
C {lab_pin.sym} 1560 890 0 0 {name=l105 lab=outp}
C {lab_pin.sym} 1560 860 0 0 {name=l106 lab=vss}
T {keeper: holds the off unit at the output for the dc point, carries no signal} 1500 905 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1760 860 0 0 {name=C10 model=cap_cmim w=8.91e-6 l=8.91e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1760 830 0 0 {name=l107 lab=outp}
C {lab_pin.sym} 1760 890 0 0 {name=l108 lab=db2}
T {4 units, bottom plate on the switch side} 1720 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 860 0 0 {name=M22 l=0.13u w=140u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 890 0 0 {name=l109 lab=db2}
C {lab_pin.sym} 1960 860 0 0 {name=l110 lab=dlyb2b}
C {lab_pin.sym} 2000 830 0 0 {name=l111 lab=inn}
C {lab_pin.sym} 2000 860 0 0 {name=l112 lab=inn}
T {35u per unit, as M28} 1940 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 860 0 0 {name=M23 l=0.13u w=140u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 830 0 0 {name=l113 lab=db2}
C {lab_pin.sym} 2180 860 0 0 {name=l114 lab=dly2b}
C {lab_pin.sym} 2220 890 0 0 {name=l115 lab=inn}
C {lab_pin.sym} 2220 860 0 0 {name=l116 lab=vss}
T {35u per unit, as the pmos beside it} 2160 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 860 0 0 {name=M24 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 830 0 0 {name=l117 lab=db2}
C {lab_pin.sym} 2400 860 0 0 {name=l118 lab=dlyb2b}
C {lab_pin.sym} 2440 890 0 0 {name=l119 lab=outp}
C {lab_pin.sym} 2440 860 0 0 {name=l120 lab=vss}
T {keeper: holds the off unit at the output for the dc point, carries no signal} 2380 905 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2640 860 0 0 {name=C11 model=cap_cmim w=8.91e-6 l=8.91e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 2640 830 0 0 {name=l121 lab=outp}
C {lab_pin.sym} 2640 890 0 0 {name=l122 lab=db3}
T {8 units, bottom plate on the switch side} 2600 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 860 0 0 {name=M25 l=0.13u w=280u ng=56 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 890 0 0 {name=l123 lab=db3}
C {lab_pin.sym} 2840 860 0 0 {name=l124 lab=dlyb3b}
C {lab_pin.sym} 2880 830 0 0 {name=l125 lab=inn}
C {lab_pin.sym} 2880 860 0 0 {name=l126 lab=inn}
T {35u per unit, as M28} 2820 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 860 0 0 {name=M26 l=0.13u w=280u ng=56 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 830 0 0 {name=l127 lab=db3}
C {lab_pin.sym} 3060 860 0 0 {name=l128 lab=dly3b}
C {lab_pin.sym} 3100 890 0 0 {name=l129 lab=inn}
C {lab_pin.sym} 3100 860 0 0 {name=l130 lab=vss}
T {35u per unit, as the pmos beside it} 3040 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 860 0 0 {name=M27 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 830 0 0 {name=l131 lab=db3}
C {lab_pin.sym} 3280 860 0 0 {name=l132 lab=dlyb3b}
C {lab_pin.sym} 3320 890 0 0 {name=l133 lab=outp}
C {lab_pin.sym} 3320 860 0 0 {name=l134 lab=vss}
T {keeper: holds the off unit at the output for the dc point, carries no signal} 3260 905 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3520 860 0 0 {name=C12 model=cap_cmim w=8.91e-6 l=8.91e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 3520 830 0 0 {name=l135 lab=outp}
C {lab_pin.sym} 3520 890 0 0 {name=l136 lab=db4}
T {16 units, bottom plate on the switch side} 3480 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3740 860 0 0 {name=M28 l=0.13u w=560u ng=112 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3760 890 0 0 {name=l137 lab=db4}
C {lab_pin.sym} 3720 860 0 0 {name=l138 lab=dlyb4b}
C {lab_pin.sym} 3760 830 0 0 {name=l139 lab=inn}
C {lab_pin.sym} 3760 860 0 0 {name=l140 lab=inn}
T {560u transmission gate with the next nmos: at ss and -40 C the pair is under 0.5% of the 16-unit branch at 6.2 MHz and moves under 0.3% from the trim point. Body on the driving side keeps the well off outn} 3700 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 860 0 0 {name=M29 l=0.13u w=560u ng=112 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 830 0 0 {name=l141 lab=db4}
C {lab_pin.sym} 3940 860 0 0 {name=l142 lab=dly4b}
C {lab_pin.sym} 3980 890 0 0 {name=l143 lab=inn}
C {lab_pin.sym} 3980 860 0 0 {name=l144 lab=vss}
T {nmos half of the gate: the pmos alone opened at the low end of the y swing at ss and -40 C and put the third harmonic of the lattice at -39 dB} 3920 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4180 860 0 0 {name=M30 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4200 830 0 0 {name=l145 lab=db4}
C {lab_pin.sym} 4160 860 0 0 {name=l146 lab=dlyb4b}
C {lab_pin.sym} 4200 890 0 0 {name=l147 lab=outp}
C {lab_pin.sym} 4200 860 0 0 {name=l148 lab=vss}
T {keeper: holds the off unit at the output for the dc point, carries no signal} 4140 905 0 0 0.15 0.15 {}
T {gate resistors: each delay gate follows its own side of y above 1 MHz} 0 1100 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1220 0 0 {name=R3 w=0.5e-6 l=390e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1190 0 0 {name=l149 lab=dlyb0}
C {lab_pin.sym} 0 1250 0 0 {name=l150 lab=dlyb0a}
T {200 kohm, as for bit 4} -40 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 220 1220 0 0 {name=R4 w=0.5e-6 l=390e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 1190 0 0 {name=l151 lab=dly0}
C {lab_pin.sym} 220 1250 0 0 {name=l152 lab=dly0a}
T {200 kohm, nmos gate} 180 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 880 1220 0 0 {name=R5 w=0.5e-6 l=390e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 1190 0 0 {name=l153 lab=dlyb1}
C {lab_pin.sym} 880 1250 0 0 {name=l154 lab=dlyb1a}
T {200 kohm, as for bit 4} 840 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1100 1220 0 0 {name=R6 w=0.5e-6 l=390e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 1190 0 0 {name=l155 lab=dly1}
C {lab_pin.sym} 1100 1250 0 0 {name=l156 lab=dly1a}
T {200 kohm, nmos gate} 1060 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1760 1220 0 0 {name=R7 w=0.5e-6 l=390e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 1190 0 0 {name=l157 lab=dlyb2}
C {lab_pin.sym} 1760 1250 0 0 {name=l158 lab=dlyb2a}
T {200 kohm, as for bit 4} 1720 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1980 1220 0 0 {name=R8 w=0.5e-6 l=390e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1980 1190 0 0 {name=l159 lab=dly2}
C {lab_pin.sym} 1980 1250 0 0 {name=l160 lab=dly2a}
T {200 kohm, nmos gate} 1940 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2640 1220 0 0 {name=R9 w=0.5e-6 l=390e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2640 1190 0 0 {name=l161 lab=dlyb3}
C {lab_pin.sym} 2640 1250 0 0 {name=l162 lab=dlyb3a}
T {200 kohm, as for bit 4} 2600 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2860 1220 0 0 {name=R10 w=0.5e-6 l=390e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2860 1190 0 0 {name=l163 lab=dly3}
C {lab_pin.sym} 2860 1250 0 0 {name=l164 lab=dly3a}
T {200 kohm, nmos gate} 2820 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3520 1220 0 0 {name=R11 w=0.5e-6 l=390e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3520 1190 0 0 {name=l165 lab=dlyb4}
C {lab_pin.sym} 3520 1250 0 0 {name=l166 lab=dlyb4a}
T {200 kohm: with the 1.1 pF channel of the 560u gate the corner is 0.7 MHz, so y does not carry the channel charge in band, and vgs holds over the swing} 3480 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3740 1220 0 0 {name=R12 w=0.5e-6 l=390e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3740 1190 0 0 {name=l167 lab=dly4}
C {lab_pin.sym} 3740 1250 0 0 {name=l168 lab=dly4a}
T {200 kohm, nmos gate} 3700 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 440 1220 0 0 {name=R13 w=0.5e-6 l=390e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 1190 0 0 {name=l169 lab=dlyb0}
C {lab_pin.sym} 440 1250 0 0 {name=l170 lab=dlyb0b}
T {200 kohm, as for bit 4} 400 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 660 1220 0 0 {name=R14 w=0.5e-6 l=390e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 1190 0 0 {name=l171 lab=dly0}
C {lab_pin.sym} 660 1250 0 0 {name=l172 lab=dly0b}
T {200 kohm, nmos gate} 620 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1320 1220 0 0 {name=R15 w=0.5e-6 l=390e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 1190 0 0 {name=l173 lab=dlyb1}
C {lab_pin.sym} 1320 1250 0 0 {name=l174 lab=dlyb1b}
T {200 kohm, as for bit 4} 1280 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1540 1220 0 0 {name=R16 w=0.5e-6 l=390e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540 1190 0 0 {name=l175 lab=dly1}
C {lab_pin.sym} 1540 1250 0 0 {name=l176 lab=dly1b}
T {200 kohm, nmos gate} 1500 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2200 1220 0 0 {name=R17 w=0.5e-6 l=390e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 1190 0 0 {name=l177 lab=dlyb2}
C {lab_pin.sym} 2200 1250 0 0 {name=l178 lab=dlyb2b}
T {200 kohm, as for bit 4} 2160 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2420 1220 0 0 {name=R18 w=0.5e-6 l=390e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2420 1190 0 0 {name=l179 lab=dly2}
C {lab_pin.sym} 2420 1250 0 0 {name=l180 lab=dly2b}
T {200 kohm, nmos gate} 2380 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3080 1220 0 0 {name=R19 w=0.5e-6 l=390e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3080 1190 0 0 {name=l181 lab=dlyb3}
C {lab_pin.sym} 3080 1250 0 0 {name=l182 lab=dlyb3b}
T {200 kohm, as for bit 4} 3040 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3300 1220 0 0 {name=R20 w=0.5e-6 l=390e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 1190 0 0 {name=l183 lab=dly3}
C {lab_pin.sym} 3300 1250 0 0 {name=l184 lab=dly3b}
T {200 kohm, nmos gate} 3260 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3960 1220 0 0 {name=R21 w=0.5e-6 l=390e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3960 1190 0 0 {name=l185 lab=dlyb4}
C {lab_pin.sym} 3960 1250 0 0 {name=l186 lab=dlyb4b}
T {200 kohm: with the 1.1 pF channel of the 560u gate the corner is 0.7 MHz, so y does not carry the channel charge in band, and vgs holds over the swing} 3920 1265 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 4180 1220 0 0 {name=R22 w=0.5e-6 l=390e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4180 1190 0 0 {name=l187 lab=dly4}
C {lab_pin.sym} 4180 1250 0 0 {name=l188 lab=dly4b}
T {200 kohm, nmos gate} 4140 1265 0 0 0.15 0.15 {}
T {gain bank: binary legs steered to the summing node or dumped to vcm} 0 1380 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=R23 w=0.5e-6 l=1064.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 0 {name=l189 lab=outp}
C {lab_pin.sym} 0 1530 0 0 {name=l190 lab=gp0}
T {547.0 kohm: 0.65% step x 1} -40 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1500 0 0 {name=M31 l=0.13u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1530 0 0 {name=l191 lab=sump}
C {lab_pin.sym} 200 1500 0 0 {name=l192 lab=gainb0}
C {lab_pin.sym} 240 1470 0 0 {name=l193 lab=gp0}
C {lab_pin.sym} 240 1500 0 0 {name=l194 lab=gp0}
T {15u per leg step, as M39} 180 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1500 0 0 {name=M32 l=0.13u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1530 0 0 {name=l195 lab=vcm}
C {lab_pin.sym} 420 1500 0 0 {name=l196 lab=gain0}
C {lab_pin.sym} 460 1470 0 0 {name=l197 lab=gp0}
C {lab_pin.sym} 460 1500 0 0 {name=l198 lab=gp0}
T {same as the summing-node switch, so the load on the lattice does not move with the code} 400 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 660 1500 0 0 {name=R24 w=0.5e-6 l=532.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 1470 0 0 {name=l199 lab=outp}
C {lab_pin.sym} 660 1530 0 0 {name=l200 lab=gp1}
T {273.5 kohm: 0.65% step x 2} 620 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1500 0 0 {name=M33 l=0.13u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1530 0 0 {name=l201 lab=sump}
C {lab_pin.sym} 860 1500 0 0 {name=l202 lab=gainb1}
C {lab_pin.sym} 900 1470 0 0 {name=l203 lab=gp1}
C {lab_pin.sym} 900 1500 0 0 {name=l204 lab=gp1}
T {15u per leg step, as M39} 840 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1500 0 0 {name=M34 l=0.13u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1530 0 0 {name=l205 lab=vcm}
C {lab_pin.sym} 1080 1500 0 0 {name=l206 lab=gain1}
C {lab_pin.sym} 1120 1470 0 0 {name=l207 lab=gp1}
C {lab_pin.sym} 1120 1500 0 0 {name=l208 lab=gp1}
T {same as the summing-node switch, so the load on the lattice does not move with the code} 1060 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1320 1500 0 0 {name=R25 w=0.5e-6 l=265.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 1470 0 0 {name=l209 lab=outp}
C {lab_pin.sym} 1320 1530 0 0 {name=l210 lab=gp2}
T {136.8 kohm: 0.65% step x 4} 1280 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1500 0 0 {name=M35 l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 1530 0 0 {name=l211 lab=sump}
C {lab_pin.sym} 1520 1500 0 0 {name=l212 lab=gainb2}
C {lab_pin.sym} 1560 1470 0 0 {name=l213 lab=gp2}
C {lab_pin.sym} 1560 1500 0 0 {name=l214 lab=gp2}
T {15u per leg step, as M39} 1500 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1500 0 0 {name=M36 l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1530 0 0 {name=l215 lab=vcm}
C {lab_pin.sym} 1740 1500 0 0 {name=l216 lab=gain2}
C {lab_pin.sym} 1780 1470 0 0 {name=l217 lab=gp2}
C {lab_pin.sym} 1780 1500 0 0 {name=l218 lab=gp2}
T {same as the summing-node switch, so the load on the lattice does not move with the code} 1720 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1980 1500 0 0 {name=R26 w=0.5e-6 l=132.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1980 1470 0 0 {name=l219 lab=outp}
C {lab_pin.sym} 1980 1530 0 0 {name=l220 lab=gp3}
T {68.4 kohm: 0.65% step x 8} 1940 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1500 0 0 {name=M37 l=0.13u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1530 0 0 {name=l221 lab=sump}
C {lab_pin.sym} 2180 1500 0 0 {name=l222 lab=gainb3}
C {lab_pin.sym} 2220 1470 0 0 {name=l223 lab=gp3}
C {lab_pin.sym} 2220 1500 0 0 {name=l224 lab=gp3}
T {15u per leg step, as M39} 2160 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 1500 0 0 {name=M38 l=0.13u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2440 1530 0 0 {name=l225 lab=vcm}
C {lab_pin.sym} 2400 1500 0 0 {name=l226 lab=gain3}
C {lab_pin.sym} 2440 1470 0 0 {name=l227 lab=gp3}
C {lab_pin.sym} 2440 1500 0 0 {name=l228 lab=gp3}
T {same as the summing-node switch, so the load on the lattice does not move with the code} 2380 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2640 1500 0 0 {name=R27 w=0.5e-6 l=66.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2640 1470 0 0 {name=l229 lab=outp}
C {lab_pin.sym} 2640 1530 0 0 {name=l230 lab=gp4}
T {34.2 kohm: 0.65% step x 16} 2600 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 1500 0 0 {name=M39 l=0.13u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 1530 0 0 {name=l231 lab=sump}
C {lab_pin.sym} 2840 1500 0 0 {name=l232 lab=gainb4}
C {lab_pin.sym} 2880 1470 0 0 {name=l233 lab=gp4}
C {lab_pin.sym} 2880 1500 0 0 {name=l234 lab=gp4}
T {240u pmos, body on the leg: 0.39% of the 34 kohm leg at ss and -40 C, 0.20% move from the trim point} 2820 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 1500 0 0 {name=M40 l=0.13u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 1530 0 0 {name=l235 lab=vcm}
C {lab_pin.sym} 3060 1500 0 0 {name=l236 lab=gain4}
C {lab_pin.sym} 3100 1470 0 0 {name=l237 lab=gp4}
C {lab_pin.sym} 3100 1500 0 0 {name=l238 lab=gp4}
T {same as the summing-node switch, so the load on the lattice does not move with the code} 3040 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1760 0 0 {name=R28 w=0.5e-6 l=1064.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1730 0 0 {name=l239 lab=outn}
C {lab_pin.sym} 0 1790 0 0 {name=l240 lab=gn0}
T {as the outp leg} -40 1805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1760 0 0 {name=M41 l=0.13u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1790 0 0 {name=l241 lab=sumn}
C {lab_pin.sym} 200 1760 0 0 {name=l242 lab=gainb0}
C {lab_pin.sym} 240 1730 0 0 {name=l243 lab=gn0}
C {lab_pin.sym} 240 1760 0 0 {name=l244 lab=gn0}
T {15u per leg step, as M49} 180 1805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1760 0 0 {name=M42 l=0.13u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1790 0 0 {name=l245 lab=vcm}
C {lab_pin.sym} 420 1760 0 0 {name=l246 lab=gain0}
C {lab_pin.sym} 460 1730 0 0 {name=l247 lab=gn0}
C {lab_pin.sym} 460 1760 0 0 {name=l248 lab=gn0}
T {same as the summing-node switch, so the load on the lattice does not move with the code} 400 1805 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 660 1760 0 0 {name=R29 w=0.5e-6 l=532.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 1730 0 0 {name=l249 lab=outn}
C {lab_pin.sym} 660 1790 0 0 {name=l250 lab=gn1}
T {as the outp leg} 620 1805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1760 0 0 {name=M43 l=0.13u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1790 0 0 {name=l251 lab=sumn}
C {lab_pin.sym} 860 1760 0 0 {name=l252 lab=gainb1}
C {lab_pin.sym} 900 1730 0 0 {name=l253 lab=gn1}
C {lab_pin.sym} 900 1760 0 0 {name=l254 lab=gn1}
T {15u per leg step, as M49} 840 1805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1760 0 0 {name=M44 l=0.13u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1790 0 0 {name=l255 lab=vcm}
C {lab_pin.sym} 1080 1760 0 0 {name=l256 lab=gain1}
C {lab_pin.sym} 1120 1730 0 0 {name=l257 lab=gn1}
C {lab_pin.sym} 1120 1760 0 0 {name=l258 lab=gn1}
T {same as the summing-node switch, so the load on the lattice does not move with the code} 1060 1805 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1320 1760 0 0 {name=R30 w=0.5e-6 l=265.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 1730 0 0 {name=l259 lab=outn}
C {lab_pin.sym} 1320 1790 0 0 {name=l260 lab=gn2}
T {as the outp leg} 1280 1805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1760 0 0 {name=M45 l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 1790 0 0 {name=l261 lab=sumn}
C {lab_pin.sym} 1520 1760 0 0 {name=l262 lab=gainb2}
C {lab_pin.sym} 1560 1730 0 0 {name=l263 lab=gn2}
C {lab_pin.sym} 1560 1760 0 0 {name=l264 lab=gn2}
T {15u per leg step, as M49} 1500 1805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1760 0 0 {name=M46 l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1790 0 0 {name=l265 lab=vcm}
C {lab_pin.sym} 1740 1760 0 0 {name=l266 lab=gain2}
C {lab_pin.sym} 1780 1730 0 0 {name=l267 lab=gn2}
C {lab_pin.sym} 1780 1760 0 0 {name=l268 lab=gn2}
T {same as the summing-node switch, so the load on the lattice does not move with the code} 1720 1805 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1980 1760 0 0 {name=R31 w=0.5e-6 l=132.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1980 1730 0 0 {name=l269 lab=outn}
C {lab_pin.sym} 1980 1790 0 0 {name=l270 lab=gn3}
T {as the outp leg} 1940 1805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1760 0 0 {name=M47 l=0.13u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1790 0 0 {name=l271 lab=sumn}
C {lab_pin.sym} 2180 1760 0 0 {name=l272 lab=gainb3}
C {lab_pin.sym} 2220 1730 0 0 {name=l273 lab=gn3}
C {lab_pin.sym} 2220 1760 0 0 {name=l274 lab=gn3}
T {15u per leg step, as M49} 2160 1805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 1760 0 0 {name=M48 l=0.13u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2440 1790 0 0 {name=l275 lab=vcm}
C {lab_pin.sym} 2400 1760 0 0 {name=l276 lab=gain3}
C {lab_pin.sym} 2440 1730 0 0 {name=l277 lab=gn3}
C {lab_pin.sym} 2440 1760 0 0 {name=l278 lab=gn3}
T {same as the summing-node switch, so the load on the lattice does not move with the code} 2380 1805 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2640 1760 0 0 {name=R32 w=0.5e-6 l=66.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2640 1730 0 0 {name=l279 lab=outn}
C {lab_pin.sym} 2640 1790 0 0 {name=l280 lab=gn4}
T {as the outp leg} 2600 1805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 1760 0 0 {name=M49 l=0.13u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 1790 0 0 {name=l281 lab=sumn}
C {lab_pin.sym} 2840 1760 0 0 {name=l282 lab=gainb4}
C {lab_pin.sym} 2880 1730 0 0 {name=l283 lab=gn4}
C {lab_pin.sym} 2880 1760 0 0 {name=l284 lab=gn4}
T {240u pmos, body on the leg: 0.39% of the 34 kohm leg at ss and -40 C, 0.20% move from the trim point} 2820 1805 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 1760 0 0 {name=M50 l=0.13u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 1790 0 0 {name=l285 lab=vcm}
C {lab_pin.sym} 3060 1760 0 0 {name=l286 lab=gain4}
C {lab_pin.sym} 3100 1730 0 0 {name=l287 lab=gn4}
C {lab_pin.sym} 3100 1760 0 0 {name=l288 lab=gn4}
T {same as the summing-node switch, so the load on the lattice does not move with the code} 3040 1805 0 0 0.15 0.15 {}
T {code inverters} 0 2000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2120 0 0 {name=M51 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2150 0 0 {name=l289 lab=gainb0}
C {lab_pin.sym} -20 2120 0 0 {name=l290 lab=gain0}
C {lab_pin.sym} 20 2090 0 0 {name=l291 lab=vddd}
C {lab_pin.sym} 20 2120 0 0 {name=l292 lab=vddd}
T {minimum size: static code, gate load only} -40 2165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2120 0 0 {name=M52 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2090 0 0 {name=l293 lab=gainb0}
C {lab_pin.sym} 200 2120 0 0 {name=l294 lab=gain0}
C {lab_pin.sym} 240 2150 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 240 2120 0 0 {name=l296 lab=vss}
T {minimum size} 180 2165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2120 0 0 {name=M53 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 2150 0 0 {name=l297 lab=gainb1}
C {lab_pin.sym} 420 2120 0 0 {name=l298 lab=gain1}
C {lab_pin.sym} 460 2090 0 0 {name=l299 lab=vddd}
C {lab_pin.sym} 460 2120 0 0 {name=l300 lab=vddd}
T {minimum size: static code, gate load only} 400 2165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2120 0 0 {name=M54 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2090 0 0 {name=l301 lab=gainb1}
C {lab_pin.sym} 640 2120 0 0 {name=l302 lab=gain1}
C {lab_pin.sym} 680 2150 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 680 2120 0 0 {name=l304 lab=vss}
T {minimum size} 620 2165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 2120 0 0 {name=M55 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 2150 0 0 {name=l305 lab=gainb2}
C {lab_pin.sym} 860 2120 0 0 {name=l306 lab=gain2}
C {lab_pin.sym} 900 2090 0 0 {name=l307 lab=vddd}
C {lab_pin.sym} 900 2120 0 0 {name=l308 lab=vddd}
T {minimum size: static code, gate load only} 840 2165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2120 0 0 {name=M56 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2090 0 0 {name=l309 lab=gainb2}
C {lab_pin.sym} 1080 2120 0 0 {name=l310 lab=gain2}
C {lab_pin.sym} 1120 2150 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 1120 2120 0 0 {name=l312 lab=vss}
T {minimum size} 1060 2165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 2120 0 0 {name=M57 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 2150 0 0 {name=l313 lab=gainb3}
C {lab_pin.sym} 1300 2120 0 0 {name=l314 lab=gain3}
C {lab_pin.sym} 1340 2090 0 0 {name=l315 lab=vddd}
C {lab_pin.sym} 1340 2120 0 0 {name=l316 lab=vddd}
T {minimum size: static code, gate load only} 1280 2165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 2120 0 0 {name=M58 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 2090 0 0 {name=l317 lab=gainb3}
C {lab_pin.sym} 1520 2120 0 0 {name=l318 lab=gain3}
C {lab_pin.sym} 1560 2150 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 1560 2120 0 0 {name=l320 lab=vss}
T {minimum size} 1500 2165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 2120 0 0 {name=M59 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2150 0 0 {name=l321 lab=gainb4}
C {lab_pin.sym} 1740 2120 0 0 {name=l322 lab=gain4}
C {lab_pin.sym} 1780 2090 0 0 {name=l323 lab=vddd}
C {lab_pin.sym} 1780 2120 0 0 {name=l324 lab=vddd}
T {minimum size: static code, gate load only} 1720 2165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 2120 0 0 {name=M60 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 2090 0 0 {name=l325 lab=gainb4}
C {lab_pin.sym} 1960 2120 0 0 {name=l326 lab=gain4}
C {lab_pin.sym} 2000 2150 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 2000 2120 0 0 {name=l328 lab=vss}
T {minimum size} 1940 2165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2380 0 0 {name=M61 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2410 0 0 {name=l329 lab=dlyb0}
C {lab_pin.sym} -20 2380 0 0 {name=l330 lab=dly0}
C {lab_pin.sym} 20 2350 0 0 {name=l331 lab=vddd}
C {lab_pin.sym} 20 2380 0 0 {name=l332 lab=vddd}
T {minimum size: static code, gate load only} -40 2425 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2380 0 0 {name=M62 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2350 0 0 {name=l333 lab=dlyb0}
C {lab_pin.sym} 200 2380 0 0 {name=l334 lab=dly0}
C {lab_pin.sym} 240 2410 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 240 2380 0 0 {name=l336 lab=vss}
T {minimum size} 180 2425 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2380 0 0 {name=M63 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 2410 0 0 {name=l337 lab=dlyb1}
C {lab_pin.sym} 420 2380 0 0 {name=l338 lab=dly1}
C {lab_pin.sym} 460 2350 0 0 {name=l339 lab=vddd}
C {lab_pin.sym} 460 2380 0 0 {name=l340 lab=vddd}
T {minimum size: static code, gate load only} 400 2425 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2380 0 0 {name=M64 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2350 0 0 {name=l341 lab=dlyb1}
C {lab_pin.sym} 640 2380 0 0 {name=l342 lab=dly1}
C {lab_pin.sym} 680 2410 0 0 {name=l343 lab=vss}
C {lab_pin.sym} 680 2380 0 0 {name=l344 lab=vss}
T {minimum size} 620 2425 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 2380 0 0 {name=M65 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 2410 0 0 {name=l345 lab=dlyb2}
C {lab_pin.sym} 860 2380 0 0 {name=l346 lab=dly2}
C {lab_pin.sym} 900 2350 0 0 {name=l347 lab=vddd}
C {lab_pin.sym} 900 2380 0 0 {name=l348 lab=vddd}
T {minimum size: static code, gate load only} 840 2425 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2380 0 0 {name=M66 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2350 0 0 {name=l349 lab=dlyb2}
C {lab_pin.sym} 1080 2380 0 0 {name=l350 lab=dly2}
C {lab_pin.sym} 1120 2410 0 0 {name=l351 lab=vss}
C {lab_pin.sym} 1120 2380 0 0 {name=l352 lab=vss}
T {minimum size} 1060 2425 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 2380 0 0 {name=M67 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 2410 0 0 {name=l353 lab=dlyb3}
C {lab_pin.sym} 1300 2380 0 0 {name=l354 lab=dly3}
C {lab_pin.sym} 1340 2350 0 0 {name=l355 lab=vddd}
C {lab_pin.sym} 1340 2380 0 0 {name=l356 lab=vddd}
T {minimum size: static code, gate load only} 1280 2425 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 2380 0 0 {name=M68 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 2350 0 0 {name=l357 lab=dlyb3}
C {lab_pin.sym} 1520 2380 0 0 {name=l358 lab=dly3}
C {lab_pin.sym} 1560 2410 0 0 {name=l359 lab=vss}
C {lab_pin.sym} 1560 2380 0 0 {name=l360 lab=vss}
T {minimum size} 1500 2425 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 2380 0 0 {name=M69 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2410 0 0 {name=l361 lab=dlyb4}
C {lab_pin.sym} 1740 2380 0 0 {name=l362 lab=dly4}
C {lab_pin.sym} 1780 2350 0 0 {name=l363 lab=vddd}
C {lab_pin.sym} 1780 2380 0 0 {name=l364 lab=vddd}
T {minimum size: static code, gate load only} 1720 2425 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 2380 0 0 {name=M70 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 2350 0 0 {name=l365 lab=dlyb4}
C {lab_pin.sym} 1960 2380 0 0 {name=l366 lab=dly4}
C {lab_pin.sym} 2000 2410 0 0 {name=l367 lab=vss}
C {lab_pin.sym} 2000 2380 0 0 {name=l368 lab=vss}
T {minimum size} 1940 2425 0 0 0.15 0.15 {}
