v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=latp}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=latn}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=sump}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=sumn}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=outp}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=outn}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=vcm}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=ibias}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=vdda}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=vss}
T {amplifier: sump drives the inverting input, so feedback from sump goes to outp} 0 -220 0 0 0.3 0.3 {}
C {ota_subtractor.sym} 0 -100 0 0 {name=x1}
C {lab_pin.sym} -80 -180 0 0 {name=l1 lab=sumn}
C {lab_pin.sym} -80 -140 0 0 {name=l2 lab=sump}
C {lab_pin.sym} 80 -180 0 0 {name=l3 lab=outp}
C {lab_pin.sym} 80 -140 0 0 {name=l4 lab=outn}
C {lab_pin.sym} -80 -100 0 0 {name=l5 lab=vcm}
C {lab_pin.sym} -80 -60 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} -80 -20 0 0 {name=l7 lab=vdda}
C {lab_pin.sym} 80 -20 0 0 {name=l8 lab=vss}
T {main part of R_L (4.6 kohm); the lattice holds the trimmed legs} 0 80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R1 w=1e-6 l=17.55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l9 lab=latp}
C {lab_pin.sym} 0 230 0 0 {name=l10 lab=sump}
T {with the legs at code 16: 12.4 V/V from y at dc, the band-edge leakage optimum at typical} -40 245 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 220 200 0 0 {name=R2 w=1e-6 l=17.55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 170 0 0 {name=l11 lab=latn}
C {lab_pin.sym} 220 230 0 0 {name=l12 lab=sumn}
T {R_L main} 180 245 0 0 0.15 0.15 {}
T {feedback 73.3 kohm parallel 0.217 pF: IG = 9.0 at 1 MHz against the measured main DAC level, pole 10 MHz} 0 330 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 450 0 0 {name=R3 w=1e-6 l=284.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 420 0 0 {name=l13 lab=sump}
C {lab_pin.sym} 0 480 0 0 {name=l14 lab=outp}
T {R_f} -40 495 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 220 450 0 0 {name=R4 w=1e-6 l=284.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 420 0 0 {name=l15 lab=sumn}
C {lab_pin.sym} 220 480 0 0 {name=l16 lab=outn}
T {R_f} 180 495 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 440 450 0 0 {name=C1 model=cap_cmim w=11.99e-6 l=11.99e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 440 420 0 0 {name=l17 lab=sump}
C {lab_pin.sym} 440 480 0 0 {name=l18 lab=outp}
T {C_f, bottom plate on the output} 400 495 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 660 450 0 0 {name=C2 model=cap_cmim w=11.99e-6 l=11.99e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 660 420 0 0 {name=l19 lab=sumn}
C {lab_pin.sym} 660 480 0 0 {name=l20 lab=outn}
T {C_f} 620 495 0 0 0.15 0.15 {}
