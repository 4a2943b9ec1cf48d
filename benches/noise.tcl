# Input-referred noise of the stage frozen at mid code (a .noise estimate). The loop path
# is read at the integrator output and the residue path at the residue output, each in a
# deck of its own so that each analysis has one operating point to find.

source [file join [file dirname [info script]] .. tcl spicerun.tcl]

set root [pwd]
set dir [spicerun::env SIGNOFF_DIR]
set header [spicerun::env SIGNOFF_HEADER]
set netlist [spicerun::env SIGNOFF_NETLIST]

set levels ""
foreach name {integrator summer quantizer dac stage} {
    append levels ".include $root/spice/$name.spice\n"
}

# clock stopped with eight ones held; the input carries the dc that balances them
set frozen ".include $root/benches/stage_fixture.spice
.param ts=10n tstart=20n clocked=0 ramped=0 dlycode=16 gaincode=16
.param ftone=1meg amplitude=0 udc=\{0.5/15\}
"

# Latches are held at eight ones by noiseless pulls. Each agrees with its node, so it
# carries no current at the operating point.
for {set k 1} {$k <= 15} {incr k} {
    set high [expr {$k <= 8 ? "vddd" : "0"}]
    set low [expr {$k <= 8 ? "0" : "vddd"}]
    append frozen "rhc$k xstage.c$k $high 1k noisy=0\n"
    append frozen "rhcb$k xstage.cb$k $low 1k noisy=0\n"
    foreach {node level} [list s1 $high x2 $high x2b $low x3 $high x3b $low] {
        append frozen "rh${node}_$k xstage.xdac.xrt$k.$node $level 10k noisy=0\n"
    }
}

# The frozen loop has no dc path around the integrator. A noiseless 100 kOhm across each
# integrating capacitor holds its operating point (corner 212 kHz, the same transfer for
# every source at the summing node).
append frozen "rhold_p xstage.mainp xstage.xn 100k noisy=0\n"
append frozen "rhold_n xstage.mainn xstage.xp 100k noisy=0\n"

foreach {path output listing} {
    loop {v(xstage.xp, xstage.xn)} noise_loop.txt
    residue {v(resp, resn)} noise_residue.txt
} {
    spicerun::write $dir/noise_$path.sp "stage noise, $path path
.include $header
.include $netlist
$levels$frozen
.control
set num_threads=1
op
let frozen_ones = 0
let frozen_ones = frozen_ones + (v(q0) gt 0.6) + (v(q1) gt 0.6) + (v(q2) gt 0.6) + (v(q3) gt 0.6)
let frozen_ones = frozen_ones + (v(q4) gt 0.6) + (v(q5) gt 0.6) + (v(q6) gt 0.6) + (v(q7) gt 0.6)
let frozen_ones = frozen_ones + (v(q8) gt 0.6) + (v(q9) gt 0.6) + (v(q10) gt 0.6) + (v(q11) gt 0.6)
let frozen_ones = frozen_ones + (v(q12) gt 0.6) + (v(q13) gt 0.6) + (v(q14) gt 0.6)
let x_dc_mv = (v(xstage.xp) - v(xstage.xn)) * 1e3
print frozen_ones x_dc_mv
noise $output vinp dec 10 1k 6.25meg 1
setplot noise2
print all > $dir/$listing
.endc
.end
"
    set values [spicerun::run $dir/noise_$path.sp {frozen_ones x_dc_mv}]
    if {[dict get $values frozen_ones] != 8} {
        error "noise: the $path deck froze [dict get $values frozen_ones] ones, not 8"
    }
    if {abs([dict get $values x_dc_mv]) > 100} {
        error "noise: the $path deck left the integrator at [dict get $values x_dc_mv] mV"
    }
}
puts "frozen_ones = 8"

set env(SIGNOFF_DIR) $dir
source [file join [file dirname [info script]] noise_post.tcl]
