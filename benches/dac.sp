dac testbench

.include spice/dac.spice
.include spice/resdac.spice

.option method=gear reltol=1e-4

* supplies
vsupa vdda 0 {vdd}
vsupd vddd 0 {vddd}

* references through their source impedances
vrefsrc vrefs 0 0.3
rref vrefs vref 1k
cref vref 0 2p
vcmsrc vcms 0 {vdd/2}
rcm vcms vcm 50

* the real bias block
xbias vref ibn_int ibn_sum ibn_sub ibn_lad ibn_main ibn_eld ibn_res
+ ibp_lad ibp_main ibp_eld ibp_res vdda 0 bias

* ota bias diodes as drawn in the integrator, summer and subtractor
xdint ibn_int ibn_int 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xdsum ibn_sum ibn_sum 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xdsub ibn_sub ibn_sub 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* the real ladder
xladder t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vcm ibp_lad ibn_lad vdda 0 ladder

* replicas of an R_in unit and a ladder step at the corner
vrin rin 0 0.1
xrin rin 0 0 rppd w=2e-6 l=15.2e-6 m=1 b=0
vrlad rlad 0 0.02
xrlad rlad 0 0 rppd w=2e-6 l=15.2e-6 m=12 b=0

* codes through 100 ohm with 50 ps edges, shared by the main, eld and residue arrays
* unit k moves to the n side at 10(k+1) ns, then the code goes 0, 15 and 0 at 180, 200
* and 220 ns
vm1 ms1 0 pwl(0 0 20n 0 20.05n {vddd} 180n {vddd} 180.05n 0 200n 0 200.05n {vddd} 220n {vddd} 220.05n 0)
rm1 ms1 m1 100
vmb1 mbs1 0 pwl(0 {vddd} 20n {vddd} 20.05n 0 180n 0 180.05n {vddd} 200n {vddd} 200.05n 0 220n 0 220.05n {vddd})
rmb1 mbs1 mb1 100
vm2 ms2 0 pwl(0 0 30n 0 30.05n {vddd} 180n {vddd} 180.05n 0 200n 0 200.05n {vddd} 220n {vddd} 220.05n 0)
rm2 ms2 m2 100
vmb2 mbs2 0 pwl(0 {vddd} 30n {vddd} 30.05n 0 180n 0 180.05n {vddd} 200n {vddd} 200.05n 0 220n 0 220.05n {vddd})
rmb2 mbs2 mb2 100
vm3 ms3 0 pwl(0 0 40n 0 40.05n {vddd} 180n {vddd} 180.05n 0 200n 0 200.05n {vddd} 220n {vddd} 220.05n 0)
rm3 ms3 m3 100
vmb3 mbs3 0 pwl(0 {vddd} 40n {vddd} 40.05n 0 180n 0 180.05n {vddd} 200n {vddd} 200.05n 0 220n 0 220.05n {vddd})
rmb3 mbs3 mb3 100
vm4 ms4 0 pwl(0 0 50n 0 50.05n {vddd} 180n {vddd} 180.05n 0 200n 0 200.05n {vddd} 220n {vddd} 220.05n 0)
rm4 ms4 m4 100
vmb4 mbs4 0 pwl(0 {vddd} 50n {vddd} 50.05n 0 180n 0 180.05n {vddd} 200n {vddd} 200.05n 0 220n 0 220.05n {vddd})
rmb4 mbs4 mb4 100
vm5 ms5 0 pwl(0 0 60n 0 60.05n {vddd} 180n {vddd} 180.05n 0 200n 0 200.05n {vddd} 220n {vddd} 220.05n 0)
rm5 ms5 m5 100
vmb5 mbs5 0 pwl(0 {vddd} 60n {vddd} 60.05n 0 180n 0 180.05n {vddd} 200n {vddd} 200.05n 0 220n 0 220.05n {vddd})
rmb5 mbs5 mb5 100
vm6 ms6 0 pwl(0 0 70n 0 70.05n {vddd} 180n {vddd} 180.05n 0 200n 0 200.05n {vddd} 220n {vddd} 220.05n 0)
rm6 ms6 m6 100
vmb6 mbs6 0 pwl(0 {vddd} 70n {vddd} 70.05n 0 180n 0 180.05n {vddd} 200n {vddd} 200.05n 0 220n 0 220.05n {vddd})
rmb6 mbs6 mb6 100
vm7 ms7 0 pwl(0 0 80n 0 80.05n {vddd} 180n {vddd} 180.05n 0 200n 0 200.05n {vddd} 220n {vddd} 220.05n 0)
rm7 ms7 m7 100
vmb7 mbs7 0 pwl(0 {vddd} 80n {vddd} 80.05n 0 180n 0 180.05n {vddd} 200n {vddd} 200.05n 0 220n 0 220.05n {vddd})
rmb7 mbs7 mb7 100
vm8 ms8 0 pwl(0 0 90n 0 90.05n {vddd} 180n {vddd} 180.05n 0 200n 0 200.05n {vddd} 220n {vddd} 220.05n 0)
rm8 ms8 m8 100
vmb8 mbs8 0 pwl(0 {vddd} 90n {vddd} 90.05n 0 180n 0 180.05n {vddd} 200n {vddd} 200.05n 0 220n 0 220.05n {vddd})
rmb8 mbs8 mb8 100
vm9 ms9 0 pwl(0 0 100n 0 100.05n {vddd} 180n {vddd} 180.05n 0 200n 0 200.05n {vddd} 220n {vddd} 220.05n 0)
rm9 ms9 m9 100
vmb9 mbs9 0 pwl(0 {vddd} 100n {vddd} 100.05n 0 180n 0 180.05n {vddd} 200n {vddd} 200.05n 0 220n 0 220.05n {vddd})
rmb9 mbs9 mb9 100
vm10 ms10 0 pwl(0 0 110n 0 110.05n {vddd} 180n {vddd} 180.05n 0 200n 0 200.05n {vddd} 220n {vddd} 220.05n 0)
rm10 ms10 m10 100
vmb10 mbs10 0 pwl(0 {vddd} 110n {vddd} 110.05n 0 180n 0 180.05n {vddd} 200n {vddd} 200.05n 0 220n 0 220.05n {vddd})
rmb10 mbs10 mb10 100
vm11 ms11 0 pwl(0 0 120n 0 120.05n {vddd} 180n {vddd} 180.05n 0 200n 0 200.05n {vddd} 220n {vddd} 220.05n 0)
rm11 ms11 m11 100
vmb11 mbs11 0 pwl(0 {vddd} 120n {vddd} 120.05n 0 180n 0 180.05n {vddd} 200n {vddd} 200.05n 0 220n 0 220.05n {vddd})
rmb11 mbs11 mb11 100
vm12 ms12 0 pwl(0 0 130n 0 130.05n {vddd} 180n {vddd} 180.05n 0 200n 0 200.05n {vddd} 220n {vddd} 220.05n 0)
rm12 ms12 m12 100
vmb12 mbs12 0 pwl(0 {vddd} 130n {vddd} 130.05n 0 180n 0 180.05n {vddd} 200n {vddd} 200.05n 0 220n 0 220.05n {vddd})
rmb12 mbs12 mb12 100
vm13 ms13 0 pwl(0 0 140n 0 140.05n {vddd} 180n {vddd} 180.05n 0 200n 0 200.05n {vddd} 220n {vddd} 220.05n 0)
rm13 ms13 m13 100
vmb13 mbs13 0 pwl(0 {vddd} 140n {vddd} 140.05n 0 180n 0 180.05n {vddd} 200n {vddd} 200.05n 0 220n 0 220.05n {vddd})
rmb13 mbs13 mb13 100
vm14 ms14 0 pwl(0 0 150n 0 150.05n {vddd} 180n {vddd} 180.05n 0 200n 0 200.05n {vddd} 220n {vddd} 220.05n 0)
rm14 ms14 m14 100
vmb14 mbs14 0 pwl(0 {vddd} 150n {vddd} 150.05n 0 180n 0 180.05n {vddd} 200n {vddd} 200.05n 0 220n 0 220.05n {vddd})
rmb14 mbs14 mb14 100
vm15 ms15 0 pwl(0 0 160n 0 160.05n {vddd} 180n {vddd} 180.05n 0 200n 0 200.05n {vddd} 220n {vddd} 220.05n 0)
rm15 ms15 m15 100
vmb15 mbs15 0 pwl(0 {vddd} 160n {vddd} 160.05n 0 180n 0 180.05n {vddd} 200n {vddd} 200.05n 0 220n 0 220.05n {vddd})
rmb15 mbs15 mb15 100

