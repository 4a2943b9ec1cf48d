# CPU seconds of every bench of a CI run, read from /proc while the run goes on.
#   tclsh .ci/cpu.tcl watch ROOTPID STATE STOP   sample until the file STOP exists
#   tclsh .ci/cpu.tcl report STATE               print seconds by bench, largest first
# A process is counted under the signoff run folder it works in (SIGNOFF_DIR, or its
# working folder), and is charged its own user and system time as last sampled, so a
# process shorter than one sample, or the last second of one, can be missed. The report
# names what was not charged to a bench as the difference from the run's total.

proc slurp {path} {
    set handle [open $path r]
    fconfigure $handle -translation binary
    set text [read $handle]
    close $handle
    return $text
}

proc stat_fields {pid} {
    set text [slurp /proc/$pid/stat]
    # the command name is in parentheses and may hold spaces
    set close [string last ")" $text]
    set rest [regexp -all -inline {\S+} [string range $text [expr {$close + 2}] end]]
    # fields after the name: state ppid ... utime (12th) stime (13th) ... starttime (20th)
    return [list [lindex $rest 1] [expr {[lindex $rest 11] + [lindex $rest 12]}] [lindex $rest 19] \
        [string range $text [expr {[string first ( $text] + 1}] [expr {$close - 1}]]]
}

proc label {pid name} {
    set folder ""
    catch {
        foreach entry [split [slurp /proc/$pid/environ] \0] {
            if {[string match SIGNOFF_DIR=* $entry]} { set folder [string range $entry 12 end] }
        }
    }
    if {$folder eq ""} { catch {set folder [file readlink /proc/$pid/cwd]} }
    if {[regexp {build/signoff/([^/]+)/spec/([^/]+)} $folder -> config bench]} {
        return "$config $bench"
    }
    if {[regexp {build/signoff/([^/]+)/faults?/([^/]+)} $folder -> config fault]} {
        return "$config fault $fault"
    }
    if {[regexp {build/signoff/([^/]+)/([^/]+)} $folder -> config step]} {
        return "$config $step"
    }
    return "build and tests ($name)"
}

proc descends {pid root parents} {
    for {set hops 0} {$hops < 64 && $pid > 1} {incr hops} {
        if {$pid == $root} { return 1 }
        if {![dict exists $parents $pid]} { return 0 }
        set pid [dict get $parents $pid]
    }
    return 0
}

proc sample {root} {
    global seen
    set parents [dict create]
    set info [dict create]
    foreach path [glob -nocomplain -directory /proc {[0-9]*}] {
        set pid [file tail $path]
        if {[catch {stat_fields $pid} fields]} continue
        lassign $fields ppid ticks start name
        dict set parents $pid $ppid
        dict set info $pid [list $ticks $start $name]
    }
    dict for {pid values} $info {
        lassign $values ticks start name
        set key $pid.$start
        if {[dict exists $seen $key]} {
            dict set seen $key ticks $ticks
            continue
        }
        if {$pid == [pid] || ![descends $pid $root $parents]} continue
        dict set seen $key [dict create label [label $pid $name] ticks $ticks]
    }
}

set seen [dict create]
set tick [exec getconf CLK_TCK]

switch [lindex $argv 0] {
    watch {
        lassign [lrange $argv 1 end] root state stop
        while {![file exists $stop]} {
            sample $root
            after 1000
        }
        sample $root
        set totals [dict create]
        dict for {key entry} $seen {
            dict incr totals [dict get $entry label] [dict get $entry ticks]
        }
        set handle [open $state w]
        dict for {name ticks} $totals {
            puts $handle [list $name [expr {double($ticks) / $tick}]]
        }
        close $handle
    }
    report {
        set handle [open [lindex $argv 1] r]
        set rows {}
        foreach line [split [read $handle] \n] {
            if {[string trim $line] ne ""} { lappend rows $line }
        }
        close $handle
        if {[llength $rows] == 0} {
            puts stderr "cpu: no processes were sampled"
            exit 1
        }
        set sum 0.0
        foreach row [lsort -real -decreasing -index 1 $rows] {
            lassign $row name seconds
            puts [format "ci cpu by bench: %8.0f s  %s" $seconds $name]
            set sum [expr {$sum + $seconds}]
        }
        puts [format "ci cpu by bench: %8.0f s  charged to the names above" $sum]
    }
    default {
        puts stderr "usage: tclsh .ci/cpu.tcl watch ROOTPID STATE STOP | report STATE"
        exit 2
    }
}
