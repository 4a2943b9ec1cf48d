v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vref}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=ibn_int}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=ibn_sum}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=ibn_sub}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=ibn_lad}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=ibn_main}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=ibn_eld}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=ibn_res}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=ibp_lad}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=ibp_main}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=ibp_eld}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=ibp_res}
C {iopin.sym} -400 -160 0 0 {name=p13 lab=vdda}
C {iopin.sym} -400 -140 0 0 {name=p14 lab=vss}
T {error amplifier} 0 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=107e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=tail}
T {28k tail, about 14 uA: the amplifier needs no bias from the loop it closes, and the loads stay at the density of MA} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M1 l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l3 lab=mirror}
C {lab_pin.sym} 280 0 0 0 {name=l4 lab=vref}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=tail}
T {32u/2u pair in its own well: the gate area of a square 8u pair in weak inversion, for twice its gm and half its noise} 350 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M2 l=2u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=l7 lab=a}
C {lab_pin.sym} 680 0 0 0 {name=l8 lab=sense}
C {lab_pin.sym} 720 -30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 720 0 0 0 {name=l10 lab=tail}
T {matches M1} 750 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M4 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l11 lab=n4}
C {lab_pin.sym} 280 300 0 0 {name=l12 lab=mirror}
C {lab_pin.sym} 320 330 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l14 lab=vss}
T {8u/8u load, 0.2 to 0.35 V under its cascode} 350 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=M4C l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l15 lab=mirror}
C {lab_pin.sym} 280 500 0 0 {name=l16 lab=vcn}
C {lab_pin.sym} 320 530 0 0 {name=l17 lab=n4}
C {lab_pin.sym} 320 500 0 0 {name=l18 lab=vss}
T {wide and short for a low vgs} 350 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=M3 l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l19 lab=n3}
C {lab_pin.sym} 680 300 0 0 {name=l20 lab=mirror}
C {lab_pin.sym} 720 330 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 720 300 0 0 {name=l22 lab=vss}
T {matches M4} 750 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 500 0 0 {name=M3C l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 470 0 0 {name=l23 lab=a}
C {lab_pin.sym} 680 500 0 0 {name=l24 lab=vcn}
C {lab_pin.sym} 720 530 0 0 {name=l25 lab=n3}
C {lab_pin.sym} 720 500 0 0 {name=l26 lab=vss}
T {cascodes lift the first stage to about 45 dB} 750 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=MA l=8u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 270 0 0 {name=l27 lab=gate}
C {lab_pin.sym} 1080 300 0 0 {name=l28 lab=a}
C {lab_pin.sym} 1120 330 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1120 300 0 0 {name=l30 lab=vss}
T {second stage: current density of M4, so node a rests at the mirror voltage} 1150 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MB l=8u w=1u ng=1 m=24 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 30 0 0 {name=l31 lab=gate}
C {lab_pin.sym} 1080 0 0 0 {name=l32 lab=vcp}
C {lab_pin.sym} 1120 -30 0 0 {name=l33 lab=vdda}
C {lab_pin.sym} 1120 0 0 0 {name=l34 lab=vdda}
T {24 fingers of the vcp diode, about 60 uA} 1150 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 300 0 0 {name=CC model=cap_cmim w=90e-6 l=90e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=l35 lab=gate}
C {lab_pin.sym} 1500 330 0 0 {name=l36 lab=cz}
T {12 pF Miller: crossover near 2 MHz, as with the square pair, so less amplifier noise reaches the band} 1540 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 500 0 0 {name=RZ w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 470 0 0 {name=l37 lab=cz}
C {lab_pin.sym} 1500 530 0 0 {name=l38 lab=a}
T {4k nulling resistor} 1540 480 0 0 0.2 0.2 {}
T {voltage to current} 0 750 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M5 l=4u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l39 lab=p5}
C {lab_pin.sym} -20 900 0 0 {name=l40 lab=gate}
C {lab_pin.sym} 20 870 0 0 {name=l41 lab=vdda}
C {lab_pin.sym} 20 900 0 0 {name=l42 lab=vdda}
T {10u/4u: 0.3 V overdrive, still saturated under its cascode at slow} 50 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=M5C l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l43 lab=sense}
C {lab_pin.sym} -20 1100 0 0 {name=l44 lab=vcp}
C {lab_pin.sym} 20 1070 0 0 {name=l45 lab=p5}
C {lab_pin.sym} 20 1100 0 0 {name=l46 lab=vdda}
T {cascode: M5 and every output sit at the same vsd} 50 1080 0 0 0.2 0.2 {}
T {replica of R_in: 9 units of 2 kohm, I_u = 16.67 uA at vref = 0.3 V} 0 1300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1450 0 0 {name=R2 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1420 0 0 {name=l47 lab=sense}
C {lab_pin.sym} 0 1480 0 0 {name=l48 lab=r1}
T {same unit as R_in} 40 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 1450 0 0 {name=R3 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 1420 0 0 {name=l49 lab=r1}
C {lab_pin.sym} 220 1480 0 0 {name=l50 lab=r2}
C {sg13g2_pr/rppd.sym} 440 1450 0 0 {name=R4 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 1420 0 0 {name=l51 lab=r2}
C {lab_pin.sym} 440 1480 0 0 {name=l52 lab=r3}
C {sg13g2_pr/rppd.sym} 660 1450 0 0 {name=R5 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 1420 0 0 {name=l53 lab=r3}
C {lab_pin.sym} 660 1480 0 0 {name=l54 lab=r4}
C {sg13g2_pr/rppd.sym} 880 1450 0 0 {name=R6 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 1420 0 0 {name=l55 lab=r4}
C {lab_pin.sym} 880 1480 0 0 {name=l56 lab=r5}
C {sg13g2_pr/rppd.sym} 1100 1450 0 0 {name=R7 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 1420 0 0 {name=l57 lab=r5}
C {lab_pin.sym} 1100 1480 0 0 {name=l58 lab=r6}
C {sg13g2_pr/rppd.sym} 1320 1450 0 0 {name=R8 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 1420 0 0 {name=l59 lab=r6}
C {lab_pin.sym} 1320 1480 0 0 {name=l60 lab=r7}
C {sg13g2_pr/rppd.sym} 1540 1450 0 0 {name=R9 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540 1420 0 0 {name=l61 lab=r7}
C {lab_pin.sym} 1540 1480 0 0 {name=l62 lab=r8}
C {sg13g2_pr/rppd.sym} 1760 1450 0 0 {name=R10 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 1420 0 0 {name=l63 lab=r8}
C {lab_pin.sym} 1760 1480 0 0 {name=l64 lab=vss}
T {sourced outputs, each I_u} 0 1650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M6 l=4u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l65 lab=p6}
C {lab_pin.sym} -20 1800 0 0 {name=l66 lab=gate}
C {lab_pin.sym} 20 1770 0 0 {name=l67 lab=vdda}
C {lab_pin.sym} 20 1800 0 0 {name=l68 lab=vdda}
T {copy of M5} 50 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=M6C l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 0 {name=l69 lab=ibn_int}
C {lab_pin.sym} -20 2000 0 0 {name=l70 lab=vcp}
C {lab_pin.sym} 20 1970 0 0 {name=l71 lab=p6}
C {lab_pin.sym} 20 2000 0 0 {name=l72 lab=vdda}
T {copy of M5C} 50 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1800 0 0 {name=M7 l=4u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1830 0 0 {name=l73 lab=p7}
C {lab_pin.sym} 280 1800 0 0 {name=l74 lab=gate}
C {lab_pin.sym} 320 1770 0 0 {name=l75 lab=vdda}
C {lab_pin.sym} 320 1800 0 0 {name=l76 lab=vdda}
T {copy of M5} 350 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2000 0 0 {name=M7C l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2030 0 0 {name=l77 lab=ibn_sum}
C {lab_pin.sym} 280 2000 0 0 {name=l78 lab=vcp}
C {lab_pin.sym} 320 1970 0 0 {name=l79 lab=p7}
C {lab_pin.sym} 320 2000 0 0 {name=l80 lab=vdda}
T {copy of M5C} 350 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1800 0 0 {name=M8 l=4u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1830 0 0 {name=l81 lab=p8}
C {lab_pin.sym} 580 1800 0 0 {name=l82 lab=gate}
C {lab_pin.sym} 620 1770 0 0 {name=l83 lab=vdda}
C {lab_pin.sym} 620 1800 0 0 {name=l84 lab=vdda}
T {copy of M5} 650 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2000 0 0 {name=M8C l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2030 0 0 {name=l85 lab=ibn_sub}
C {lab_pin.sym} 580 2000 0 0 {name=l86 lab=vcp}
C {lab_pin.sym} 620 1970 0 0 {name=l87 lab=p8}
C {lab_pin.sym} 620 2000 0 0 {name=l88 lab=vdda}
T {copy of M5C} 650 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1800 0 0 {name=M9 l=4u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1830 0 0 {name=l89 lab=p9}
C {lab_pin.sym} 880 1800 0 0 {name=l90 lab=gate}
C {lab_pin.sym} 920 1770 0 0 {name=l91 lab=vdda}
C {lab_pin.sym} 920 1800 0 0 {name=l92 lab=vdda}
T {copy of M5} 950 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2000 0 0 {name=M9C l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2030 0 0 {name=l93 lab=ibn_lad}
C {lab_pin.sym} 880 2000 0 0 {name=l94 lab=vcp}
C {lab_pin.sym} 920 1970 0 0 {name=l95 lab=p9}
C {lab_pin.sym} 920 2000 0 0 {name=l96 lab=vdda}
T {copy of M5C} 950 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=M10 l=4u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 0 {name=l97 lab=ibn_main}
C {lab_pin.sym} 1180 1800 0 0 {name=l98 lab=gate}
C {lab_pin.sym} 1220 1770 0 0 {name=l99 lab=vdda}
C {lab_pin.sym} 1220 1800 0 0 {name=l100 lab=vdda}
T {copy of M5 without a cascode: the main sinks only set the common mode, and their degenerated diode needs the room} 1250 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1800 0 0 {name=M11 l=4u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1830 0 0 {name=l105 lab=p11}
C {lab_pin.sym} 1480 1800 0 0 {name=l106 lab=gate}
C {lab_pin.sym} 1520 1770 0 0 {name=l107 lab=vdda}
C {lab_pin.sym} 1520 1800 0 0 {name=l108 lab=vdda}
T {copy of M5} 1550 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2000 0 0 {name=M11C l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2030 0 0 {name=l109 lab=ibn_eld}
C {lab_pin.sym} 1480 2000 0 0 {name=l110 lab=vcp}
C {lab_pin.sym} 1520 1970 0 0 {name=l111 lab=p11}
C {lab_pin.sym} 1520 2000 0 0 {name=l112 lab=vdda}
T {copy of M5C} 1550 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1800 0 0 {name=M12 l=4u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1830 0 0 {name=l113 lab=p12}
C {lab_pin.sym} 1780 1800 0 0 {name=l114 lab=gate}
C {lab_pin.sym} 1820 1770 0 0 {name=l115 lab=vdda}
C {lab_pin.sym} 1820 1800 0 0 {name=l116 lab=vdda}
T {copy of M5} 1850 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2000 0 0 {name=M12C l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2030 0 0 {name=l117 lab=ibn_res}
C {lab_pin.sym} 1780 2000 0 0 {name=l118 lab=vcp}
C {lab_pin.sym} 1820 1970 0 0 {name=l119 lab=p12}
C {lab_pin.sym} 1820 2000 0 0 {name=l120 lab=vdda}
T {copy of M5C} 1850 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1800 0 0 {name=M13 l=4u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1830 0 0 {name=l121 lab=p13}
C {lab_pin.sym} 2080 1800 0 0 {name=l122 lab=gate}
C {lab_pin.sym} 2120 1770 0 0 {name=l123 lab=vdda}
C {lab_pin.sym} 2120 1800 0 0 {name=l124 lab=vdda}
T {four copies of M5: the sink chain runs at 4 I_u, so its own noise is half that of a unit} 2150 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2000 0 0 {name=M13C l=2u w=64u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2030 0 0 {name=l125 lab=sink}
C {lab_pin.sym} 2080 2000 0 0 {name=l126 lab=vcp}
C {lab_pin.sym} 2120 1970 0 0 {name=l127 lab=p13}
C {lab_pin.sym} 2120 2000 0 0 {name=l128 lab=vdda}
T {four copies of M5C} 2150 1980 0 0 0.2 0.2 {}
T {sunk outputs: I_u to the ladder, 4 I_u to each DAC replica} 0 2250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=M14C l=2u w=64u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l129 lab=sink}
C {lab_pin.sym} -20 2400 0 0 {name=l130 lab=vcn}
C {lab_pin.sym} 20 2430 0 0 {name=l131 lab=n14}
C {lab_pin.sym} 20 2400 0 0 {name=l132 lab=vss}
T {diode taken above its cascode, M14 and every output sit at the same vds} 50 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=M14 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l133 lab=n14}
C {lab_pin.sym} -20 2600 0 0 {name=l134 lab=sink}
C {lab_pin.sym} 20 2630 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 20 2600 0 0 {name=l136 lab=vss}
T {16u/4u at 4 I_u: the 4u/4u density, 0.5 V vgs leaves its cascode room at fast} 50 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2400 0 0 {name=M15C l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2370 0 0 {name=l137 lab=ibp_lad}
C {lab_pin.sym} 280 2400 0 0 {name=l138 lab=vcn}
C {lab_pin.sym} 320 2430 0 0 {name=l139 lab=n15}
C {lab_pin.sym} 320 2400 0 0 {name=l140 lab=vss}
T {16u/2u cascodes reach down to 0.35 V, the main replica node at slow} 350 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2600 0 0 {name=M15 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2570 0 0 {name=l141 lab=n15}
C {lab_pin.sym} 280 2600 0 0 {name=l142 lab=sink}
C {lab_pin.sym} 320 2630 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 320 2600 0 0 {name=l144 lab=vss}
T {a quarter of M14} 350 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2400 0 0 {name=M16C l=2u w=64u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2370 0 0 {name=l145 lab=ibp_main}
C {lab_pin.sym} 580 2400 0 0 {name=l146 lab=vcn}
C {lab_pin.sym} 620 2430 0 0 {name=l147 lab=n16}
C {lab_pin.sym} 620 2400 0 0 {name=l148 lab=vss}
T {4 fingers of M15C} 650 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2600 0 0 {name=M16 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2570 0 0 {name=l149 lab=n16}
C {lab_pin.sym} 580 2600 0 0 {name=l150 lab=sink}
C {lab_pin.sym} 620 2630 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 620 2600 0 0 {name=l152 lab=vss}
T {4 I_u: the DAC gate lines slew and settle four times faster} 650 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2400 0 0 {name=M17C l=2u w=64u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2370 0 0 {name=l153 lab=ibp_eld}
C {lab_pin.sym} 880 2400 0 0 {name=l154 lab=vcn}
C {lab_pin.sym} 920 2430 0 0 {name=l155 lab=n17}
C {lab_pin.sym} 920 2400 0 0 {name=l156 lab=vss}
T {4 fingers of M15C} 950 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2600 0 0 {name=M17 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2570 0 0 {name=l157 lab=n17}
C {lab_pin.sym} 880 2600 0 0 {name=l158 lab=sink}
C {lab_pin.sym} 920 2630 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 920 2600 0 0 {name=l160 lab=vss}
T {as M16} 950 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=M18C l=2u w=64u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l161 lab=ibp_res}
C {lab_pin.sym} 1180 2400 0 0 {name=l162 lab=vcn}
C {lab_pin.sym} 1220 2430 0 0 {name=l163 lab=n18}
C {lab_pin.sym} 1220 2400 0 0 {name=l164 lab=vss}
T {4 fingers of M15C} 1250 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2600 0 0 {name=M18 l=4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 0 {name=l165 lab=n18}
C {lab_pin.sym} 1180 2600 0 0 {name=l166 lab=sink}
C {lab_pin.sym} 1220 2630 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1220 2600 0 0 {name=l168 lab=vss}
T {as M16} 1250 2580 0 0 0.2 0.2 {}
T {cascode bias, fed by resistors so the loop always starts} 0 2850 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 3000 0 0 {name=RBN w=0.5e-6 l=63e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2970 0 0 {name=l169 lab=vdda}
C {lab_pin.sym} 0 3030 0 0 {name=l170 lab=vcn}
T {33k: about 17 uA} 40 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3000 0 0 {name=M20 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2970 0 0 {name=l171 lab=vcn}
C {lab_pin.sym} 280 3000 0 0 {name=l172 lab=vcn}
C {lab_pin.sym} 320 3030 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 320 3000 0 0 {name=l174 lab=vss}
T {2u/4u at I_u: vgs near 0.65 V at every corner, 0.2 to 0.4 V on the main devices} 350 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3300 0 0 {name=RBP w=0.5e-6 l=12.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3270 0 0 {name=l175 lab=vcp}
C {lab_pin.sym} 0 3330 0 0 {name=l176 lab=vss}
T {6.5k: about 20 uA, so vcp settles in tens of ns} 40 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3300 0 0 {name=M22 l=8u w=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3330 0 0 {name=l177 lab=vcp}
C {lab_pin.sym} 280 3300 0 0 {name=l178 lab=vcp}
C {lab_pin.sym} 320 3270 0 0 {name=l179 lab=vdda}
C {lab_pin.sym} 320 3300 0 0 {name=l180 lab=vdda}
T {narrow diode puts vcp near 0.14 V and the pmos main devices at 0.4 V vsd} 350 3280 0 0 0.2 0.2 {}
