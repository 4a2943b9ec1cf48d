subtractor ota loop gain and power
.include build/spice/ota_subtractor.spice
.option method=gear reltol=1e-4
.param ramp = 0

* supplies and references
vdut vdda_dut 0 dc {vdd} pwl(0 {vdd*(1-ramp)} 100n {vdd})
vaux vdda 0 dc {vdd} pwl(0 {vdd*(1-ramp)} 100n {vdd})
vddd vddd 0 dc {vddd} pwl(0 {vddd*(1-ramp)} 100n {vddd})
* stiff reference for y and the loads: through 50 ohm the op solver lost the operating point
vcmsrc vcm 0 dc {vdd/2} pwl(0 {vdd/2*(1-ramp)} 100n {vdd/2})
vcmota vcmotasrc 0 dc {vdd/2} ac 0 pwl(0 {vdd/2*(1-ramp)} 100n {vdd/2})
rcmota vcmotasrc vcmota 50
vrefsrc vref_src 0 dc 0.3 pwl(0 {0.3*(1-ramp)} 100n 0.3)
rref vref_src vref 1k

* bias block, ibn_sub feeds the amplifier
xbias vref ibn_int ibn_sum ibias ibn_lad ibn_main ibn_eld ibn_res
+ ibp_lad ibp_main ibp_eld ibp_res vdda 0 bias
vint ibn_int 0 0.5
vsum ibn_sum 0 0.5
vlad ibn_lad 0 0.5
vmain ibn_main 0 0.5
veld ibn_eld 0 0.5
vres ibn_res 0 0.5
vplad vdda ibp_lad 0.55
vpmain vdda ibp_main 0.55
vpeld vdda ibp_eld 0.55
vpres vdda ibp_res 0.55

* summer output y through 50 ohm into the real lattice, delay and gain codes at 16
ryp vcm yp 50
ryn vcm yn 50
xlat yp yn latp latn sump sumn vcm 0 0 0 0 vddd 0 0 0 0 vddd vddd 0 lattice
cwlp latp 0 30f
cwln latn 0 30f

* loop under test: xschem/subtractor.sch copied with its values so the loop can be opened
xota sumn sump ap an vcmota ibias vdda_dut 0 ota_subtractor
xrlp latp sump 0 rppd w=1e-6 l=17.55e-6 m=1 b=0
xrln latn sumn 0 rppd w=1e-6 l=17.55e-6 m=1 b=0
xrfp sump bp 0 rppd w=1e-6 l=284.8e-6 m=1 b=0
xrfn sumn bn 0 rppd w=1e-6 l=284.8e-6 m=1 b=0
xcfp sump bp cap_cmim w=11.99e-6 l=11.99e-6 m=1
xcfn sumn bn cap_cmim w=11.99e-6 l=11.99e-6 m=1
cwsp sump 0 30f
cwsn sumn 0 30f

* residue dac output capacitance
cresdacp sump 0 0.3p
cresdacn sumn 0 0.3p

* second stage input, 2k parallel 0.5p per side into a virtual ground at vcm
rloadp bp vcm 2k
rloadn bn vcm 2k
cloadp bp 0 0.5p
cloadn bn 0 0.5p
cwrp bp 0 20f
cwrn bn 0 20f

* break points, voltage and current injection per side
vinjp bp ap dc 0 ac 0
vinjn bn an dc 0 ac 0
iinjp 0 ap dc 0 ac 0
iinjn 0 an dc 0 ac 0

.control
set num_threads=1
save all @n.xota.xm2.nsg13_lv_nmos[ids] @n.xota.xm4.nsg13_lv_nmos[ids]

* operating point of the loop under test
op
let op_outp = v(ap)
let op_outn = v(an)
let op_tail_ua = @n.xota.xm2.nsg13_lv_nmos[ids] * 1e6
let op_sink_ua = @n.xota.xm4.nsg13_lv_nmos[ids] * 1e6
let power_mw = -i(vdut) * v(vdda_dut) * 1e3
let cm_offset_mv = ((v(ap) + v(an)) / 2 - v(vcmota)) * 1e3
print op_outp op_outn op_tail_ua op_sink_ua power_mw cm_offset_mv
set opplot = $curplot

* differential loop, voltage injection, dc gain with the loop closed through the real network
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
alter @vinjn[acphase] = 180
ac dec 40 10 20g
let tv = -(v(ap) - v(an)) / (v(bp) - v(bn))
let aol = (v(ap) - v(an)) / (v(sump) - v(sumn))
let aoldb = db(aol)
meas ac dc_gain_db find aoldb at=10
meas ac gbw when aoldb=0 fall=1
let gbw_mhz = gbw / 1e6
print dc_gain_db gbw_mhz
let tvsave = tv

* differential loop, current injection
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
alter @iinjn[acphase] = 180
ac dec 40 10 20g
let inet = -(i(vinjp) - i(vinjn))
let iamp = inet - 2
let ti = -iamp / inet
let tv = ac1.tvsave
let tdm = (tv * ti - 1) / (tv + ti + 2)
let tdmdb = db(tdm)
let tdmph = cph(tdm) * 180 / pi
meas ac dm_ugf when tdmdb=0 fall=1
meas ac dm_phase find tdmph when tdmdb=0 fall=1
let pm_deg = 180 + dm_phase
let loop_ugf_mhz = dm_ugf / 1e6
print pm_deg loop_ugf_mhz

* common-mode loop from the vcm pin, t = h / (1 - h)
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @vcmota[acmag] = 1
ac dec 40 10 20g
let hcm = (v(ap) + v(an)) / 2 / v(vcmota)
let tcm = hcm / (1 - hcm)
let tcmdb = db(tcm)
let tcmph = cph(tcm) * 180 / pi
meas ac cm_ugf when tcmdb=0 fall=1
meas ac cm_phase find tcmph when tcmdb=0 fall=1
let cm_pm_deg = 180 + cm_phase
let cm_ugf_mhz = cm_ugf / 1e6
print cm_pm_deg cm_ugf_mhz

* the same circuit from a supply ramp, settled state against the op above
alterparam ramp = 1
reset
save all @n.xota.xm2.nsg13_lv_nmos[ids] @n.xota.xm4.nsg13_lv_nmos[ids]
tran 0.2n 600n 0 0.2n uic
let tailcur = @n.xota.xm2.nsg13_lv_nmos[ids]
let sinkcur = @n.xota.xm4.nsg13_lv_nmos[ids]
meas tran tran_outp find v(ap) at=600n
meas tran tran_outn find v(an) at=600n
meas tran tran_tail find tailcur at=600n
meas tran tran_sink find sinkcur at=600n
let op_out_error_mv = 1e3 * max(abs(tran_outp - {$opplot}.op_outp), abs(tran_outn - {$opplot}.op_outn))
let op_tail_error_pct = 100 * abs(tran_tail * 1e6 / {$opplot}.op_tail_ua - 1)
let op_sink_error_pct = 100 * abs(tran_sink * 1e6 / {$opplot}.op_sink_ua - 1)
print op_out_error_mv op_tail_error_pct op_sink_error_pct
.endc
.end
