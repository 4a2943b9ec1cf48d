# The summer loop with the drawn residue path on y: the lattice, subtractor and bias block
# are their merged extractions from make layout, the netlists that
# signoff/residue_path.toml signs off, and the summer OTA is its schematic.

source [file join [file dirname [info script]] .. tcl spicerun.tcl]

set root [pwd]
set dir [spicerun::env SIGNOFF_DIR]

set includes [spicerun::header]
append includes ".include [spicerun::env SIGNOFF_NETLIST]\n"
append includes ".include $root/spice/summer.spice\n"
foreach cell {lattice subtractor bias} {
    set path $root/build/extracted/$cell.merged.spice
    if {![file exists $path]} {
        error "summer_loop: $path is missing; make layout draws and extracts it"
    }
    append includes ".include $path\n"
}

# title line first, then the netlists
set body [split [spicerun::slurp $root/benches/summer_loop.sp] \n]
set deck $dir/summer_loop.sp
spicerun::write $deck "[lindex $body 0]\n$includes[join [lrange $body 1 end] \n]"

set names {op_cm_mv op_dm_mv op_supply_ua op_tail_ua op_cm_tail_ua gbw_mhz pm_deg loop_ugf_mhz
    cm_pm_deg cm_ugf_mhz cm_peak_db op_tran_cm_mv op_tran_dm_mv op_tran_supply_pct power_mw
    cm_offset_mv eld_settled_pct}
set values [spicerun::run $deck $names]
foreach name $names {
    puts "$name = [dict get $values $name]"
}
