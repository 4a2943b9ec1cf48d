* whole-stage fixture: needs .param ts, ftone, amplitude, udc, tstart, clocked, ramped,
* dlycode, gaincode. The clock duty is 50% unless a later .param duty sets it. With
* ramped = 1 supplies, references and codes rise over the first 22 ns, so a transient
* starts with uic from all nodes at zero, as the part does, and needs no operating point.
* With ramped = 0 they are steady, for operating-point analyses.

* supplies with package-like decoupling; the ramp bends into its final value over the last
* 10 ns, because a sharp corner at its top lost the time step at slow
vdda vdda_src 0 pwl(0 {(vdd)*(1-ramped)} 12n {vdd*(1-0.4*ramped)} 16n {vdd*(1-0.15*ramped)} 19n {vdd*(1-0.04*ramped)} 22n {vdd})
rdda vdda_src vdda 0.5
cdda vdda 0 200p
vddd vddd_src 0 pwl(0 {(vddd)*(1-ramped)} 12n {vddd*(1-0.4*ramped)} 16n {vddd*(1-0.15*ramped)} 19n {vddd*(1-0.04*ramped)} 22n {vddd})
rddd vddd_src vddd 0.5
cddd vddd 0 200p

* references through source impedance
vcmsrc vcm_src 0 pwl(0 {(vdd/2)*(1-ramped)} 20n {vdd/2})
rcm vcm_src vcm 50
ccm vcm 0 20p
vrefsrc vref_src 0 pwl(0 {0.3*(1-ramped)} 20n 0.3)
rref vref_src vref 1k
cref vref 0 10p

* clock, 50 ps edges through 50 ohm
.param duty=0.5
vclk clk_src 0 pulse(0 {vddd*clocked} {tstart} 50p 50p {duty*ts-50p} {ts})
rclk clk_src clk 50

* differential tone through 10 ohm per side
vinp_dc inp_mid 0 pwl(0 {(vdd/2+udc/2)*(1-ramped)} 20n {vdd/2+udc/2})
vinn_dc inn_mid 0 pwl(0 {(vdd/2-udc/2)*(1-ramped)} 20n {vdd/2-udc/2})
vinp inp_src inp_mid sin(0 {amplitude} {ftone} 0 0 0) ac 1
vinn inn_src inn_mid sin(0 {-amplitude} {ftone} 0 0 0)
rinp inp_src inp 10
rinn inn_src inn 10

* static trim codes
vd0 dly0 0 pwl(0 {(vddd*(floor(dlycode/1)-2*floor(dlycode/2)))*(1-ramped)} 20n {vddd*(floor(dlycode/1)-2*floor(dlycode/2))})
vd1 dly1 0 pwl(0 {(vddd*(floor(dlycode/2)-2*floor(dlycode/4)))*(1-ramped)} 20n {vddd*(floor(dlycode/2)-2*floor(dlycode/4))})
vd2 dly2 0 pwl(0 {(vddd*(floor(dlycode/4)-2*floor(dlycode/8)))*(1-ramped)} 20n {vddd*(floor(dlycode/4)-2*floor(dlycode/8))})
vd3 dly3 0 pwl(0 {(vddd*(floor(dlycode/8)-2*floor(dlycode/16)))*(1-ramped)} 20n {vddd*(floor(dlycode/8)-2*floor(dlycode/16))})
vd4 dly4 0 pwl(0 {(vddd*(floor(dlycode/16)-2*floor(dlycode/32)))*(1-ramped)} 20n {vddd*(floor(dlycode/16)-2*floor(dlycode/32))})
vg0 gain0 0 pwl(0 {(vddd*(floor(gaincode/1)-2*floor(gaincode/2)))*(1-ramped)} 20n {vddd*(floor(gaincode/1)-2*floor(gaincode/2))})
vg1 gain1 0 pwl(0 {(vddd*(floor(gaincode/2)-2*floor(gaincode/4)))*(1-ramped)} 20n {vddd*(floor(gaincode/2)-2*floor(gaincode/4))})
vg2 gain2 0 pwl(0 {(vddd*(floor(gaincode/4)-2*floor(gaincode/8)))*(1-ramped)} 20n {vddd*(floor(gaincode/4)-2*floor(gaincode/8))})
vg3 gain3 0 pwl(0 {(vddd*(floor(gaincode/8)-2*floor(gaincode/16)))*(1-ramped)} 20n {vddd*(floor(gaincode/8)-2*floor(gaincode/16))})
vg4 gain4 0 pwl(0 {(vddd*(floor(gaincode/16)-2*floor(gaincode/32)))*(1-ramped)} 20n {vddd*(floor(gaincode/16)-2*floor(gaincode/32))})

* second-stage input: 2 kOhm and 0.5 pF per side into its virtual ground
vcm2 cm2 0 pwl(0 {(vdd/2)*(1-ramped)} 20n {vdd/2})
rl_p resp cm2 2k
cl_p resp 0 0.5p
rl_n resn cm2 2k
cl_n resn 0 0.5p

* q pins drive pads and the digital core
cq0 q0 0 50f
cq1 q1 0 50f
cq2 q2 0 50f
cq3 q3 0 50f
cq4 q4 0 50f
cq5 q5 0 50f
cq6 q6 0 50f
cq7 q7 0 50f
cq8 q8 0 50f
cq9 q9 0 50f
cq10 q10 0 50f
cq11 q11 0 50f
cq12 q12 0 50f
cq13 q13 0 50f
cq14 q14 0 50f

xstage vdda vddd 0 inp inn vcm vref clk dly0 dly1 dly2 dly3 dly4
+ gain0 gain1 gain2 gain3 gain4
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 resp resn stage
