# Residue after trim on the whole stage, and the inter-stage gain of the residue path.
# Until the model finds the codes, the stage is measured at delay and gain codes 16.

source [file join [file dirname [info script]] .. tcl spicerun.tcl]
source [file join [file dirname [info script]] .. tcl sinefit.tcl]

set root [pwd]
set dir [spicerun::env SIGNOFF_DIR]
set header [spicerun::env SIGNOFF_HEADER]
set netlist [spicerun::env SIGNOFF_NETLIST]

set ts 10e-9
set tstart 20e-9
set settle 32
set count 256
set cycles [expr {127.0 / 2048}]
set dly 16
set gain 16

proc levels {names} {
    global root
    set text ""
    foreach name $names {
        append text ".include $root/spice/$name.spice\n"
    }
    return $text
}

# residue path alone: residue DAC toggled by one level at 1 MHz, lattice input at vcm. The
# retimers see a 5 ns clock pulse every 250 ns, enough to pass each code change, so the
# simulator takes long steps while nothing switches.
set ones {}
for {set k 1} {$k <= 15} {incr k} {
    if {$k < 8} {
        lappend ones "vc$k c$k 0 pwl(0 0 20n {vddd})"
    } elseif {$k == 8} {
        lappend ones "vc$k c${k}_src 0 pulse(0 {vddd} 100n 100p 100p 500n 1u)\nrc$k c${k}_src c$k 100"
    } else {
        lappend ones "vc$k c$k 0 0"
    }
}
spicerun::write $dir/residue_gain.sp "residue path gain at 1 MHz
.include $header
.include $netlist
[levels {retime dac resdac}]
* supplies and references ramp up, so no operating point of the latches is needed
vdda vdda 0 pwl(0 0 20n {vdd})
vddd vddd 0 pwl(0 0 20n {vddd})
vcmsrc vcm_src 0 pwl(0 0 20n {vdd/2})
rcm vcm_src vcm 50
ccm vcm 0 20p
vrefsrc vref_src 0 pwl(0 0 20n 0.3)
rref vref_src vref 1k
vclk clk_src 0 pulse(0 {vddd} 50n 50p 50p 4.95n 250n)
rclk clk_src clk 50
[join $ones \n]

* lattice input held at vcm through the summer's output impedance
ryp vcm_src yp 50
ryn vcm_src yn 50

* main and ELD outputs into virtual grounds
vmain_p mainp 0 pwl(0 0 20n {vdd/2})
vmain_n mainn 0 pwl(0 0 20n {vdd/2})
veld_p eldp 0 pwl(0 0 20n {vdd/2})
veld_n eldn 0 pwl(0 0 20n {vdd/2})

vd0 dly0 0 0
vd1 dly1 0 0
vd2 dly2 0 0
vd3 dly3 0 0
vd4 dly4 0 pwl(0 0 20n {vddd})
vg0 gain0 0 0
vg1 gain1 0 0
vg2 gain2 0 0
vg3 gain3 0 0
vg4 gain4 0 pwl(0 0 20n {vddd})

vcm2 cm2 0 pwl(0 0 20n {vdd/2})
rl_p resp cm2 2k
cl_p resp 0 0.5p
rl_n resn cm2 2k
cl_n resn 0 0.5p

