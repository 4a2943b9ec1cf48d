# Groups the noise of the noise bench and refers every path to the input. Each group is
# integrated over 1 kHz to 6.25 MHz from its devices' densities (tcl/noiseband.tcl).
# Loop sources are read at x and referred to the input by the loop's own gain. Summer and
# ELD DAC sources are read at y, already shaped by NTF1 in the deck, and enter like
# quantization error, times k_q (1.5). Residue-path sources are read at the residue pins,
# shaped the same way, and divided by the inter-stage gain of 9. Bench elements are left
# out of the stage's figure.

source [file join [file dirname [info script]] .. tcl noiseband.tcl]

set dir $::env(SIGNOFF_DIR)
set kq 1.5
set ig 9.0
set low 1e3
set high 6.25e6

# Device densities of one run, each scaled by factor (a number or a list over the grid),
# after a check that they add up to the circuit's own output density.
proc listing {name {factor 1.0}} {
    global dir low high
    set raw [noiseband::read_raw $dir/$name.raw]
    set frequency [dict get $raw frequency]
    set devices [noiseband::devices $raw]
    set sum 0.0
    dict for {device density} $devices {
        set sum [expr {$sum + [noiseband::power $frequency $density $low $high]}]
    }
    set circuit [noiseband::power $frequency [dict get $raw vectors onoise_spectrum] $low $high]
    if {abs($sum - $circuit) > 0.02 * $circuit} {
        error "noise_post: the device densities of $name add up to [expr {sqrt($sum)}] V, not [expr {sqrt($circuit)}] V"
    }
    if {[llength $factor] == 1} { set factor [lrepeat [llength $frequency] $factor] }
    set referred {}
    dict for {device density} $devices {
        dict set referred $device [noiseband::power $frequency [noiseband::scaled $density $factor] $low $high]
    }
    return $referred
}

# input-referred factor of a loop run: its input density over its output density
proc input_factor {name} {
    global dir
    set raw [noiseband::read_raw $dir/$name.raw]
    set factor {}
    foreach in [dict get $raw vectors inoise_spectrum] out [dict get $raw vectors onoise_spectrum] {
        if {$out <= 0} { error "noise_post: $name has no output noise at some frequency" }
        lappend factor [expr {$in / $out}]
    }
    return $factor
}

proc match {device table} {
    foreach {pattern name} $table {
        if {[string match $pattern $device]} { return $name }
    }
    return bench
}

set loop_groups {
    *.xint.xota.* integrator_ota
    *.xint.* rin
    *.xdac.xmain* main_dac
    *.xdac.xmsmain* main_dac
    *.xdac.xeld* eld
    *.xdac.xmseld* eld
    *.xdac.xmbpe* eld
    *.xdac.xmbne* eld
    *.xdac.xrdeld* eld
    *.xdac.xrfeld* eld
    *.xsum.* eld
    *.xdac.* main_dac_line
    *.xbias.* bias
}
# the summer and residue-path groups are split by block and device type; the type is read
# from the noise source's name, which holds the kit's device inside the instance
proc device_type {device} {
    if {[regexp {\.nsg13_lv_[np]mos$} $device]} { return mos }
    if {[regexp {^n\..*\.nr1?$} $device]} { return rppd }
    if {[regexp {^r\..*\.r1?$} $device]} { return cmim }
    error "noise_post: no device type for $device"
}
set summer_blocks {*.xsum.* summer *.xdac.* eld_dac}
set residue_blocks {*.xlattice.* lattice *.xsub.* subtractor *.xresdac.* residue_dac *.xbias.* bias}

set groups [dict create rin 0.0 integrator_ota 0.0 main_dac 0.0 main_dac_line 0.0 bias 0.0 \
    eld_summer 0.0 residue_path 0.0 bench 0.0]
set parts [dict create]
foreach name {summer_mos summer_rppd summer_cmim eld_dac_mos eld_dac_rppd lattice_mos lattice_rppd
        lattice_cmim subtractor_mos subtractor_rppd subtractor_cmim residue_dac_mos residue_dac_rppd} {
    dict set parts $name 0.0
}
proc add_part {block device power} {
    upvar parts parts
    set name ${block}_[device_type $device]
    if {![dict exists $parts $name]} { dict set parts $name 0.0 }
    dict set parts $name [expr {[dict get $parts $name] + $power}]
}

# loop path at x, input-referred
set rin_power 0.0
dict for {device power} [listing noise_x [input_factor noise_x]] {
    set group [match $device $loop_groups]
    if {$group eq "eld"} continue
    dict set groups $group [expr {[dict get $groups $group] + $power}]
    if {[string match *.xint.xr* $device]} { set rin_power [expr {$rin_power + $power}] }
}
if {$rin_power <= 0} {
    error "noise_post: the rppd input resistors show no noise"
}

# summer and ELD DAC at y
dict for {device power} [listing noise_y $kq] {
    if {[match $device $loop_groups] ne "eld"} continue
    add_part [match $device $summer_blocks] $device $power
    dict set groups eld_summer [expr {[dict get $groups eld_summer] + $power}]
}

# residue path at the residue pins; its bias devices are counted once, in the loop's group
dict for {device power} [listing noise_residue [expr {1.0 / $ig}]] {
    set block [match $device $residue_blocks]
    if {$block eq "bias"} continue
    if {$block eq "bench"} {
        dict set groups bench [expr {[dict get $groups bench] + $power}]
        continue
    }
    add_part $block $device $power
    dict set groups residue_path [expr {[dict get $groups residue_path] + $power}]
}

set total 0.0
dict for {group power} $groups {
    puts "${group}_uv = [format %.2f [expr {sqrt($power) * 1e6}]]"
    if {$group ne "bench"} { set total [expr {$total + $power}] }
}
dict for {part power} $parts {
    puts "${part}_uv = [format %.2f [expr {sqrt($power) * 1e6}]]"
}
puts "inband_uvrms = [format %.2f [expr {sqrt($total) * 1e6}]]"

# At full-scale code the noise of the DAC units' shared gate line adds up over every
# unit, so it multiplies the signal. It is compared with one unit's own noise at mid code.
set line 0.0
dict for {device power} [listing noise_full [input_factor noise_full]] {
    if {[match $device $loop_groups] eq "main_dac_line"} { set line [expr {$line + $power}] }
}
set unit 0.0
dict for {device power} [listing noise_x [input_factor noise_x]] {
    if {[string match *.xdac.xmain1.* $device]} { set unit [expr {$unit + $power}] }
}
puts "dac_line_full_scale_uv = [format %.2f [expr {sqrt($line) * 1e6}]]"
puts "dac_unit_own_uv = [format %.2f [expr {sqrt($unit) * 1e6}]]"
