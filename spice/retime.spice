.subckt retime c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 cb15 clkr clkrb
+ e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 eb1 eb2 eb3 eb4 eb5 eb6 eb7 eb8 eb9 eb10 eb11 eb12 eb13 eb14 eb15
+ m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 mb1 mb2 mb3 mb4 mb5 mb6 mb7 mb8 mb9 mb10 mb11 mb12 mb13 mb14 mb15
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddd vss

* retimers
XRT1 c1 clkr clkrb e1 eb1 m1 mb1 vddd vss retimer
XRT2 c2 clkr clkrb e2 eb2 m2 mb2 vddd vss retimer
XRT3 c3 clkr clkrb e3 eb3 m3 mb3 vddd vss retimer
XRT4 c4 clkr clkrb e4 eb4 m4 mb4 vddd vss retimer
XRT5 c5 clkr clkrb e5 eb5 m5 mb5 vddd vss retimer
XRT6 c6 clkr clkrb e6 eb6 m6 mb6 vddd vss retimer
XRT7 c7 clkr clkrb e7 eb7 m7 mb7 vddd vss retimer
XRT8 c8 clkr clkrb e8 eb8 m8 mb8 vddd vss retimer
XRT9 c9 clkr clkrb e9 eb9 m9 mb9 vddd vss retimer
XRT10 c10 clkr clkrb e10 eb10 m10 mb10 vddd vss retimer
XRT11 c11 clkr clkrb e11 eb11 m11 mb11 vddd vss retimer
XRT12 c12 clkr clkrb e12 eb12 m12 mb12 vddd vss retimer
XRT13 c13 clkr clkrb e13 eb13 m13 mb13 vddd vss retimer
XRT14 c14 clkr clkrb e14 eb14 m14 mb14 vddd vss retimer
XRT15 c15 clkr clkrb e15 eb15 m15 mb15 vddd vss retimer

* q buffers
* a small first stage keeps m and mb loaded alike, so the cells switch at the same time both ways
XMQAP1 qb1 m1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMQAN1 qb1 m1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMQBP1 q1 qb1 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMQBN1 q1 qb1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMQAP2 qb2 m2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMQAN2 qb2 m2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMQBP2 q2 qb2 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMQBN2 q2 qb2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMQAP3 qb3 m3 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMQAN3 qb3 m3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMQBP3 q3 qb3 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMQBN3 q3 qb3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMQAP4 qb4 m4 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMQAN4 qb4 m4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMQBP4 q4 qb4 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMQBN4 q4 qb4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMQAP5 qb5 m5 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMQAN5 qb5 m5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMQBP5 q5 qb5 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMQBN5 q5 qb5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMQAP6 qb6 m6 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMQAN6 qb6 m6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMQBP6 q6 qb6 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMQBN6 q6 qb6 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMQAP7 qb7 m7 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMQAN7 qb7 m7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMQBP7 q7 qb7 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMQBN7 q7 qb7 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMQAP8 qb8 m8 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMQAN8 qb8 m8 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMQBP8 q8 qb8 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMQBN8 q8 qb8 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMQAP9 qb9 m9 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMQAN9 qb9 m9 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMQBP9 q9 qb9 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMQBN9 q9 qb9 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMQAP10 qb10 m10 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMQAN10 qb10 m10 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMQBP10 q10 qb10 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMQBN10 q10 qb10 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMQAP11 qb11 m11 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMQAN11 qb11 m11 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMQBP11 q11 qb11 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMQBN11 q11 qb11 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMQAP12 qb12 m12 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMQAN12 qb12 m12 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMQBP12 q12 qb12 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMQBN12 q12 qb12 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMQAP13 qb13 m13 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMQAN13 qb13 m13 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMQBP13 q13 qb13 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMQBN13 q13 qb13 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMQAP14 qb14 m14 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMQAN14 qb14 m14 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMQBP14 q14 qb14 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMQBN14 q14 qb14 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMQAP15 qb15 m15 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMQAN15 qb15 m15 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMQBP15 q15 qb15 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMQBN15 q15 qb15 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* estimated wire load
CWCLKR clkr vss 50f
CWCLKRB clkrb vss 50f
CWM1 m1 vss 20f
CWMB1 mb1 vss 20f
CWE1 e1 vss 10f
CWEB1 eb1 vss 10f
CWM2 m2 vss 20f
CWMB2 mb2 vss 20f
CWE2 e2 vss 10f
CWEB2 eb2 vss 10f
CWM3 m3 vss 20f
CWMB3 mb3 vss 20f
CWE3 e3 vss 10f
CWEB3 eb3 vss 10f
CWM4 m4 vss 20f
CWMB4 mb4 vss 20f
CWE4 e4 vss 10f
CWEB4 eb4 vss 10f
CWM5 m5 vss 20f
CWMB5 mb5 vss 20f
CWE5 e5 vss 10f
CWEB5 eb5 vss 10f
CWM6 m6 vss 20f
CWMB6 mb6 vss 20f
CWE6 e6 vss 10f
CWEB6 eb6 vss 10f
CWM7 m7 vss 20f
CWMB7 mb7 vss 20f
CWE7 e7 vss 10f
CWEB7 eb7 vss 10f
CWM8 m8 vss 20f
CWMB8 mb8 vss 20f
CWE8 e8 vss 10f
CWEB8 eb8 vss 10f
CWM9 m9 vss 20f
CWMB9 mb9 vss 20f
CWE9 e9 vss 10f
CWEB9 eb9 vss 10f
CWM10 m10 vss 20f
CWMB10 mb10 vss 20f
CWE10 e10 vss 10f
CWEB10 eb10 vss 10f
CWM11 m11 vss 20f
CWMB11 mb11 vss 20f
CWE11 e11 vss 10f
CWEB11 eb11 vss 10f
CWM12 m12 vss 20f
CWMB12 mb12 vss 20f
CWE12 e12 vss 10f
CWEB12 eb12 vss 10f
CWM13 m13 vss 20f
CWMB13 mb13 vss 20f
CWE13 e13 vss 10f
CWEB13 eb13 vss 10f
CWM14 m14 vss 20f
CWMB14 mb14 vss 20f
CWE14 e14 vss 10f
CWEB14 eb14 vss 10f
CWM15 m15 vss 20f
CWMB15 mb15 vss 20f
CWE15 e15 vss 10f
CWEB15 eb15 vss 10f
.ends
