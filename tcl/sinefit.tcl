# Least-squares fit of a sine of known frequency, and readers for simulator data.

namespace eval sinefit {
    namespace export fit line read_columns sample_at leakage_dbfs worst
}

proc sinefit::check_number {value where} {
    if {![string is double -strict $value]} {
        error "sinefit: $where is not a number: '$value'"
    }
    # NaN fails every comparison, Inf fails the bound
    if {!($value == $value) || abs($value) > 1e300} {
        error "sinefit: $where is not finite: '$value'"
    }
}

# samples: values taken at equal spacing; cycles: tone frequency in cycles per sample.
# Returns a dict: amplitude, phase (rad, of a*cos(2*pi*cycles*n + phase)), offset, residual (rms), count.
proc sinefit::fit {samples cycles {count {}}} {
    check_number $cycles "frequency"
    if {$cycles <= 0 || $cycles >= 0.5} {
        error "sinefit: frequency $cycles cycles per sample is outside (0, 0.5)"
    }
    set n [llength $samples]
    if {$count ne {} && $n != $count} {
        error "sinefit: expected $count samples, got $n"
    }
    if {$n < 8} {
        error "sinefit: $n samples are too few for a fit"
    }
    if {$n * $cycles < 1.0} {
        error "sinefit: $n samples hold less than one period"
    }

    # normal equations of [cos sin 1]
    set pi2 [expr {2.0 * acos(-1.0)}]
    foreach name {cc cs c1 ss s1 yc ys y1} { set $name 0.0 }
    set index 0
    foreach y $samples {
        check_number $y "sample $index"
        set angle [expr {$pi2 * $cycles * $index}]
        set c [expr {cos($angle)}]
        set s [expr {sin($angle)}]
        set cc [expr {$cc + $c * $c}]
        set cs [expr {$cs + $c * $s}]
        set c1 [expr {$c1 + $c}]
        set ss [expr {$ss + $s * $s}]
        set s1 [expr {$s1 + $s}]
        set yc [expr {$yc + $y * $c}]
        set ys [expr {$ys + $y * $s}]
        set y1 [expr {$y1 + $y}]
        incr index
    }
    lassign [solve3 [list [list $cc $cs $c1] [list $cs $ss $s1] [list $c1 $s1 $n]] \
        [list $yc $ys $y1]] a b offset

    # residual
    set sum 0.0
    set index 0
    foreach y $samples {
        set angle [expr {$pi2 * $cycles * $index}]
        set e [expr {$y - $a * cos($angle) - $b * sin($angle) - $offset}]
        set sum [expr {$sum + $e * $e}]
        incr index
    }

    # a cos + b sin = A cos(angle + phase) with A cos(phase) = a, A sin(phase) = -b
    return [dict create \
        amplitude [expr {hypot($a, $b)}] \
        phase [expr {atan2(-$b, $a)}] \
        offset $offset \
        residual [expr {sqrt($sum / $n)}] \
        count $n]
}

# gaussian elimination with partial pivoting
proc sinefit::solve3 {matrix rhs} {
    set m $matrix
    set r $rhs
    for {set k 0} {$k < 3} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < 3} {incr i} {
            if {abs([lindex $m $i $k]) > abs([lindex $m $pivot $k])} { set pivot $i }
        }
        if {abs([lindex $m $pivot $k]) < 1e-12} {
            error "sinefit: singular fit (too few distinct sample phases)"
        }
        if {$pivot != $k} {
            set row [lindex $m $k]
            lset m $k [lindex $m $pivot]
            lset m $pivot $row
            set value [lindex $r $k]
            lset r $k [lindex $r $pivot]
            lset r $pivot $value
        }
        for {set i [expr {$k + 1}]} {$i < 3} {incr i} {
            set f [expr {[lindex $m $i $k] / [lindex $m $k $k]}]
            for {set j $k} {$j < 3} {incr j} {
                lset m $i $j [expr {[lindex $m $i $j] - $f * [lindex $m $k $j]}]
            }
            lset r $i [expr {[lindex $r $i] - $f * [lindex $r $k]}]
        }
    }
    set x {0.0 0.0 0.0}
    for {set i 2} {$i >= 0} {incr i -1} {
        set sum [lindex $r $i]
        for {set j [expr {$i + 1}]} {$j < 3} {incr j} {
            set sum [expr {$sum - [lindex $m $i $j] * [lindex $x $j]}]
        }
        lset x $i [expr {$sum / [lindex $m $i $i]}]
    }
    return $x
}

