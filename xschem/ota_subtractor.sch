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
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2 l=0.5u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 520 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=vss}
T {300 uA tail, 18 fingers like M1} 540 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M3 l=0.5u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=cmtail}
C {lab_pin.sym} 1020 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=vss}
T {100 uA cmfb tail, 6 fingers} 1040 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M4 l=1u w=160u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=outp}
C {lab_pin.sym} 1520 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l15 lab=ibias}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=vss}
T {1.1 mA per side; 1u because its gds loads the 2k output} 1540 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M5 l=1u w=160u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 2020 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l19 lab=ibias}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=vss}
T {1.1 mA per side; 1u because its gds loads the 2k output} 2040 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l21 lab=casc}
C {lab_pin.sym} 2520 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 2480 0 0 0 {name=l23 lab=ibias}
C {lab_pin.sym} 2520 0 0 0 {name=l24 lab=vss}
T {cascode bias sink, 1x} 2540 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R1 w=1.00e-6 l=38.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l25 lab=vdda}
C {lab_pin.sym} 0 330 0 0 {name=l26 lab=casc}
T {10k gives the input pair about 0.2 V of vds} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=M7 l=0.3u w=48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l27 lab=srcp}
C {lab_pin.sym} 520 330 0 0 {name=l28 lab=tail}
C {lab_pin.sym} 480 300 0 0 {name=l29 lab=inp}
C {lab_pin.sym} 520 300 0 0 {name=l30 lab=vss}
T {wide for gm, short for low input capacitance} 540 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M8 l=0.3u w=48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l31 lab=srcn}
C {lab_pin.sym} 1020 330 0 0 {name=l32 lab=tail}
C {lab_pin.sym} 980 300 0 0 {name=l33 lab=inn}
C {lab_pin.sym} 1020 300 0 0 {name=l34 lab=vss}
T {wide for gm, short for low input capacitance} 1040 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M9 l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l35 lab=firstp}
C {lab_pin.sym} 1520 330 0 0 {name=l36 lab=srcp}
C {lab_pin.sym} 1480 300 0 0 {name=l37 lab=casc}
C {lab_pin.sym} 1520 300 0 0 {name=l38 lab=vss}
T {nmos cascode, minimum length for a small firstp load} 1540 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M10 l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l39 lab=firstn}
C {lab_pin.sym} 2020 330 0 0 {name=l40 lab=srcn}
C {lab_pin.sym} 1980 300 0 0 {name=l41 lab=casc}
C {lab_pin.sym} 2020 300 0 0 {name=l42 lab=vss}
T {nmos cascode, minimum length for a small firstp load} 2040 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 300 0 0 {name=M11 l=0.25u w=12.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 270 0 0 {name=l43 lab=vdda}
C {lab_pin.sym} 2520 330 0 0 {name=l44 lab=loadp}
C {lab_pin.sym} 2480 300 0 0 {name=l45 lab=cmctl}
C {lab_pin.sym} 2520 300 0 0 {name=l46 lab=vdda}
T {5 of 6 load fingers on cmctl, 1 on cmref (M25). With the outputs low all of the cm tail flows in M18, so the cmref finger alone must source less than half the input tail or the amplifier holds itself at the low rail; with 2 fingers it did at ss and -40 C} 2540 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M12 l=0.25u w=12.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l47 lab=vdda}
C {lab_pin.sym} 20 630 0 0 {name=l48 lab=loadn}
C {lab_pin.sym} -20 600 0 0 {name=l49 lab=cmctl}
C {lab_pin.sym} 20 600 0 0 {name=l50 lab=vdda}
T {5 of 6 load fingers on cmctl, 1 on cmref (M26)} 40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=M19 l=0.13u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l51 lab=loadp}
C {lab_pin.sym} 520 630 0 0 {name=l52 lab=firstp}
C {lab_pin.sym} 480 600 0 0 {name=l53 lab=pcasc}
C {lab_pin.sym} 520 600 0 0 {name=l54 lab=vdda}
T {pmos cascode, restores the first-stage gain lost to the short M13; 10u fingers like M22} 540 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=M20 l=0.13u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l55 lab=loadn}
C {lab_pin.sym} 1020 630 0 0 {name=l56 lab=firstn}
C {lab_pin.sym} 980 600 0 0 {name=l57 lab=pcasc}
C {lab_pin.sym} 1020 600 0 0 {name=l58 lab=vdda}
T {pmos cascode, restores the first-stage gain lost to the short M13; 10u fingers like M22} 1040 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M21 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l59 lab=pcasc}
C {lab_pin.sym} 1520 630 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 1480 600 0 0 {name=l61 lab=ibias}
C {lab_pin.sym} 1520 600 0 0 {name=l62 lab=vss}
T {pmos cascode bias sink, 1x} 1540 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 600 0 0 {name=R6 w=1.00e-6 l=193.19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 570 0 0 {name=l63 lab=vdda}
C {lab_pin.sym} 2000 630 0 0 {name=l64 lab=pcasc}
T {50k leaves about 0.25 V across M11} 2040 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 600 0 0 {name=M13 l=0.2u w=220u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 570 0 0 {name=l65 lab=vdda}
C {lab_pin.sym} 2520 630 0 0 {name=l66 lab=outp}
C {lab_pin.sym} 2480 600 0 0 {name=l67 lab=firstp}
C {lab_pin.sym} 2520 600 0 0 {name=l68 lab=vdda}
T {0.2u: at 0.16u the gain with the real bias block fell to 59.8 dB at fast; the gate load on firstp sets the gbw, 430 to 480 MHz} 2540 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M14 l=0.2u w=220u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l69 lab=vdda}
C {lab_pin.sym} 20 930 0 0 {name=l70 lab=outn}
C {lab_pin.sym} -20 900 0 0 {name=l71 lab=firstn}
C {lab_pin.sym} 20 900 0 0 {name=l72 lab=vdda}
T {0.2u: at 0.16u the gain with the real bias block fell to 59.8 dB at fast; the gate load on firstp sets the gbw, 430 to 480 MHz} 40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 900 0 0 {name=C1 model=cap_cmim w=8.70e-6 l=8.70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 870 0 0 {name=l73 lab=zerop}
C {lab_pin.sym} 500 930 0 0 {name=l74 lab=outp}
T {0.11 pF; the feedback network keeps the loop stable, the opamp alone need not be. 8.7u rather than 9u holds the gbw once the output cm sits at vcm} 540 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 900 0 0 {name=C2 model=cap_cmim w=8.70e-6 l=8.70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 870 0 0 {name=l75 lab=zeron}
C {lab_pin.sym} 1000 930 0 0 {name=l76 lab=outn}
T {matches C1} 1040 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 900 0 0 {name=R2 w=2.00e-6 l=2.82e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 870 0 0 {name=l77 lab=firstp}
C {lab_pin.sym} 1500 930 0 0 {name=l78 lab=zerop}
T {nulling resistor, a few times 1/gm of M13} 1540 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 900 0 0 {name=R3 w=2.00e-6 l=2.82e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 870 0 0 {name=l79 lab=firstn}
C {lab_pin.sym} 2000 930 0 0 {name=l80 lab=zeron}
T {nulling resistor, a few times 1/gm of M13} 2040 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 900 0 0 {name=R4 w=1.00e-6 l=77.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 870 0 0 {name=l81 lab=outp}
C {lab_pin.sym} 2500 930 0 0 {name=l82 lab=cmsense}
T {20k, light load on the outputs} 2540 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R5 w=1.00e-6 l=77.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l83 lab=outn}
C {lab_pin.sym} 0 1230 0 0 {name=l84 lab=cmsense}
T {20k, light load on the outputs} 40 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1200 0 0 {name=C3 model=cap_cmim w=7.00e-6 l=7.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 1170 0 0 {name=l85 lab=outp}
C {lab_pin.sym} 500 1230 0 0 {name=l86 lab=cmsense}
T {75 fF, smallest unit, keeps the cmsense pole off the cm loop} 540 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1200 0 0 {name=C4 model=cap_cmim w=7.00e-6 l=7.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 0 {name=l87 lab=outn}
C {lab_pin.sym} 1000 1230 0 0 {name=l88 lab=cmsense}
T {75 fF, smallest unit, keeps the cmsense pole off the cm loop} 1040 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=M15 l=0.5u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l89 lab=cmctl}
C {lab_pin.sym} 1520 1230 0 0 {name=l90 lab=cmtail}
C {lab_pin.sym} 1480 1200 0 0 {name=l91 lab=cmsense}
C {lab_pin.sym} 1520 1200 0 0 {name=l92 lab=vss}
T {wide for a low vgs: at 3u M3 sat in triode at 0.13 V and lost the 1:3 ratio to M2, 35 mV of cm offset} 1540 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=M16 l=0.5u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l93 lab=cmref}
C {lab_pin.sym} 2020 1230 0 0 {name=l94 lab=cmtail}
C {lab_pin.sym} 1980 1200 0 0 {name=l95 lab=vcm}
C {lab_pin.sym} 2020 1200 0 0 {name=l96 lab=vss}
T {matches M15} 2040 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1200 0 0 {name=M17 l=0.25u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1170 0 0 {name=l97 lab=vdda}
C {lab_pin.sym} 2520 1230 0 0 {name=l98 lab=cmdiode}
C {lab_pin.sym} 2480 1200 0 0 {name=l99 lab=cmctl}
C {lab_pin.sym} 2520 1200 0 0 {name=l100 lab=vdda}
T {2 load fingers: each load copies cmctl 2.5x and cmref 0.5x} 2540 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=M18 l=0.25u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l101 lab=vdda}
C {lab_pin.sym} 20 1530 0 0 {name=l102 lab=refdiode}
C {lab_pin.sym} -20 1500 0 0 {name=l103 lab=cmref}
C {lab_pin.sym} 20 1500 0 0 {name=l104 lab=vdda}
T {matches M17} 40 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1500 0 0 {name=M22 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1470 0 0 {name=l105 lab=cmdiode}
C {lab_pin.sym} 520 1530 0 0 {name=l106 lab=cmctl}
C {lab_pin.sym} 480 1500 0 0 {name=l107 lab=pcasc}
C {lab_pin.sym} 520 1500 0 0 {name=l108 lab=vdda}
T {cascode at pcasc, 1/3 of M19: holds M17 at the vds of M11, without it the 0.64 V diode skewed the mirror by 14%} 540 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1500 0 0 {name=M23 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 0 {name=l109 lab=refdiode}
C {lab_pin.sym} 1020 1530 0 0 {name=l110 lab=cmref}
C {lab_pin.sym} 980 1500 0 0 {name=l111 lab=pcasc}
C {lab_pin.sym} 1020 1500 0 0 {name=l112 lab=vdda}
T {matches M22} 1040 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1500 0 0 {name=M25 l=0.25u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 0 {name=l113 lab=vdda}
C {lab_pin.sym} 1520 1530 0 0 {name=l114 lab=loadp}
C {lab_pin.sym} 1480 1500 0 0 {name=l115 lab=cmref}
C {lab_pin.sym} 1520 1500 0 0 {name=l116 lab=vdda}
T {1 load finger on cmref} 1540 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=M26 l=0.25u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 0 {name=l117 lab=vdda}
C {lab_pin.sym} 2020 1530 0 0 {name=l118 lab=loadn}
C {lab_pin.sym} 1980 1500 0 0 {name=l119 lab=cmref}
C {lab_pin.sym} 2020 1500 0 0 {name=l120 lab=vdda}
T {1 load finger on cmref} 2040 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=R7 w=1.00e-6 l=77.11e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 0 1770 0 0 {name=l121 lab=cmsense}
C {lab_pin.sym} 0 1830 0 0 {name=l122 lab=vcm}
T {R4 parallel R5 to vcm: the sensed cm is halved at every frequency, which undoes the doubled cm gain of the 5:1 load split} 40 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1800 0 0 {name=C5 model=cap_cmim w=7.00e-6 l=7.00e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 500 1770 0 0 {name=l123 lab=cmsense}
C {lab_pin.sym} 500 1830 0 0 {name=l124 lab=vcm}
T {C3 plus C4, keeps the halving flat above the R4 C3 corner} 540 1750 0 0 0.2 0.2 {}
