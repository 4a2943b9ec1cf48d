integrator loop gain and power
.include spice/summer.spice
.option method=gear reltol=1e-4
.param ramp = 0

* supplies and references
vdut vdda_dut 0 dc {vdd} pwl(0 {vdd*(1-ramp)} 100n {vdd})
vaux vdda 0 dc {vdd} pwl(0 {vdd*(1-ramp)} 100n {vdd})
vddd vddd 0 dc {vdd}
vcmsrc vcmsrc 0 dc 0.6 pwl(0 {0.6*(1-ramp)} 100n 0.6)
rcm vcmsrc vcm 50
vcmota vcmotasrc 0 dc 0.6 ac 0 pwl(0 {0.6*(1-ramp)} 100n 0.6)
rcmota vcmotasrc vcmota 50
iint 0 ibias dc 16.67u pwl(0 {16.67u*(1-ramp)} 100n 16.67u)
isum 0 ibsum dc 16.67u pwl(0 {16.67u*(1-ramp)} 100n 16.67u)
isubb 0 ibsub dc 16.67u pwl(0 {16.67u*(1-ramp)} 100n 16.67u)

* modulator input through a source impedance
rsrcp vcm inp 50
rsrcn vcm inn 50

* loop under test, network copied from spice/integrator.spice
xota sump sumn ap an vcmota ibias vdda_dut 0 ota_integrator
xrinp inp sump 0 rppd w=2e-6 l=15.2e-6 m=1 b=0
xrinn inn sumn 0 rppd w=2e-6 l=15.2e-6 m=1 b=0
xc1 sump bn cap_cmim w=35.3e-6 l=35.3e-6 m=1
xc2 sump bn cap_cmim w=35.3e-6 l=35.3e-6 m=1
xc3 sump bn cap_cmim w=35.3e-6 l=35.3e-6 m=1
xc4 sump bn cap_cmim w=35.3e-6 l=35.3e-6 m=1
xc5 sumn bp cap_cmim w=35.3e-6 l=35.3e-6 m=1
xc6 sumn bp cap_cmim w=35.3e-6 l=35.3e-6 m=1
xc7 sumn bp cap_cmim w=35.3e-6 l=35.3e-6 m=1
xc8 sumn bp cap_cmim w=35.3e-6 l=35.3e-6 m=1
* dc path for the operating point only, pole near 16 Hz
rdcp sump bn 1g
rdcn sumn bp 1g

cwsp sump 0 30f
cwsn sumn 0 30f
cwxp bp 0 90f
cwxn bn 0 90f

* main dac output capacitance, its current is not part of this bench
cdacp sump 0 0.3p
cdacn sumn 0 0.3p

* break points, voltage and current injection per side
vinjp bp ap dc 0 ac 0
vinjn bn an dc 0 ac 0
iinjp 0 ap dc 0 ac 0
iinjn 0 an dc 0 ac 0

* open-loop copy for dc gain, dc servo through large inductors
xolota olip olin olap olan vcmota ibol vdda 0 ota_integrator
iol 0 ibol dc 16.67u
lservop olap olin 1g
lservon olan olip 1g
colp oldrive olip 1
coln oldriven olin 1
vold oldrive 0 dc 0 ac 0
voldn oldriven 0 dc 0 ac 0

* open-loop copy sees the summer input as 2.667k into a virtual ground
rolp olap vcm 2667
roln olan vcm 2667
colap olap 0 0.3p
colan olan 0 0.3p

* summer as the real load, its own loads as in the stage
xsum bp bn eldp eldn yp yn vcm ibsum vdda 0 summer
celdp eldp 0 0.3p
celdn eldn 0 0.3p
ccompp yp 0 0.3p
ccompn yn 0 0.3p
xlat yp yn latp latn sump2 sumn2 vcm 0 0 0 0 vddd 0 0 0 0 vddd vddd 0 lattice
xsub latp latn sump2 sumn2 resp resn vcm ibsub vdda 0 subtractor
cwlp latp 0 30f
cwln latn 0 30f
cresdacp sump2 0 0.33p
cresdacn sumn2 0 0.33p
rnextp resp vcm 2k
rnextn resn vcm 2k
cnextp resp 0 0.52p
cnextn resn 0 0.52p

.control
set num_threads=1
save all


* open-loop dc gain
alter @vold[acmag] = 0.5
alter @voldn[acmag] = 0.5
alter @voldn[acphase] = 180
ac dec 10 10 100
let aolopen = (v(olap) - v(olan)) / (v(olip) - v(olin))
let aolopendb = db(aolopen)
meas ac dc_gain_db find aolopendb at=10
print dc_gain_db
alter @vold[acmag] = 0
alter @voldn[acmag] = 0

* differential loop, voltage injection
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
alter @vinjn[acphase] = 180
ac dec 40 10 20g
let tv = -(v(ap) - v(an)) / (v(bp) - v(bn))
let aol = (v(ap) - v(an)) / (v(sump) - v(sumn))
let aoldb = db(aol)
meas ac gbw when aoldb=0 fall=1
let gbw_mhz = gbw / 1e6
print gbw_mhz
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
let tv = ac2.tvsave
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
let outcm = (v(ap) + v(an)) / 2 - v(vcmota)
meas tran cm_offset find outcm at=600n
let cm_offset_mv = cm_offset * 1e3
print power_mw cm_offset_mv
.endc
.end