xbias vref ibn_int ibn_sum ibn_sub ibn_lad ibn_main ibn_eld ibn_res
+ ibp_lad ibp_main ibp_eld ibp_res vdda 0 bias
vint ibn_int 0 0.5
vsum ibn_sum 0 0.5
vlad ibn_lad 0 0.5
vplad vdda ibp_lad 0.55
xclock clk clkc clkr clkrb vddd 0 clkbuf
xretime c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 cb15 clkr clkrb
+ e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15
+ eb1 eb2 eb3 eb4 eb5 eb6 eb7 eb8 eb9 eb10 eb11 eb12 eb13 eb14 eb15
+ m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15
+ mb1 mb2 mb3 mb4 mb5 mb6 mb7 mb8 mb9 mb10 mb11 mb12 mb13 mb14 mb15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 vddd 0 retime
xdac m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15
+ mb1 mb2 mb3 mb4 mb5 mb6 mb7 mb8 mb9 mb10 mb11 mb12 mb13 mb14 mb15
+ e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15
+ eb1 eb2 eb3 eb4 eb5 eb6 eb7 eb8 eb9 eb10 eb11 eb12 eb13 eb14 eb15
+ mainp mainn eldp eldn ibp_main ibp_eld ibn_main ibn_eld vdda vddd 0 dac
xresdac m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15
+ mb1 mb2 mb3 mb4 mb5 mb6 mb7 mb8 mb9 mb10 mb11 mb12 mb13 mb14 mb15
+ sump sumn ibp_res ibn_res vdda vddd 0 resdac
xlattice yp yn latp latn sump sumn vcm dly0 dly1 dly2 dly3 dly4
+ gain0 gain1 gain2 gain3 gain4 vddd 0 lattice
xsub latp latn sump sumn resp resn vcm ibn_sub vdda 0 subtractor
.option method=gear reltol=1e-3
.control
set num_threads=1
save resp resn
tran 1n 2.55u 0 5n uic
let residue = v(resp) - v(resn)
meas tran high1 avg residue from=950n to=1040n
meas tran low1 avg residue from=1450n to=1540n
meas tran high2 avg residue from=1950n to=2040n
meas tran low2 avg residue from=2450n to=2540n
let ig_vv = (high1 + high2 - low1 - low2) / 2 / (1/15)
print ig_vv
.endc
.end
"
lassign [spicerun::run_tolerant $dir/residue_gain.sp ig_vv] gain_values retries
puts "ig_vv = [format %.4f [dict get $gain_values ig_vv]]"
puts "ig_retries = $retries"

# Mismatch samples stop here. Their leakage row wants codes found on each sample by the
# tester procedure, which runs on the model (not built yet), and a whole-stage run costs
# about 80 CPU minutes, so the samples give the inter-stage gain alone for now.
if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
    exit 0
}

# whole stage, band-edge tone
set stop [expr {$tstart + ($settle + $count + 1) * $ts}]
spicerun::write $dir/stage_trim.sp "whole stage at the band-edge tone
.include $header
.include $netlist
[levels {integrator summer quantizer retime dac resdac stage}].include $root/benches/stage_fixture.spice
.param ts=$ts tstart=$tstart clocked=1 ramped=1 udc=0 dlycode=$dly gaincode=$gain
.param ftone=[expr {$cycles / $ts}] amplitude={0.5*10**(-2/20)/2}
.option method=gear reltol=1e-3
.control
set num_threads=1
save resp resn
tran 1n $stop 0 0.2n uic
wrdata $dir/stage_trim.dat v(resp,resn)
echo finished = 1
.endc
.end
"
lassign [spicerun::run_tolerant $dir/stage_trim.sp finished] finished retries
puts "stage_retries = $retries"
set rows [sinefit::read_columns $dir/stage_trim.dat 2]

# one value a clock: the residue averaged over ten points of each period
set clocks {}
for {set k $settle} {$k < $settle + $count} {incr k} {
    set times {}
    for {set j 0} {$j < 10} {incr j} {
        lappend times [expr {$tstart + ($k + ($j + 0.5) / 10.0) * $ts}]
    }
    set sum 0.0
    foreach value [sinefit::sample_at $rows 1 $times] { set sum [expr {$sum + $value}] }
    lappend clocks [expr {$sum / 10.0}]
}

set fit [sinefit::fit $clocks $cycles $count]
puts "leakage_dbfs = [format %.2f [sinefit::leakage_dbfs [dict get $fit amplitude]]]"
puts "leakage_phase_rad = [format %.4f [dict get $fit phase]]"

# fit floor: the same fit six bins either side of the tone
set floor {}
foreach bins {121 133} {
    set off [sinefit::fit $clocks [expr {$bins / 2048.0}] $count]
    lappend floor [list $bins [sinefit::leakage_dbfs [dict get $off amplitude]]]
}
puts "leakage_floor_dbfs = [format %.2f [lindex [sinefit::worst $floor] 1]]"
puts "dly_code = $dly"
puts "gain_code = $gain"
