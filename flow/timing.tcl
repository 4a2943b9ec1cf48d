# sign-off timing of the routed logic, run by openroad from flow/run.tcl
set results $::env(FLOW_RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

read_db $results/6_final.odb

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

read_sdc $::env(LOGIC_SDC)
set_propagated_clock [all_clocks]

# derate applied here again, because write_sdc between stages may drop it
set_timing_derate -early 0.95
set_timing_derate -late 1.05

read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

set setup {}
set hold {}
foreach corner {slow fast} {
  lappend setup [sta::worst_slack_corner [sta::find_corner $corner] max]
  lappend hold [sta::worst_slack_corner [sta::find_corner $corner] min]
}
foreach corner {slow fast} value $setup {
  puts [format "setup_slack_%s_ns = %.4f" $corner [expr {$value * 1e9}]]
}
foreach corner {slow fast} value $hold {
  puts [format "hold_slack_%s_ns = %.4f" $corner [expr {$value * 1e9}]]
}
puts [format "setup_slack_ns = %.4f" [expr {[tcl::mathfunc::min {*}$setup] * 1e9}]]
puts [format "hold_slack_ns = %.4f" [expr {[tcl::mathfunc::min {*}$hold] * 1e9}]]

set block [ord::get_db_block]
set core [$block getCoreArea]
set dbu [$block getDefUnits]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
puts [format "core_area_um2 = %.1f" $core_area]
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] eq "CORE"} {
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
  }
}
puts [format "cell_area_um2 = %.1f" $cell_area]
