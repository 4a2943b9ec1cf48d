# Start-up of the whole stage from a supply ramp with the clock running; the deck is
# benches/startup.sp. Near the top of the ramp all fifteen comparators resolve a near-zero
# input while the bias block and the ladder are still starting, and which solver setting
# carries a given corner through that edge is not known beforehand, so a run that loses
# its time step is repeated with the tighter settings of spicerun::run_tolerant.

source [file join [file dirname [info script]] .. tcl spicerun.tcl]

set root [pwd]
set dir [spicerun::env SIGNOFF_DIR]

set includes [spicerun::header]
append includes ".include [spicerun::env SIGNOFF_NETLIST]\n"
foreach level {integrator summer quantizer dac resdac stage} {
    append includes ".include $root/spice/$level.spice\n"
}

# title line first, then the netlists, then the deck without its own includes
set lines [split [spicerun::slurp $root/benches/startup.sp] \n]
set body {}
foreach line [lrange $lines 1 end] {
    if {[regexp -nocase {^\.include\s} $line]} continue
    lappend body $line
}
set deck $dir/startup.sp
spicerun::write $deck "[lindex $lines 0]\n$includes[join $body \n]"

set names {settle_ns bias_drift_pct final_cm_int_mv final_cm_sum_mv final_cm_sub_mv}
lassign [spicerun::run_tolerant $deck $names] values retries
foreach name $names {
    puts "$name = [dict get $values $name]"
}
puts "startup_retries = $retries"
