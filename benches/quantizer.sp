quantizer testbench

.include spice/summer.spice
.include spice/quantizer.spice

.option method=gear reltol=1e-4 rshunt=1e9
.param span=0.70 overdrive=1m
.param tsettle=300n tjump=360n tstart=390n tramp=1750n

* supplies rise over 100 ns and the run starts from zero, because the bias loop and the
* latches find no operating point of their own
* the quantizer has its own pair of supplies so that its power reads alone
vsupa vdda 0 pwl(0 0 100n {vdd})
vsupd vddd 0 pwl(0 0 100n {vddd})
vqa vdda_q 0 pwl(0 0 100n {vdd})
vqd vddd_q 0 pwl(0 0 100n {vddd})

* references through their source impedance
vcmsrc vcm_src 0 pwl(0 0 100n {vdd/2})
rcm vcm_src vcm 50
ccm vcm 0 20p
vrefsrc vref_src 0 pwl(0 0 100n 0.3)
rref vref_src vref 1k
cref vref 0 10p

* bias block with the loads of the outputs the bench does not use
xbias vref ibn_int ibn_sum ibn_sub ibn_lad ibn_main ibn_eld ibn_res
+ ibp_lad ibp_main ibp_eld ibp_res vdda 0 bias
xlint ibn_int ibn_int 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xlmain ibn_main ibn_main 0 0 sg13_lv_nmos w=2u l=4u ng=2 m=1
xleld ibn_eld ibn_eld 0 0 sg13_lv_nmos w=4u l=4u ng=4 m=1
xlres ibn_res ibn_res 0 0 sg13_lv_nmos w=8u l=4u ng=8 m=1
xlpmain ibp_main ibp_main vdda vdda sg13_lv_pmos w=12u l=4u ng=1 m=1
xlpeld1 ibp_eld ibp_eld vdda vdda sg13_lv_pmos w=12u l=4u ng=1 m=1
xlpeld2 ibp_eld ibp_eld vdda vdda sg13_lv_pmos w=12u l=4u ng=1 m=1
xlpres1 ibp_res ibp_res vdda vdda sg13_lv_pmos w=12u l=4u ng=1 m=1
xlpres2 ibp_res ibp_res vdda vdda sg13_lv_pmos w=12u l=4u ng=1 m=1
xlpres3 ibp_res ibp_res vdda vdda sg13_lv_pmos w=12u l=4u ng=1 m=1
xlpres4 ibp_res ibp_res vdda vdda sg13_lv_pmos w=12u l=4u ng=1 m=1

* clock at 100 MHz, 50 ps edges through 50 ohm, retimer clock loads
vclk clk_src 0 pulse(0 {vddd} 5n 50p 50p 4.95n 10n)
rclk clk_src clk 50
xclkbuf clk clkc clkr clkrb vddd 0 clkbuf
cclkr clkr 0 350f
cclkrb clkrb 0 350f

* x as from the integrator, 50 ohm per side; y follows x differentially
* y rests at zero until tsettle, alternates +-overdrive for four clocks (+ first), then
* jumps to -span/2 and ramps to +span/2 at 4 mV per clock, so both passes fit the bench time
vxp xp_ramp 0 pwl(0 0 100n {vdd/2} {tjump} {vdd/2} {tjump + 1n} {vdd/2 - span/4}
+ {tstart} {vdd/2 - span/4} {tstart + tramp} {vdd/2 + span/4})
vxn xn_ramp 0 pwl(0 0 100n {vdd/2} {tjump} {vdd/2} {tjump + 1n} {vdd/2 + span/4}
+ {tstart} {vdd/2 + span/4} {tstart + tramp} {vdd/2 - span/4})
vtp xp_src xp_ramp pwl(0 0 {tsettle + 2n} 0 {tsettle + 2.2n} {overdrive/2}
+ {tsettle + 12n} {overdrive/2} {tsettle + 12.2n} {-overdrive/2}
+ {tsettle + 22n} {-overdrive/2} {tsettle + 22.2n} {overdrive/2}
+ {tsettle + 32n} {overdrive/2} {tsettle + 32.2n} {-overdrive/2}
+ {tsettle + 42n} {-overdrive/2} {tsettle + 42.2n} 0)
vtn xn_src xn_ramp pwl(0 0 {tsettle + 2n} 0 {tsettle + 2.2n} {-overdrive/2}
+ {tsettle + 12n} {-overdrive/2} {tsettle + 12.2n} {overdrive/2}
+ {tsettle + 22n} {overdrive/2} {tsettle + 22.2n} {-overdrive/2}
+ {tsettle + 32n} {-overdrive/2} {tsettle + 32.2n} {overdrive/2}
+ {tsettle + 42n} {overdrive/2} {tsettle + 42.2n} 0)
rxp xp_src xp 50
rxn xn_src xn 50

