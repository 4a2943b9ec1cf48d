v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=clkin}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {small input load on the off-chip clock} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vddd}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=clkin}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=c2}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=clkin}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {comparator branch, fanout near 3} 840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vddd}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=clkin}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=c2}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M5 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=c3}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=c2}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M6 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l21 lab=vddd}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=c2}
C {lab_pin.sym} 420 330 0 0 {name=l23 lab=c3}
C {lab_pin.sym} 420 300 0 0 {name=l24 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M7 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l25 lab=clkc}
C {lab_pin.sym} 780 300 0 0 {name=l26 lab=c3}
C {lab_pin.sym} 820 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l28 lab=vss}
T {about 0.4 pF of comparator clocks and wire} 840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M8 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l29 lab=vddd}
C {lab_pin.sym} 1180 300 0 0 {name=l30 lab=c3}
C {lab_pin.sym} 1220 330 0 0 {name=l31 lab=clkc}
C {lab_pin.sym} 1220 300 0 0 {name=l32 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l33 lab=r2}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=clkin}
C {lab_pin.sym} 20 630 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l36 lab=vss}
T {retimer branch, a copy of the comparator one to hold skew} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l37 lab=vddd}
C {lab_pin.sym} 380 600 0 0 {name=l38 lab=clkin}
C {lab_pin.sym} 420 630 0 0 {name=l39 lab=r2}
C {lab_pin.sym} 420 600 0 0 {name=l40 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M11 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l41 lab=r3}
C {lab_pin.sym} 780 600 0 0 {name=l42 lab=r2}
C {lab_pin.sym} 820 630 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M12 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l45 lab=vddd}
C {lab_pin.sym} 1180 600 0 0 {name=l46 lab=r2}
C {lab_pin.sym} 1220 630 0 0 {name=l47 lab=r3}
C {lab_pin.sym} 1220 600 0 0 {name=l48 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M13 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l49 lab=clkr}
C {lab_pin.sym} -20 900 0 0 {name=l50 lab=r3}
C {lab_pin.sym} 20 930 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l52 lab=vss}
T {about 0.4 pF of flip-flop clocks and wire} 40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=M14 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l53 lab=vddd}
C {lab_pin.sym} 380 900 0 0 {name=l54 lab=r3}
C {lab_pin.sym} 420 930 0 0 {name=l55 lab=clkr}
C {lab_pin.sym} 420 900 0 0 {name=l56 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l57 lab=b2}
C {lab_pin.sym} 780 900 0 0 {name=l58 lab=clkin}
C {lab_pin.sym} 820 930 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 900 0 0 {name=l60 lab=vss}
T {inverted branch, sized so clkrb edges land on clkr} 840 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l61 lab=vddd}
C {lab_pin.sym} 1180 900 0 0 {name=l62 lab=clkin}
C {lab_pin.sym} 1220 930 0 0 {name=l63 lab=b2}
C {lab_pin.sym} 1220 900 0 0 {name=l64 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M17 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l65 lab=clkrb}
C {lab_pin.sym} -20 1200 0 0 {name=l66 lab=b2}
C {lab_pin.sym} 20 1230 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l68 lab=vss}
T {same load as clkr} 40 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=M18 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l69 lab=vddd}
C {lab_pin.sym} 380 1200 0 0 {name=l70 lab=b2}
C {lab_pin.sym} 420 1230 0 0 {name=l71 lab=clkrb}
C {lab_pin.sym} 420 1200 0 0 {name=l72 lab=vddd}
C {iopin.sym} 1800 0 0 0 {name=p1 lab=clk}
C {iopin.sym} 1800 20 0 0 {name=p2 lab=clkc}
C {iopin.sym} 1800 40 0 0 {name=p3 lab=clkr}
C {iopin.sym} 1800 60 0 0 {name=p4 lab=clkrb}
C {iopin.sym} 1800 80 0 0 {name=p5 lab=vddd}
C {iopin.sym} 1800 100 0 0 {name=p6 lab=vss}
