pigeon-residue start-up from a supply ramp, clock running
.include spice/integrator.spice
.include spice/summer.spice
.include spice/quantizer.spice
.include spice/dac.spice
.include spice/resdac.spice
.include spice/stage.spice

* supplies and references ramp together over 100 ns
vdda vdda_src 0 pwl(0 0 100n {vdd})
rdda vdda_src vdda 0.5
cdda vdda 0 200p
vddd vddd_src 0 pwl(0 0 100n {vddd})
rddd vddd_src vddd 0.5
cddd vddd 0 200p
vcmsrc vcm_src 0 pwl(0 0 100n {vdd/2})
rcm vcm_src vcm 50
ccm vcm 0 20p
vrefsrc vref_src 0 pwl(0 0 100n 0.3)
rref vref_src vref 1k
cref vref 0 10p

vclk clk_src 0 pulse(0 {vddd} 5n 50p 50p 4.95n 10n)
rclk clk_src clk 50

* input held at common mode through its source impedance
rinp vcm_src inp 10
rinn vcm_src inn 10

vd0 dly0 0 0
vd1 dly1 0 0
vd2 dly2 0 0
vd3 dly3 0 0
vd4 dly4 0 pwl(0 0 100n {vddd})
vg0 gain0 0 0
vg1 gain1 0 0
vg2 gain2 0 0
vg3 gain3 0 0
vg4 gain4 0 pwl(0 0 100n {vddd})

vcm2 cm2 0 pwl(0 0 100n {vdd/2})
rl_p resp cm2 2k
cl_p resp 0 0.5p
rl_n resn cm2 2k
cl_n resn 0 0.5p

xstage vdda vddd 0 inp inn vcm vref clk dly0 dly1 dly2 dly3 dly4
+ gain0 gain1 gain2 gain3 gain4
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 resp resn stage

* With reltol 1e-3 alone the time step was lost at slow on the clock edge just after the
* top of the ramp, where all fifteen comparators resolve a near-zero input while the
* ladder is still starting. The 100 pA current tolerance of the whole-stage decks carries
* it through at reltol 1e-3, for about 60% of the CPU time of reltol 1e-4 and the same
* settling figure. benches/startup.tcl reruns a corner that still loses its step with the
* tighter settings of the whole-stage decks.
.option method=gear reltol=1e-3 rshunt=1e9 abstol=1e-10
.control
set num_threads=1
save vcm resp resn xstage.xp xstage.xn xstage.yp xstage.yn xstage.xbias.sense
* 0.8 us after the ramp, against a final bias value
tran 1n 900n 0 0.5n uic

* Each common mode is judged as its mean over one clock period, because the comparators
* kick y by more than 0.1 V at every clock edge during start-up and the kick decays
* within the period. The integrals are taken on the solver's own time points, before
* linearize.
let int_area = integ((v(xstage.xp) + v(xstage.xn)) / 2 - v(vcm))
let sum_area = integ((v(xstage.yp) + v(xstage.yn)) / 2 - v(vcm))
let sub_area = integ((v(resp) + v(resn)) / 2 - v(vcm))
let bias_area = integ(v(xstage.xbias.sense))
linearize int_area sum_area sub_area bias_area
let ramp_end = 100n
let clock_period = 10n
let period = 10
let last = length(time) - 1
let window_end = time[period, last]
let cm_int = abs(int_area[period, last] - int_area[0, last - period]) / clock_period
let cm_sum = abs(sum_area[period, last] - sum_area[0, last - period]) / clock_period
let cm_sub = abs(sub_area[period, last] - sub_area[0, last - period]) / clock_period
let bias = (bias_area[period, last] - bias_area[0, last - period]) / clock_period
* the bias is judged against its value at the end of the run
let bias_final = bias[length(bias) - 1]
let bias_error = abs(bias / bias_final - 1)
let late = window_end gt ramp_end
let bad = late * ((cm_int gt 0.03) + (cm_sum gt 0.03) + (cm_sub gt 0.03) + (bias_error gt 0.02))

* last sample that is still out of bounds
let index = length(bad) - 1
while index > 0
  if bad[index] > 0
    break
  end
  let index = index - 1
end
let settle_ns = (window_end[index] - ramp_end) * 1e9
if settle_ns < 0
  let settle_ns = 0
end

* still out of bounds at the end of the run: reported far past any limit
if bad[length(bad) - 1] > 0
  let settle_ns = 1e6
end
print settle_ns
* drift of the bias over the last 100 ns, which says how final its end value is
let bias_drift_pct = abs(bias[length(bias) - 1] / bias[length(bias) - 101] - 1) * 100
print bias_drift_pct
let final_cm_int_mv = cm_int[length(cm_int) - 1] * 1e3
let final_cm_sum_mv = cm_sum[length(cm_sum) - 1] * 1e3
let final_cm_sub_mv = cm_sub[length(cm_sub) - 1] * 1e3
print final_cm_int_mv final_cm_sum_mv final_cm_sub_mv
.endc
.end