* summer with the eld dac's output capacitance on its summing nodes
xsum xp xn eldp eldn yp yn vcm ibn_sum vdda 0 summer
celdp eldp 0 0.3p
celdn eldn 0 0.3p

* lattice and subtractor load y, codes at 16
xlat yp yn latp latn sump sumn vcm 0 0 0 0 vddd 0 0 0 0 vddd vddd 0 lattice
xsub latp latn sump sumn resp resn vcm ibn_sub vdda 0 subtractor
cwlp latp 0 30f
cwln latn 0 30f
cresdacp sump 0 0.3p
cresdacn sumn 0 0.3p
vcm2 cm2 0 pwl(0 0 100n {vdd/2})
rnextp resp cm2 2k
rnextn resn cm2 2k
cnextp resp 0 0.5p
cnextn resn 0 0.5p

xq yp yn clkc q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 vcm ibp_lad ibn_lad vdda_q vddd_q 0 quantizer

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
save v(vdda_q) v(vddd_q) v(clkc) v(yp) v(yn) v(vcm) v(xq.t1) v(xq.t15)
+ v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ i(vqa) i(vqd)
+ v(xq.xcomp1.amp_p) v(xq.xcomp1.amp_n) v(xq.xcomp2.amp_p) v(xq.xcomp2.amp_n) v(xq.xcomp3.amp_p) v(xq.xcomp3.amp_n) v(xq.xcomp4.amp_p) v(xq.xcomp4.amp_n) v(xq.xcomp5.amp_p) v(xq.xcomp5.amp_n) v(xq.xcomp6.amp_p) v(xq.xcomp6.amp_n) v(xq.xcomp7.amp_p) v(xq.xcomp7.amp_n) v(xq.xcomp8.amp_p) v(xq.xcomp8.amp_n)
+ v(xq.xcomp9.amp_p) v(xq.xcomp9.amp_n) v(xq.xcomp10.amp_p) v(xq.xcomp10.amp_n) v(xq.xcomp11.amp_p) v(xq.xcomp11.amp_n) v(xq.xcomp12.amp_p) v(xq.xcomp12.amp_n) v(xq.xcomp13.amp_p) v(xq.xcomp13.amp_n) v(xq.xcomp14.amp_p) v(xq.xcomp14.amp_n) v(xq.xcomp15.amp_p) v(xq.xcomp15.amp_n)

