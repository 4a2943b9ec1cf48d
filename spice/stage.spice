.subckt stage vdda vddd vss inp inn vcm vref clk
+ dly0 dly1 dly2 dly3 dly4 gain0 gain1 gain2 gain3 gain4
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 resp resn

* The kit draws mismatch per device in expansion order. Bias, residue path and quantizer
* come first and in this order, so a replay or block deck that expands the same instances
* first draws the same die.
xbias vref ibn_int ibn_sum ibn_sub ibn_lad ibn_main ibn_eld ibn_res
+ ibp_lad ibp_main ibp_eld ibp_res vdda vss bias
xlattice yp yn latp latn sump sumn vcm dly0 dly1 dly2 dly3 dly4
+ gain0 gain1 gain2 gain3 gain4 vddd vss lattice
xsub latp latn sump sumn resp resn vcm ibn_sub vdda vss subtractor
xresdac m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15
+ mb1 mb2 mb3 mb4 mb5 mb6 mb7 mb8 mb9 mb10 mb11 mb12 mb13 mb14 mb15
+ sump sumn ibp_res ibn_res vdda vddd vss resdac

xquant yp yn clkc c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 cb15
+ vcm ibp_lad ibn_lad vdda vddd vss quantizer

* clock, loop filter and retimers
xclock clk clkc clkr clkrb vddd vss clkbuf
xint inp inn mainp mainn xp xn vcm ibn_int vdda vss integrator
xsum xp xn eldp eldn yp yn vcm ibn_sum vdda vss summer

* retimers
xrt1 c1 cb1 clkr clkrb e1 eb1 m1 mb1 vddd vss retimer
xrt2 c2 cb2 clkr clkrb e2 eb2 m2 mb2 vddd vss retimer
xrt3 c3 cb3 clkr clkrb e3 eb3 m3 mb3 vddd vss retimer
xrt4 c4 cb4 clkr clkrb e4 eb4 m4 mb4 vddd vss retimer
xrt5 c5 cb5 clkr clkrb e5 eb5 m5 mb5 vddd vss retimer
xrt6 c6 cb6 clkr clkrb e6 eb6 m6 mb6 vddd vss retimer
xrt7 c7 cb7 clkr clkrb e7 eb7 m7 mb7 vddd vss retimer
xrt8 c8 cb8 clkr clkrb e8 eb8 m8 mb8 vddd vss retimer
xrt9 c9 cb9 clkr clkrb e9 eb9 m9 mb9 vddd vss retimer
xrt10 c10 cb10 clkr clkrb e10 eb10 m10 mb10 vddd vss retimer
xrt11 c11 cb11 clkr clkrb e11 eb11 m11 mb11 vddd vss retimer
xrt12 c12 cb12 clkr clkrb e12 eb12 m12 mb12 vddd vss retimer
xrt13 c13 cb13 clkr clkrb e13 eb13 m13 mb13 vddd vss retimer
xrt14 c14 cb14 clkr clkrb e14 eb14 m14 mb14 vddd vss retimer
xrt15 c15 cb15 clkr clkrb e15 eb15 m15 mb15 vddd vss retimer

* q buffers
* one small gate on mb against two switch gates on each rail keeps m and mb loaded alike
xmqp1 q0 mb1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmqn1 q0 mb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmqp2 q1 mb2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmqn2 q1 mb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmqp3 q2 mb3 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmqn3 q2 mb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmqp4 q3 mb4 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmqn4 q3 mb4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmqp5 q4 mb5 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmqn5 q4 mb5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmqp6 q5 mb6 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmqn6 q5 mb6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmqp7 q6 mb7 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmqn7 q6 mb7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmqp8 q7 mb8 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmqn8 q7 mb8 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmqp9 q8 mb9 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmqn9 q8 mb9 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmqp10 q9 mb10 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmqn10 q9 mb10 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmqp11 q10 mb11 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmqn11 q10 mb11 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmqp12 q11 mb12 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmqn12 q11 mb12 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmqp13 q12 mb13 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmqn13 q12 mb13 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmqp14 q13 mb14 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmqn14 q13 mb14 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmqp15 q14 mb15 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmqn15 q14 mb15 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* loop dacs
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
cwclkr clkr vss 50f
cwclkrb clkrb vss 50f
cwm1 m1 vss 20f
cwmb1 mb1 vss 20f
cwe1 e1 vss 10f
cweb1 eb1 vss 10f
cwm2 m2 vss 20f
cwmb2 mb2 vss 20f
cwe2 e2 vss 10f
cweb2 eb2 vss 10f
cwm3 m3 vss 20f
cwmb3 mb3 vss 20f
cwe3 e3 vss 10f
cweb3 eb3 vss 10f
cwm4 m4 vss 20f
cwmb4 mb4 vss 20f
cwe4 e4 vss 10f
cweb4 eb4 vss 10f
cwm5 m5 vss 20f
cwmb5 mb5 vss 20f
cwe5 e5 vss 10f
cweb5 eb5 vss 10f
cwm6 m6 vss 20f
cwmb6 mb6 vss 20f
cwe6 e6 vss 10f
cweb6 eb6 vss 10f
cwm7 m7 vss 20f
cwmb7 mb7 vss 20f
cwe7 e7 vss 10f
cweb7 eb7 vss 10f
cwm8 m8 vss 20f
cwmb8 mb8 vss 20f
cwe8 e8 vss 10f
cweb8 eb8 vss 10f
cwm9 m9 vss 20f
cwmb9 mb9 vss 20f
cwe9 e9 vss 10f
cweb9 eb9 vss 10f
cwm10 m10 vss 20f
cwmb10 mb10 vss 20f
cwe10 e10 vss 10f
cweb10 eb10 vss 10f
cwm11 m11 vss 20f
cwmb11 mb11 vss 20f
cwe11 e11 vss 10f
cweb11 eb11 vss 10f
cwm12 m12 vss 20f
cwmb12 mb12 vss 20f
cwe12 e12 vss 10f
cweb12 eb12 vss 10f
cwm13 m13 vss 20f
cwmb13 mb13 vss 20f
cwe13 e13 vss 10f
cweb13 eb13 vss 10f
cwm14 m14 vss 20f
cwmb14 mb14 vss 20f
cwe14 e14 vss 10f
cweb14 eb14 vss 10f
cwm15 m15 vss 20f
cwmb15 mb15 vss 20f
cwe15 e15 vss 10f
cweb15 eb15 vss 10f
.ends stage
