.subckt summer xp xn eldp eldn yp yn vcm ibias vdda vss
xota eldp eldn yp yn vcm ibias vdda vss ota_summer

* input and feedback resistors, 2.667k
XR1 xp eldp vss rppd w=2e-6 l=20.31e-6 m=1 b=0
XR2 xn eldn vss rppd w=2e-6 l=20.31e-6 m=1 b=0
XR3 eldp yn vss rppd w=2e-6 l=20.31e-6 m=1 b=0
XR4 eldn yp vss rppd w=2e-6 l=20.31e-6 m=1 b=0

* estimated wire load
C1 eldp vss 30f
C2 eldn vss 30f
C3 yp vss 80f
C4 yn vss 80f
.ends
