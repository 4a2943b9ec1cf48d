# Trim search on transistors by replay, at the trim point of this corner or sample: one
# whole-stage run at codes 16 and 16 records y and the register outputs, then the tester
# procedure measures the residue path alone, driven by that record, at each code it asks.
# A second whole-stage run at the found codes checks the replay there. The table's
# replay_error_db is the worse of the two checks.

source [file join [file dirname [info script]] .. tcl replay.tcl]
source [file join [file dirname [info script]] .. tcl tester.tcl]
source [file join [file dirname [info script]] .. tcl trimtable.tcl]

set dir [spicerun::env SIGNOFF_DIR]
set header [spicerun::env SIGNOFF_HEADER]
set netlist [spicerun::env SIGNOFF_NETLIST]
replay::snapshot $dir
set corner [spicerun::env SIGNOFF_CORNER]
set seed [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? $::env(SIGNOFF_SEED) : "none"}]
set overrides [replay::trim_point]

# record
set deck $dir/record.sp
set data [replay::stage_deck $deck $header $netlist 16 16 $overrides]
lassign [spicerun::run_tolerant $deck {finished mismatch_draw}] values retries
puts "record_retries = $retries"
set stage_draw [dict get $values mismatch_draw]
set rows [sinefit::read_columns $data 66]
set stage [replay::measure $rows]
replay::drive_file $dir/drive.spice $rows
unset rows

proc replay_at {dly gain} {
    global dir header netlist overrides stage_draw
    set deck $dir/replay_${dly}_$gain.sp
    set data [replay::path_deck $deck $header $netlist $dir/drive.spice $dly $gain $overrides]
    set values [spicerun::run $deck {finished mismatch_draw}]
    if {[dict get $values mismatch_draw] != $stage_draw} {
        error "replay draws another die: [dict get $values mismatch_draw] against $stage_draw"
    }
    return [replay::measure [sinefit::read_columns $data 2]]
}

# the replay must hold the whole stage's phasor at the recording codes
set replayed [replay_at 16 16]
set error_db [replay::phasor_error_db $replayed $stage]
puts "mismatch_draw = $stage_draw"
puts "stage_leakage_dbfs = [format %.2f [dict get $stage leakage_dbfs]]"
puts "replay_leakage_dbfs = [format %.2f [dict get $replayed leakage_dbfs]]"
puts "replay_error_db = [format %.2f $error_db]"
if {$error_db > -50} {
    error "trim_search: the replay misses the whole stage by $error_db dB under the tone"
}

set result [tester::trim replay_at]
set found [replay_at [dict get $result dly] [dict get $result gain]]

# the whole stage at the found codes, and the replay against it there
set deck $dir/record_found.sp
set data [replay::stage_deck $deck $header $netlist [dict get $result dly] [dict get $result gain] $overrides]
lassign [spicerun::run_tolerant $deck {finished mismatch_draw}] values retries
puts "found_record_retries = $retries"
if {[dict get $values mismatch_draw] != $stage_draw} {
    error "trim_search: the record at the found codes draws another die"
}
set rows [sinefit::read_columns $data 66]
set found_stage [replay::measure $rows]
replay::drive_file $dir/drive.spice $rows
unset rows
set found_replay [replay_at [dict get $result dly] [dict get $result gain]]
set found_error_db [replay::phasor_error_db $found_replay $found_stage]
puts "found_stage_leakage_dbfs = [format %.2f [dict get $found_stage leakage_dbfs]]"
puts "found_stage_floor_dbfs = [format %.2f [dict get $found_stage floor_dbfs]]"
puts "found_replay_error_db = [format %.2f $found_error_db]"
if {$found_error_db > -50} {
    error "trim_search: at the found codes the replay misses the whole stage by $found_error_db dB under the tone"
}
puts "dly_code = [dict get $result dly]"
puts "gain_code = [dict get $result gain]"
puts "measurements = [dict get $result measurements]"
puts "leakage_dbfs = [format %.2f [dict get $found leakage_dbfs]]"
puts "floor_dbfs = [format %.2f [dict get $found floor_dbfs]]"
puts "residue_peak_v = [format %.3f [dict get $found peak]]"
puts "seed = [expr {$seed eq "none" ? 0 : $seed}]"

# the row that make trim collects into the code table
set row [dict create corner $corner seed $seed dly [dict get $result dly] gain [dict get $result gain] \
    measurements [dict get $result measurements] \
    leakage_dbfs [format %.2f [dict get $found leakage_dbfs]] \
    floor_dbfs [format %.2f [dict get $found floor_dbfs]] \
    replay_error_db [format %.2f [expr {max($error_db, $found_error_db)}]] mismatch_draw $stage_draw \
    checksum [replay::checksum $netlist $corner $seed]]
trimtable::write $dir/trim_row.tsv [list $row] "benches/trim_search.tcl"
