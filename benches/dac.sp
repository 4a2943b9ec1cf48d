dac retimers and current-steering arrays
.include spice/dac.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* clkr and clkrb stand in for the clkbuf outputs, each through 50 ohm
vclk clks 0 pulse(0 {vddd} 0 50p 50p 4.95n 10n)
rclk clks clkr 50
vclkb clkbs 0 pulse({vddd} 0 0 50p 50p 4.95n 10n)
rclkb clkbs clkrb 50

* comparator outputs, 1 ns after the rising edge
* code n is decided at the rising edge of cycle 4+n, then 0, 15 and 0 for two cycles each
vc1 cs1 0 pwl(0 0 51n 0 51.05n {vddd} 201n {vddd} 201.05n 0 221n 0 221.05n {vddd} 241n {vddd} 241.05n 0)
rc1 cs1 c1 100
vc2 cs2 0 pwl(0 0 61n 0 61.05n {vddd} 201n {vddd} 201.05n 0 221n 0 221.05n {vddd} 241n {vddd} 241.05n 0)
rc2 cs2 c2 100
vc3 cs3 0 pwl(0 0 71n 0 71.05n {vddd} 201n {vddd} 201.05n 0 221n 0 221.05n {vddd} 241n {vddd} 241.05n 0)
rc3 cs3 c3 100
vc4 cs4 0 pwl(0 0 81n 0 81.05n {vddd} 201n {vddd} 201.05n 0 221n 0 221.05n {vddd} 241n {vddd} 241.05n 0)
rc4 cs4 c4 100
vc5 cs5 0 pwl(0 0 91n 0 91.05n {vddd} 201n {vddd} 201.05n 0 221n 0 221.05n {vddd} 241n {vddd} 241.05n 0)
rc5 cs5 c5 100
vc6 cs6 0 pwl(0 0 101n 0 101.05n {vddd} 201n {vddd} 201.05n 0 221n 0 221.05n {vddd} 241n {vddd} 241.05n 0)
rc6 cs6 c6 100
vc7 cs7 0 pwl(0 0 111n 0 111.05n {vddd} 201n {vddd} 201.05n 0 221n 0 221.05n {vddd} 241n {vddd} 241.05n 0)
rc7 cs7 c7 100
vc8 cs8 0 pwl(0 0 121n 0 121.05n {vddd} 201n {vddd} 201.05n 0 221n 0 221.05n {vddd} 241n {vddd} 241.05n 0)
rc8 cs8 c8 100
vc9 cs9 0 pwl(0 0 131n 0 131.05n {vddd} 201n {vddd} 201.05n 0 221n 0 221.05n {vddd} 241n {vddd} 241.05n 0)
rc9 cs9 c9 100
vc10 cs10 0 pwl(0 0 141n 0 141.05n {vddd} 201n {vddd} 201.05n 0 221n 0 221.05n {vddd} 241n {vddd} 241.05n 0)
rc10 cs10 c10 100
vc11 cs11 0 pwl(0 0 151n 0 151.05n {vddd} 201n {vddd} 201.05n 0 221n 0 221.05n {vddd} 241n {vddd} 241.05n 0)
rc11 cs11 c11 100
vc12 cs12 0 pwl(0 0 161n 0 161.05n {vddd} 201n {vddd} 201.05n 0 221n 0 221.05n {vddd} 241n {vddd} 241.05n 0)
rc12 cs12 c12 100
vc13 cs13 0 pwl(0 0 171n 0 171.05n {vddd} 201n {vddd} 201.05n 0 221n 0 221.05n {vddd} 241n {vddd} 241.05n 0)
rc13 cs13 c13 100
vc14 cs14 0 pwl(0 0 181n 0 181.05n {vddd} 201n {vddd} 201.05n 0 221n 0 221.05n {vddd} 241n {vddd} 241.05n 0)
rc14 cs14 c14 100
vc15 cs15 0 pwl(0 0 191n 0 191.05n {vddd} 201n {vddd} 201.05n 0 221n 0 221.05n {vddd} 241n {vddd} 241.05n 0)
rc15 cs15 c15 100

* q pin loads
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
cq15 q15 0 50f

* virtual grounds of the integrator, summer and subtractor
* the 10 ohm resistors double as current probes
rlmainp mainp lmainp 10
vlmainp lmainp 0 0.6
rlmainn mainn lmainn 10
vlmainn lmainn 0 0.6
rlresp resp lresp 10
vlresp lresp 0 0.6
rlresn resn lresn 10
vlresn lresn 0 0.6
rleldp eldp leldp 10
vleldp leldp 0 0.6
rleldn eldn leldn 10
vleldn leldn 0 0.6

* bias references
iibpm ibp_main 0 16.67u
iibpe ibp_eld 0 16.67u
iibpr ibp_res 0 16.67u
iibnm 0 ibn_main 16.67u
iibne 0 ibn_eld 16.67u
iibnr 0 ibn_res 16.67u