* at the corner
* The step is capped at 0.5 ns as in the whole-stage decks. With 1 ns steps the fast trim
* point lost its time step on vcm at 1.415 us, at the same instant with either solver.
tran 1n 2150n 0 0.5n uic
meas tran supply_d find v(vddd_q) at=390n
meas tran supply_a find v(vdda_q) at=390n
let half = supply_d / 2
let ydiff = v(yp) - v(yn)
let amp1 = v(xq.xcomp1.amp_p) - v(xq.xcomp1.amp_n)
let amp2 = v(xq.xcomp2.amp_p) - v(xq.xcomp2.amp_n)
let amp3 = v(xq.xcomp3.amp_p) - v(xq.xcomp3.amp_n)
let amp4 = v(xq.xcomp4.amp_p) - v(xq.xcomp4.amp_n)
let amp5 = v(xq.xcomp5.amp_p) - v(xq.xcomp5.amp_n)
let amp6 = v(xq.xcomp6.amp_p) - v(xq.xcomp6.amp_n)
let amp7 = v(xq.xcomp7.amp_p) - v(xq.xcomp7.amp_n)
let amp8 = v(xq.xcomp8.amp_p) - v(xq.xcomp8.amp_n)
let amp9 = v(xq.xcomp9.amp_p) - v(xq.xcomp9.amp_n)
let amp10 = v(xq.xcomp10.amp_p) - v(xq.xcomp10.amp_n)
let amp11 = v(xq.xcomp11.amp_p) - v(xq.xcomp11.amp_n)
let amp12 = v(xq.xcomp12.amp_p) - v(xq.xcomp12.amp_n)
let amp13 = v(xq.xcomp13.amp_p) - v(xq.xcomp13.amp_n)
let amp14 = v(xq.xcomp14.amp_p) - v(xq.xcomp14.amp_n)
let amp15 = v(xq.xcomp15.amp_p) - v(xq.xcomp15.amp_n)
* each threshold lies between the last low and the first high decision of its slice; the
* slice's preamplifier output, sampled just before both clock edges, interpolates between them
let ths = vector(15)
let k = 1
while k <= 15
  meas tran tflip when v(q$&k)=$&half rise=1 from=395n
  let tedge = 5e-9 + 10e-9 * floor((tflip - 5e-9) / 10e-9)
  let tlast = tedge - 10e-9
  meas tran yfirst find ydiff at=$&tedge
  meas tran ylast find ydiff at=$&tlast
  meas tran afirst find amp$&k at=$&tedge
  meas tran alast find amp$&k at=$&tlast
  let fraction = alast / (alast - afirst)
  if fraction < 0
    let fraction = 0
  end
  if fraction > 1
    let fraction = 1
  end
  let index = k - 1
  let ths[index] = 1000 * (ylast + fraction * (yfirst - ylast))
  let k = k + 1
end

* best-fit line over k - 8
let sum_xy = 0
let k = 1
while k <= 15
  let index = k - 1
  let sum_xy = sum_xy + (k - 8) * ths[index]
  let k = k + 1
end
let step_mv = sum_xy / 280
let offset_mv = mean(ths)
let kq = 66.7 / step_mv
let errmax = 0
let k = 1
while k <= 15
  let index = k - 1
  let th = ths[index]
  let err = abs(th - offset_mv - (k - 8) * step_mv)
  if err > errmax
    let errmax = err
  end
  echo "th{$&k}_mv = $&th"
  let k = k + 1
end
let th_error_max_lsb = errmax / 44.4
echo "kq = $&kq"
echo "th_error_max_lsb = $&th_error_max_lsb"
echo "th_offset_mv = $&offset_mv"
set kq_corner = "$&kq"

* comparator 8 against +-overdrive, second and third decisions of the toggle
meas tran drise trig v(clkc) val=$&half rise=1 td=320n targ v(q8) val=$&half rise=1 td=320n
meas tran dfall trig v(clkc) val=$&half rise=1 td=330n targ v(q8) val=$&half fall=1 td=330n
let t_resolve_ns = 1e9 * drise
if dfall > drise
  let t_resolve_ns = 1e9 * dfall
end
echo "t_resolve_ns = $&t_resolve_ns"

* ladder's own share of kq from its end taps, and the common modes
meas tran tap_high avg v(xq.t15) from=395n to=2140n
meas tran tap_low avg v(xq.t1) from=395n to=2140n
let kq_ladder = 66.7 * 14 / (2000 * (tap_high - tap_low))
echo "kq_ladder = $&kq_ladder"
meas tran ypcm avg v(yp) from=395n to=2140n
meas tran yncm avg v(yn) from=395n to=2140n
meas tran vcm_avg avg v(vcm) from=395n to=2140n
let ycm_offset_mv = 1000 * ((ypcm + yncm) / 2 - vcm_avg)
let tap_cm_error_mv = 1000 * ((tap_high + tap_low - ypcm - yncm) / 2)
echo "ycm_offset_mv = $&ycm_offset_mv"
echo "tap_cm_error_mv = $&tap_cm_error_mv"

