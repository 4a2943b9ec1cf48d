.subckt stage vdda vddd vss inp inn vcm vref clk
+ dly0 dly1 dly2 dly3 dly4 gain0 gain1 gain2 gain3 gain4
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 resp resn

* The kit draws mismatch per device in expansion order. Bias, quantizer and the residue path
* come first and in this order, so a trim or block deck that expands the same instances
* first draws the same die.
xbias vref ibn_int ibn_sum ibn_sub ibn_lad ibn_main ibn_eld ibn_res
+ ibp_lad ibp_main ibp_eld ibp_res vdda vss bias
xquant yp yn clkc c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 cb15
+ vcm ibp_lad ibn_lad vdda vddd vss quantizer
xlattice yp yn latp latn sump sumn vcm dly0 dly1 dly2 dly3 dly4
+ gain0 gain1 gain2 gain3 gain4 vddd vss lattice
xsub latp latn sump sumn resp resn vcm ibn_sub vdda vss subtractor
xresdac m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15
+ mb1 mb2 mb3 mb4 mb5 mb6 mb7 mb8 mb9 mb10 mb11 mb12 mb13 mb14 mb15
+ sump sumn ibp_res ibn_res vdda vddd vss resdac

* clock and loop filter
xclock clk clkc clkr clkrb vddd vss clkbuf
xint inp inn mainp mainn xp xn vcm ibn_int vdda vss integrator
xsum xp xn eldp eldn yp yn vcm ibn_sum vdda vss summer

* retimers and loop dacs
xretime c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 cb15 clkr clkrb
+ e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15
+ eb1 eb2 eb3 eb4 eb5 eb6 eb7 eb8 eb9 eb10 eb11 eb12 eb13 eb14 eb15
+ m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15
+ mb1 mb2 mb3 mb4 mb5 mb6 mb7 mb8 mb9 mb10 mb11 mb12 mb13 mb14 mb15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 vddd vss retime
xdac m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15
+ mb1 mb2 mb3 mb4 mb5 mb6 mb7 mb8 mb9 mb10 mb11 mb12 mb13 mb14 mb15
+ e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15
+ eb1 eb2 eb3 eb4 eb5 eb6 eb7 eb8 eb9 eb10 eb11 eb12 eb13 eb14 eb15
+ mainp mainn eldp eldn ibp_main ibp_eld ibn_main ibn_eld vdda vddd vss dac

* estimated wire loads between blocks
cwlp latp vss 30f
cwln latn vss 30f
cwrp resp vss 20f
cwrn resn vss 20f
.ends stage
