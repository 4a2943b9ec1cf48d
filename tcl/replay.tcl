# Whole-stage recording and residue-path replay for the trim search and the trim bench.

source [file join [file dirname [info script]] spicerun.tcl]
source [file join [file dirname [info script]] sinefit.tcl]

namespace eval replay {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable ts 10e-9
    variable tstart 20e-9
    variable settle 32
    variable count 256
    variable cycles [expr {127.0 / 2048}]
    variable applied [expr {0.5 * 10 ** (-2 / 20.0)}]
    variable levels {integrator summer quantizer dac resdac stage}
    variable source {}

    # instances of the residue path whose rppd devices' mismatch draw both decks print
    variable drawn {lattice xlattice subtractor xsub}
}

# Copies the levels above the leaf cells, the stage fixture and the residue-path
# instances into the run folder, and every deck and the checksum read those copies. A
# search runs for an hour, and a level edited in the tree meanwhile must not reach its
# later decks.
proc replay::snapshot {dir} {
    variable root
    variable levels
    variable source
    set source [file join $dir levels]
    file mkdir $source
    foreach name $levels {
        file copy -force $root/spice/$name.spice $source/$name.spice
    }
    file copy -force $root/benches/stage_fixture.spice $source/stage_fixture.spice
    file copy -force $root/benches/residue_path.spice $source/residue_path.spice
}

proc replay::level {name} {
    variable source
    if {$source eq {}} {
        error "replay: no snapshot of the levels (call replay::snapshot first)"
    }
    return [file join $source $name.spice]
}

proc replay::stop_time {{records 1}} {
    variable ts
    variable tstart
    variable settle
    variable count
    return [expr {$tstart + ($settle + $records * $count + 1) * $ts}]
}

# Lines that move a deck to the trim point (the corner's process at 27 C and 1.2 V).
# They follow the header, whose .temp and .param lines they override.
proc replay::trim_point {} {
    return ".temp 27\n.param vdd=1.2\n.param vddd=1.2\n"
}

# A figure that depends on the mismatch draw alone: a weighted sum of the rsh draws of
# the first three rppd devices of the lattice and of the subtractor, found by their names
# in the netlist the deck reads (schematic or extracted). prefix is "xstage." in the whole
# stage, "" in the replay.
proc replay::draw_lines {prefix netlist} {
    variable drawn
    set text [spicerun::slurp $netlist]
    set terms {}
    set weight 1
    foreach {cell instance} $drawn {
        if {![regexp -lineanchor "^\\.subckt $cell .*?^\\.ends" $text body]} {
            error "replay: no subcircuit $cell in $netlist"
        }
        set found 0
        foreach line [split $body \n] {
            if {$found == 3} break
            if {[regexp -nocase {^(x\S+)\s+\S+\s+\S+\s+\S+\s+rppd\s} $line -> name]} {
                lappend terms "$weight * @n.$prefix$instance.[string tolower $name].nr1\[nsmm_rsh\]"
                incr weight
                incr found
            }
        }
        if {$found < 3} {
            error "replay: fewer than three rppd devices in $cell of $netlist"
        }
    }
    return "let mismatch_draw = [join $terms { + }]\nprint mismatch_draw"
}

proc replay::drive_nodes {} {
    set nodes {yp yn}
    for {set k 1} {$k <= 15} {incr k} { lappend nodes m$k }
    for {set k 1} {$k <= 15} {incr k} { lappend nodes mb$k }
    return $nodes
}

# Whole stage at the band-edge tone, recording the residue and the nodes that drive the
# residue path.
proc replay::stage_deck {path header netlist dly gain {overrides ""} {duty 0.5} {records 1}} {
    variable root
    variable levels
    variable ts
    variable tstart
    variable cycles
    set includes ""
    foreach name $levels {
        append includes ".include [level $name]\n"
    }
    set saves {}
    set columns {v(resp,resn)}
    foreach node [drive_nodes] {
        lappend saves xstage.$node
        lappend columns v(xstage.$node)
    }
    set data [file rootname $path].dat
    spicerun::write $path "whole stage at the band-edge tone, codes $dly and $gain
.include $header
$overrides.include $netlist
$includes.include [level stage_fixture]
.param ts=$ts tstart=$tstart clocked=1 ramped=1 udc=0 dlycode=$dly gaincode=$gain duty=$duty
.param ftone=[expr {$cycles / $ts}] amplitude={0.5*10**(-2/20)/2}
* the latches settle their power-up state on the ramp near 13 ns, where two mismatch
* samples lost their time step; a 100 pA current tolerance and the 1 GOhm shunts carry
* every sample through; KLU read the same leakage, phase and floor as the default solver
* at tt for 14% less CPU
.option method=gear reltol=1e-3 rshunt=1e9 abstol=1e-10 klu
.control
set num_threads=1
save resp resn [join $saves]
tran 1n [stop_time $records] 0 0.5n uic
rusage time
[draw_lines xstage. $netlist]
wrdata $data [join $columns]
echo finished = 1
.endc
.end
"
    return $data
}

