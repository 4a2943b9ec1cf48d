quantizer testbench

.include spice/quantizer.spice

.option method=gear
.param ramp_on=1 toggle_on=0
.param span=0.76 overdrive=1m
.param tstart=50n tramp=3000n

* supplies
vsupa vdda 0 {vdd}
vsupd vddd 0 {vddd}
vsupclk vddclk 0 {vddd}

* clock through 50 ohm, buffered as at the stage level
vclk clksrc 0 pulse(0 {vddd} 5n 50p 50p 4.95n 10n)
rclk clksrc clk 50
xclkbuf clk clkc clkr clkrb vddclk 0 clkbuf

* retimers: 30 flip-flops of about 6 um gate each, plus wire
cclkr clkr 0 350f
cclkrb clkrb 0 350f

* common mode reference
vcm vcmsrc 0 0.6
rcm vcmsrc vcm 50

* bias currents of 16.67 uA at tt; with bias_tracks=1 they follow rppd as the shared
* bias block does, so the ladder step holds over the resistor corners
.param bias_tracks=1
vbref bref 0 0.6
vbsense bref bres 0
xrbias bres 0 0 rppd w=1e-6 l=138e-6 m=1 b=0
bibp ibp 0 i = bias_tracks * 0.98699 * i(vbsense) + (1 - bias_tracks) * 16.67e-6
bibn 0 ibn i = bias_tracks * 0.98699 * i(vbsense) + (1 - bias_tracks) * 16.67e-6

* y as from an ota output with its load
* the ramp run sweeps y over the span, the toggle run alternates +-overdrive around zero
vyp ypramp 0 pwl(0 {0.6 - ramp_on*span/4} {tstart} {0.6 - ramp_on*span/4} {tstart + tramp} {0.6 + ramp_on*span/4})
vyn ynramp 0 pwl(0 {0.6 + ramp_on*span/4} {tstart} {0.6 + ramp_on*span/4} {tstart + tramp} {0.6 - ramp_on*span/4})
vtp ypsrc ypramp pulse({toggle_on*overdrive/2} {-toggle_on*overdrive/2} 10n 20p 20p 9.98n 20n)
vtn ynsrc ynramp pulse({-toggle_on*overdrive/2} {toggle_on*overdrive/2} 10n 20p 20p 9.98n 20n)
ryp ypsrc yp 50
ryn ynsrc yn 50
cyp yp 0 2p
cyn yn 0 2p

xq yp yn clkc q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 vcm ibp ibn vdda vddd 0 quantizer

* retimer inputs, one flip-flop plus wire
cq1 q1 0 20f
cqb1 qb1 0 20f
cq2 q2 0 20f
cqb2 qb2 0 20f
cq3 q3 0 20f
cqb3 qb3 0 20f
cq4 q4 0 20f
cqb4 qb4 0 20f
cq5 q5 0 20f
cqb5 qb5 0 20f
cq6 q6 0 20f
cqb6 qb6 0 20f
cq7 q7 0 20f
cqb7 qb7 0 20f
cq8 q8 0 20f
cqb8 qb8 0 20f
cq9 q9 0 20f
cqb9 qb9 0 20f
cq10 q10 0 20f
cqb10 qb10 0 20f
cq11 q11 0 20f
cqb11 qb11 0 20f
cq12 q12 0 20f
cqb12 qb12 0 20f
cq13 q13 0 20f
cqb13 qb13 0 20f
cq14 q14 0 20f
cqb14 qb14 0 20f
cq15 q15 0 20f
cqb15 qb15 0 20f

.control
set num_threads=1
save v(clk) v(clkc) v(clkr) v(clkrb) v(yp) v(yn) v(vdda) v(vddd) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(qb8) i(vsupa) i(vsupd) i(vsupclk)

* ramp run
tran 1n 3060n
let half = v(vddd)[0] / 2
let ydiff = v(yp) - v(yn)
let errmax = 0
let k = 1
while k <= 15
  meas tran tflip when v(q$&k)=$&half rise=1 from=60n
  let tedge = 5e-9 + 10e-9 * floor((tflip - 5e-9) / 10e-9)
  let tlast = tedge - 10e-9
  meas tran yfirst find ydiff at=$&tedge
  meas tran ylast find ydiff at=$&tlast
  let th = 500 * (yfirst + ylast)
  let err = abs(th - (k - 8) * 44.4)
  if err > errmax
    let errmax = err
  end
  echo "th{$&k}_mv = $&th"
  let k = k + 1
end
echo "th_error_max_mv = $&errmax"

meas tran ia avg i(vsupa) from=50n to=3050n
meas tran id avg i(vsupd) from=50n to=3050n
meas tran iclk avg i(vsupclk) from=50n to=3050n
let power_vdda = -1000 * ia * v(vdda)[0]
let power_vddd = -1000 * id * v(vddd)[0]
let power = power_vdda + power_vddd
let power_clk = -1000 * iclk * v(vddd)[0]
echo "power_mw = $&power"
echo "power_vdda_mw = $&power_vdda"
echo "power_vddd_mw = $&power_vddd"
echo "power_clkbuf_mw = $&power_clk"

meas tran dclkc trig v(clk) val=$&half rise=100 targ v(clkc) val=$&half rise=100
meas tran dclkr trig v(clk) val=$&half rise=100 targ v(clkr) val=$&half rise=100
meas tran dclkrb trig v(clk) val=$&half rise=100 targ v(clkrb) val=$&half fall=100
let clkc_delay = 1e12 * dclkc
let clkr_delay = 1e12 * dclkr
let clkrb_delay = 1e12 * dclkrb
let skew = clkr_delay - clkc_delay
echo "clkc_delay_ps = $&clkc_delay"
echo "clkr_delay_ps = $&clkr_delay"
echo "clkrb_delay_ps = $&clkrb_delay"
echo "clk_skew_ps = $&skew"

* toggle run: comparator 8 sees +-1 mV on alternate clocks
alterparam ramp_on=0
alterparam toggle_on=1
reset
tran 1n 100n
let half = v(vddd)[0] / 2
meas tran drise trig v(clkc) val=$&half rise=1 td=40n targ v(q8) val=$&half rise=1 td=40n
meas tran dfall trig v(clkc) val=$&half rise=1 td=50n targ v(q8) val=$&half fall=1 td=50n
let tres = 1e9 * drise
if dfall > drise
  let tres = 1e9 * dfall
end
echo "t_resolve_ns = $&tres"
.endc

.end
