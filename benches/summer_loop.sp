summer loop gain, eld step and power
* models and netlists are put in ahead of this by benches/summer_loop.tcl
* KLU read the same margins and ELD step as the default solver at tt in 62% of the CPU time
.option method=gear reltol=1e-4 rshunt=1e11 klu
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

* the real bias block; ibn_int feeds the summer of the eld step, ibn_lad its subtractor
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

* integrator output is a closed-loop ota, modelled as 50 ohm from vcm
rxp vcm xp 50
rxn vcm xn 50

* loop under test, network copied from spice/summer.spice
xota eldp eldn ap an vcmota ibn_sum vdda_dut 0 ota_summer
xrsp xp eldp 0 rppd w=2e-6 l=20.31e-6 m=1 b=0
xrsn xn eldn 0 rppd w=2e-6 l=20.31e-6 m=1 b=0
xrfp eldp bn 0 rppd w=2e-6 l=20.31e-6 m=1 b=0
xrfn eldn bp 0 rppd w=2e-6 l=20.31e-6 m=1 b=0
cwep eldp 0 30f
cwen eldn 0 30f
cwyp bp 0 80f
cwyn bn 0 80f

* eld dac output capacitance
celdp eldp 0 0.3p
celdn eldn 0 0.3p

* break points, voltage and current injection per side
vinjp bp ap dc 0 ac 0
vinjn bn an dc 0 ac 0
iinjp 0 ap dc 0 ac 0
iinjn 0 an dc 0 ac 0

* 15 preamplified comparator inputs, 0.42 pF in all, kickback left out
ccompp bp 0 0.42p
ccompn bn 0 0.42p

* real lattice and subtractor, delay and gain codes at 16
xlat bp bn latp latn sump sumn vcm 0 0 0 0 vddd 0 0 0 0 vddd vddd 0 lattice
xsub latp latn sump sumn resp resn vcm ibn_sub vdda 0 subtractor
cwlp latp 0 30f
cwln latn 0 30f
cresdacp sump 0 0.3p
cresdacn sumn 0 0.3p

* second stage input, 2k parallel 0.5p into a virtual ground at vcm
rnextp resp vcm 2k
rnextn resn vcm 2k
cnextp resp 0 0.5p
cnextn resn 0 0.5p

* real summer for the eld step, same loads
xsum txp txn teldp teldn typ tyn vcm ibn_int vdda 0 summer
rtxp vcm txp 50
rtxn vcm txn 50
ctep teldp 0 0.3p
cten teldn 0 0.3p
ctcp typ 0 0.42p
ctcn tyn 0 0.42p
xtlat typ tyn tlatp tlatn tsump tsumn vcm 0 0 0 0 vddd 0 0 0 0 vddd vddd 0 lattice
xtsub tlatp tlatn tsump tsumn tresp tresn vcm ibn_lad vdda 0 subtractor
ctlp tlatp 0 30f
ctln tlatn 0 30f
ctrdp tsump 0 0.3p
ctrdn tsumn 0 0.3p
rtnextp tresp vcm 2k
rtnextn tresn vcm 2k
ctnextp tresp 0 0.5p
ctnextn tresn 0 0.5p

* eld step, half the full-scale range: 62.5 uA per side with 50 ps edges
ieldp 0 teldp dc 0 pulse(0 62.5u 300n 50p 50p 1u 2u)
ieldn 0 teldn dc 0 pulse(0 -62.5u 300n 50p 50p 1u 2u)

* The lattices' delay capacitors whose switches are off (code 16) have no dc path; rshunt and
* these nodesets let the operating point converge without the transient fallback.
.nodeset v(xbias.gate)={vdd-0.75} v(xbias.a)=0.39 v(xbias.vcp)=0.14 v(xbias.vcn)=0.66
.nodeset v(ap)={vdd/2} v(an)={vdd/2} v(bp)={vdd/2} v(bn)={vdd/2} v(typ)={vdd/2} v(tyn)={vdd/2}
.nodeset v(xlat.gainb0)={vdd} v(xlat.gainb1)={vdd} v(xlat.gainb2)={vdd} v(xlat.gainb3)={vdd}
.nodeset v(xlat.gainb4)=0
.nodeset v(xtlat.gainb0)={vdd} v(xtlat.gainb1)={vdd} v(xtlat.gainb2)={vdd} v(xtlat.gainb3)={vdd}
.nodeset v(xtlat.gainb4)=0

