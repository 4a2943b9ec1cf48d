# Loop gain of the bias V-to-I converter, opened at the sense input of its error
# amplifier (Middlebrook voltage injection: the sense node is driven by 18 kOhm, the
# amplifier gate it feeds is a few fF).

source [file join [file dirname [info script]] .. tcl spicerun.tcl]

set dir [spicerun::env SIGNOFF_DIR]
set netlist [spicerun::slurp [spicerun::env SIGNOFF_NETLIST]]

# the pair device on sense, found by its nets, as the extraction renames it
set pair [spicerun::device_on $netlist bias {a sense tail}]
set opened [spicerun::rewire $netlist bias $pair 2 sense sense_loop]
set opened [spicerun::append_to $opened bias {"vloop sense_loop sense dc 0 ac 1"}]
spicerun::write $dir/opened.spice $opened

spicerun::write $dir/bias_loop.sp "bias loop gain
[spicerun::header].include $dir/opened.spice

vdda vdda 0 {vdd}
vrefsrc vref_ideal 0 0.3
rref vref_ideal vref 1k
cref vref 0 2p
xdut vref ibn_int ibn_sum ibn_sub ibn_lad ibn_main ibn_eld ibn_res
+ ibp_lad ibp_main ibp_eld ibp_res vdda 0 bias

* output pins held near the voltage of the diodes they feed
vint ibn_int 0 0.5
vsum ibn_sum 0 0.5
vsub ibn_sub 0 0.5
vlad ibn_lad 0 0.5
vmain ibn_main 0 0.5
veld ibn_eld 0 0.5
vres ibn_res 0 0.5
vplad vdda ibp_lad 0.55
vpmain vdda ibp_main 0.55
vpeld vdda ibp_eld 0.55
vpres vdda ibp_res 0.55

.control
set num_threads=1
ac dec 40 100 10g
let loop = -v(xdut.sense)/v(xdut.sense_loop)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac dc_gain_db find loop_db at=100
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase at=unity_hz
let pm_deg = 180 + phase_at_unity
let ugf_mhz = unity_hz/1e6
print pm_deg ugf_mhz
tran 1n 2u
meas tran i_unit_ua avg i(vint) from=1.5u to=2u
let i_unit_ua = i_unit_ua*1e6
print i_unit_ua
.endc
.end
"

set values [spicerun::run $dir/bias_loop.sp {pm_deg dc_gain_db ugf_mhz i_unit_ua}]
foreach name {pm_deg dc_gain_db ugf_mhz i_unit_ua} {
    puts "$name = [dict get $values $name]"
}
