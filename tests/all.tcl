# Runs every *.test file in its own tclsh. Cases listed in known_misses are printed as
# misses and do not fail the run; any other failure, or a file that does not finish,
# does.
set here [file dirname [file normalize [info script]]]

set known {}
if {[file exists $here/known_misses]} {
    set handle [open $here/known_misses r]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} { lappend known [lindex $line 0] }
    }
    close $handle
}

set passed 0
set failed {}
set broken {}
foreach file [lsort [glob -directory $here *.test]] {
    catch {exec [info nameofexecutable] $file 2>@1} output
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken [file tail $file]
        continue
    }
    incr passed $pass
    foreach {-> name} [regexp -all -inline -line {^==== (\S+) FAILED} $output] {
        lappend failed $name
    }
    if {[regexp -all -line {^==== (\S+) FAILED} $output] != $fail} {
        lappend broken [file tail $file]
    }
}

set unexpected {}
foreach name $failed {
    if {$name in $known} {
        puts "listed miss: $name"
    } else {
        lappend unexpected $name
    }
}
puts "tcl: $passed passed, [llength $failed] failed"
if {[llength $broken]} {
    puts "test files that did not finish: $broken"
    exit 1
}
if {[llength $unexpected]} {
    puts "unlisted failures: $unexpected"
    exit 1
}
