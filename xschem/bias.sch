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
T {error amplifier} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=38.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=tail}
T {10k tail: the amplifier needs no bias from the loop it closes} -40 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=M1 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 30 0 0 {name=l3 lab=gate}
C {lab_pin.sym} 200 0 0 0 {name=l4 lab=vref}
C {lab_pin.sym} 240 -30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=tail}
T {pair in its own well, vref at 0.3 V} 180 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=M2 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 30 0 0 {name=l7 lab=mirror}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=sense}
C {lab_pin.sym} 460 -30 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 0 0 0 {name=M3 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -30 0 0 {name=l11 lab=gate}
C {lab_pin.sym} 640 0 0 0 {name=l12 lab=mirror}
C {lab_pin.sym} 680 30 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 680 0 0 0 {name=l14 lab=vss}
T {output on the vref side} 620 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=M4 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l15 lab=mirror}
C {lab_pin.sym} 860 0 0 0 {name=l16 lab=mirror}
C {lab_pin.sym} 900 30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 900 0 0 0 {name=l18 lab=vss}
T {voltage to current} 0 180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M5 l=4u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=sense}
C {lab_pin.sym} -20 300 0 0 {name=l20 lab=gate}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=vdda}
C {lab_pin.sym} 20 300 0 0 {name=l22 lab=vdda}
T {long: a large vsg keeps the gate in the amplifier range} -40 345 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 220 300 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l23 lab=vdda}
C {lab_pin.sym} 220 330 0 0 {name=l24 lab=gate}
T {1 pF dominant pole, referred to vdda} 180 345 0 0 0.15 0.15 {}
T {replica of R_in: 9 units of 2 kohm, I_u = 16.67 uA at vref = 0.3 V} 0 480 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R2 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l25 lab=sense}
C {lab_pin.sym} 0 630 0 0 {name=l26 lab=r1}
T {same unit as R_in} -40 645 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 220 600 0 0 {name=R3 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 570 0 0 {name=l27 lab=r1}
C {lab_pin.sym} 220 630 0 0 {name=l28 lab=r2}
C {sg13g2_pr/rppd.sym} 440 600 0 0 {name=R4 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 570 0 0 {name=l29 lab=r2}
C {lab_pin.sym} 440 630 0 0 {name=l30 lab=r3}
C {sg13g2_pr/rppd.sym} 660 600 0 0 {name=R5 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 570 0 0 {name=l31 lab=r3}
C {lab_pin.sym} 660 630 0 0 {name=l32 lab=r4}
C {sg13g2_pr/rppd.sym} 880 600 0 0 {name=R6 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 570 0 0 {name=l33 lab=r4}
C {lab_pin.sym} 880 630 0 0 {name=l34 lab=r5}
C {sg13g2_pr/rppd.sym} 1100 600 0 0 {name=R7 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 570 0 0 {name=l35 lab=r5}
C {lab_pin.sym} 1100 630 0 0 {name=l36 lab=r6}
C {sg13g2_pr/rppd.sym} 1320 600 0 0 {name=R8 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 570 0 0 {name=l37 lab=r6}
C {lab_pin.sym} 1320 630 0 0 {name=l38 lab=r7}
C {sg13g2_pr/rppd.sym} 1540 600 0 0 {name=R9 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540 570 0 0 {name=l39 lab=r7}
C {lab_pin.sym} 1540 630 0 0 {name=l40 lab=r8}
C {sg13g2_pr/rppd.sym} 1760 600 0 0 {name=R10 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 570 0 0 {name=l41 lab=r8}
C {lab_pin.sym} 1760 630 0 0 {name=l42 lab=vss}
T {sourced outputs, each I_u; copies match M5} 0 780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M6 l=4u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l43 lab=ibn_int}
C {lab_pin.sym} -20 900 0 0 {name=l44 lab=gate}
C {lab_pin.sym} 20 870 0 0 {name=l45 lab=vdda}
C {lab_pin.sym} 20 900 0 0 {name=l46 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 900 0 0 {name=M7 l=4u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 930 0 0 {name=l47 lab=ibn_sum}
C {lab_pin.sym} 200 900 0 0 {name=l48 lab=gate}
C {lab_pin.sym} 240 870 0 0 {name=l49 lab=vdda}
C {lab_pin.sym} 240 900 0 0 {name=l50 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 900 0 0 {name=M8 l=4u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 930 0 0 {name=l51 lab=ibn_sub}
C {lab_pin.sym} 420 900 0 0 {name=l52 lab=gate}
C {lab_pin.sym} 460 870 0 0 {name=l53 lab=vdda}
C {lab_pin.sym} 460 900 0 0 {name=l54 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 900 0 0 {name=M9 l=4u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 930 0 0 {name=l55 lab=ibn_lad}
C {lab_pin.sym} 640 900 0 0 {name=l56 lab=gate}
C {lab_pin.sym} 680 870 0 0 {name=l57 lab=vdda}
C {lab_pin.sym} 680 900 0 0 {name=l58 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 900 0 0 {name=M10 l=4u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 930 0 0 {name=l59 lab=ibn_main}
C {lab_pin.sym} 860 900 0 0 {name=l60 lab=gate}
C {lab_pin.sym} 900 870 0 0 {name=l61 lab=vdda}
C {lab_pin.sym} 900 900 0 0 {name=l62 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 900 0 0 {name=M11 l=4u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 930 0 0 {name=l63 lab=ibn_eld}
C {lab_pin.sym} 1080 900 0 0 {name=l64 lab=gate}
C {lab_pin.sym} 1120 870 0 0 {name=l65 lab=vdda}
C {lab_pin.sym} 1120 900 0 0 {name=l66 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 900 0 0 {name=M12 l=4u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 930 0 0 {name=l67 lab=ibn_res}
C {lab_pin.sym} 1300 900 0 0 {name=l68 lab=gate}
C {lab_pin.sym} 1340 870 0 0 {name=l69 lab=vdda}
C {lab_pin.sym} 1340 900 0 0 {name=l70 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 900 0 0 {name=M13 l=4u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 930 0 0 {name=l71 lab=sink}
C {lab_pin.sym} 1520 900 0 0 {name=l72 lab=gate}
C {lab_pin.sym} 1560 870 0 0 {name=l73 lab=vdda}
C {lab_pin.sym} 1560 900 0 0 {name=l74 lab=vdda}
T {sunk outputs, each I_u} 0 1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M14 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l75 lab=sink}
C {lab_pin.sym} -20 1200 0 0 {name=l76 lab=sink}
C {lab_pin.sym} 20 1230 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1200 0 0 {name=M15 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1170 0 0 {name=l79 lab=ibp_lad}
C {lab_pin.sym} 200 1200 0 0 {name=l80 lab=sink}
C {lab_pin.sym} 240 1230 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 240 1200 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1200 0 0 {name=M16 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1170 0 0 {name=l83 lab=ibp_main}
C {lab_pin.sym} 420 1200 0 0 {name=l84 lab=sink}
C {lab_pin.sym} 460 1230 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 460 1200 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1200 0 0 {name=M17 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1170 0 0 {name=l87 lab=ibp_eld}
C {lab_pin.sym} 640 1200 0 0 {name=l88 lab=sink}
C {lab_pin.sym} 680 1230 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 680 1200 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1200 0 0 {name=M18 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l91 lab=ibp_res}
C {lab_pin.sym} 860 1200 0 0 {name=l92 lab=sink}
C {lab_pin.sym} 900 1230 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 900 1200 0 0 {name=l94 lab=vss}
