.subckt stage vdda vddd vss inp inn vcm vref clk
+ dly0 dly1 dly2 dly3 dly4 gain0 gain1 gain2 gain3 gain4
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 resp resn

* references and clock
xbias vref ibn_int ibn_sum ibn_sub ibn_lad ibn_main ibn_eld ibn_res
+ ibp_lad ibp_main ibp_eld ibp_res vdda vss bias
xclock clk clkc clkr clkrb vddd vss clkbuf

* loop filter
xint inp inn mainp mainn xp xn vcm ibn_int vdda vss integrator
xsum xp xn eldp eldn yp yn vcm ibn_sum vdda vss summer

* quantizer and retimed dacs
xquant yp yn clkc c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 cb15
+ vcm ibp_lad ibn_lad vdda vddd vss quantizer
xdac c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 clkr clkrb
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14
+ mainp mainn eldp eldn sump sumn ibp_main ibp_eld ibp_res ibn_main ibn_eld ibn_res
+ vdda vddd vss dac

* residue path
xlattice yp yn latp latn sump sumn vcm dly0 dly1 dly2 dly3 dly4
+ gain0 gain1 gain2 gain3 gain4 vddd vss lattice
xsub latp latn sump sumn resp resn vcm ibn_sub vdda vss subtractor

* estimated wire loads between blocks
cwlp latp vss 30f
cwln latn vss 30f
cwrp resp vss 20f
cwrn resn vss 20f
.ends stage
