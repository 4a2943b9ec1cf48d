.subckt quantizer yp yn clk q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 vcm ibp ibn vdda vddd vss

* reference ladder
* its centre sits on vcm, as does y's common mode under the summer's CMFB, so each
* preamplifier pair sees y and its tap at the same common mode
xladder t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vcm ibp ibn vdda vss ladder

* preamplifier tail bias
* the diode is fed from vdda through rppd rather than from the bias block, so the tails
* conduct as soon as the supply is up; with dead tails every latch sees equal inputs and
* sits metastable while the bias block starts, which at slow lost the transient's time step
xtailleg vdda tail_bias vss rppd w=1e-6 l=212e-6 m=1 b=0
xtaildiode tail_bias tail_bias vss vss sg13_lv_nmos w=10u l=0.5u ng=1 m=1

* comparator k: refp = t_k, refn = t_(16-k)
xcomp1 yp yn t1 t15 clk q1 qb1 vddd vss vdda tail_bias strongarm
xcomp2 yp yn t2 t14 clk q2 qb2 vddd vss vdda tail_bias strongarm
xcomp3 yp yn t3 t13 clk q3 qb3 vddd vss vdda tail_bias strongarm
xcomp4 yp yn t4 t12 clk q4 qb4 vddd vss vdda tail_bias strongarm
xcomp5 yp yn t5 t11 clk q5 qb5 vddd vss vdda tail_bias strongarm
xcomp6 yp yn t6 t10 clk q6 qb6 vddd vss vdda tail_bias strongarm
xcomp7 yp yn t7 t9 clk q7 qb7 vddd vss vdda tail_bias strongarm
xcomp8 yp yn t8 t8 clk q8 qb8 vddd vss vdda tail_bias strongarm
xcomp9 yp yn t9 t7 clk q9 qb9 vddd vss vdda tail_bias strongarm
xcomp10 yp yn t10 t6 clk q10 qb10 vddd vss vdda tail_bias strongarm
xcomp11 yp yn t11 t5 clk q11 qb11 vddd vss vdda tail_bias strongarm
xcomp12 yp yn t12 t4 clk q12 qb12 vddd vss vdda tail_bias strongarm
xcomp13 yp yn t13 t3 clk q13 qb13 vddd vss vdda tail_bias strongarm
xcomp14 yp yn t14 t2 clk q14 qb14 vddd vss vdda tail_bias strongarm
xcomp15 yp yn t15 t1 clk q15 qb15 vddd vss vdda tail_bias strongarm

* estimated wire load
cclk clk vss 100f
ctail tail_bias vss 50f
cyp yp vss 50f
cyn yn vss 50f
ct1 t1 vss 20f
ct2 t2 vss 20f
ct3 t3 vss 20f
ct4 t4 vss 20f
ct5 t5 vss 20f
ct6 t6 vss 20f
ct7 t7 vss 20f
ct8 t8 vss 20f
ct9 t9 vss 20f
ct10 t10 vss 20f
ct11 t11 vss 20f
ct12 t12 vss 20f
ct13 t13 vss 20f
ct14 t14 vss 20f
ct15 t15 vss 20f
.ends