meas tran ia avg i(vqa) from=395n to=2140n
meas tran id avg i(vqd) from=395n to=2140n
let power_vdda = -1000 * ia * supply_a
let power_vddd = -1000 * id * supply_d
let power = power_vdda + power_vddd
echo "power_mw = $&power"
echo "power_vdda_mw = $&power_vdda"
echo "power_vddd_mw = $&power_vddd"

* at the trim point, this process at 27 C and 1.2 V
alterparam vdd=1.2
alterparam vddd=1.2
reset
* reset reloads the deck's own temperature, so the option must follow it; the tighter
* current tolerance carried the slow trim point through its supply ramp
option temp=27
option abstol=1e-10
tran 1n 2150n 0 0.5n uic
meas tran supply_d find v(vddd_q) at=390n
meas tran supply_a find v(vdda_q) at=390n
let half = supply_d / 2
let ydiff = v(yp) - v(yn)
let amp1 = v(xq.xcomp1.amp_p) - v(xq.xcomp1.amp_n)
let amp2 = v(xq.xcomp2.amp_p) - v(xq.xcomp2.amp_n)
let amp3 = v(xq.xcomp3.amp_p) - v(xq.xcomp3.amp_n)
let amp4 = v(xq.xcomp4.amp_p) - v(xq.xcomp4.amp_n)
let amp5 = v(xq.xcomp5.amp_p) - v(xq.xcomp5.amp_n)
let amp6 = v(xq.xcomp6.amp_p) - v(xq.xcomp6.amp_n)
let amp7 = v(xq.xcomp7.amp_p) - v(xq.xcomp7.amp_n)
let amp8 = v(xq.xcomp8.amp_p) - v(xq.xcomp8.amp_n)
let amp9 = v(xq.xcomp9.amp_p) - v(xq.xcomp9.amp_n)
let amp10 = v(xq.xcomp10.amp_p) - v(xq.xcomp10.amp_n)
let amp11 = v(xq.xcomp11.amp_p) - v(xq.xcomp11.amp_n)
let amp12 = v(xq.xcomp12.amp_p) - v(xq.xcomp12.amp_n)
let amp13 = v(xq.xcomp13.amp_p) - v(xq.xcomp13.amp_n)
let amp14 = v(xq.xcomp14.amp_p) - v(xq.xcomp14.amp_n)
let amp15 = v(xq.xcomp15.amp_p) - v(xq.xcomp15.amp_n)
let ths = vector(15)
let k = 1
while k <= 15
  meas tran tflip when v(q$&k)=$&half rise=1 from=395n
  let tedge = 5e-9 + 10e-9 * floor((tflip - 5e-9) / 10e-9)
  let tlast = tedge - 10e-9
  meas tran yfirst find ydiff at=$&tedge
  meas tran ylast find ydiff at=$&tlast
  meas tran afirst find amp$&k at=$&tedge
  meas tran alast find amp$&k at=$&tlast
  let fraction = alast / (alast - afirst)
  if fraction < 0
    let fraction = 0
  end
  if fraction > 1
    let fraction = 1
  end
  let index = k - 1
  let ths[index] = 1000 * (ylast + fraction * (yfirst - ylast))
  let k = k + 1
end

* best-fit line over k - 8
let sum_xy = 0
let k = 1
while k <= 15
  let index = k - 1
  let sum_xy = sum_xy + (k - 8) * ths[index]
  let k = k + 1
end
let step_mv = sum_xy / 280
let offset_mv = mean(ths)
let kq = 66.7 / step_mv
let errmax = 0
let k = 1
while k <= 15
  let index = k - 1
  let th = ths[index]
  let err = abs(th - offset_mv - (k - 8) * step_mv)
  if err > errmax
    let errmax = err
  end
  echo "th{$&k}_trim_mv = $&th"
  let k = k + 1
end
let th_error_max_lsb = errmax / 44.4
echo "kq_trim = $&kq"
let kq_drift_pct = 100 * ($kq_corner / kq - 1)
echo "kq_drift_pct = $&kq_drift_pct"
.endc

.end