* virtual grounds of the integrator, summer and subtractor
* the 10 ohm resistors double as current probes
rlmainp mainp lmainp 10
vlmainp lmainp 0 {vdd/2}
rlmainn mainn lmainn 10
vlmainn lmainn 0 {vdd/2}
rleldp eldp leldp 10
vleldp leldp 0 {vdd/2}
rleldn eldn leldn 10
vleldn leldn 0 {vdd/2}
rlresp resp lresp 10
vlresp lresp 0 {vdd/2}
rlresn resn lresn 10
vlresn lresn 0 {vdd/2}

xdac m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15
+ mb1 mb2 mb3 mb4 mb5 mb6 mb7 mb8 mb9 mb10 mb11 mb12 mb13 mb14 mb15
+ m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15
+ mb1 mb2 mb3 mb4 mb5 mb6 mb7 mb8 mb9 mb10 mb11 mb12 mb13 mb14 mb15
+ mainp mainn eldp eldn ibp_main ibp_eld ibn_main ibn_eld vdda vddd 0 dac
xresdac m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15
+ mb1 mb2 mb3 mb4 mb5 mb6 mb7 mb8 mb9 mb10 mb11 mb12 mb13 mb14 mb15
+ resp resn ibp_res ibn_res vdda vddd 0 resdac