.nodeset v(xlat.da0)={vdd/2} v(xlat.da1)={vdd/2} v(xlat.da2)={vdd/2} v(xlat.da3)={vdd/2} v(xlat.da4)={vdd/2}
.nodeset v(xlat.db0)={vdd/2} v(xlat.db1)={vdd/2} v(xlat.db2)={vdd/2} v(xlat.db3)={vdd/2} v(xlat.db4)={vdd/2}
.nodeset v(xlat.gp0)={vdd/2} v(xlat.gp1)={vdd/2} v(xlat.gp2)={vdd/2} v(xlat.gp3)={vdd/2} v(xlat.gp4)={vdd/2}
.nodeset v(xlat.gn0)={vdd/2} v(xlat.gn1)={vdd/2} v(xlat.gn2)={vdd/2} v(xlat.gn3)={vdd/2} v(xlat.gn4)={vdd/2}
.nodeset v(xtlat.da0)={vdd/2} v(xtlat.da1)={vdd/2} v(xtlat.da2)={vdd/2} v(xtlat.da3)={vdd/2} v(xtlat.da4)={vdd/2}
.nodeset v(xtlat.db0)={vdd/2} v(xtlat.db1)={vdd/2} v(xtlat.db2)={vdd/2} v(xtlat.db3)={vdd/2} v(xtlat.db4)={vdd/2}
.nodeset v(xtlat.gp0)={vdd/2} v(xtlat.gp1)={vdd/2} v(xtlat.gp2)={vdd/2} v(xtlat.gp3)={vdd/2} v(xtlat.gp4)={vdd/2}
.nodeset v(xtlat.gn0)={vdd/2} v(xtlat.gn1)={vdd/2} v(xtlat.gn2)={vdd/2} v(xtlat.gn3)={vdd/2} v(xtlat.gn4)={vdd/2}
.nodeset v(xota.firstp)={vdd-0.58} v(xota.firstn)={vdd-0.58} v(xsum.xota.firstp)={vdd-0.58}
.nodeset v(xsum.xota.firstn)={vdd-0.58} v(xsub.xx1_firstp)={vdd-0.55} v(xsub.xx1_firstn)={vdd-0.55}
.nodeset v(xtsub.xx1_firstp)={vdd-0.55} v(xtsub.xx1_firstn)={vdd-0.55} v(resp)={vdd/2} v(resn)={vdd/2}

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
print op_cm_mv op_dm_mv op_supply_ua op_tail_ua op_cm_tail_ua

* differential loop, voltage injection
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
alter @vinjn[acphase] = 180
ac dec 40 10 20g
let tv = -(v(ap) - v(an)) / (v(bp) - v(bn))
let aol = (v(ap) - v(an)) / (v(eldp) - v(eldn))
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

* start-up from the supply ramp, power, then the eld step at 300 ns; 20 ps steps read the
* step within 0.01% of 5 ps steps for a third of the time
alterparam ramp = 1
reset
tran 20p 340n 190n
let pdut = -i(vdut) * v(vdda_dut)
meas tran pavg avg pdut from=200n to=290n
let power_mw = pavg * 1e3
let outcm = (v(ap) + v(an)) / 2 - v(vcmota)
meas tran cm_offset find outcm at=290n
let cm_offset_mv = cm_offset * 1e3
let ty = v(typ) - v(tyn)
meas tran ybefore avg ty from=290n to=300n
meas tran yat5 find ty at=305.025n
meas tran yfinal avg ty from=330n to=340n
let eld_settled_pct = 100 * (yat5 - ybefore) / (yfinal - ybefore)
print power_mw cm_offset_mv eld_settled_pct
.endc
.end
