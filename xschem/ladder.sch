v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ibp}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdda}
T {diode for ibp, long l for matching} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vdda}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ibp}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=t15}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdda}
T {8 fingers of M1: ladder current 8 I_u} 440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=ibn}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ibn}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {diode for ibn, long l for matching} 840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=t1}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=ibn}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {8 fingers of M3: ladder current 8 I_u} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R1 w=4e-6 l=2.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 lab=t2}
C {lab_pin.sym} 1600 30 0 0 {name=l18 lab=t1}
T {166.5 ohm: 22.2 mV at 133.3 uA} 1640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R2 w=4e-6 l=2.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l19 lab=t3}
C {lab_pin.sym} 2000 30 0 0 {name=l20 lab=t2}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R3 w=4e-6 l=2.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l21 lab=t4}
C {lab_pin.sym} 0 330 0 0 {name=l22 lab=t3}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=R4 w=4e-6 l=2.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l23 lab=t5}
C {lab_pin.sym} 400 330 0 0 {name=l24 lab=t4}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=R5 w=4e-6 l=2.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 0 {name=l25 lab=t6}
C {lab_pin.sym} 800 330 0 0 {name=l26 lab=t5}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=R6 w=4e-6 l=2.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l27 lab=t7}
C {lab_pin.sym} 1200 330 0 0 {name=l28 lab=t6}
C {sg13g2_pr/rppd.sym} 1600 300 0 0 {name=R7 w=4e-6 l=2.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 270 0 0 {name=l29 lab=vcm}
C {lab_pin.sym} 1600 330 0 0 {name=l30 lab=t7}
C {sg13g2_pr/rppd.sym} 2000 300 0 0 {name=R8 w=4e-6 l=2.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 270 0 0 {name=l31 lab=t9}
C {lab_pin.sym} 2000 330 0 0 {name=l32 lab=vcm}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R9 w=4e-6 l=2.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l33 lab=t10}
C {lab_pin.sym} 0 630 0 0 {name=l34 lab=t9}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=R10 w=4e-6 l=2.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l35 lab=t11}
C {lab_pin.sym} 400 630 0 0 {name=l36 lab=t10}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=R11 w=4e-6 l=2.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=l37 lab=t12}
C {lab_pin.sym} 800 630 0 0 {name=l38 lab=t11}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R12 w=4e-6 l=2.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l39 lab=t13}
C {lab_pin.sym} 1200 630 0 0 {name=l40 lab=t12}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=R13 w=4e-6 l=2.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 570 0 0 {name=l41 lab=t14}
C {lab_pin.sym} 1600 630 0 0 {name=l42 lab=t13}
C {sg13g2_pr/rppd.sym} 2000 600 0 0 {name=R14 w=4e-6 l=2.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 570 0 0 {name=l43 lab=t15}
C {lab_pin.sym} 2000 630 0 0 {name=l44 lab=t14}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R15 w=1e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=l45 lab=vcm}
C {lab_pin.sym} 0 930 0 0 {name=l46 lab=t8}
T {t8 copies vcm through a resistor that carries no dc current} 40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 900 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=l47 lab=t1}
C {lab_pin.sym} 400 930 0 0 {name=l48 lab=vss}
T {tap decoupling against comparator kickback} 440 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 900 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l49 lab=t2}
C {lab_pin.sym} 800 930 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=C3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l51 lab=t3}
C {lab_pin.sym} 1200 930 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 900 0 0 {name=C4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 870 0 0 {name=l53 lab=t4}
C {lab_pin.sym} 1600 930 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 900 0 0 {name=C5 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 870 0 0 {name=l55 lab=t5}
C {lab_pin.sym} 2000 930 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=C6 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l57 lab=t6}
C {lab_pin.sym} 0 1230 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 1200 0 0 {name=C7 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l59 lab=t7}
C {lab_pin.sym} 400 1230 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 1200 0 0 {name=C8 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l61 lab=t8}
C {lab_pin.sym} 800 1230 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=C9 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l63 lab=t9}
C {lab_pin.sym} 1200 1230 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 1200 0 0 {name=C10 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 0 {name=l65 lab=t10}
C {lab_pin.sym} 1600 1230 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 1200 0 0 {name=C11 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 0 {name=l67 lab=t11}
C {lab_pin.sym} 2000 1230 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=C12 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l69 lab=t12}
C {lab_pin.sym} 0 1530 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 1500 0 0 {name=C13 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1470 0 0 {name=l71 lab=t13}
C {lab_pin.sym} 400 1530 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 1500 0 0 {name=C14 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1470 0 0 {name=l73 lab=t14}
C {lab_pin.sym} 800 1530 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1500 0 0 {name=C15 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 0 {name=l75 lab=t15}
C {lab_pin.sym} 1200 1530 0 0 {name=l76 lab=vss}
C {iopin.sym} 2600 0 0 0 {name=p1 lab=t1}
C {iopin.sym} 2600 20 0 0 {name=p2 lab=t2}
C {iopin.sym} 2600 40 0 0 {name=p3 lab=t3}
C {iopin.sym} 2600 60 0 0 {name=p4 lab=t4}
C {iopin.sym} 2600 80 0 0 {name=p5 lab=t5}
C {iopin.sym} 2600 100 0 0 {name=p6 lab=t6}
C {iopin.sym} 2600 120 0 0 {name=p7 lab=t7}
C {iopin.sym} 2600 140 0 0 {name=p8 lab=t8}
C {iopin.sym} 2600 160 0 0 {name=p9 lab=t9}
C {iopin.sym} 2600 180 0 0 {name=p10 lab=t10}
C {iopin.sym} 2600 200 0 0 {name=p11 lab=t11}
C {iopin.sym} 2600 220 0 0 {name=p12 lab=t12}
C {iopin.sym} 2600 240 0 0 {name=p13 lab=t13}
C {iopin.sym} 2600 260 0 0 {name=p14 lab=t14}
C {iopin.sym} 2600 280 0 0 {name=p15 lab=t15}
C {iopin.sym} 2600 300 0 0 {name=p16 lab=vcm}
C {iopin.sym} 2600 320 0 0 {name=p17 lab=ibp}
C {iopin.sym} 2600 340 0 0 {name=p18 lab=ibn}
C {iopin.sym} 2600 360 0 0 {name=p19 lab=vdda}
C {iopin.sym} 2600 380 0 0 {name=p20 lab=vss}
