package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl sinefit.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc tone {count cycles amplitude phase offset} {
    set pi2 [expr {2.0 * acos(-1.0)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        lappend samples [expr {$amplitude * cos($pi2 * $cycles * $n + $phase) + $offset}]
    }
    return $samples
}

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

# band-edge test tone, 256 clocks
set cycles [expr {127.0 / 2048}]

test fit-known-1 {known amplitude, phase and offset recovered to 1e-3} -body {
    set r [sinefit::fit [tone 256 $cycles 0.4 0.7 0.05] $cycles 256]
    list [near [dict get $r amplitude] 0.4 1e-3] [near [dict get $r phase] 0.7 1e-3] \
        [near [dict get $r offset] 0.05 1e-3] [expr {[dict get $r residual] < 1e-9}]
} -result {1 1 1 1}

test fit-known-2 {non-integer number of periods, negative phase} -body {
    set f [expr {127.0 / 4096}]
    set r [sinefit::fit [tone 64 $f 0.397 -2.1 0.0] $f 64]
    list [near [dict get $r amplitude] 0.397 1e-3] [near [dict get $r phase] -2.1 1e-3]
} -result {1 1}

test fit-double {a doubled amplitude is read as doubled} -body {
    set one [dict get [sinefit::fit [tone 256 $cycles 0.1 0.3 0] $cycles] amplitude]
    set two [dict get [sinefit::fit [tone 256 $cycles 0.2 0.3 0] $cycles] amplitude]
    list [near [expr {$two / $one}] 2.0 1e-3] [near $one 0.1 1e-4]
} -result {1 1}

test fit-sign {an inverted sign moves the phase by pi and keeps the amplitude} -body {
    set plus [sinefit::fit [tone 256 $cycles 0.1 0.3 0] $cycles]
    set minus [sinefit::fit [tone 256 $cycles -0.1 0.3 0] $cycles]
    set turn [expr {abs([dict get $minus phase] - [dict get $plus phase])}]
    list [near $turn [expr {acos(-1.0)}] 1e-3] \
        [near [dict get $minus amplitude] [dict get $plus amplitude] 1e-6]
} -result {1 1}

test fit-truncated {fewer samples than the fit needs fails} -body {
    sinefit::fit [lrange [tone 256 $cycles 0.1 0 0] 0 199] $cycles 256
} -returnCodes error -match glob -result {*expected 256 samples, got 200*}

test fit-too-short {under one period fails} -body {
    sinefit::fit [tone 12 $cycles 0.1 0 0] $cycles
} -returnCodes error -match glob -result {*less than one period*}

test fit-garbled {a non-numeric sample fails} -body {
    set samples [tone 64 0.1 0.1 0 0]
    lset samples 10 0.1x
    sinefit::fit $samples 0.1
} -returnCodes error -match glob -result {*sample 10 is not a number*}

test fit-nan {a non-finite sample fails} -body {
    set samples [tone 64 0.1 0.1 0 0]
    lset samples 3 NaN
    sinefit::fit $samples 0.1
} -returnCodes error -match glob -result {*sample 3 *}

test fit-frequency {a frequency at or over Nyquist fails} -body {
    sinefit::fit [tone 64 0.1 0.1 0 0] 0.5
} -returnCodes error -match glob -result {*outside*}

test worst-order-1 {worst pick, larger value last} -body {
    sinefit::worst {{16 -41.2} {20 -33.5}}
} -result {20 -33.5}

test worst-order-2 {worst pick, larger value first} -body {
    sinefit::worst {{20 -33.5} {16 -41.2}}
} -result {20 -33.5}

test worst-empty {nothing to pick fails} -body {
    sinefit::worst {}
} -returnCodes error -match glob -result {*nothing*}

test leakage-scale {leakage in dBFS of a residue amplitude} -body {
    format %.3f [sinefit::leakage_dbfs [expr {4.5 * 10 ** (-30 / 20.0)}]]
} -result {-30.000}

test read-good {a two-column record reads and interpolates} -body {
    set rows [sinefit::read_columns [file join $cases wrdata_ramp.dat] 2]
    sinefit::sample_at $rows 1 {0.5e-9 2.5e-9}
} -result {0.05 0.25}

test read-garbled {a garbled record fails} -body {
    sinefit::read_columns [file join $cases wrdata_garbled.dat] 2
} -returnCodes error -match glob -result {*line 3*}

test read-truncated {a record that ends early fails when sampled past its end} -body {
    set rows [sinefit::read_columns [file join $cases wrdata_ramp.dat] 2]
    sinefit::sample_at $rows 1 {1e-9 9e-9}
} -returnCodes error -match glob -result {*outside the record*}

test read-missing {a missing file fails} -body {
    sinefit::read_columns [file join $cases no_such_file.dat] 2
} -returnCodes error -match glob -result {*cannot read*}

test line-known {a known slope and intercept, with noise-free points, have no error} -body {
    set r [sinefit::line {-0.3 -0.1 0.0 0.2 0.25} {-0.45 -0.15 0.0 0.3 0.375}]
    list [near [dict get $r slope] 1.5 1e-9] [near [dict get $r intercept] 0.0 1e-9] \
        [expr {[dict get $r slope_error] < 1e-9}]
} -result {1 1 1}

test line-double {a doubled gain reads doubled, and an inverted one negative} -body {
    set xs {-0.2 -0.1 0.05 0.1 0.3}
    set one [dict get [sinefit::line $xs {-0.3 -0.15 0.075 0.15 0.45}] slope]
    set two [dict get [sinefit::line $xs {-0.6 -0.3 0.15 0.3 0.9}] slope]
    set minus [dict get [sinefit::line $xs {0.3 0.15 -0.075 -0.15 -0.45}] slope]
    list [near $one 1.5 1e-9] [near $two 3.0 1e-9] [near $minus -1.5 1e-9]
} -result {1 1 1}

test line-error {quantized values give a slope error of the expected size} -body {
    set xs {}
    set ys {}
    for {set n 0} {$n < 64} {incr n} {
        set x [expr {0.3 * sin(0.19 * $n)}]
        lappend xs $x
        lappend ys [expr {round(1.5 * $x / 0.0667) * 0.0667}]
    }
    set r [sinefit::line $xs $ys]
    list [near [dict get $r slope] 1.5 0.05] [expr {[dict get $r slope_error] > 0.002}] \
        [expr {[dict get $r slope_error] < 0.05}]
} -result {1 1 1}

test line-short {unequal or too few points fail} -body {
    list [catch {sinefit::line {0 1 2} {0 1}}] [catch {sinefit::line {0 1} {0 1}}] \
        [catch {sinefit::line {0.1 0.1 0.1} {0 1 2}}] [catch {sinefit::line {0 1 x} {0 1 2}}]
} -result {1 1 1 1}

cleanupTests
