v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 20 0 0 {name=p1 lab=b}
C {iopin.sym} -400 40 0 0 {name=p2 lab=bb}
C {iopin.sym} -400 60 0 0 {name=p3 lab=op}
C {iopin.sym} -400 80 0 0 {name=p4 lab=on}
C {iopin.sym} -400 100 0 0 {name=p5 lab=vbp}
C {iopin.sym} -400 120 0 0 {name=p6 lab=vdda}
C {iopin.sym} -400 140 0 0 {name=p7 lab=vddd}
C {iopin.sym} -400 160 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MSRC l=4u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdda}
T {12u/4u at Vsg near 0.72 V stays saturated with 1.14 V vdda and the tail at 0.7 V} 150 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 300 0 0 {name=MSWP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 270 0 0 {name=l5 lab=tail}
C {lab_pin.sym} -220 300 0 0 {name=l6 lab=gp}
C {lab_pin.sym} -180 330 0 0 {name=l7 lab=op}
C {lab_pin.sym} -180 300 0 0 {name=l8 lab=vdda}
T {2u switches run in triode with a 0 V gate and hold the tail near 0.7 V} -50 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MSWN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 180 300 0 0 {name=l10 lab=gn}
C {lab_pin.sym} 220 330 0 0 {name=l11 lab=on}
C {lab_pin.sym} 220 300 0 0 {name=l12 lab=vdda}
T {weak pull-up and strong pull-down make the gates cross low, so one switch is always on} -200 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 700 0 0 {name=MDPP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 670 0 0 {name=l13 lab=vddd}
C {lab_pin.sym} -220 700 0 0 {name=l14 lab=bb}
C {lab_pin.sym} -180 730 0 0 {name=l15 lab=gp}
C {lab_pin.sym} -180 700 0 0 {name=l16 lab=vddd}
T {slow rise} -50 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 900 0 0 {name=MDPN l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 870 0 0 {name=l17 lab=gp}
C {lab_pin.sym} -220 900 0 0 {name=l18 lab=bb}
C {lab_pin.sym} -180 930 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -180 900 0 0 {name=l20 lab=vss}
T {fast fall} -50 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=MDNP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l21 lab=vddd}
C {lab_pin.sym} 280 700 0 0 {name=l22 lab=b}
C {lab_pin.sym} 320 730 0 0 {name=l23 lab=gn}
C {lab_pin.sym} 320 700 0 0 {name=l24 lab=vddd}
T {slow rise} 450 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MDNN l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l25 lab=gn}
C {lab_pin.sym} 280 900 0 0 {name=l26 lab=b}
C {lab_pin.sym} 320 930 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 320 900 0 0 {name=l28 lab=vss}
T {fast fall} 450 880 0 0 0.2 0.2 {}
