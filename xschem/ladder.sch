v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {source, 8 I_u} 0 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=4u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=x1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibp}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdda}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdda}
T {12u/4u, the DAC unit} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=RD w=1e-6 l=62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 220 0 0 {name=l5 lab=x1}
C {lab_pin.sym} 0 280 0 0 {name=l6 lab=ibp}
T {16k lowers the diode vsd to the 0.45 V that M2 sees at t15, at every corner because I_u R follows vref} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=4u w=96u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=t15}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=ibp}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdda}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=vdda}
T {8 fingers of M1: ladder current 8 I_u} 450 -20 0 0 0.2 0.2 {}
T {sink, 8 I_u} 800 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3C l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=ibn}
C {lab_pin.sym} 780 0 0 0 {name=l12 lab=vcm}
C {lab_pin.sym} 820 30 0 0 {name=l13 lab=n3}
C {lab_pin.sym} 820 0 0 0 {name=l14 lab=vss}
T {cascodes on vcm hold M3 and M4 at one vds, 0.2 to 0.35 V} 850 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M3 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l15 lab=n3}
C {lab_pin.sym} 780 200 0 0 {name=l16 lab=ibn}
C {lab_pin.sym} 820 230 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l18 lab=vss}
T {diode for ibn, 4u/4u carries I_u} 850 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4C l=2u w=128u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=t1}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=vcm}
C {lab_pin.sym} 1220 30 0 0 {name=l21 lab=n4}
C {lab_pin.sym} 1220 0 0 0 {name=l22 lab=vss}
T {8 fingers of M3C} 1250 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M4 l=4u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l23 lab=n4}
C {lab_pin.sym} 1180 200 0 0 {name=l24 lab=ibn}
C {lab_pin.sym} 1220 230 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l26 lab=vss}
T {8 fingers of M3} 1250 180 0 0 0.2 0.2 {}
T {string, 14 x 166.7 ohm, 22.2 mV per step at 8 I_u} 0 450 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 650 0 0 {name=R1 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=12}
C {lab_pin.sym} 0 620 0 0 {name=l27 lab=t2}
C {lab_pin.sym} 0 680 0 0 {name=l28 lab=t1}
T {12 R_in units in parallel: the step tracks I_u R_in} 40 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 650 0 0 {name=R2 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=12}
C {lab_pin.sym} 300 620 0 0 {name=l29 lab=t3}
C {lab_pin.sym} 300 680 0 0 {name=l30 lab=t2}
C {sg13g2_pr/rppd.sym} 600 650 0 0 {name=R3 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=12}
C {lab_pin.sym} 600 620 0 0 {name=l31 lab=t4}
C {lab_pin.sym} 600 680 0 0 {name=l32 lab=t3}
C {sg13g2_pr/rppd.sym} 900 650 0 0 {name=R4 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=12}
C {lab_pin.sym} 900 620 0 0 {name=l33 lab=t5}
C {lab_pin.sym} 900 680 0 0 {name=l34 lab=t4}
C {sg13g2_pr/rppd.sym} 1200 650 0 0 {name=R5 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=12}
C {lab_pin.sym} 1200 620 0 0 {name=l35 lab=t6}
C {lab_pin.sym} 1200 680 0 0 {name=l36 lab=t5}
C {sg13g2_pr/rppd.sym} 1500 650 0 0 {name=R6 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=12}
C {lab_pin.sym} 1500 620 0 0 {name=l37 lab=t7}
C {lab_pin.sym} 1500 680 0 0 {name=l38 lab=t6}
C {sg13g2_pr/rppd.sym} 1800 650 0 0 {name=R7 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=12}
C {lab_pin.sym} 1800 620 0 0 {name=l39 lab=vcm}
C {lab_pin.sym} 1800 680 0 0 {name=l40 lab=t7}
C {sg13g2_pr/rppd.sym} 0 950 0 0 {name=R8 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=12}
C {lab_pin.sym} 0 920 0 0 {name=l41 lab=t9}
C {lab_pin.sym} 0 980 0 0 {name=l42 lab=vcm}
C {sg13g2_pr/rppd.sym} 300 950 0 0 {name=R9 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=12}
C {lab_pin.sym} 300 920 0 0 {name=l43 lab=t10}
C {lab_pin.sym} 300 980 0 0 {name=l44 lab=t9}
C {sg13g2_pr/rppd.sym} 600 950 0 0 {name=R10 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=12}
C {lab_pin.sym} 600 920 0 0 {name=l45 lab=t11}
C {lab_pin.sym} 600 980 0 0 {name=l46 lab=t10}
C {sg13g2_pr/rppd.sym} 900 950 0 0 {name=R11 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=12}
C {lab_pin.sym} 900 920 0 0 {name=l47 lab=t12}
C {lab_pin.sym} 900 980 0 0 {name=l48 lab=t11}
C {sg13g2_pr/rppd.sym} 1200 950 0 0 {name=R12 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=12}
C {lab_pin.sym} 1200 920 0 0 {name=l49 lab=t13}
C {lab_pin.sym} 1200 980 0 0 {name=l50 lab=t12}
C {sg13g2_pr/rppd.sym} 1500 950 0 0 {name=R13 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=12}
C {lab_pin.sym} 1500 920 0 0 {name=l51 lab=t14}
C {lab_pin.sym} 1500 980 0 0 {name=l52 lab=t13}
C {sg13g2_pr/rppd.sym} 1800 950 0 0 {name=R14 w=2e-6 l=15.2e-6 model=rppd body=vss spiceprefix=X b=0 m=12}
C {lab_pin.sym} 1800 920 0 0 {name=l53 lab=t15}
C {lab_pin.sym} 1800 980 0 0 {name=l54 lab=t14}
C {sg13g2_pr/rppd.sym} 0 1350 0 0 {name=R15 w=1e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1320 0 0 {name=l55 lab=vcm}
C {lab_pin.sym} 0 1380 0 0 {name=l56 lab=t8}
T {t8 copies vcm through a resistor that carries no dc current} 40 1330 0 0 0.2 0.2 {}
T {tap decoupling against comparator kickback} 0 1550 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1700 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1670 0 0 {name=l57 lab=t1}
C {lab_pin.sym} 0 1730 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 1700 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1670 0 0 {name=l59 lab=t2}
C {lab_pin.sym} 300 1730 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1700 0 0 {name=C3 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1670 0 0 {name=l61 lab=t3}
C {lab_pin.sym} 600 1730 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 1700 0 0 {name=C4 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1670 0 0 {name=l63 lab=t4}
C {lab_pin.sym} 900 1730 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1700 0 0 {name=C5 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1670 0 0 {name=l65 lab=t5}
C {lab_pin.sym} 1200 1730 0 0 {name=l66 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 1700 0 0 {name=C6 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1670 0 0 {name=l67 lab=t6}
C {lab_pin.sym} 1500 1730 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 1700 0 0 {name=C7 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1670 0 0 {name=l69 lab=t7}
C {lab_pin.sym} 1800 1730 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 1700 0 0 {name=C8 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 1670 0 0 {name=l71 lab=t8}
C {lab_pin.sym} 2100 1730 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=C9 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l73 lab=t9}
C {lab_pin.sym} 0 2030 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 2000 0 0 {name=C10 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1970 0 0 {name=l75 lab=t10}
C {lab_pin.sym} 300 2030 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 2000 0 0 {name=C11 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1970 0 0 {name=l77 lab=t11}
C {lab_pin.sym} 600 2030 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 2000 0 0 {name=C12 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1970 0 0 {name=l79 lab=t12}
C {lab_pin.sym} 900 2030 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 2000 0 0 {name=C13 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1970 0 0 {name=l81 lab=t13}
C {lab_pin.sym} 1200 2030 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 2000 0 0 {name=C14 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1970 0 0 {name=l83 lab=t14}
C {lab_pin.sym} 1500 2030 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 2000 0 0 {name=C15 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1970 0 0 {name=l85 lab=t15}
C {lab_pin.sym} 1800 2030 0 0 {name=l86 lab=vss}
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
