# Deck writing and ngspice runs for the command benches.

namespace eval spicerun {}

proc spicerun::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "spicerun: $name is not set (run this bench through signoff)"
    }
    return $::env($name)
}

proc spicerun::slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc spicerun::write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Replaces one net on one device line inside one subcircuit. The line must exist exactly
# once, so a renamed device fails the bench instead of leaving the loop closed.
proc spicerun::rewire {netlist subckt device position from to} {
    set out {}
    set inside 0
    set hits 0
    foreach line [split $netlist \n] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt" && [lindex $words 1] eq $subckt} { set inside 1 }
        if {$inside && $head eq [string tolower $device]} {
            if {[lindex $words $position] ne $from} {
                error "spicerun: $device in $subckt has [lindex $words $position] at pin $position, not $from"
            }
            lset words $position $to
            set line [join $words " "]
            incr hits
        }
        if {$inside && $head eq ".ends"} { set inside 0 }
        lappend out $line
    }
    if {$hits != 1} {
        error "spicerun: found $device in $subckt $hits times"
    }
    return [join $out \n]
}

# The one device inside a subcircuit whose first nets are the given ones, so a bench finds
# a transistor in a schematic and in an extraction alike. More or fewer than one fails.
proc spicerun::device_on {netlist subckt nets} {
    set inside 0
    set found {}
    set count [llength $nets]
    foreach line [split $netlist \n] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt" && [lindex $words 1] eq $subckt} { set inside 1; continue }
        if {$inside && $head eq ".ends"} { set inside 0 }
        if {$inside && [string match x* $head] && [lrange $words 1 $count] eq $nets} {
            lappend found [lindex $words 0]
        }
    }
    if {[llength $found] != 1} {
        error "spicerun: [llength $found] devices on $nets in $subckt"
    }
    return [lindex $found 0]
}

# Adds lines just before the .ends of a subcircuit.
proc spicerun::append_to {netlist subckt lines} {
    set out {}
    set inside 0
    set done 0
    foreach line [split $netlist \n] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt" && [lindex $words 1] eq $subckt} { set inside 1 }
        if {$inside && $head eq ".ends"} {
            lappend out {*}$lines
            set inside 0
            incr done
        }
        lappend out $line
    }
    if {$done != 1} { error "spicerun: subcircuit $subckt not found" }
    return [join $out \n]
}

# Runs one deck in batch mode and returns its "name = value" lines as a dict. A run that
# errors, or that lacks any of the names it must print, fails.
proc spicerun::run {deck expected} {
    set log [file rootname $deck].log
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    set text [slurp $log]
    if {$status} {
        error "spicerun: ngspice failed on $deck ($message); see $log"
    }
    foreach pattern {{^\s*Error} {simulation\(s\) aborted} {doAnalyses: } {Timestep too small}} {
        if {[regexp -line -nocase $pattern $text]} {
            error "spicerun: ngspice reported a failure in $deck; see $log"
        }
    }
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            if {[string is double -strict $value]} {
                dict set values $name $value
            }
        }
    }
    foreach name $expected {
        if {![dict exists $values $name]} {
            error "spicerun: $deck did not print $name; see $log"
        }
    }
    return $values
}

# Runs a deck and, when ngspice gave up on a time step, runs it again with a tighter
# solver: first a 10 uV voltage tolerance, then reltol 1e-4. The whole stage loses its
# step now and then while its latches settle their power-up state on the supply ramp,
# and which setting carries a given die through is not known beforehand. Returns the
# values and the number of reruns.
proc spicerun::run_tolerant {deck expected} {
    if {![catch {run $deck $expected} values]} {
        return [list $values 0]
    }
    set text [slurp $deck]
    set retries 0
    foreach setting {vntol reltol} {
        set log [slurp [file rootname $deck][expr {$retries ? "_retry$retries" : ""}].log]
        if {![regexp -nocase {timestep too small} $log]} {
            error $values
        }
        switch $setting {
            vntol {
                set changed [regsub {(\.option [^\n]*reltol=\S+)} $text {\1 vntol=1e-5} text]
            }
            reltol {
                set changed [regsub {(\.option [^\n]*)reltol=\S+} $text {\1reltol=1e-4} text]
            }
        }
        if {!$changed} {
            error $values
        }
        incr retries
        set retry [file rootname $deck]_retry$retries.sp
        write $retry $text
        if {![catch {run $retry $expected} values]} {
            return [list $values $retries]
        }
    }
    error $values
}

proc spicerun::header {} {
    return ".include [env SIGNOFF_HEADER]\n"
}