xdac c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 clkr clkrb
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ mainp mainn eldp eldn resp resn
+ ibp_main ibp_eld ibp_res ibn_main ibn_eld ibn_res vdda vddd 0 dac

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(clkr) v(mainp) v(mainn) v(resp) v(resn) v(eldp) v(eldn) v(vdda) v(vddd) i(vdda) i(vddd) i(vlmainp) i(vlmainn) i(vlresp) i(vlresn) i(vleldp) i(vleldn)
tran 20p 260n

* full-scale levels, windows 3 to 9 ns into a held code
* the eld array holds each code half a clock earlier than main and residue
meas tran mp0 avg i(vlmainp) from=53n to=59n
meas tran mn0 avg i(vlmainn) from=53n to=59n
meas tran mp15 avg i(vlmainp) from=203n to=209n
meas tran mn15 avg i(vlmainn) from=203n to=209n
meas tran rp0 avg i(vlresp) from=53n to=59n
meas tran rn0 avg i(vlresn) from=53n to=59n
meas tran rp15 avg i(vlresp) from=203n to=209n
meas tran rn15 avg i(vlresn) from=203n to=209n
meas tran ep0 avg i(vleldp) from=47n to=53n
meas tran en0 avg i(vleldn) from=47n to=53n
meas tran ep15 avg i(vleldp) from=197n to=203n
meas tran en15 avg i(vleldn) from=197n to=203n
let low = mn0 - mp0
let high = mn15 - mp15
let step = (high - low) / 15

* code sweep, endpoint fit
let inl_max_lsb = 0
let dnl_max_lsb = 0
let previous = low
let n = 1
while n < 16
  let t1 = (10 * (5 + n) + 3) * 1e-9
  let t2 = t1 + 6e-9
  meas tran pk avg i(vlmainp) from=$&t1 to=$&t2
  meas tran nk avg i(vlmainn) from=$&t1 to=$&t2
  let level = nk - pk
  let inl = abs((level - low - n * step) / step)
  let dnl = abs((level - previous) / step - 1)
  if inl > inl_max_lsb
    let inl_max_lsb = inl
  end
  if dnl > dnl_max_lsb
    let dnl_max_lsb = dnl
  end
  let previous = level
  let n = n + 1
end

* the differential step moves one unit from p to n
let i_unit_ua = step / 2 * 1e6
let polarity = step / abs(step)
let i_cm_ua = (mp0 + mn0) * 1e6
* residue units run at a quarter and eld units at half of the main unit
let res_fs_error_pct = ((rn15 - rp15 - rn0 + rp0) * 4 / (high - low) - 1) * 100
let eld_fs_error_pct = ((en15 - ep15 - en0 + ep0) * 2 / (high - low) - 1) * 100

* delays from the deciding clock edge to the 50% point of the differential current
* gate feedthrough moves the single-ended crossings by tens of ps in opposite directions, so both sides are used
let vmid = v(vddd)[0] / 2
let mmid = 5 * (mn0 - mp0 + mn15 - mp15)
let rmid = 5 * (rn0 - rp0 + rn15 - rp15)
let emid = 5 * (en0 - ep0 + en15 - ep15)
let dmain = v(mainn) - v(mainp)
let dres = v(resn) - v(resp)
let deld = v(eldn) - v(eldp)
meas tran tclkup when v(clkr)=$&vmid rise=1 td=219n
meas tran tclkdown when v(clkr)=$&vmid rise=1 td=239n
meas tran teldup when deld=$&emid rise=1 td=220n
meas tran tmainup when dmain=$&mmid rise=1 td=220n
meas tran tresup when dres=$&rmid rise=1 td=220n
meas tran telddown when deld=$&emid fall=1 td=240n
meas tran tmaindown when dmain=$&mmid fall=1 td=240n
meas tran tresdown when dres=$&rmid fall=1 td=240n
let t_eld_ns = (teldup - tclkup) * 1e9
let t_main_ns = (tmainup - tclkup) * 1e9
let t_skew_ps = (tmainup - tresup) * 1e12
let t_eld_fall_ns = (telddown - tclkdown) * 1e9
let t_main_fall_ns = (tmaindown - tclkdown) * 1e9
let t_skew_fall_ps = (tmaindown - tresdown) * 1e12

* supply power over the code sweep
meas tran ia avg i(vdda) from=40n to=200n
meas tran id avg i(vddd) from=40n to=200n
let power_vdda_mw = -ia * v(vdda)[0] * 1e3
let power_vddd_mw = -id * v(vddd)[0] * 1e3
let power_mw = power_vdda_mw + power_vddd_mw

print i_unit_ua inl_max_lsb dnl_max_lsb polarity i_cm_ua res_fs_error_pct eld_fs_error_pct
print t_eld_ns t_main_ns t_skew_ps t_eld_fall_ns t_main_fall_ns t_skew_fall_ps
print power_mw power_vdda_mw power_vddd_mw
.endc
.end
