# Inter-stage gain of the residue path alone, and its large-signal compression.
# Run by signoff as its own command bench, or sourced by the trim bench.

source [file join [file dirname [info script]] .. tcl spicerun.tcl]
source [file join [file dirname [info script]] .. tcl sinefit.tcl]

namespace eval residue_gain {
    variable period 1e-6
    variable step 5e-9
    variable first 1.05e-6
    variable periods 2
}

# Thermometer code held at `low` cells on, toggled up to `high` at 1 MHz. The register
# outputs m and mb of cells low+1 to high get the same 1 MHz pulse through 100 ohm.
proc residue_gain::code_sources {low high} {
    set lines {}
    for {set k 1} {$k <= 15} {incr k} {
        if {$k <= $low} {
            lappend lines "vm$k m$k 0 pwl(0 0 20n {vddd})\nvmb$k mb$k 0 0"
        } elseif {$k <= $high} {
            lappend lines "vm$k m${k}_src 0 pulse(0 {vddd} 100n 50p 50p 500n 1u)\nrm$k m${k}_src m$k 100"
            lappend lines "vmb$k mb${k}_src 0 pulse({vddd} 0 100n 50p 50p 500n 1u)\nrmb$k mb${k}_src mb$k 100"
        } else {
            lappend lines "vm$k m$k 0 0\nvmb$k mb$k 0 pwl(0 0 20n {vddd})"
        }
        lappend lines "ve$k e$k 0 0\nveb$k eb$k 0 pwl(0 0 20n {vddd})"
    }
    return [join $lines \n]
}

# The register outputs are driven directly, so the simulator takes long steps while
# nothing switches. The main DAC outputs are held at vcm by voltage sources, whose
# currents are the main DAC level. Bias, lattice, subtractor and residue DAC are expanded
# in the stage's order, so they draw the stage's die; the main DAC and a replica of the
# integrator's input resistor with 50 mV across it follow.
proc residue_gain::deck {name low high header netlist root} {
    variable period
    variable step
    variable first
    variable periods
    set stop [expr {$first + $periods * $period + 20e-9}]
    return "residue path, dac code $low to $high at 1 MHz
.include $header
.include $netlist
.include $root/spice/dac.spice
.include $root/spice/resdac.spice

* supplies and references ramp up, so no operating point of the latches is needed
vdda vdda 0 pwl(0 0 20n {vdd})
vddd vddd 0 pwl(0 0 20n {vddd})
vcmsrc vcm_src 0 pwl(0 0 20n {vdd/2})
rcm vcm_src vcm 50
ccm vcm 0 20p
vrefsrc vref_src 0 pwl(0 0 20n 0.3)
rref vref_src vref 1k
[code_sources $low $high]

* lattice input held at vcm through the summer's output impedance
ryp vcm_src yp 50
ryn vcm_src yn 50

* main and eld outputs into virtual grounds at vcm
vmain_p mainp 0 pwl(0 0 20n {vdd/2})
vmain_n mainn 0 pwl(0 0 20n {vdd/2})
veld_p eldp 0 pwl(0 0 20n {vdd/2})
veld_n eldn 0 pwl(0 0 20n {vdd/2})

vd0 dly0 0 0
vd1 dly1 0 0
vd2 dly2 0 0
vd3 dly3 0 0
vd4 dly4 0 pwl(0 0 20n {vddd})
vg0 gain0 0 0
vg1 gain1 0 0
vg2 gain2 0 0
vg3 gain3 0 0
vg4 gain4 0 pwl(0 0 20n {vddd})

* second-stage input
vcm2 cm2 0 pwl(0 0 20n {vdd/2})
rl_p resp cm2 2k
cl_p resp 0 0.5p
rl_n resn cm2 2k
cl_n resn 0 0.5p

.include $root/benches/residue_path.spice
xdac m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15
+ mb1 mb2 mb3 mb4 mb5 mb6 mb7 mb8 mb9 mb10 mb11 mb12 mb13 mb14 mb15
+ e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15
+ eb1 eb2 eb3 eb4 eb5 eb6 eb7 eb8 eb9 eb10 eb11 eb12 eb13 eb14 eb15
+ mainp mainn eldp eldn ibp_main ibp_eld ibn_main ibn_eld vdda vddd 0 dac

* bias outputs of the blocks left out, held near the gate voltage of their diodes
vint ibn_int 0 pwl(0 0 20n 0.5)
vsum ibn_sum 0 pwl(0 0 20n 0.5)
vlad ibn_lad 0 pwl(0 0 20n 0.5)
vplad ibp_lad 0 pwl(0 0 20n {vdd-0.55})

* input resistor replica
vrin_a rin_a 0 pwl(0 0 20n {vdd/2+0.025})
vrin_b rin_b 0 pwl(0 0 20n {vdd/2-0.025})
xrin rin_a rin_b 0 rppd w=2e-6 l=15.2e-6 m=1 b=0

.option method=gear reltol=1e-3
.control
set num_threads=1
set wr_singlescale
save resp resn vmain_p#branch vmain_n#branch vrin_a#branch
tran 1n [format %.4g $stop] 0 2n uic
meas tran rin_current avg i(vrin_a) from=[format %.4g $first] to=[format %.4g [expr {$stop - 20e-9}]]
let rin_ohm = 0.05 / abs(rin_current)
print rin_ohm
wrdata $name.dat i(vmain_p)-i(vmain_n) v(resp)-v(resn)
echo finished = 1
.endc
.end
"
}

