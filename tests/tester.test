package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl tester.tcl]

# Synthetic residue: delay error in quadrature, gain error in phase, a fixed floor,
# and a small curvature so the secant lands near but not always on the answer.
proc synthetic {dly0 gain0 floor dly gain} {
    global calls
    lappend calls [list $dly $gain]
    set dd [expr {$dly - $dly0}]
    set dg [expr {$gain - $gain0}]
    set x [expr {0.010 * $dg + 0.0004 * $dd * $dd + $floor}]
    set y [expr {0.012 * $dd + 0.001 * $dg}]
    dict create amplitude [expr {hypot($x, $y)}] phase [expr {atan2($y, $x)}]
}

proc failing {dly gain} {
    if {$dly > 18} { error "simulation did not converge" }
    synthetic 22 16 0 $dly $gain
}

test trim-known {finds the known optimum} -body {
    set calls {}
    set r [tester::trim {synthetic 23 11 0.0005}]
    list [dict get $r dly] [dict get $r gain]
} -result {23 11}

test trim-known-2 {finds an optimum below the start} -body {
    set calls {}
    set r [tester::trim {synthetic 7 25 0.0}]
    list [dict get $r dly] [dict get $r gain]
} -result {7 25}

test trim-count {counts every measurement once} -body {
    set calls {}
    set r [tester::trim {synthetic 23 11 0.0005}]
    expr {[dict get $r measurements] == [llength $calls] && [llength $calls] <= 48}
} -result 1

test trim-measured {never returns a code it did not measure} -body {
    set calls {}
    set r [tester::trim {synthetic 30 2 0.002}]
    expr {[list [dict get $r dly] [dict get $r gain]] in $calls}
} -result 1

test trim-ends {an optimum past the end of the bank stops at the end} -body {
    set calls {}
    set r [tester::trim {synthetic 40 16 0.0}]
    dict get $r dly
} -result 31

test trim-budget {a budget too small for the search fails} -body {
    tester::trim {synthetic 23 11 0.0005} -budget 3
} -returnCodes error -match glob -result {*budget of 3 measurements*}

test trim-failure {a failed measurement fails the trim} -body {
    tester::trim failing
} -returnCodes error -match glob -result {*dly=20 gain=16 failed: simulation did not converge*}

test trim-garbled {a measurement without a phasor fails} -body {
    tester::trim {apply {{dly gain} {dict create amplitude 0.1}}}
} -returnCodes error -match glob -result {*returned no phase*}

cleanupTests
