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
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RS w=1e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l13 lab=vdda}
C {lab_pin.sym} 0 -170 0 0 {name=l14 lab=src}
T {9.5k: I_u R_S is a fixed 0.16 V (a rppd ratio to R_in), so R_S sets the noise at every corner} 40 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MSRC l=4u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=src}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=src}
T {48u/4u in its own well near weak inversion: the low vsg pays for the drop on R_S} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 300 0 0 {name=MSWP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 330 0 0 {name=l5 lab=op}
C {lab_pin.sym} -220 300 0 0 {name=l6 lab=b}
C {lab_pin.sym} -180 270 0 0 {name=l7 lab=tail}
C {lab_pin.sym} -180 300 0 0 {name=l8 lab=vdda}
T {4u switches: the tail stays 0.1 V above vcm at ss, 85 C, so the source keeps its vsd} -150 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MSWN l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=l9 lab=on}
C {lab_pin.sym} 180 300 0 0 {name=l10 lab=bb}
C {lab_pin.sym} 220 270 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 220 300 0 0 {name=l12 lab=vdda}
T {the retimer drives both gates and makes before it breaks (strong pull-down, weak pull-up)} -200 450 0 0 0.2 0.2 {}