# Piecewise-linear points of one recorded node within tol volts: a point is kept only
# where the line from the last kept point can no longer pass within tol of every sample.
proc replay::decimate {times values tol} {
    set kept [list [lindex $times 0] [lindex $values 0]]
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    set low -1e300
    set high 1e300
    set previous_t $t0
    set previous_v $v0
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set dt [expr {$t - $t0}]
        if {$dt <= 0} { continue }
        set slope_low [expr {($v - $tol - $v0) / $dt}]
        set slope_high [expr {($v + $tol - $v0) / $dt}]
        set new_low [expr {max($low, $slope_low)}]
        set new_high [expr {min($high, $slope_high)}]
        if {$new_low > $new_high} {
            lappend kept $previous_t $previous_v
            set t0 $previous_t
            set v0 $previous_v
            set dt [expr {$t - $t0}]
            set low [expr {($v - $tol - $v0) / $dt}]
            set high [expr {($v + $tol - $v0) / $dt}]
        } else {
            set low $new_low
            set high $new_high
        }
        set previous_t $t
        set previous_v $v
    }
    lappend kept $previous_t $previous_v
    return $kept
}

# Voltage sources that replay the recorded drive nodes. y is within 0.5 mV and the
# register outputs within 2 mV of the record.
proc replay::drive_file {path rows} {
    set times {}
    foreach row $rows { lappend times [lindex $row 0] }
    set column 3
    set text ""
    foreach node [drive_nodes] {
        set values {}
        foreach row $rows { lappend values [lindex $row $column] }
        set tol [expr {[string match y* $node] ? 0.5e-3 : 2e-3}]
        set points [decimate $times $values $tol]
        append text "vdrive_$node $node 0 pwl(\n"
        foreach {t v} $points {
            append text "+ [format %.6e $t] [format %.6e $v]\n"
        }
        append text "+ )\n"
        incr column 2
    }
    spicerun::write $path $text
}

# The residue path alone (bias, lattice, subtractor, residue DAC), expanded in the order
# of the stage netlist so that it draws the same die.
proc replay::path_deck {path header netlist drive dly gain {overrides ""}} {
    variable root
    set bits {}
    foreach {name code} [list dly $dly gain $gain] {
        for {set b 0} {$b < 5} {incr b} {
            set level [expr {($code >> $b) & 1}]
            lappend bits "v$name$b $name$b 0 pwl(0 0 20n {$level*vddd})"
        }
    }
    set data [file rootname $path].dat
    spicerun::write $path "residue path replay, codes $dly and $gain
.include $header
$overrides.include $netlist
.include [level resdac]

vdda vdda_src 0 pwl(0 0 20n {vdd})
rdda vdda_src vdda 0.5
cdda vdda 0 200p
vddd vddd_src 0 pwl(0 0 20n {vddd})
rddd vddd_src vddd 0.5
cddd vddd 0 200p
vcmsrc vcm_src 0 pwl(0 0 20n {vdd/2})
rcm vcm_src vcm 50
ccm vcm 0 20p
vrefsrc vref_src 0 pwl(0 0 20n 0.3)
rref vref_src vref 1k
cref vref 0 10p
[join $bits \n]

.include [level residue_path]

* bias outputs of the blocks left out, held near the gate voltage of their diodes
vint ibn_int 0 pwl(0 0 20n 0.5)
vsum ibn_sum 0 pwl(0 0 20n 0.5)
vlad ibn_lad 0 pwl(0 0 20n 0.5)
vmain ibn_main 0 pwl(0 0 20n 0.5)
veld ibn_eld 0 pwl(0 0 20n 0.5)
vplad ibp_lad 0 pwl(0 0 20n {vdd-0.55})
vpmain ibp_main 0 pwl(0 0 20n {vdd-0.55})
vpeld ibp_eld 0 pwl(0 0 20n {vdd-0.55})

vcm2 cm2 0 pwl(0 0 20n {vdd/2})
rl_p resp cm2 2k
cl_p resp 0 0.5p
rl_n resn cm2 2k
cl_n resn 0 0.5p

* recorded y and register outputs
.include $drive

.option method=gear reltol=1e-3
.control
set num_threads=1
save resp resn
tran 1n [stop_time] 0 0.5n uic
rusage time
[draw_lines {} $netlist]
wrdata $data v(resp,resn)
echo finished = 1
.endc
.end
"
    return $data
}

# One value a clock over the fitted window (window counts records of count clocks after
# the settling clocks): the residue averaged over ten points of each period.
proc replay::per_clock {rows {window 0}} {
    variable ts
    variable tstart
    variable settle
    variable count
    set clocks {}
    set first [expr {$settle + $window * $count}]
    for {set k $first} {$k < $first + $count} {incr k} {
        set times {}
        for {set j 0} {$j < 10} {incr j} {
            lappend times [expr {$tstart + ($k + ($j + 0.5) / 10.0) * $ts}]
        }
        set sum 0.0
        foreach value [sinefit::sample_at $rows 1 $times] { set sum [expr {$sum + $value}] }
        lappend clocks [expr {$sum / 10.0}]
    }
    return $clocks
}