# One run: the 1 MHz fundamentals of the main DAC level referred to the input and of the
# residue, fitted over whole periods of the same run.
proc residue_gain::run {dir name low high header netlist root} {
    variable period
    variable step
    variable first
    variable periods
    set path [file join $dir $name.sp]
    spicerun::write $path [deck [file join $dir $name] $low $high $header $netlist $root]
    lassign [spicerun::run_tolerant $path {rin_ohm finished}] values retries
    set rin [dict get $values rin_ohm]

    set rows [sinefit::read_columns [file join $dir $name.dat] 3]
    set count [expr {int(round($periods * $period / $step))}]
    set times {}
    for {set k 0} {$k < $count} {incr k} {
        lappend times [expr {$first + $k * $step}]
    }
    set cycles [expr {$step / $period}]
    set main {}
    foreach current [sinefit::sample_at $rows 1 $times] {
        lappend main [expr {$current * $rin}]
    }
    set main_fit [sinefit::fit $main $cycles $count]
    set residue_fit [sinefit::fit [sinefit::sample_at $rows 2 $times] $cycles $count]
    set main_amplitude [dict get $main_fit amplitude]
    set residue_amplitude [dict get $residue_fit amplitude]

    # a square wave's fundamental is 4/pi of its half step
    set quarter_pi [expr {acos(-1.0) / 4.0}]
    set residue_max -1e9
    set residue_min 1e9
    foreach row $rows {
        set value [lindex $row 2]
        if {[lindex $row 0] >= $first} {
            set residue_max [expr {max($residue_max, $value)}]
            set residue_min [expr {min($residue_min, $value)}]
        }
    }
    return [dict create \
        gain [expr {$residue_amplitude / $main_amplitude}] \
        main_level_v [expr {2.0 * $main_amplitude * $quarter_pi / ($high - $low)}] \
        residue_step_v [expr {2.0 * $residue_amplitude * $quarter_pi / ($high - $low)}] \
        residue_max_v $residue_max residue_min_v $residue_min \
        rin_ohm $rin retries $retries]
}

# Inter-stage gain: one level toggled about mid code (7 to 8 cells).
proc residue_gain::measure {dir header netlist root} {
    return [run $dir residue_gain 7 8 $header $netlist $root]
}

# Compression: three levels toggled (6 to 9 cells, about +-0.9 V differential at the
# output) against the one-level gain of the same corner.
proc residue_gain::swing {dir header netlist root small} {
    set large [run $dir residue_swing 6 9 $header $netlist $root]
    dict set large compression_pct [expr {100.0 * (1.0 - [dict get $large gain] / $small)}]
    return $large
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set dir [spicerun::env SIGNOFF_DIR]
    set header [spicerun::env SIGNOFF_HEADER]
    set netlist [spicerun::env SIGNOFF_NETLIST]
    set root [pwd]

    set small [residue_gain::measure $dir $header $netlist $root]
    puts "ig_vv = [format %.4f [dict get $small gain]]"
    puts "main_level_mv = [format %.3f [expr {1e3 * [dict get $small main_level_v]}]]"
    puts "residue_step_mv = [format %.2f [expr {1e3 * [dict get $small residue_step_v]}]]"
    puts "rin_ohm = [format %.1f [dict get $small rin_ohm]]"
    puts "ig_retries = [dict get $small retries]"

    set large [residue_gain::swing $dir $header $netlist $root [dict get $small gain]]
    puts "swing_gain_vv = [format %.4f [dict get $large gain]]"
    puts "swing_max_v = [format %.3f [dict get $large residue_max_v]]"
    puts "swing_min_v = [format %.3f [dict get $large residue_min_v]]"
    puts "swing_compression_pct = [format %.3f [dict get $large compression_pct]]"
    puts "swing_retries = [dict get $large retries]"
}
