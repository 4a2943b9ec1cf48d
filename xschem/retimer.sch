v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 20 0 0 {name=p1 lab=d}
C {iopin.sym} -400 40 0 0 {name=p2 lab=clkr}
C {iopin.sym} -400 60 0 0 {name=p3 lab=clkrb}
C {iopin.sym} -400 80 0 0 {name=p4 lab=e}
C {iopin.sym} -400 100 0 0 {name=p5 lab=eb}
C {iopin.sym} -400 120 0 0 {name=p6 lab=m}
C {iopin.sym} -400 140 0 0 {name=p7 lab=mb}
C {iopin.sym} -400 160 0 0 {name=p8 lab=vddd}
C {iopin.sym} -400 180 0 0 {name=p9 lab=vss}
T {master, transparent while clkr high} 0 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1T l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=d}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clkr}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=s1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {input gate, light load on the comparator latch} 150 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP1T l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=s1}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=clkrb}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=d}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP1I l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=vddd}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=s1}
C {lab_pin.sym} 20 430 0 0 {name=l11 lab=o1}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=vddd}
T {drives one gate of the next latch} 150 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN1I l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l13 lab=o1}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=s1}
C {lab_pin.sym} 20 630 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP1F1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l17 lab=vddd}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=o1}
C {lab_pin.sym} 20 830 0 0 {name=l19 lab=fp1}
C {lab_pin.sym} 20 800 0 0 {name=l20 lab=vddd}
T {clocked feedback, minimum} 150 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MP1F2 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l21 lab=fp1}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=clkr}
C {lab_pin.sym} 20 1030 0 0 {name=l23 lab=s1}
C {lab_pin.sym} 20 1000 0 0 {name=l24 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN1F2 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l25 lab=s1}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=clkrb}
C {lab_pin.sym} 20 1230 0 0 {name=l27 lab=fn1}
C {lab_pin.sym} 20 1200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MN1F1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l29 lab=fn1}
C {lab_pin.sym} -20 1400 0 0 {name=l30 lab=o1}
C {lab_pin.sym} 20 1430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MP1B l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l33 lab=vddd}
C {lab_pin.sym} -20 1600 0 0 {name=l34 lab=o1}
C {lab_pin.sym} 20 1630 0 0 {name=l35 lab=o1b}
C {lab_pin.sym} 20 1600 0 0 {name=l36 lab=vddd}
T {second rail, settled long before the slave opens} 150 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MN1B l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l37 lab=o1b}
C {lab_pin.sym} -20 1800 0 0 {name=l38 lab=o1}
C {lab_pin.sym} 20 1830 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=l40 lab=vss}
T {slave of e, transparent while clkr low} 500 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MN2TA l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l41 lab=o1b}
C {lab_pin.sym} 480 0 0 0 {name=l42 lab=clkrb}
C {lab_pin.sym} 520 30 0 0 {name=l43 lab=x2}
C {lab_pin.sym} 520 0 0 0 {name=l44 lab=vss}
T {transmission gates, 0.74u to overwrite the keeper} 650 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=MP2TA l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l45 lab=x2}
C {lab_pin.sym} 480 200 0 0 {name=l46 lab=clkr}
C {lab_pin.sym} 520 230 0 0 {name=l47 lab=o1b}
C {lab_pin.sym} 520 200 0 0 {name=l48 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MN2TB l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l49 lab=o1}
C {lab_pin.sym} 480 400 0 0 {name=l50 lab=clkrb}
C {lab_pin.sym} 520 430 0 0 {name=l51 lab=x2b}
C {lab_pin.sym} 520 400 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=MP2TB l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l53 lab=x2b}
C {lab_pin.sym} 480 600 0 0 {name=l54 lab=clkr}
C {lab_pin.sym} 520 630 0 0 {name=l55 lab=o1}
C {lab_pin.sym} 520 600 0 0 {name=l56 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 800 0 0 {name=MP2KA l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l57 lab=vddd}
C {lab_pin.sym} 480 800 0 0 {name=l58 lab=x2}
C {lab_pin.sym} 520 830 0 0 {name=l59 lab=x2b}
C {lab_pin.sym} 520 800 0 0 {name=l60 lab=vddd}
T {keeper, 0.3u/0.2u, weak against the gates} 650 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=MN2KA l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=l61 lab=x2b}
C {lab_pin.sym} 480 1000 0 0 {name=l62 lab=x2}
C {lab_pin.sym} 520 1030 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 520 1000 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=MP2KB l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l65 lab=vddd}
C {lab_pin.sym} 480 1200 0 0 {name=l66 lab=x2b}
C {lab_pin.sym} 520 1230 0 0 {name=l67 lab=x2}
C {lab_pin.sym} 520 1200 0 0 {name=l68 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1400 0 0 {name=MN2KB l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1370 0 0 {name=l69 lab=x2}
C {lab_pin.sym} 480 1400 0 0 {name=l70 lab=x2b}
C {lab_pin.sym} 520 1430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 520 1400 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1600 0 0 {name=MP2OA l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1570 0 0 {name=l73 lab=vddd}
C {lab_pin.sym} 480 1600 0 0 {name=l74 lab=x2b}
C {lab_pin.sym} 520 1630 0 0 {name=l75 lab=e}
C {lab_pin.sym} 520 1600 0 0 {name=l76 lab=vddd}
T {output buffers, equal so both rails move together} 650 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1800 0 0 {name=MN2OA l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1770 0 0 {name=l77 lab=e}
C {lab_pin.sym} 480 1800 0 0 {name=l78 lab=x2b}
C {lab_pin.sym} 520 1830 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 520 1800 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2000 0 0 {name=MP2OB l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1970 0 0 {name=l81 lab=vddd}
C {lab_pin.sym} 480 2000 0 0 {name=l82 lab=x2}
C {lab_pin.sym} 520 2030 0 0 {name=l83 lab=eb}
C {lab_pin.sym} 520 2000 0 0 {name=l84 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2200 0 0 {name=MN2OB l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2170 0 0 {name=l85 lab=eb}
C {lab_pin.sym} 480 2200 0 0 {name=l86 lab=x2}
C {lab_pin.sym} 520 2230 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 520 2200 0 0 {name=l88 lab=vss}
T {slave of m, transparent while clkr high} 1000 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN3TA l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l89 lab=e}
C {lab_pin.sym} 980 0 0 0 {name=l90 lab=clkr}
C {lab_pin.sym} 1020 30 0 0 {name=l91 lab=x3}
C {lab_pin.sym} 1020 0 0 0 {name=l92 lab=vss}
T {transmission gates, 0.74u to overwrite the keeper} 1150 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MP3TA l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l93 lab=x3}
C {lab_pin.sym} 980 200 0 0 {name=l94 lab=clkrb}
C {lab_pin.sym} 1020 230 0 0 {name=l95 lab=e}
C {lab_pin.sym} 1020 200 0 0 {name=l96 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MN3TB l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l97 lab=eb}
C {lab_pin.sym} 980 400 0 0 {name=l98 lab=clkr}
C {lab_pin.sym} 1020 430 0 0 {name=l99 lab=x3b}
C {lab_pin.sym} 1020 400 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MP3TB l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l101 lab=x3b}
C {lab_pin.sym} 980 600 0 0 {name=l102 lab=clkrb}
C {lab_pin.sym} 1020 630 0 0 {name=l103 lab=eb}
C {lab_pin.sym} 1020 600 0 0 {name=l104 lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=MP3KA l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l105 lab=vddd}
C {lab_pin.sym} 980 800 0 0 {name=l106 lab=x3}
C {lab_pin.sym} 1020 830 0 0 {name=l107 lab=x3b}
C {lab_pin.sym} 1020 800 0 0 {name=l108 lab=vddd}
T {keeper, 0.3u/0.2u, weak against the gates} 1150 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MN3KA l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l109 lab=x3b}
C {lab_pin.sym} 980 1000 0 0 {name=l110 lab=x3}
C {lab_pin.sym} 1020 1030 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1020 1000 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MP3KB l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l113 lab=vddd}
C {lab_pin.sym} 980 1200 0 0 {name=l114 lab=x3b}
C {lab_pin.sym} 1020 1230 0 0 {name=l115 lab=x3}
C {lab_pin.sym} 1020 1200 0 0 {name=l116 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1400 0 0 {name=MN3KB l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=l117 lab=x3}
C {lab_pin.sym} 980 1400 0 0 {name=l118 lab=x3b}
C {lab_pin.sym} 1020 1430 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1020 1400 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1600 0 0 {name=MP3OA l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=l121 lab=vddd}
C {lab_pin.sym} 980 1600 0 0 {name=l122 lab=x3b}
C {lab_pin.sym} 1020 1630 0 0 {name=l123 lab=m}
C {lab_pin.sym} 1020 1600 0 0 {name=l124 lab=vddd}
T {output buffers, equal so both rails move together} 1150 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1800 0 0 {name=MN3OA l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 0 {name=l125 lab=m}
C {lab_pin.sym} 980 1800 0 0 {name=l126 lab=x3b}
C {lab_pin.sym} 1020 1830 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1020 1800 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2000 0 0 {name=MP3OB l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1970 0 0 {name=l129 lab=vddd}
C {lab_pin.sym} 980 2000 0 0 {name=l130 lab=x3}
C {lab_pin.sym} 1020 2030 0 0 {name=l131 lab=mb}
C {lab_pin.sym} 1020 2000 0 0 {name=l132 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2200 0 0 {name=MN3OB l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2170 0 0 {name=l133 lab=mb}
C {lab_pin.sym} 980 2200 0 0 {name=l134 lab=x3}
C {lab_pin.sym} 1020 2230 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1020 2200 0 0 {name=l136 lab=vss}
