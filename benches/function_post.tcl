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

# Hold margin of the ELD latches: each closes as clkr rises, while the comparators it
# samples change their outputs after the same edge. The margin is the time from the clkr
# crossing to the first comparator output crossing near that edge, over the settled clocks
# (negative if an output moved before the latch closed).
set crossings [sinefit::read_columns $dir/function_c.dat 32]
set stamps {}
foreach row $crossings { lappend stamps [lindex $row 0] }
set half [expr {0.5 * $vddd}]
proc crossing_after {rows column level} {
    set previous {}
    foreach row $rows {
        if {$previous ne {}} {
            set v0 [lindex $previous $column]
            set v1 [lindex $row $column]
            if {($v0 - $level) * ($v1 - $level) < 0} {
                set t0 [lindex $previous 0]
                set t1 [lindex $row 0]
                return [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
            }
        }
        set previous $row
    }
    return {}
}
set margin {}
for {set k $settle} {$k < $settle + $count} {incr k} {
    set edge [expr {$start + $k * $ts}]
    set first [expr {max(0, [lsearch -sorted -real -bisect $stamps [expr {$edge - 1e-9}]])}]
    set middle [expr {max(0, [lsearch -sorted -real -bisect $stamps [expr {$edge + 2e-9}]])}]
    set last [expr {max(0, [lsearch -sorted -real -bisect $stamps [expr {$edge + 4e-9}]])}]
    set closing [crossing_after [lrange $crossings $first $middle] 1 $half]
    if {$closing eq {}} { error "function_post: no clkr edge near [expr {$edge * 1e9}] ns" }
    set window [lrange $crossings $first $last]
    for {set bit 0} {$bit < 15} {incr bit} {
        set change [crossing_after $window [expr {2 * $bit + 3}] $half]
        if {$change eq {}} continue
        set gap [expr {($change - $closing) * 1e12}]
        if {$margin eq {} || $gap < $margin} { set margin $gap }
    }
}
if {$margin eq {}} { error "function_post: no comparator output changed in the fitted clocks" }
puts "eld_hold_margin_ps = [format %.1f $margin]"

# simulator cost
set log [open $dir/run.log r]
set text [read $log]
close $log
if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> seconds]} {
    error "function_post: no analysis time in run.log"
}
puts "cpu_s_per_us = [format %.1f [expr {$seconds / 0.99}]]"
