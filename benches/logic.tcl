#!/usr/bin/env tclsh
# Runs the logic's self-checking bench and its reset test in Icarus Verilog and
# prints the figures of the logic rows. Any run that cannot finish fails the bench.

set root [pwd]
if {[info exists ::env(SIGNOFF_DIR)]} {
  set work $::env(SIGNOFF_DIR)
} else {
  set work [file join $root build logic]
}
file mkdir $work

set sources [lsort [glob [file join $root rtl *.sv]]]

proc fail {message} {
  puts "logic: $message"
  exit 1
}

# compile and run one bench; returns its output
proc simulate {name} {
  global root work sources
  set image [file join $work $name.vvp]
  file delete $image
  if {[catch {exec iverilog -g2012 -I [file join $root rtl] -o $image \
        [file join $root benches $name.sv] {*}$sources 2>@1} message]} {
    if {![file exists $image]} {
      puts $message
      fail "$name does not compile"
    }
  }
  if {[catch {exec /usr/bin/time -f "%U %S" -o [file join $work $name.cpu] \
        vvp -n $image 2>@1} output]} {
    puts $output
    fail "$name did not finish"
  }
  set handle [open [file join $work $name.log] w]
  puts $handle $output
  close $handle
  if {![regexp -line "^${name} done$" $output]} {
    puts $output
    fail "$name stopped before its end"
  }
  return $output
}

proc cpu_seconds {name} {
  global work
  set handle [open [file join $work $name.cpu]]
  set lines [split [string trim [read $handle]] \n]
  close $handle
  lassign [lindex $lines end] user system
  return [expr {$user + $system}]
}

set output [simulate logic_tb]
foreach line [split $output \n] {
  if {[string match "lms:*" $line] || [string match "encoder:*" $line]} {
    puts $line
  }
}
set failures 0
foreach check {encoder table sequence output update convergence} {
  if {![regexp -line "^check $check failures (\\d+)$" $output -> count]} {
    fail "no result from the $check check"
  }
  if {$count > 0} {
    puts "logic: $check check failed $count times"
  }
  incr failures $count
}

set output [simulate logic_reset_tb]
if {![regexp -line {^check reset unknown_outputs (\d+)$} $output -> unknown]} {
  fail "no result from the reset test"
}
if {$unknown > 0} {
  puts [join [lsearch -all -inline [split $output \n] "reset:*"] \n]
}

puts "failures = $failures"
puts "reset_unknown_outputs = $unknown"
puts [format "cpu_s = %.1f" [expr {[cpu_seconds logic_tb] + [cpu_seconds logic_reset_tb]}]]
