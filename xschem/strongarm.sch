v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=source_a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=bias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {tail a, 25 uA, 1.6 times the diode, saturated near 0.1 V at the lowest tap; short so that the 30 tails load the bias node with under 2 pF} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=amp_n}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=source_a}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {y input in weak inversion, 4 um2 for 2 mV vt sigma at 27 fF on y} 440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=amp_p}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=refp}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=source_a}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {matches M2} 840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=source_b}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=bias}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {tail b, matches M1} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M5 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=amp_p}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=source_b}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {matches M2} 1640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M6 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=amp_n}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=refn}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=source_b}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
T {matches M2} 2040 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=tail}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
T {latch tail, halved for two inputs} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M8 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=dl}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=amp_p}
C {lab_pin.sym} 420 330 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=vss}
T {latch input, small to load the preamplifier lightly; its offset is divided by the preamplifier gain} 440 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M9 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l33 lab=dr}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=amp_n}
C {lab_pin.sym} 820 330 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 820 300 0 0 {name=l36 lab=vss}
T {matches M8} 840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l37 lab=ol}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=or}
C {lab_pin.sym} 1220 330 0 0 {name=l39 lab=dl}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=vss}
T {latch nmos, short for fast regeneration} 1240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l41 lab=or}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=ol}
C {lab_pin.sym} 1620 330 0 0 {name=l43 lab=dr}
C {lab_pin.sym} 1620 300 0 0 {name=l44 lab=vss}
T {matches M10} 1640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l45 lab=vddd}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=or}
C {lab_pin.sym} 2020 330 0 0 {name=l47 lab=ol}
C {lab_pin.sym} 2020 300 0 0 {name=l48 lab=vddd}
T {latch pmos, equal to the nmos for a mid trip} 2040 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=vddd}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=ol}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=or}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vddd}
T {matches M12} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l53 lab=vddd}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=clk}
C {lab_pin.sym} 420 630 0 0 {name=l55 lab=ol}
C {lab_pin.sym} 420 600 0 0 {name=l56 lab=vddd}
T {reset, 1u recovers ol well inside 5 ns} 440 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l57 lab=vddd}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 820 630 0 0 {name=l59 lab=or}
C {lab_pin.sym} 820 600 0 0 {name=l60 lab=vddd}
T {matches M14} 840 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l61 lab=vddd}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=clk}
C {lab_pin.sym} 1220 630 0 0 {name=l63 lab=dl}
C {lab_pin.sym} 1220 600 0 0 {name=l64 lab=vddd}
T {reset of the input drains} 1240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l65 lab=vddd}
C {lab_pin.sym} 1580 600 0 0 {name=l66 lab=clk}
C {lab_pin.sym} 1620 630 0 0 {name=l67 lab=dr}
C {lab_pin.sym} 1620 600 0 0 {name=l68 lab=vddd}
T {matches M16} 1640 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l69 lab=sl}
C {lab_pin.sym} 1980 600 0 0 {name=l70 lab=ol}
C {lab_pin.sym} 2020 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2020 600 0 0 {name=l72 lab=vss}
T {buffer keeps the latch load on ol free of the sr state} 2040 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l73 lab=vddd}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=ol}
C {lab_pin.sym} 20 930 0 0 {name=l75 lab=sl}
C {lab_pin.sym} 20 900 0 0 {name=l76 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l77 lab=sr}
C {lab_pin.sym} 380 900 0 0 {name=l78 lab=or}
C {lab_pin.sym} 420 930 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 420 900 0 0 {name=l80 lab=vss}
T {matches M18} 440 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l81 lab=vddd}
C {lab_pin.sym} 780 900 0 0 {name=l82 lab=or}
C {lab_pin.sym} 820 930 0 0 {name=l83 lab=sr}
C {lab_pin.sym} 820 900 0 0 {name=l84 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l85 lab=vddd}
C {lab_pin.sym} 1180 900 0 0 {name=l86 lab=sr}
C {lab_pin.sym} 1220 930 0 0 {name=l87 lab=nq}
C {lab_pin.sym} 1220 900 0 0 {name=l88 lab=vddd}
T {sr latch nor, q side, series pmos twice wide} 1240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l89 lab=nq}
C {lab_pin.sym} 1580 900 0 0 {name=l90 lab=qb}
C {lab_pin.sym} 1620 930 0 0 {name=l91 lab=q}
C {lab_pin.sym} 1620 900 0 0 {name=l92 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l93 lab=q}
C {lab_pin.sym} 1980 900 0 0 {name=l94 lab=sr}
C {lab_pin.sym} 2020 930 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2020 900 0 0 {name=l96 lab=vss}
T {drives one flip-flop input plus wire} 2040 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l97 lab=q}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=qb}
C {lab_pin.sym} 20 1230 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l101 lab=vddd}
C {lab_pin.sym} 380 1200 0 0 {name=l102 lab=sl}
C {lab_pin.sym} 420 1230 0 0 {name=l103 lab=nqb}
C {lab_pin.sym} 420 1200 0 0 {name=l104 lab=vddd}
T {sr latch nor, qb side} 440 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l105 lab=nqb}
C {lab_pin.sym} 780 1200 0 0 {name=l106 lab=q}
C {lab_pin.sym} 820 1230 0 0 {name=l107 lab=qb}
C {lab_pin.sym} 820 1200 0 0 {name=l108 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l109 lab=qb}
C {lab_pin.sym} 1180 1200 0 0 {name=l110 lab=sl}
C {lab_pin.sym} 1220 1230 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l113 lab=qb}
C {lab_pin.sym} 1580 1200 0 0 {name=l114 lab=q}
C {lab_pin.sym} 1620 1230 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1620 1200 0 0 {name=l116 lab=vss}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=R1 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 0 {name=l117 lab=vdda}
C {lab_pin.sym} 0 1530 0 0 {name=l118 lab=amp_p}
T {load, about 10k: gain 2.1 to 2.6, 0.25 ns delay} 40 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1500 0 0 {name=R2 w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1470 0 0 {name=l119 lab=vdda}
C {lab_pin.sym} 400 1530 0 0 {name=l120 lab=amp_n}
T {matches R1} 440 1430 0 0 0.2 0.2 {}
C {iopin.sym} 2600 0 0 0 {name=p1 lab=inp}
C {iopin.sym} 2600 20 0 0 {name=p2 lab=inn}
C {iopin.sym} 2600 40 0 0 {name=p3 lab=refp}
C {iopin.sym} 2600 60 0 0 {name=p4 lab=refn}
C {iopin.sym} 2600 80 0 0 {name=p5 lab=clk}
C {iopin.sym} 2600 100 0 0 {name=p6 lab=q}
C {iopin.sym} 2600 120 0 0 {name=p7 lab=qb}
C {iopin.sym} 2600 140 0 0 {name=p8 lab=vddd}
C {iopin.sym} 2600 160 0 0 {name=p9 lab=vss}
C {iopin.sym} 2600 180 0 0 {name=p10 lab=vdda}
C {iopin.sym} 2600 200 0 0 {name=p11 lab=bias}
