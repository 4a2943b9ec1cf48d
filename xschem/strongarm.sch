v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {wide tail keeps the tail node low with four inputs on} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=dl}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {6u x 0.5u: about 2.3 mV vt sigma per device} 440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=dl}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=refn}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {matches M2} 840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=dr}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {matches M2} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M5 l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=dr}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=refp}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {matches M2} 1640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=ol}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=or}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=dl}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
T {latch nmos, short for fast regeneration} 2040 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=or}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=ol}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=dr}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
T {matches M6} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l29 lab=vddd}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=or}
C {lab_pin.sym} 420 330 0 0 {name=l31 lab=ol}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=vddd}
T {latch pmos, equal to the nmos for a mid trip} 440 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l33 lab=vddd}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=ol}
C {lab_pin.sym} 820 330 0 0 {name=l35 lab=or}
C {lab_pin.sym} 820 300 0 0 {name=l36 lab=vddd}
T {matches M8} 840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l37 lab=vddd}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 1220 330 0 0 {name=l39 lab=ol}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=vddd}
T {reset, 1u recovers ol well inside 5 ns} 1240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l41 lab=vddd}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 1620 330 0 0 {name=l43 lab=or}
C {lab_pin.sym} 1620 300 0 0 {name=l44 lab=vddd}
T {matches M10} 1640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l45 lab=vddd}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 2020 330 0 0 {name=l47 lab=dl}
C {lab_pin.sym} 2020 300 0 0 {name=l48 lab=vddd}
T {reset of the input drains} 2040 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=vddd}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=dr}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vddd}
T {matches M12} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l53 lab=sl}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=ol}
C {lab_pin.sym} 420 630 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l56 lab=vss}
T {buffer keeps the latch load on ol free of the sr state} 440 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l57 lab=vddd}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=ol}
C {lab_pin.sym} 820 630 0 0 {name=l59 lab=sl}
C {lab_pin.sym} 820 600 0 0 {name=l60 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l61 lab=sr}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=or}
C {lab_pin.sym} 1220 630 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l64 lab=vss}
T {matches M14} 1240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l65 lab=vddd}
C {lab_pin.sym} 1580 600 0 0 {name=l66 lab=or}
C {lab_pin.sym} 1620 630 0 0 {name=l67 lab=sr}
C {lab_pin.sym} 1620 600 0 0 {name=l68 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l69 lab=vddd}
C {lab_pin.sym} 1980 600 0 0 {name=l70 lab=sr}
C {lab_pin.sym} 2020 630 0 0 {name=l71 lab=nq}
C {lab_pin.sym} 2020 600 0 0 {name=l72 lab=vddd}
T {sr latch nor, q side, series pmos twice wide} 2040 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l73 lab=nq}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=qb}
C {lab_pin.sym} 20 930 0 0 {name=l75 lab=q}
C {lab_pin.sym} 20 900 0 0 {name=l76 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l77 lab=q}
C {lab_pin.sym} 380 900 0 0 {name=l78 lab=sr}
C {lab_pin.sym} 420 930 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 420 900 0 0 {name=l80 lab=vss}
T {drives one flip-flop input plus wire} 440 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l81 lab=q}
C {lab_pin.sym} 780 900 0 0 {name=l82 lab=qb}
C {lab_pin.sym} 820 930 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 820 900 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l85 lab=vddd}
C {lab_pin.sym} 1180 900 0 0 {name=l86 lab=sl}
C {lab_pin.sym} 1220 930 0 0 {name=l87 lab=nqb}
C {lab_pin.sym} 1220 900 0 0 {name=l88 lab=vddd}
T {sr latch nor, qb side} 1240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l89 lab=nqb}
C {lab_pin.sym} 1580 900 0 0 {name=l90 lab=q}
C {lab_pin.sym} 1620 930 0 0 {name=l91 lab=qb}
C {lab_pin.sym} 1620 900 0 0 {name=l92 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l93 lab=qb}
C {lab_pin.sym} 1980 900 0 0 {name=l94 lab=sl}
C {lab_pin.sym} 2020 930 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2020 900 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l97 lab=qb}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=q}
C {lab_pin.sym} 20 1230 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l100 lab=vss}
C {iopin.sym} 2600 0 0 0 {name=p1 lab=inp}
C {iopin.sym} 2600 20 0 0 {name=p2 lab=inn}
C {iopin.sym} 2600 40 0 0 {name=p3 lab=refp}
C {iopin.sym} 2600 60 0 0 {name=p4 lab=refn}
C {iopin.sym} 2600 80 0 0 {name=p5 lab=clk}
C {iopin.sym} 2600 100 0 0 {name=p6 lab=q}
C {iopin.sym} 2600 120 0 0 {name=p7 lab=qb}
C {iopin.sym} 2600 140 0 0 {name=p8 lab=vddd}
C {iopin.sym} 2600 160 0 0 {name=p9 lab=vss}