.control
set num_threads=1

* ratios at full scale: at time zero every unit feeds its p side
op
let r_in = 0.1 / -i(vrin)
let r_step = 0.02 / -i(vrlad)
let iu_main = (i(vlmainp) - i(vlmainn)) / 15
let iu_eld = (i(vleldp) - i(vleldn)) / 15
let iu_res = (i(vlresp) - i(vlresn)) / 15
let i_ladder = (v(t15) - v(t1)) / (14 * r_step)
let iu_rin_error_pct = (iu_main * r_in / (0.3 / 9) - 1) * 100
let eld_ratio_error_pct = (2 * iu_eld / iu_main - 1) * 100
let res_ratio_error_pct = (4 * iu_res / iu_main - 1) * 100
let ladder_ratio_error_pct = (i_ladder / (8 * iu_main) - 1) * 100
let iu_ua = iu_main * 1e6
let ladder_step_mv = (v(t15) - v(t1)) / 14 * 1e3
print iu_rin_error_pct eld_ratio_error_pct res_ratio_error_pct ladder_ratio_error_pct iu_ua ladder_step_mv
set corner_iu_rin = $&iu_rin_error_pct
set corner_eld = $&eld_ratio_error_pct
set corner_res = $&res_ratio_error_pct
set corner_ladder = $&ladder_ratio_error_pct

save v(vddd) v(vdda) v(ms1) v(ms15) v(mainp) v(mainn) v(eldp) v(eldn) v(resp) v(resn) i(vsupa) i(vsupd)
+ i(vlmainp) i(vlmainn) i(vleldp) i(vleldn) i(vlresp) i(vlresn)
tran 20p 240n

* levels, windows 3 to 9 ns into each held code
meas tran mp0 avg i(vlmainp) from=13n to=19n
meas tran mn0 avg i(vlmainn) from=13n to=19n
meas tran mp15 avg i(vlmainp) from=163n to=169n
meas tran mn15 avg i(vlmainn) from=163n to=169n
let low = mn0 - mp0
let high = mn15 - mp15
let step = (high - low) / 15

