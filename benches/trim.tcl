# Inter-stage gain of the residue path, and the residue of the whole stage at the codes that
# make trim found for this corner or sample on transistors. The replay's check against the
# whole stage at those codes is made by make trim, not here.

source [file join [file dirname [info script]] .. tcl replay.tcl]
source [file join [file dirname [info script]] .. tcl trimtable.tcl]

set root [pwd]
set dir [spicerun::env SIGNOFF_DIR]
set header [spicerun::env SIGNOFF_HEADER]
set netlist [spicerun::env SIGNOFF_NETLIST]
replay::snapshot $dir

# residue path alone, divided by the main DAC level measured in the same run
source [file join [file dirname [info script]] residue_gain.tcl]
set gain_values [residue_gain::measure $dir $header $netlist $root]
puts "ig_vv = [format %.4f [dict get $gain_values gain]]"
puts "ig_retries = [dict get $gain_values retries]"

# whole stage at the codes found for this corner or sample
set corner [spicerun::env SIGNOFF_CORNER]
set seed [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? $::env(SIGNOFF_SEED) : "none"}]
# Without codes found on these very netlists the leakage is not measured: the bench says
# why and prints no leakage figure, so the leakage rows fail while ig_vv still stands.
if {[catch {trimtable::lookup [trimtable::read $root/benches/trim_codes.tsv] $corner $seed \
        [replay::checksum $netlist $corner $seed]} codes]} {
    puts "no trim codes: $codes"
    exit 0
}
set dly [dict get $codes dly]
set gain [dict get $codes gain]

set deck $dir/stage_trim.sp
set data [replay::stage_deck $deck $header $netlist $dly $gain]
lassign [spicerun::run_tolerant $deck {finished mismatch_draw}] values retries
puts "stage_retries = $retries"
set rows [sinefit::read_columns $data 66]
set stage [replay::measure $rows]
unset rows
puts "leakage_dbfs = [format %.2f [dict get $stage leakage_dbfs]]"
puts "leakage_phase_rad = [format %.4f [dict get $stage phase]]"
puts "leakage_floor_dbfs = [format %.2f [dict get $stage floor_dbfs]]"
puts "residue_peak_v = [format %.3f [dict get $stage peak]]"
puts "dly_code = $dly"
puts "gain_code = $gain"
