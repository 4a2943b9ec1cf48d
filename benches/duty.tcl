# Leakage at typical with the codes held and the clock at 48%, 50% and 52% duty. The ELD
# register takes the falling edge, so the duty moves t_ELD and the leakage with it. Each
# duty is one run of several consecutive records, and its reading is their mean phasor.

source [file join [file dirname [info script]] .. tcl replay.tcl]
source [file join [file dirname [info script]] .. tcl trimtable.tcl]

set root [pwd]
set dir [spicerun::env SIGNOFF_DIR]
set header [spicerun::env SIGNOFF_HEADER]
set netlist [spicerun::env SIGNOFF_NETLIST]
replay::snapshot $dir
set corner [spicerun::env SIGNOFF_CORNER]
set records 4

set codes [trimtable::lookup [trimtable::read $root/benches/trim_codes.tsv] $corner none \
    [replay::checksum $netlist $corner none]]
set dly [dict get $codes dly]
set gain [dict get $codes gain]

# the three duties run at once, one thread each
set pipes {}
foreach duty {0.48 0.50 0.52} {
    set name duty_[expr {round($duty * 100)}]
    set data [replay::stage_deck $dir/$name.sp $header $netlist $dly $gain "" $duty $records]
    lappend pipes $name $data [open "|ngspice -b $dir/$name.sp 2>@1" r]
}
# a pipe opened for reading cannot also send its output to a file, so each run's few
# lines of output are read here and kept in its log
set readings {}
foreach {name data pipe} $pipes {
    set output [read $pipe]
    set failed [catch {close $pipe} message]
    set log [open $dir/$name.log w]
    puts -nonewline $log $output
    close $log
    if {$failed} {
        error "duty: ngspice failed on $name; see $dir/$name.log"
    }
    set reading [replay::mean_record [sinefit::read_columns $data 66] $records]
    dict set readings $name $reading
    puts "${name}_leakage_dbfs = [format %.2f [dict get $reading leakage_dbfs]]"
    puts "${name}_floor_dbfs = [format %.2f [dict get $reading floor_dbfs]]"
    set index 0
    foreach point [dict get $reading phasors] {
        incr index
        puts "${name}_record${index}_leakage_dbfs = [format %.2f [sinefit::leakage_dbfs [expr {hypot(
            [lindex $point 0], [lindex $point 1])}]]]"
    }
}

# The duty term is the vector change of the mean residue phasor from 50% duty, in dB under
# the applied tone carried at the inter-stage gain, as the leakage budget counts it. Its
# spread is the standard error of that change, from the scatter of the records.
set middle [dict get $readings duty_50]
foreach name {duty_48 duty_52} {
    set reading [dict get $readings $name]
    set spread [expr {hypot([dict get $reading standard_error], [dict get $middle standard_error])}]
    puts "${name}_term_db = [format %.2f [replay::phasor_error_db $reading $middle]]"
    puts "${name}_term_spread_db = [format %.2f [expr {20.0 * log10(max($spread, 1e-12) / (9.0 * $replay::applied))}]]"
}
puts "records = $records"
puts "dly_code = $dly"
puts "gain_code = $gain"
