integrator loop gain and power
.include spice/summer.spice
.option method=gear reltol=1e-4 rshunt=1e11
.param ramp = 0

* supplies and references
vdut vdda_dut 0 dc {vdd} pwl(0 {vdd*(1-ramp)} 100n {vdd})
vaux vdda 0 dc {vdd} pwl(0 {vdd*(1-ramp)} 100n {vdd})
vddd vddd 0 dc {vdd}
vcmsrc vcmsrc 0 dc {vdd/2} pwl(0 {vdd/2*(1-ramp)} 100n {vdd/2})
rcm vcmsrc vcm 50
vcmota vcmotasrc 0 dc {vdd/2} ac 0 pwl(0 {vdd/2*(1-ramp)} 100n {vdd/2})
rcmota vcmotasrc vcmota 50
vrefsrc vrefsrc 0 0.3
rref vrefsrc vref 1k
cref vref 0 2p

* the real bias block; ibn_lad feeds the open-loop copy
xbias vref ibn_int ibn_sum ibn_sub ibn_lad ibn_main ibn_eld ibn_res
+ ibp_lad ibp_main ibp_eld ibp_res vdda 0 bias

* bias outputs of blocks left out, held near the voltage of the diodes they feed
vmain ibn_main 0 0.5
veld ibn_eld 0 0.5
vres ibn_res 0 0.5
vplad ibp_lad 0 {vdd-0.55}
vpmain ibp_main 0 {vdd-0.55}
vpeld ibp_eld 0 {vdd-0.55}
vpres ibp_res 0 {vdd-0.55}

* modulator input through a source impedance
rsrcp vcm inp 50
rsrcn vcm inn 50

* loop under test, network copied from spice/integrator.spice
xota sump sumn ap an vcmota ibn_int vdda_dut 0 ota_integrator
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

* dc path across the integrating capacitors, pole near 21 Hz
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

* open-loop copy for dc gain
* A slow bench servo holds its inputs at vcm plus the differential that zeroes its output,
* because a plain unity-gain servo also ties the input common mode to the output and has a
* second operating point with the pair starved.
xolota olip olin olap olan vcmota ibn_lad vdda 0 ota_integrator
eolservo olservo_raw 0 olap olan -1000
rolservo olservo_raw olservo 1g
colservo olservo 0 1
eolp olip_dc vcmota olservo 0 0.5
eoln olin_dc vcmota olservo 0 -0.5
vold olip olip_dc dc 0 ac 0
voldn olin olin_dc dc 0 ac 0

* open-loop copy sees the summer input as 2.667k into a virtual ground
rolp olap vcm 2667
roln olan vcm 2667
colap olap 0 0.3p
colan olan 0 0.3p

* summer as the real load, its own loads as in the stage
xsum bp bn eldp eldn yp yn vcm ibn_sum vdda 0 summer
celdp eldp 0 0.3p
celdn eldn 0 0.3p
ccompp yp 0 0.3p
ccompn yn 0 0.3p
xlat yp yn latp latn sump2 sumn2 vcm 0 0 0 0 vddd 0 0 0 0 vddd vddd 0 lattice
xsub latp latn sump2 sumn2 resp resn vcm ibn_sub vdda 0 subtractor
cwlp latp 0 30f
cwln latn 0 30f
cresdacp sump2 0 0.33p
cresdacn sumn2 0 0.33p
rnextp resp vcm 2k
rnextn resn vcm 2k
cnextp resp 0 0.52p
cnextn resn 0 0.52p

* The lattice's delay capacitors whose switches are off (code 16) have no dc path, and the
* operating point fails on them. 10G to vcm holds them where their leakage would.
rdlya0 xlat.da0 vcm 10g
rdlya1 xlat.da1 vcm 10g
rdlya2 xlat.da2 vcm 10g
rdlya3 xlat.da3 vcm 10g
rdlyb0 xlat.db0 vcm 10g
rdlyb1 xlat.db1 vcm 10g
rdlyb2 xlat.db2 vcm 10g
rdlyb3 xlat.db3 vcm 10g

