pigeon-residue whole stage, -2 dBFS tone at 127/4096 fs
.include spice/integrator.spice
.include spice/summer.spice
.include spice/quantizer.spice
.include spice/dac.spice
.include spice/resdac.spice
.include spice/stage.spice

.include benches/stage_fixture.spice

.param ts=10n tstart=20n clocked=1 ramped=1 udc=0 dlycode=16 gaincode=16
.param ftone={127/4096/ts} amplitude={0.5*10**(-2/20)/2}

* KLU read the same figures as the default solver at tt for 19% less CPU
.option method=gear reltol=1e-3 rshunt=1e9 abstol=1e-10 klu
.control
set num_threads=1
save q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 resp resn vdda_src vddd_src
+ vdda#branch vddd#branch xstage.yp xstage.yn xstage.xp xstage.xn xstage.clkr
+ xstage.c1 xstage.c2 xstage.c3 xstage.c4 xstage.c5 xstage.c6 xstage.c7 xstage.c8
+ xstage.c9 xstage.c10 xstage.c11 xstage.c12 xstage.c13 xstage.c14 xstage.c15
* 20 ns start, 32 clocks settling, 64 fitted, one spare
* a 0.5 ns step cap: 0.2 ns cost 19% more CPU and gave the same codes, 2 ns moved them
tran 1n 990n 0 0.5n uic
rusage time

* power over the fitted window
let power = -(vdda#branch * v(vdda_src) + vddd#branch * v(vddd_src))
meas tran power_w avg power from=340n to=980n
let power_mw = power_w * 1e3
print power_mw

* residue and loop-filter swing
let residue = v(resp) - v(resn)
let y = v(xstage.yp) - v(xstage.yn)
let x = v(xstage.xp) - v(xstage.xn)
meas tran residue_mean_v avg residue from=340n to=980n
meas tran residue_max max residue from=340n to=980n
meas tran residue_min min residue from=340n to=980n
let y_abs = abs(y)
let x_abs = abs(x)
meas tran y_peak_v max y_abs from=340n to=980n
meas tran x_peak_v max x_abs from=340n to=980n
let residue_peak_v = max(abs(residue_max), abs(residue_min))
print residue_peak_v

wrdata function_y.dat v(xstage.yp,xstage.yn)
wrdata function_c.dat v(xstage.clkr) v(xstage.c1) v(xstage.c2) v(xstage.c3) v(xstage.c4) v(xstage.c5)
+ v(xstage.c6) v(xstage.c7) v(xstage.c8) v(xstage.c9) v(xstage.c10) v(xstage.c11) v(xstage.c12)
+ v(xstage.c13) v(xstage.c14) v(xstage.c15)
wrdata function.dat v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14)
echo simulated_us = 0.99
.endc
.end
