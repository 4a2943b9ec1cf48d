# Production trim of the residue path: delay code first, then gain code.

namespace eval tester {
    namespace export trim
    variable state
}

# measure is a command prefix called as {*}$measure dly gain. It returns a dict with at
# least amplitude and phase (the fitted residue phasor against the applied tone) and
# raises an error when the measurement failed.
proc tester::trim {measure args} {
    variable state
    set options [dict merge {-budget 48 -start {16 16} -step 4 -low 0 -high 31} $args]
    foreach key [dict keys $options] {
        if {$key ni {-budget -start -step -low -high}} {
            error "tester: unknown option $key"
        }
    }
    set state [dict create measure $measure results {} count 0 \
        budget [dict get $options -budget] \
        low [dict get $options -low] high [dict get $options -high]]

    lassign [dict get $options -start] dly gain
    set step [dict get $options -step]

    # delay first, at the starting gain
    set dly [search_axis 0 $dly $gain $step]

    # then gain, at the delay found
    set gain [search_axis 1 $gain $dly $step]

    # the delay found at the starting gain is biased by the gain error, so both codes
    # are polished by neighbour descent until neither moves
    for {set round 0} {$round < 4} {incr round} {
        set new_dly [descend 0 $dly $gain]
        set new_gain [descend 1 $gain $new_dly]
        if {$new_dly == $dly && $new_gain == $gain} { break }
        set dly $new_dly
        set gain $new_gain
    }

    lassign [best_measured] code amplitude
    lassign [split $code ,] dly gain
    return [dict create dly $dly gain $gain amplitude $amplitude \
        measurements [dict get $state count] log [dict get $state results]]
}

proc tester::measure_at {dly gain} {
    variable state
    set key "$dly,$gain"
    if {[dict exists $state results $key]} {
        return [dict get $state results $key]
    }
    if {[dict get $state count] >= [dict get $state budget]} {
        error "tester: budget of [dict get $state budget] measurements spent before the search ended"
    }
    dict incr state count
    if {[catch {{*}[dict get $state measure] $dly $gain} result]} {
        error "tester: measurement at dly=$dly gain=$gain failed: $result"
    }
    foreach field {amplitude phase} {
        if {![dict exists $result $field] || ![string is double -strict [dict get $result $field]]} {
            error "tester: measurement at dly=$dly gain=$gain returned no $field"
        }
    }
    set amplitude [dict get $result amplitude]
    set phase [dict get $result phase]
    set entry [list $amplitude [expr {$amplitude * cos($phase)}] [expr {$amplitude * sin($phase)}]]
    dict set state results $key $entry
    return $entry
}

proc tester::point {axis code other} {
    if {$axis == 0} { return [list $code $other] }
    return [list $other $code]
}

proc tester::clamp {code} {
    variable state
    return [expr {min(max($code, [dict get $state low]), [dict get $state high])}]
}

# Secant on the residue phasor, which moves nearly linearly with each code, then a
# descent on amplitude over neighbouring codes.
proc tester::search_axis {axis start other step} {
    variable state
    set c0 $start
    set c1 [clamp [expr {$c0 + $step}]]
    if {$c1 == $c0} { set c1 [clamp [expr {$c0 - $step}]] }
    lassign [measure_at {*}[point $axis $c0 $other]] a0 x0 y0
    lassign [measure_at {*}[point $axis $c1 $other]] a1 x1 y1

    set sx [expr {($x1 - $x0) / double($c1 - $c0)}]
    set sy [expr {($y1 - $y0) / double($c1 - $c0)}]
    set slope [expr {$sx * $sx + $sy * $sy}]
    if {$slope > 0} {
        set guess [clamp [expr {int(round($c0 - ($x0 * $sx + $y0 * $sy) / $slope))}]]
        measure_at {*}[point $axis $guess $other]
    }

    return [descend $axis [best_on_axis $axis $other] $other]
}

proc tester::descend {axis current other} {
    variable state
    set span [expr {[dict get $state high] - [dict get $state low]}]
    for {set moves 0} {$moves <= $span} {incr moves} {
        set best $current
        set best_amplitude [lindex [measure_at {*}[point $axis $current $other]] 0]
        foreach neighbour [list [expr {$current - 1}] [expr {$current + 1}]] {
            if {$neighbour != [clamp $neighbour]} { continue }
            set amplitude [lindex [measure_at {*}[point $axis $neighbour $other]] 0]
            if {$amplitude < $best_amplitude} {
                set best $neighbour
                set best_amplitude $amplitude
            }
        }
        if {$best == $current} { return $current }
        set current $best
    }
    return $current
}

proc tester::best_on_axis {axis other} {
    variable state
    set best {}
    set best_amplitude {}
    dict for {key entry} [dict get $state results] {
        lassign [split $key ,] dly gain
        set code [expr {$axis == 0 ? $dly : $gain}]
        set fixed [expr {$axis == 0 ? $gain : $dly}]
        if {$fixed != $other} { continue }
        set amplitude [lindex $entry 0]
        if {$best eq {} || $amplitude < $best_amplitude} {
            set best $code
            set best_amplitude $amplitude
        }
    }
    return $best
}

proc tester::best_measured {} {
    variable state
    set best {}
    set best_amplitude {}
    dict for {key entry} [dict get $state results] {
        set amplitude [lindex $entry 0]
        if {$best eq {} || $amplitude < $best_amplitude} {
            set best $key
            set best_amplitude $amplitude
        }
    }
    return [list $best $best_amplitude]
}