* The solver finds the bias block's zero-current state or a starved pair unless it starts
* near the real operating point.
.nodeset v(xbias.gate)={vdd-0.75} v(xbias.a)=0.39 v(xbias.vcp)=0.14 v(xbias.vcn)=0.66
.nodeset v(ap)={vdd/2} v(an)={vdd/2} v(bp)={vdd/2} v(bn)={vdd/2} v(sump)={vdd/2} v(sumn)={vdd/2}
.nodeset v(olap)={vdd/2} v(olan)={vdd/2} v(yp)={vdd/2} v(yn)={vdd/2} v(resp)={vdd/2} v(resn)={vdd/2}
.nodeset v(xota.firstp)={vdd-0.57} v(xota.firstn)={vdd-0.57} v(xolota.firstp)={vdd-0.57}
.nodeset v(xolota.firstn)={vdd-0.57} v(xsum.xota.firstp)={vdd-0.58} v(xsum.xota.firstn)={vdd-0.58}
.nodeset v(xsub.xx1.firstp)={vdd-0.55} v(xsub.xx1.firstn)={vdd-0.55}
.nodeset v(xlat.gainb0)={vdd} v(xlat.gainb1)={vdd} v(xlat.gainb2)={vdd} v(xlat.gainb3)={vdd}
.nodeset v(xlat.gainb4)=0 v(xlat.da0)={vdd/2} v(xlat.da1)={vdd/2} v(xlat.da2)={vdd/2}
.nodeset v(xlat.da3)={vdd/2} v(xlat.da4)={vdd/2} v(xlat.db0)={vdd/2} v(xlat.db1)={vdd/2}
.nodeset v(xlat.db2)={vdd/2} v(xlat.db3)={vdd/2} v(xlat.db4)={vdd/2} v(xlat.gp0)={vdd/2}
.nodeset v(xlat.gp1)={vdd/2} v(xlat.gp2)={vdd/2} v(xlat.gp3)={vdd/2} v(xlat.gp4)={vdd/2}
.nodeset v(xlat.gn0)={vdd/2} v(xlat.gn1)={vdd/2} v(xlat.gn2)={vdd/2} v(xlat.gn3)={vdd/2}
.nodeset v(xlat.gn4)={vdd/2}

.control
set num_threads=1
save all

* operating point, compared with a short transient from it below
op
let op_cm_mv = ((v(ap) + v(an)) / 2 - v(vcmota)) * 1e3
let op_dm_mv = (v(ap) - v(an)) * 1e3
let op_supply_ua = -i(vdut) * 1e6
let op_tail_ua = @n.xota.xm2.nsg13_lv_nmos[ids] * 1e6
let op_cm_tail_ua = @n.xota.xm3.nsg13_lv_nmos[ids] * 1e6
let op_bias_ua = @n.xota.xm1.nsg13_lv_nmos[ids] * 1e6
print op_cm_mv op_dm_mv op_supply_ua op_tail_ua op_cm_tail_ua op_bias_ua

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
let hcmdb = db(hcm)
meas ac cm_peak_db max hcmdb
print cm_pm_deg cm_ugf_mhz cm_peak_db
alter @vcmota[acmag] = 0

* 200 ns of transient from the operating point: the outputs and supply current must stay
* where the operating point put them
tran 0.2n 200n
let outcm = (v(ap) + v(an)) / 2 - v(vcmota)
let outdm = v(ap) - v(an)
let idut = -i(vdut)
meas tran tran_cm find outcm at=200n
meas tran tran_dm find outdm at=200n
meas tran tran_supply find idut at=200n
let op_tran_cm_mv = tran_cm * 1e3 - op1.op_cm_mv
let op_tran_dm_mv = tran_dm * 1e3 - op1.op_dm_mv
let op_tran_supply_pct = 100 * (tran_supply * 1e6 - op1.op_supply_ua) / op1.op_supply_ua
print op_tran_cm_mv op_tran_dm_mv op_tran_supply_pct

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
