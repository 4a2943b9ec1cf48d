package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl replay.tcl]

# A residue record sampled every 1 ns: the band-edge tone with its phase, held
# constant or inverted in chosen records.
proc record {amplitude phase records {inverted {}}} {
    set ts $replay::ts
    set f [expr {$replay::cycles / $ts}]
    set pi2 [expr {2.0 * acos(-1.0)}]
    set stop [replay::stop_time $records]
    set rows {}
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + 1e-9}]} {
        set k [expr {int(floor(($t - $replay::tstart) / $ts)) - $replay::settle}]
        set sign 1.0
        if {$k >= 0 && (($k / $replay::count) + 1) in $inverted} { set sign -1.0 }
        lappend rows [list $t [expr {$sign * $amplitude * cos($pi2 * $f * $t + $phase)}]]
    }
    return $rows
}

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

test mean-known {four records of one tone: the mean phasor is the first record's} -body {
    set rows [record 0.2 0.6 4]
    set mean [replay::mean_record $rows 4]
    set first [replay::measure $rows 0]
    list [near [dict get $mean amplitude] [dict get $first amplitude] 1e-6] \
        [near [dict get $mean phase] [dict get $first phase] 1e-6] \
        [expr {[dict get $mean standard_error] < 1e-6}] \
        [near [dict get $mean amplitude] 0.2 0.01]
} -result {1 1 1 1}

test mean-doubled {a doubled tone reads 6 dB more} -body {
    set one [replay::mean_record [record 0.1 0.3 4] 4]
    set two [replay::mean_record [record 0.2 0.3 4] 4]
    near [expr {[dict get $two leakage_dbfs] - [dict get $one leakage_dbfs]}] 6.0206 1e-3
} -result 1

test mean-inverted {two of four records inverted: the mean phasor vanishes and the spread shows it} -body {
    set mean [replay::mean_record [record 0.2 0.3 4 {2 4}] 4]
    list [expr {[dict get $mean amplitude] < 1e-3}] [expr {[dict get $mean standard_error] > 0.05}]
} -result {1 1}

test later-window {a later window of one record finds the same tone} -body {
    set rows [record 0.2 -1.1 2]
    set second [replay::measure $rows 1]
    near [dict get $second amplitude] [dict get [replay::measure $rows 0] amplitude] 1e-6
} -result 1

test short-record {a record shorter than its windows fails} -body {
    replay::mean_record [record 0.2 0.3 2] 4
} -returnCodes error -match glob -result *

cleanupTests
