# In-band noise from the densities of an ngspice .noise run, written as an ASCII raw file
# of its noise1 plot. The per-device totals that ngspice prints do not add up for the
# kit's OSDI devices, so every figure here is integrated from densities.

namespace eval noiseband {}

# Reads an ASCII raw file into a dict: frequency (a list) and vectors (name -> list).
# Names listed twice (ngspice writes some device parts twice) keep their first column.
proc noiseband::read_raw {path} {
    if {![file readable $path]} {
        error "noiseband: cannot read $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set count -1
    set points -1
    set index 0
    foreach line $lines {
        incr index
        if {[regexp {^No\. Variables:\s*(\d+)\s*$} $line -> count]} continue
        if {[regexp {^No\. Points:\s*(\d+)\s*$} $line -> points]} continue
        if {[string match Variables:* $line]} break
    }
    if {$count < 2 || $points < 2} {
        error "noiseband: $path has no variable or point count"
    }
    set names {}
    for {set k 0} {$k < $count} {incr k} {
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        if {[llength $words] < 2 || [lindex $words 0] != $k} {
            error "noiseband: $path variable $k is garbled: '[lindex $lines $index]'"
        }
        lappend names [lindex $words 1]
        incr index
    }
    if {[lindex $names 0] ne "frequency"} {
        error "noiseband: $path does not start with frequency"
    }
    if {[string trim [lindex $lines $index]] ne "Values:"} {
        error "noiseband: $path has no Values section where expected"
    }
    incr index

    # blank lines separate the points
    set values {}
    foreach line [lrange $lines $index end] {
        if {[string trim $line] ne ""} { lappend values $line }
    }
    if {[llength $values] != $count * $points} {
        error "noiseband: $path holds [llength $values] values, expected [expr {$count * $points}]"
    }
    set columns [lrepeat $count {}]
    set index 0
    for {set p 0} {$p < $points} {incr p} {
        for {set k 0} {$k < $count} {incr k} {
            set words [regexp -all -inline {\S+} [lindex $values $index]]
            incr index
            if {$k == 0} {
                if {[llength $words] != 2 || [lindex $words 0] != $p} {
                    error "noiseband: $path point $p is garbled"
                }
                set value [lindex $words 1]
            } else {
                set value [lindex $words 0]
                if {[llength $words] != 1} {
                    error "noiseband: $path point $p, variable $k is garbled"
                }
            }
            if {![string is double -strict $value]} {
                error "noiseband: $path point $p, variable $k is not a number: '$value'"
            }
            lset columns $k end+1 $value
        }
    }

    set vectors [dict create]
    foreach name [lrange $names 1 end] column [lrange $columns 1 end] {
        if {![dict exists $vectors $name]} { dict set vectors $name $column }
    }
    return [dict create frequency [lindex $columns 0] vectors $vectors]
}

# Device-level output densities: onoise_DEVICE vectors whose name does not extend another
# listed device by _PART. Returns a dict device -> density list.
proc noiseband::devices {raw} {
    set vectors [dict get $raw vectors]
    set found {}
    dict for {name values} $vectors {
        if {![string match onoise_* $name] || $name eq "onoise_spectrum"} continue
        set device [string range $name 7 end]
        set part 0
        set cut [string length $device]
        while {[set cut [string last _ $device [expr {$cut - 1}]]] > 0} {
            if {[dict exists $vectors onoise_[string range $device 0 [expr {$cut - 1}]]]} {
                set part 1
                break
            }
        }
        if {!$part} { dict set found $device $values }
    }
    if {[dict size $found] == 0} {
        error "noiseband: no device densities in the listing"
    }
    return $found
}

# Integral of density^2 from low to high. Between grid points the power density is taken
# as a power law, which is exact for white, 1/f and NTF1-shaped (f^2) noise.
proc noiseband::power {frequency density low high} {
    if {[llength $frequency] != [llength $density] || [llength $frequency] < 2} {
        error "noiseband: frequency and density lists differ or are too short"
    }
    set first [lindex $frequency 0]
    set last [lindex $frequency end]
    if {$first > $low * (1 + 1e-9) || $last < $high * (1 - 1e-9)} {
        error "noiseband: the grid $first to $last Hz does not cover $low to $high Hz"
    }
    set total 0.0
    foreach f1 [lrange $frequency 0 end-1] f2 [lrange $frequency 1 end] \
            d1 [lrange $density 0 end-1] d2 [lrange $density 1 end] {
        if {$f2 <= $f1} { error "noiseband: frequencies do not rise at $f1 Hz" }
        set a [expr {max($f1, $low)}]
        set b [expr {min($f2, $high)}]
        if {$b <= $a} continue
        set s1 [expr {$d1 * $d1}]
        set s2 [expr {$d2 * $d2}]
        if {$s1 <= 0 || $s2 <= 0} {
            # a zero end: linear in f
            set sa [expr {$s1 + ($s2 - $s1) * ($a - $f1) / ($f2 - $f1)}]
            set sb [expr {$s1 + ($s2 - $s1) * ($b - $f1) / ($f2 - $f1)}]
            set total [expr {$total + 0.5 * ($sa + $sb) * ($b - $a)}]
            continue
        }
        set slope [expr {log($s2 / $s1) / log($f2 / $f1)}]
        set scale [expr {$s1 / pow($f1, $slope)}]
        if {abs($slope + 1) < 1e-9} {
            set total [expr {$total + $scale * log($b / $a)}]
        } else {
            set total [expr {$total + $scale * (pow($b, $slope + 1) - pow($a, $slope + 1)) / ($slope + 1)}]
        }
    }
    return $total
}

# Scales a density list point by point by a list of factors.
proc noiseband::scaled {density factors} {
    set out {}
    foreach d $density g $factors { lappend out [expr {$d * $g}] }
    return $out
}