# Residue phasor of a record: amplitude, phase, leakage in dBFS and its fit floor (the
# same fit six bins either side of the tone).
proc replay::measure {rows {window 0}} {
    variable cycles
    variable count
    variable ts
    variable tstart
    variable settle
    set clocks [per_clock $rows $window]
    set fit [sinefit::fit $clocks $cycles $count]
    set floor {}
    foreach bins {121 133} {
        set off [sinefit::fit $clocks [expr {$bins / 2048.0}] $count]
        lappend floor [list $bins [sinefit::leakage_dbfs [dict get $off amplitude]]]
    }
    # peak over the settled clocks and the fit, as the start-up transient is no residue
    set peak 0.0
    set from [expr {$tstart + ($settle + $window * $count) * $ts}]
    set to [expr {$from + $count * $ts}]
    foreach row $rows {
        if {[lindex $row 0] < $from || [lindex $row 0] > $to} continue
        set peak [expr {max($peak, abs([lindex $row 1]))}]
    }
    dict set fit leakage_dbfs [sinefit::leakage_dbfs [dict get $fit amplitude]]
    dict set fit floor_dbfs [lindex [sinefit::worst $floor] 1]
    dict set fit peak $peak
    return $fit
}

# Mean residue phasor of consecutive records of one run. Each record starts at another
# phase of the tone, so its phasor is turned back by the tone's advance before averaging.
# Returns the mean phasor's amplitude, phase, leakage and floor (the same mean at six bins
# either side of the tone), the phasor of each record, and their standard error.
proc replay::mean_record {rows records} {
    variable cycles
    variable count
    set pi2 [expr {2.0 * acos(-1.0)}]
    set sums [dict create]
    set phasors {}
    for {set w 0} {$w < $records} {incr w} {
        set clocks [per_clock $rows $w]
        foreach {name frequency} [list tone $cycles low [expr {121 / 2048.0}] high [expr {133 / 2048.0}]] {
            set fit [sinefit::fit $clocks $frequency $count]
            set turn [expr {[dict get $fit phase] - $pi2 * $frequency * $count * $w}]
            set x [expr {[dict get $fit amplitude] * cos($turn)}]
            set y [expr {[dict get $fit amplitude] * sin($turn)}]
            dict lappend sums $name [list $x $y]
            if {$name eq "tone"} { lappend phasors [list $x $y] }
        }
    }
    set result [dict create phasors $phasors]
    foreach name {tone low high} {
        set sx 0.0
        set sy 0.0
        foreach point [dict get $sums $name] {
            set sx [expr {$sx + [lindex $point 0]}]
            set sy [expr {$sy + [lindex $point 1]}]
        }
        dict set result $name [list [expr {$sx / $records}] [expr {$sy / $records}]]
    }
    lassign [dict get $result tone] mx my
    set spread 0.0
    foreach point $phasors {
        set spread [expr {$spread + ([lindex $point 0] - $mx) ** 2 + ([lindex $point 1] - $my) ** 2}]
    }
    dict set result standard_error [expr {sqrt($spread / ($records - 1) / $records)}]
    dict set result amplitude [expr {hypot($mx, $my)}]
    dict set result phase [expr {atan2($my, $mx)}]
    dict set result leakage_dbfs [sinefit::leakage_dbfs [dict get $result amplitude]]
    set floors {}
    foreach name {low high} {
        lassign [dict get $result $name] fx fy
        lappend floors [list $name [sinefit::leakage_dbfs [expr {max(hypot($fx, $fy), 1e-12)}]]]
    }
    dict set result floor_dbfs [lindex [sinefit::worst $floors] 1]
    return $result
}

# Vector difference of two residue phasors in dB under the applied tone carried at the
# inter-stage gain.
proc replay::phasor_error_db {one two} {
    variable applied
    set x [expr {[dict get $one amplitude] * cos([dict get $one phase])
        - [dict get $two amplitude] * cos([dict get $two phase])}]
    set y [expr {[dict get $one amplitude] * sin([dict get $one phase])
        - [dict get $two amplitude] * sin([dict get $two phase])}]
    set difference [expr {max(hypot($x, $y), 1e-12)}]
    return [expr {20.0 * log10($difference / (9.0 * $applied))}]
}

# Checksum of every netlist the codes depend on, with the corner and seed. Comment lines
# and blank lines are left out, so the bench's own banner does not count.
proc replay::checksum {netlist corner seed} {
    variable root
    variable levels
    set text "$corner $seed\n"
    set files [list $netlist]
    foreach name $levels { lappend files [level $name] }
    lappend files [level stage_fixture] [level residue_path]
    foreach file $files {
        foreach line [split [spicerun::slurp $file] \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} { continue }
            append text [regsub -all {\s+} $line " "] \n
        }
    }
    set scratch [file join [spicerun::env SIGNOFF_DIR] checksum.txt]
    spicerun::write $scratch $text
    return [lindex [exec md5sum $scratch] 0]
}
