v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=inp}
C {iopin.sym} -600 40 0 0 {name=p2 lab=inn}
C {iopin.sym} -600 80 0 0 {name=p3 lab=outp}
C {iopin.sym} -600 120 0 0 {name=p4 lab=outn}
C {iopin.sym} -600 160 0 0 {name=p5 lab=vcm}
C {iopin.sym} -600 200 0 0 {name=p6 lab=ibias}
C {iopin.sym} -600 240 0 0 {name=p7 lab=vdda}
C {iopin.sym} -600 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {reference diode, 16.67 uA} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2 l=0.5u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 520 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=vss}
T {250 uA tail, 15 fingers like M1} 540 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M3 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=cmtail}
C {lab_pin.sym} 1020 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=vss}
T {67 uA cmfb tail, 4 fingers} 1040 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M4 l=0.5u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=outp}
C {lab_pin.sym} 1520 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l15 lab=ibias}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=vss}
T {800 uA per side, drives lattice, comparators and R_f} 1540 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M5 l=0.5u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 2020 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l19 lab=ibias}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=vss}
T {800 uA per side, drives lattice, comparators and R_f} 2040 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l21 lab=casc}
C {lab_pin.sym} 2520 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 2480 0 0 0 {name=l23 lab=ibias}
C {lab_pin.sym} 2520 0 0 0 {name=l24 lab=vss}
T {cascode bias sink, 1x} 2540 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R1 w=1.00e-6 l=48.00e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l25 lab=vdda}
C {lab_pin.sym} 0 330 0 0 {name=l26 lab=casc}
T {12.5k, casc 0.21 V below vdda keeps the input pair saturated at slow and 85 C} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=M7 l=0.3u w=36u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l27 lab=srcp}
C {lab_pin.sym} 520 330 0 0 {name=l28 lab=tail}
C {lab_pin.sym} 480 300 0 0 {name=l29 lab=inp}
C {lab_pin.sym} 520 300 0 0 {name=l30 lab=vss}
T {125 uA each, weak inversion for gm, 0.3u to hold flicker and input capacitance} 540 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M8 l=0.3u w=36u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l31 lab=srcn}
C {lab_pin.sym} 1020 330 0 0 {name=l32 lab=tail}
C {lab_pin.sym} 980 300 0 0 {name=l33 lab=inn}
C {lab_pin.sym} 1020 300 0 0 {name=l34 lab=vss}
T {125 uA each, weak inversion for gm, 0.3u to hold flicker and input capacitance} 1040 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M9 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l35 lab=firstp}
C {lab_pin.sym} 1520 330 0 0 {name=l36 lab=srcp}
C {lab_pin.sym} 1480 300 0 0 {name=l37 lab=casc}
C {lab_pin.sym} 1520 300 0 0 {name=l38 lab=vss}
T {cascode for first-stage gain} 1540 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M10 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l39 lab=firstn}
C {lab_pin.sym} 2020 330 0 0 {name=l40 lab=srcn}
C {lab_pin.sym} 1980 300 0 0 {name=l41 lab=casc}
C {lab_pin.sym} 2020 300 0 0 {name=l42 lab=vss}
T {cascode for first-stage gain} 2040 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 300 0 0 {name=M11 l=0.4u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 270 0 0 {name=l43 lab=vdda}
C {lab_pin.sym} 2520 330 0 0 {name=l44 lab=firstp}
C {lab_pin.sym} 2480 300 0 0 {name=l45 lab=cmctl}
C {lab_pin.sym} 2520 300 0 0 {name=l46 lab=vdda}
T {125 uA, 0.4u: longer puts the cmctl pole under the cm crossing} 2540 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M12 l=0.4u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l47 lab=vdda}
C {lab_pin.sym} 20 630 0 0 {name=l48 lab=firstn}
C {lab_pin.sym} -20 600 0 0 {name=l49 lab=cmctl}
C {lab_pin.sym} 20 600 0 0 {name=l50 lab=vdda}
T {125 uA, 0.4u: longer puts the cmctl pole under the cm crossing} 40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=M13 l=0.13u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l51 lab=vdda}
C {lab_pin.sym} 520 630 0 0 {name=l52 lab=outp}
C {lab_pin.sym} 480 600 0 0 {name=l53 lab=firstp}
C {lab_pin.sym} 520 600 0 0 {name=l54 lab=vdda}
T {gm near 10 mS at 800 uA, low vsg for cascode headroom} 540 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=M14 l=0.13u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l55 lab=vdda}
C {lab_pin.sym} 1020 630 0 0 {name=l56 lab=outn}
C {lab_pin.sym} 980 600 0 0 {name=l57 lab=firstn}
C {lab_pin.sym} 1020 600 0 0 {name=l58 lab=vdda}
T {gm near 10 mS at 800 uA, low vsg for cascode headroom} 1040 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 600 0 0 {name=C1 model=cap_cmim w=17.50e-6 l=17.50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l59 lab=zerop}
C {lab_pin.sym} 1500 630 0 0 {name=l60 lab=outp}
T {0.47 pF, sets gbw for the larger input pair} 1540 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 600 0 0 {name=C2 model=cap_cmim w=17.50e-6 l=17.50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l61 lab=zeron}
C {lab_pin.sym} 2000 630 0 0 {name=l62 lab=outn}
T {0.47 pF, sets gbw for the larger input pair} 2040 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 600 0 0 {name=R2 w=2.00e-6 l=5.00e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 570 0 0 {name=l63 lab=firstp}
C {lab_pin.sym} 2500 630 0 0 {name=l64 lab=zerop}
T {nulling resistor, zero ahead of the output pole of the drawn lattice load} 2540 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R3 w=2.00e-6 l=5.00e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=l65 lab=firstn}
C {lab_pin.sym} 0 930 0 0 {name=l66 lab=zeron}
T {nulling resistor, zero ahead of the output pole of the drawn lattice load} 40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 900 0 0 {name=R4 w=1.00e-6 l=77.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 870 0 0 {name=l67 lab=outp}
C {lab_pin.sym} 500 930 0 0 {name=l68 lab=cmsense}
T {20k, light load on the outputs} 540 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 900 0 0 {name=R5 w=1.00e-6 l=77.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 870 0 0 {name=l69 lab=outn}
C {lab_pin.sym} 1000 930 0 0 {name=l70 lab=cmsense}
T {20k, light load on the outputs} 1040 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 900 0 0 {name=C3 model=cap_cmim w=8.20e-6 l=8.20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 870 0 0 {name=l71 lab=outp}
C {lab_pin.sym} 1500 930 0 0 {name=l72 lab=cmsense}
T {100 fF, keeps the cmsense pole off the cm loop} 1540 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 900 0 0 {name=C4 model=cap_cmim w=8.20e-6 l=8.20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 870 0 0 {name=l73 lab=outn}
C {lab_pin.sym} 2000 930 0 0 {name=l74 lab=cmsense}
T {100 fF, keeps the cmsense pole off the cm loop} 2040 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 900 0 0 {name=M15 l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 870 0 0 {name=l75 lab=cmctl}
C {lab_pin.sym} 2520 930 0 0 {name=l76 lab=cmtail}
C {lab_pin.sym} 2480 900 0 0 {name=l77 lab=cmsense}
C {lab_pin.sym} 2520 900 0 0 {name=l78 lab=vss}
T {3u: lower vgs keeps cmtail out of triode at ss and 1.14 V} 2540 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M16 l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l79 lab=cmref}
C {lab_pin.sym} 20 1230 0 0 {name=l80 lab=cmtail}
C {lab_pin.sym} -20 1200 0 0 {name=l81 lab=vcm}
C {lab_pin.sym} 20 1200 0 0 {name=l82 lab=vss}
T {3u: lower vgs keeps cmtail out of triode at ss and 1.14 V} 40 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=M17 l=0.4u w=2.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l83 lab=vdda}
C {lab_pin.sym} 520 1230 0 0 {name=l84 lab=cmctl}
C {lab_pin.sym} 480 1200 0 0 {name=l85 lab=cmctl}
C {lab_pin.sym} 520 1200 0 0 {name=l86 lab=vdda}
T {mirror gain 4.35: the diode's higher vsd costs the loads' share} 540 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=M18 l=0.4u w=2.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l87 lab=vdda}
C {lab_pin.sym} 1020 1230 0 0 {name=l88 lab=cmref}
C {lab_pin.sym} 980 1200 0 0 {name=l89 lab=cmref}
C {lab_pin.sym} 1020 1200 0 0 {name=l90 lab=vdda}
T {mirror gain 4.35: the diode's higher vsd costs the loads' share} 1040 1150 0 0 0.2 0.2 {}
