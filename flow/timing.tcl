# sign-off timing of the routed logic, run by openroad from flow/run.tcl
set results $::env(FLOW_RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

read_db $results/6_final.odb

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# the project's own SDC, which carries the 5% derate
read_sdc $::env(LOGIC_SDC)
set_propagated_clock [all_clocks]

read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

set setup {}
set hold {}
foreach corner {slow fast} {
  lappend setup [sta::worst_slack -max -corner $corner]
  lappend hold [sta::worst_slack -min -corner $corner]
}
foreach corner {slow fast} value $setup {
  puts [format "setup_slack_%s_ns = %.4f" $corner $value]
}
foreach corner {slow fast} value $hold {
  puts [format "hold_slack_%s_ns = %.4f" $corner $value]
}
puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold]]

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
