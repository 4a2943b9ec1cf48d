# Leakage at typical with the codes held and the clock at 48% and 52% duty. The ELD
# register takes the falling edge, so the duty moves t_ELD and the leakage with it.

source [file join [file dirname [info script]] .. tcl replay.tcl]
source [file join [file dirname [info script]] .. tcl trimtable.tcl]

set root [pwd]
set dir [spicerun::env SIGNOFF_DIR]
set header [spicerun::env SIGNOFF_HEADER]
set netlist [spicerun::env SIGNOFF_NETLIST]
replay::snapshot $dir
set corner [spicerun::env SIGNOFF_CORNER]

set codes [trimtable::lookup [trimtable::read $root/benches/trim_codes.tsv] $corner none \
    [replay::checksum $netlist $corner none]]
set dly [dict get $codes dly]
set gain [dict get $codes gain]

# both duties run at once, one thread each
set pipes {}
foreach duty {0.48 0.52} {
    set name duty_[expr {round($duty * 100)}]
    set data [replay::stage_deck $dir/$name.sp $header $netlist $dly $gain "" $duty]
    lappend pipes $name $data [open "|ngspice -b $dir/$name.sp 2>@1" r]
}
# a pipe opened for reading cannot also send its output to a file, so each run's few
# lines of output are read here and kept in its log
foreach {name data pipe} $pipes {
    set output [read $pipe]
    set failed [catch {close $pipe} message]
    set log [open $dir/$name.log w]
    puts -nonewline $log $output
    close $log
    if {$failed || ![regexp -line {^finished = 1} $output]} {
        error "duty: ngspice failed on $name; see $dir/$name.log"
    }
    set fit [replay::measure [sinefit::read_columns $data 66]]
    puts "${name}_leakage_dbfs = [format %.2f [dict get $fit leakage_dbfs]]"
    puts "${name}_floor_dbfs = [format %.2f [dict get $fit floor_dbfs]]"
}
puts "dly_code = $dly"
puts "gain_code = $gain"