# Least-squares line y = slope * x + intercept through paired samples. Returns a dict:
# slope, intercept, slope_error (standard error of the slope from the residuals), count.
proc sinefit::line {xs ys} {
    set n [llength $xs]
    if {$n != [llength $ys]} {
        error "sinefit: [llength $ys] values against $n abscissae"
    }
    if {$n < 3} {
        error "sinefit: $n points are too few for a line"
    }
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        check_number $x "abscissa"
        check_number $y "value"
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0
    set sxy 0.0
    set square 0.0
    foreach x $xs y $ys {
        set square [expr {$square + $x * $x}]
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx <= 1e-12 * $square} {
        error "sinefit: the abscissae do not spread, so no slope can be fitted"
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$my - $slope * $mx}]
    set sum 0.0
    foreach x $xs y $ys {
        set sum [expr {$sum + ($y - $slope * $x - $intercept) ** 2}]
    }
    return [dict create slope $slope intercept $intercept \
        slope_error [expr {sqrt($sum / ($n - 2) / $sxx)}] count $n]
}

# Reads whitespace-separated numeric columns (ngspice wrdata). Every line must hold
# exactly `columns` finite numbers; anything else is an error, so a garbled file never fits.
proc sinefit::read_columns {path columns} {
    if {![file readable $path]} {
        error "sinefit: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} { continue }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "sinefit: $path line $number has [llength $fields] fields, expected $columns"
        }
        foreach field $fields {
            check_number $field "$path line $number"
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "sinefit: $path holds no data"
    }
    return $rows
}

# Linear interpolation of column `column` against column 0 at the times given.
# A time outside the recorded span is an error (a truncated run).
proc sinefit::sample_at {rows column times} {
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    set result {}
    set i 0
    set total [llength $rows]
    foreach t $times {
        if {$t < $first || $t > $last} {
            error "sinefit: time $t is outside the record ($first to $last)"
        }
        while {$i < $total - 2 && [lindex $rows [expr {$i + 1}] 0] < $t} { incr i }
        set t0 [lindex $rows $i 0]
        set t1 [lindex $rows [expr {$i + 1}] 0]
        set v0 [lindex $rows $i $column]
        set v1 [lindex $rows [expr {$i + 1}] $column]
        if {$t1 == $t0} {
            lappend result $v1
        } else {
            lappend result [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return $result
}

# Leakage in dBFS: residue amplitude over the inter-stage gain and the 0.5 V full scale.
proc sinefit::leakage_dbfs {amplitude {gain 9.0} {full_scale 0.5}} {
    check_number $amplitude "amplitude"
    if {$amplitude <= 0} {
        error "sinefit: amplitude $amplitude must be positive"
    }
    return [expr {20.0 * log10($amplitude / ($gain * $full_scale))}]
}

# Worst of a list of {key value} pairs: the largest value. Ties keep the first.
proc sinefit::worst {pairs} {
    if {[llength $pairs] == 0} {
        error "sinefit: nothing to pick the worst of"
    }
    set best_key {}
    set best_value {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "sinefit: '$pair' is not a key and a value"
        }
        lassign $pair key value
        check_number $value "value of $key"
        if {$best_value eq {} || $value > $best_value} {
            set best_key $key
            set best_value $value
        }
    }
    return [list $best_key $best_value]
}
