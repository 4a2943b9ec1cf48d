lattice transfer at 6.2 MHz, codes 16 and 16, with the real subtractor and bias block as its load

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm 0 {vdd/2}
vrefsrc vref_src 0 0.3
rref vref_src vref 1k

* bias block; the subtractor takes ibn_sub
xbias vref ibn_int ibn_sum ibn_sub ibn_lad ibn_main ibn_eld ibn_res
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

* summer output y through 50 ohm
vyp yp_src 0 dc {vdd/2} ac 0.5
vyn yn_src 0 dc {vdd/2} ac 0.5 180
ryp yp_src yp 50
ryn yn_src yn 50

* codes 16 and 16
edly4 dly4 0 vddd 0 1
egain4 gain4 0 vddd 0 1
vdly0 dly0 0 0
vdly1 dly1 0 0
vdly2 dly2 0 0
vdly3 dly3 0 0
vgain0 gain0 0 0
vgain1 gain1 0 0
vgain2 gain2 0 0
vgain3 gain3 0 0

xlat yp yn latp latn sump sumn vcm dly0 dly1 dly2 dly3 dly4 gain0 gain1 gain2 gain3 gain4
+ vddd 0 lattice
xsub latp latn sump sumn resp resn vcm ibn_sub vdda 0 subtractor

* second-stage load
rlp resp vcm 2k
rln resn vcm 2k
clp resp 0 0.52p
cln resn 0 0.52p

.control
set num_threads=1
let freq = 127 / 2048 * 100e6
ac lin 1 $&freq $&freq
let h = (v(latp) - v(latn)) / (v(yp) - v(yn))
let lattice_gain_db = db(h)
let lattice_phase_deg = cph(h) * 180 / pi
print lattice_gain_db lattice_phase_deg
.endc
.end
