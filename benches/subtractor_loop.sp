subtractor ota loop gain and power
.option method=gear reltol=1e-4
.param ramp = 0

* supplies and references
vdut vdda_dut 0 dc {vdd} pwl(0 {vdd*(1-ramp)} 100n {vdd})
vaux vdda 0 dc {vdd} pwl(0 {vdd*(1-ramp)} 100n {vdd})
vddd vddd 0 dc {vdd}
vcmsrc vcmsrc 0 dc 0.6
rcm vcmsrc vcm 50
vcmota vcmotasrc 0 dc 0.6 ac 0 pwl(0 {0.6*(1-ramp)} 100n 0.6)
rcmota vcmotasrc vcmota 50
isub 0 ibias dc 16.67u pwl(0 {16.67u*(1-ramp)} 100n 16.67u)
itsub 0 ibtsub dc 16.67u pwl(0 {16.67u*(1-ramp)} 100n 16.67u)

* summer output y through 50 ohm into the real lattice, delay and gain codes at 16
ryp vcm yp 50
ryn vcm yn 50
xlat yp yn latp latn sump sumn vcm 0 0 0 0 vddd 0 0 0 0 vddd vddd 0 lattice
cwlp latp 0 30f
cwln latn 0 30f

* loop under test: xschem/subtractor.sch copied with its values so the loop can be opened
xota sumn sump ap an vcmota ibias vdda 0 ota_subtractor
xrlp latp sump 0 rppd w=1e-6 l=15.09e-6 m=1 b=0
xrln latn sumn 0 rppd w=1e-6 l=15.09e-6 m=1 b=0
xrfp sump bp 0 rppd w=1e-6 l=291.5e-6 m=1 b=0
xrfn sumn bn 0 rppd w=1e-6 l=291.5e-6 m=1 b=0
xcfp sump bp cap_cmim w=11.81e-6 l=11.81e-6 m=1
xcfn sumn bn cap_cmim w=11.81e-6 l=11.81e-6 m=1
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

* real subtractor cell from a supply ramp for power and start-up, same loads
xtlat yp yn tlatp tlatn tsump tsumn vcm 0 0 0 0 vddd 0 0 0 0 vddd vddd 0 lattice
xtsub tlatp tlatn tsump tsumn tresp tresn vcmota ibtsub vdda_dut 0 subtractor
ctlp tlatp 0 30f
ctln tlatn 0 30f
ctsp tsump 0 0.33p
ctsn tsumn 0 0.33p
rtloadp tresp vcm 2k
rtloadn tresn vcm 2k
ctloadp tresp 0 0.52p
ctloadn tresn 0 0.52p

.control
set num_threads=1
save all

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

* start-up from the supply ramp, then power
alterparam ramp = 1
reset
tran 0.2n 600n
let pdut = -i(vdut) * v(vdda_dut)
meas tran pavg avg pdut from=500n to=600n
let power_mw = pavg * 1e3
let outcm = (v(tresp) + v(tresn)) / 2 - v(vcmota)
meas tran cm_offset find outcm at=600n
let cm_offset_mv = cm_offset * 1e3
print power_mw cm_offset_mv
.endc
.end