* main code sweep, endpoint fit
let inl_max_lsb = 0
let dnl_max_lsb = 0
let previous = low
let n = 1
while n < 16
  let t1 = (10 * n + 13) * 1e-9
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

* delays from the code edge to the 50% point of each differential current
let vmid = v(vddd)[0] / 2
meas tran ep0 avg i(vleldp) from=13n to=19n
meas tran en0 avg i(vleldn) from=13n to=19n
meas tran ep15 avg i(vleldp) from=163n to=169n
meas tran en15 avg i(vleldn) from=163n to=169n
meas tran rp0 avg i(vlresp) from=13n to=19n
meas tran rn0 avg i(vlresn) from=13n to=19n
meas tran rp15 avg i(vlresp) from=163n to=169n
meas tran rn15 avg i(vlresn) from=163n to=169n
let mmid = (mn0 - mp0 + mn15 - mp15) / 2
let emid = (en0 - ep0 + en15 - ep15) / 2
let rmid = (rn0 - rp0 + rn15 - rp15) / 2
let dmain = i(vlmainn) - i(vlmainp)
let deld = i(vleldn) - i(vleldp)
let dres = i(vlresn) - i(vlresp)
meas tran tcodeup when v(ms1)=$&vmid rise=2
meas tran tcodedown when v(ms1)=$&vmid fall=2
meas tran tmainup when dmain=$&mmid rise=1 td=195n
meas tran teldup when deld=$&emid rise=1 td=195n
meas tran tresup when dres=$&rmid rise=1 td=195n
meas tran tmaindown when dmain=$&mmid fall=1 td=215n
meas tran telddown when deld=$&emid fall=1 td=215n
meas tran tresdown when dres=$&rmid fall=1 td=215n
let t_main_ps = (tmainup - tcodeup) * 1e12
let t_eld_ps = (teldup - tcodeup) * 1e12
let t_res_ps = (tresup - tcodeup) * 1e12
let t_main_fall_ps = (tmaindown - tcodedown) * 1e12
let t_eld_fall_ps = (telddown - tcodedown) * 1e12
let t_res_fall_ps = (tresdown - tcodedown) * 1e12

* supply power over the code sweep
meas tran ia avg i(vsupa) from=20n to=180n
let power_mw = -ia * v(vdda)[0] * 1e3

print inl_max_lsb dnl_max_lsb
print t_main_ps t_eld_ps t_res_ps t_main_fall_ps t_eld_fall_ps t_res_fall_ps
print power_mw

* the same ratios at the trim point: this process at 27 C and 1.2 V
alterparam vdd = 1.2
alterparam vddd = 1.2
reset
option temp = 27
op
let r_in = 0.1 / -i(vrin)
let r_step = 0.02 / -i(vrlad)
let iu_main = (i(vlmainp) - i(vlmainn)) / 15
let iu_eld = (i(vleldp) - i(vleldn)) / 15
let iu_res = (i(vlresp) - i(vlresn)) / 15
let i_ladder = (v(t15) - v(t1)) / (14 * r_step)
let trim_iu_rin_error_pct = (iu_main * r_in / (0.3 / 9) - 1) * 100
let trim_eld_ratio_error_pct = (2 * iu_eld / iu_main - 1) * 100
let trim_res_ratio_error_pct = (4 * iu_res / iu_main - 1) * 100
let trim_ladder_ratio_error_pct = (i_ladder / (8 * iu_main) - 1) * 100
let drift_iu_rin_pct = $corner_iu_rin - trim_iu_rin_error_pct
let drift_eld_ratio_pct = $corner_eld - trim_eld_ratio_error_pct
let drift_res_ratio_pct = $corner_res - trim_res_ratio_error_pct
let drift_ladder_ratio_pct = $corner_ladder - trim_ladder_ratio_error_pct
let trim_vdda = v(vdda)
print trim_vdda
print trim_iu_rin_error_pct trim_eld_ratio_error_pct trim_res_ratio_error_pct trim_ladder_ratio_error_pct
print drift_iu_rin_pct drift_eld_ratio_pct drift_res_ratio_pct drift_ladder_ratio_pct
.endc
.end
