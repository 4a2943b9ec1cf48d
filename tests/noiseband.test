package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl noiseband.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set work [file join [tcltest::temporaryDirectory] noiseband_[pid]]
file mkdir $work
file copy -force $cases/resistor_noise.sp $work/resistor_noise.sp
# ngspice writes its raw files into its working folder
set here [pwd]
cd $work
catch {exec ngspice -b resistor_noise.sp 2>@1}
cd $here

# noise_listing_cut.txt (cut short) and noise_listing_word.txt (a word for a number) are white.raw of
# that deck, edited by hand

proc near {a b relative} { expr {abs($a - $b) <= $relative * abs($b)} }

# 4kTR at 27 C for 10 kOhm
set four_ktr [expr {4 * 1.380649e-23 * 300.15 * 10e3}]
set low 1e3
set high 6.25e6

test resistor-white {a 10 kOhm resistor integrates to sqrt(4kTR B) to 1e-3} -constraints {} -body {
    set raw [noiseband::read_raw $work/white.raw]
    set devices [noiseband::devices $raw]
    list [dict keys $devices] [near [noiseband::power [dict get $raw frequency] [dict get $devices r1] $low $high] \
        [expr {$four_ktr * ($high - $low)}] 1e-3]
} -result {r1 1}

test resistor-ntf1 {the same resistor through the NTF1 differentiator integrates to its closed form} -body {
    set raw [noiseband::read_raw $work/shaped.raw]
    set density [dict get [noiseband::devices $raw] r1]
    set closed [expr {$four_ktr * pow(2 * acos(-1) * 10e-9, 2) * (pow($high, 3) - pow($low, 3)) / 3}]
    list [near [noiseband::power [dict get $raw frequency] $density $low $high] $closed 1e-3] \
        [near [noiseband::power [dict get $raw frequency] $density $low $high] [expr {2 * $closed}] 0.1]
} -result {1 0}

test doubled-density {a density doubled in amplitude reads four times the power} -body {
    set raw [noiseband::read_raw $work/white.raw]
    set density [dict get [noiseband::devices $raw] r1]
    set doubled [noiseband::scaled $density [lrepeat [llength $density] 2.0]]
    expr {[noiseband::power [dict get $raw frequency] $doubled $low $high]
        / [noiseband::power [dict get $raw frequency] $density $low $high]}
} -match regexp -result {^(3\.99999|4\.0)}

test flicker-exact {a 1/f density integrates to S0 ln(high/low)} -body {
    set frequency {}
    set density {}
    foreach f {500 1000 3000 1e4 1e5 1e6 7e6} {
        lappend frequency $f
        lappend density [expr {sqrt(1e-12 / $f)}]
    }
    near [noiseband::power $frequency $density $low $high] [expr {1e-12 * log($high / $low)}] 1e-9
} -result 1

test short-grid {a decade sweep from 1 kHz stops under 6.25 MHz and fails} -body {
    set raw [noiseband::read_raw $work/short.raw]
    noiseband::power [dict get $raw frequency] [dict get [noiseband::devices $raw] r1] $low $high
} -returnCodes error -match glob -result {*does not cover*}

test missing-listing {a missing listing fails} -body {
    noiseband::read_raw $work/none.raw
} -returnCodes error -match glob -result {*cannot read*}

test garbled-listing {a listing cut short fails} -body {
    noiseband::read_raw $cases/noise_listing_cut.txt
} -returnCodes error -match glob -result {*holds * values, expected*}

test garbled-value {a listing with a word where a number belongs fails} -body {
    noiseband::read_raw $cases/noise_listing_word.txt
} -returnCodes error -match glob -result {*not a number*}

file delete -force $work
cleanupTests
