# Decodes the thermometer output of the function bench and fits the test tone.

source [file join [file dirname [info script]] .. tcl sinefit.tcl]

set dir $::env(SIGNOFF_DIR)
set ts 10e-9
set start 20e-9
set settle 32
set count 64
set cycles [expr {127.0 / 4096}]
set applied [expr {0.5 * 10 ** (-2 / 20.0)}]
set vddd $::env(SIGNOFF_VDDD)

# wrdata writes a time column before every vector
set rows [sinefit::read_columns $dir/function.dat 30]

# q switches just after each rising edge, so read it half a clock later
set times {}
for {set k $settle} {$k < $settle + $count} {incr k} {
    lappend times [expr {$start + ($k + 0.5) * $ts}]
}
set levels [lrepeat $count 0]
for {set bit 0} {$bit < 15} {incr bit} {
    set samples [sinefit::sample_at $rows [expr {2 * $bit + 1}] $times]
    set index 0
    foreach value $samples {
        if {$value > 0.5 * $vddd} { lset levels $index [expr {[lindex $levels $index] + 1}] }
        incr index
    }
}
set decoded {}
foreach n $levels {
    lappend decoded [expr {($n - 7.5) / 7.5 * 0.5}]
}

set fit [sinefit::fit $decoded $cycles $count]

# quantizer gain in the loop: the level decided at a rising edge against y at that edge.
# The level read half a clock after edge k was decided at edge k - 1; the comparators
# sample about 0.15 ns after the source edge, behind the clock buffer.
set edges {}
foreach t $times {
    lappend edges [expr {$t - 1.5 * $ts + 0.15e-9}]
}
set ys [sinefit::sample_at [sinefit::read_columns $dir/function_y.dat 2] 1 $edges]
set gain [sinefit::line $ys $decoded]
puts "tone_error_db = [format %.4f [expr {20 * log10([dict get $fit amplitude] / $applied)}]]"
puts "decoded_offset_v = [format %.5f [dict get $fit offset]]"
puts "kq = [format %.4f [dict get $gain slope]]"
puts "kq_error = [format %.4f [dict get $gain slope_error]]"

# simulator cost
set log [open $dir/run.log r]
set text [read $log]
close $log
if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> seconds]} {
    error "function_post: no analysis time in run.log"
}
puts "cpu_s_per_us = [format %.1f [expr {$seconds / 0.99}]]"
