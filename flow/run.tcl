#!/usr/bin/env tclsh
# The logic through the stock OpenROAD flow at 100 MHz, then timed at slow and
# fast with a 5% derate. Runs in build/flow; prints the figures of the flow rows.

set root [pwd]
if {[info exists ::env(SIGNOFF_DIR)]} {
  set work [file join $::env(SIGNOFF_DIR) flow]
} else {
  set work [file join $root build flow]
}
set log_file [file join $work flow.log]
file delete -force $work
file mkdir $work

proc fail {message} {
  puts "flow: $message"
  exit 1
}

if {![info exists ::env(FLOW_HOME)]} {
  fail "FLOW_HOME is not set"
}

set make_args [list make -C $::env(FLOW_HOME) \
  DESIGN_CONFIG=[file join $root flow config.mk] \
  WORK_HOME=$work NUM_CORES=2 OR_SEED=7 finish]
if {[catch {exec /usr/bin/time -f "%U %S" -o [file join $work make.cpu] {*}$make_args >& $log_file}]} {
  exec tail -n 30 $log_file >@ stdout
  fail "stock flow failed, see $log_file"
}

set results [file join $work results ihp-sg13g2 residue_logic base]
set reports [file join $work reports ihp-sg13g2 residue_logic base]
foreach file [list $results/6_final.odb $results/6_final.spef $reports/5_route_drc.rpt] {
  if {![file exists $file]} {
    fail "missing $file"
  }
}

# every violation in the detailed router's report starts with this line
set handle [open $reports/5_route_drc.rpt]
set violations [regexp -all -line {^\s*violation type:} [read $handle]]
close $handle
puts "route_violations = $violations"

set ::env(FLOW_RESULTS) $results
set ::env(LOGIC_SDC) [file join $root flow constraint.sdc]
if {[catch {exec /usr/bin/time -f "%U %S" -o [file join $work timing.cpu] \
      openroad -no_init -no_splash -exit [file join $root flow timing.tcl] 2>@1} timing]} {
  puts $timing
  fail "timing run failed"
}
set found 0
foreach line [split $timing \n] {
  if {[regexp {^(\w+) = (-?[0-9.]+)$} $line -> name value]} {
    puts $line
    incr found
  }
}
if {$found < 7} {
  puts $timing
  fail "timing run printed $found of 7 figures"
}

set cpu 0.0
foreach part {make.cpu timing.cpu} {
  set handle [open [file join $work $part]]
  set lines [split [string trim [read $handle]] \n]
  close $handle
  lassign [lindex $lines end] user system
  set cpu [expr {$cpu + $user + $system}]
}
puts [format "cpu_s = %.1f" $cpu]
