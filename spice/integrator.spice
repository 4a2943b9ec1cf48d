.subckt integrator inp inn dacp dacn xp xn vcm ibias vdda vss
xota dacp dacn xp xn vcm ibias vdda vss ota_integrator

* input resistors, 2.0k
XR1 inp dacp vss rppd w=2e-6 l=15.2e-6 m=1 b=0
XR2 inn dacn vss rppd w=2e-6 l=15.2e-6 m=1 b=0

* integrating capacitors, 4 x 1.875p per side
* bottom plates face the outputs to keep their substrate load off the summing nodes
XC1 dacp xn cap_cmim w=35.3e-6 l=35.3e-6 m=1
XC2 dacp xn cap_cmim w=35.3e-6 l=35.3e-6 m=1
XC3 dacp xn cap_cmim w=35.3e-6 l=35.3e-6 m=1
XC4 dacp xn cap_cmim w=35.3e-6 l=35.3e-6 m=1
XC5 dacn xp cap_cmim w=35.3e-6 l=35.3e-6 m=1
XC6 dacn xp cap_cmim w=35.3e-6 l=35.3e-6 m=1
XC7 dacn xp cap_cmim w=35.3e-6 l=35.3e-6 m=1
XC8 dacn xp cap_cmim w=35.3e-6 l=35.3e-6 m=1

* estimated wire load
C1 dacp vss 30f
C2 dacn vss 30f
C3 xp vss 50f
C4 xn vss 50f
.ends
