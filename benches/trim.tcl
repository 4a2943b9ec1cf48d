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

# residue path alone, divided by the main DAC level measured in the same run
source [file join [file dirname [info script]] residue_gain.tcl]
set gain_values [residue_gain::measure $dir $header $netlist $root]
puts "ig_vv = [format %.4f [dict get $gain_values gain]]"
puts "ig_retries = [dict get $gain_values retries]"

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
[levels {integrator summer quantizer dac stage}].include $root/benches/stage_fixture.spice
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
