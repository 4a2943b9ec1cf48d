# Groups the per-device noise of the noise bench and refers every path to the input.
# Loop sources are read input-referred at x. Summer and ELD DAC sources are read at y,
# already shaped by NTF1 in the deck, and enter like quantization error, times k_q (1.5).
# Residue-path sources are read at the residue pins, shaped the same way, and divided by
# the inter-stage gain of 9. Bench elements are left out of the stage's figure.

set dir $::env(SIGNOFF_DIR)
set kq 1.5
set ig 9.0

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
        if {$device eq {}} continue
        set part 0
        set cut [string length $device]
        while {[set cut [string last _ $device [expr {$cut - 1}]]] > 0} {
            if {[dict exists $values [string range $device 0 [expr {$cut - 1}]]]} { set part 1; break }
        }
        if {!$part} { dict set totals $device $value }
    }
    return $totals
}

proc eld_device {device} {
    expr {[string match *xsum.* $device] || [string match *xdac.xeld* $device]
          || [string match *xdac.xmseld* $device] || [string match *xdac.xmbpe* $device]
          || [string match *xdac.xmbne* $device]}
}

proc loop_group {device} {
    foreach {pattern group} {
        *xint.xota.* integrator_ota
        *xint.* rin
        *xdac.xmain* main_dac
        *xdac.xmsmain* main_dac
        *xdac.* main_dac_line
        *xbias.* bias
    } {
        if {[string match $pattern $device]} { return $group }
    }
    return bench
}

proc add {name power} {
    upvar groups groups
    dict set groups $name [expr {[dict get $groups $name] + $power}]
}

set groups [dict create rin 0.0 integrator_ota 0.0 main_dac 0.0 main_dac_line 0.0 bias 0.0 \
    eld_summer 0.0 residue_path 0.0 bench 0.0]

# loop path at x, input-referred
set poly 0.0
dict for {device value} [read_listing $dir/noise_x.txt inoise] {
    if {[eld_device $device]} continue
    add [loop_group $device] [expr {$value * $value}]
    if {[string match *xint.xr* $device]} { set poly [expr {$poly + $value * $value}] }
}
if {$poly <= 0} {
    error "noise_post: the rppd input resistors show no noise"
}

# summer and ELD DAC at y
dict for {device value} [read_listing $dir/noise_y.txt onoise] {
    if {![eld_device $device]} continue
    set referred [expr {$value * $kq}]
    add eld_summer [expr {$referred * $referred}]
}

# residue path at the residue pins
dict for {device value} [read_listing $dir/noise_residue.txt onoise] {
    if {![string match x* $device] && ![string match *.x* $device]} {
        add bench [expr {$value * $value}]
        continue
    }
    if {[string match *xbias.* $device]} continue
    set referred [expr {$value / $ig}]
    add residue_path [expr {$referred * $referred}]
}

set total 0.0
dict for {group power} $groups {
    puts "${group}_uv = [format %.2f [expr {sqrt($power) * 1e6}]]"
    if {$group ne "bench"} { set total [expr {$total + $power}] }
}
puts "inband_uvrms = [format %.2f [expr {sqrt($total) * 1e6}]]"

# At full-scale code the noise of the DAC units' shared gate line adds up over every
# unit, so it multiplies the signal. It is compared with one unit's own noise at mid code.
set line 0.0
dict for {device value} [read_listing $dir/noise_full.txt inoise] {
    if {[loop_group $device] eq "main_dac_line"} { set line [expr {$line + $value * $value}] }
}
set unit 0.0
dict for {device value} [read_listing $dir/noise_x.txt inoise] {
    if {[string match *xdac.xmain1.* $device]} { set unit [expr {$unit + $value * $value}] }
}
puts "dac_line_full_scale_uv = [format %.2f [expr {sqrt($line) * 1e6}]]"
puts "dac_unit_own_uv = [format %.2f [expr {sqrt($unit) * 1e6}]]"
