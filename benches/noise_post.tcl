# Groups the per-device noise of the noise bench and refers the residue path to the input.
# Loop-path sources are read input-referred at the integrator output. Residue-path
# sources are read at the residue output, divided by the inter-stage gain of 9 (1.5
# times their value at y) and shaped by NTF1 (0.227 of the in-band rms at OSR 8).
# Bench elements (source impedances, loads) are left out of the stage's figure.

set dir $::env(SIGNOFF_DIR)

# device totals only: a name that extends another listed name is one of its parts
proc read_listing {path kind} {
    if {![file readable $path]} { error "noise_post: $path is missing" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set values {}
    foreach line [split $text \n] {
        if {![regexp "^${kind}_total(?:_(\\S+))?\\s*=\\s*(\\S+)" $line -> device value]} { continue }
        if {![string is double -strict $value]} { error "noise_post: unreadable value in '$line'" }
        dict set values $device $value
    }
    if {![dict exists $values {}]} { error "noise_post: no ${kind}_total in $path" }
    set totals {}
    dict for {device value} $values {
        set part 0
        set cut [string length $device]
        while {[set cut [string last _ $device [expr {$cut - 1}]]] > 0} {
            if {[dict exists $values [string range $device 0 [expr {$cut - 1}]]]} { set part 1; break }
        }
        if {!$part} { dict set totals $device $value }
    }
    return $totals
}

set loop [read_listing $dir/noise_loop.txt inoise]
set residue [read_listing $dir/noise_residue.txt onoise]

proc residue_device {device} {
    expr {[string match *xstage.xlattice.* $device] || [string match *xstage.xsub.* $device]
          || [string match *xstage.xdac.xres* $device] || [string match *xstage.xdac.xmsres* $device]
          || [string match *xstage.xdac.xmbpr* $device] || [string match *xstage.xdac.xmbnr* $device]}
}

proc group_of {device} {
    foreach {pattern group} {
        *xstage.xint.xota.* integrator_ota
        *xstage.xint.* rin
        *xstage.xdac.xmain* main_dac
        *xstage.xdac.xmsmain* main_dac
        *xstage.xdac.xmbp.* main_dac
        *xstage.xdac.xmbn.* main_dac
        *xstage.xdac.xeld* eld_summer_bias
        *xstage.xdac.xmseld* eld_summer_bias
        *xstage.xdac.xmbpe* eld_summer_bias
        *xstage.xdac.xmbne* eld_summer_bias
        *xstage.xsum.* eld_summer_bias
        *xstage.xbias.* eld_summer_bias
    } {
        if {[string match $pattern $device]} { return $group }
    }
    return quantizer_other
}

set groups [dict create rin 0.0 integrator_ota 0.0 main_dac 0.0 eld_summer_bias 0.0 \
    quantizer_other 0.0 residue_path 0.0]
set bench 0.0
dict for {device value} $loop {
    if {$device eq {} || [residue_device $device]} continue
    if {![string match *xstage.* $device]} {
        set bench [expr {$bench + $value * $value}]
        continue
    }
    dict set groups [group_of $device] [expr {[dict get $groups [group_of $device]] + $value * $value}]
}
dict for {device value} $residue {
    if {$device eq {} || ![residue_device $device]} continue
    set weighted [expr {$value / 9.0 * 0.227}]
    dict set groups residue_path [expr {[dict get $groups residue_path] + $weighted * $weighted}]
}

set total 0.0
dict for {group power} $groups {
    puts "${group}_uv = [format %.2f [expr {sqrt($power) * 1e6}]]"
    set total [expr {$total + $power}]
}
puts "inband_uvrms = [format %.2f [expr {sqrt($total) * 1e6}]]"
puts "bench_sources_uv = [format %.2f [expr {sqrt($bench) * 1e6}]]"
