v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 20 0 0 {name=p1 lab=d}
C {iopin.sym} -400 40 0 0 {name=p2 lab=db}
C {iopin.sym} -400 60 0 0 {name=p3 lab=clkr}
C {iopin.sym} -400 80 0 0 {name=p4 lab=clkrb}
C {iopin.sym} -400 100 0 0 {name=p5 lab=e}
C {iopin.sym} -400 120 0 0 {name=p6 lab=eb}
C {iopin.sym} -400 140 0 0 {name=p7 lab=m}
C {iopin.sym} -400 160 0 0 {name=p8 lab=mb}
C {iopin.sym} -400 180 0 0 {name=p9 lab=vddd}
C {iopin.sym} -400 200 0 0 {name=p10 lab=vss}
T {eld latch, transparent while clkr low; the comparator latch is its master} 0 -150 0 0 0.2 0.2 {}
T {0.42u gates, light load on the comparator outputs} 150 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNXA l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=d}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clkrb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=x}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPXA l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=x}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=clkr}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=d}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNXB l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=db}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=clkrb}
C {lab_pin.sym} 20 430 0 0 {name=l11 lab=xb}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPXB l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l13 lab=xb}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=clkr}
C {lab_pin.sym} 20 630 0 0 {name=l15 lab=db}
C {lab_pin.sym} 20 600 0 0 {name=l16 lab=vddd}
T {drivers of the eld switch gates, fast fall for make before break} 150 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPEA l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l17 lab=vddd}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=xb}
C {lab_pin.sym} 20 830 0 0 {name=l19 lab=e}
C {lab_pin.sym} 20 800 0 0 {name=l20 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNEA l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l21 lab=e}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=xb}
C {lab_pin.sym} 20 1030 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPEB l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l25 lab=vddd}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=x}
C {lab_pin.sym} 20 1230 0 0 {name=l27 lab=eb}
C {lab_pin.sym} 20 1200 0 0 {name=l28 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNEB l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l29 lab=eb}
C {lab_pin.sym} -20 1400 0 0 {name=l30 lab=x}
C {lab_pin.sym} 20 1430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l32 lab=vss}
T {main latch, transparent while clkr high} 500 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MNYA l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l33 lab=e}
C {lab_pin.sym} 480 0 0 0 {name=l34 lab=clkr}
C {lab_pin.sym} 520 30 0 0 {name=l35 lab=y}
C {lab_pin.sym} 520 0 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=MPYA l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l37 lab=y}
C {lab_pin.sym} 480 200 0 0 {name=l38 lab=clkrb}
C {lab_pin.sym} 520 230 0 0 {name=l39 lab=e}
C {lab_pin.sym} 520 200 0 0 {name=l40 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MNYB l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l41 lab=eb}
C {lab_pin.sym} 480 400 0 0 {name=l42 lab=clkr}
C {lab_pin.sym} 520 430 0 0 {name=l43 lab=yb}
C {lab_pin.sym} 520 400 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=MPYB l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l45 lab=yb}
C {lab_pin.sym} 480 600 0 0 {name=l46 lab=clkrb}
C {lab_pin.sym} 520 630 0 0 {name=l47 lab=eb}
C {lab_pin.sym} 520 600 0 0 {name=l48 lab=vddd}
T {drivers of the main and residue switch gates and the q buffer} 650 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 800 0 0 {name=MPMA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l49 lab=vddd}
C {lab_pin.sym} 480 800 0 0 {name=l50 lab=yb}
C {lab_pin.sym} 520 830 0 0 {name=l51 lab=m}
C {lab_pin.sym} 520 800 0 0 {name=l52 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=MNMA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=l53 lab=m}
C {lab_pin.sym} 480 1000 0 0 {name=l54 lab=yb}
C {lab_pin.sym} 520 1030 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 520 1000 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=MPMB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l57 lab=vddd}
C {lab_pin.sym} 480 1200 0 0 {name=l58 lab=y}
C {lab_pin.sym} 520 1230 0 0 {name=l59 lab=mb}
C {lab_pin.sym} 520 1200 0 0 {name=l60 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1400 0 0 {name=MNMB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1370 0 0 {name=l61 lab=mb}
C {lab_pin.sym} 480 1400 0 0 {name=l62 lab=y}
C {lab_pin.sym} 520 1430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 520 1400 0 0 {name=l64 lab=vss}
T {x, xb, y and yb are dynamic and hold for half a clock, so the clock must run} 0 1600 0 0 0.2 0.2 {}
