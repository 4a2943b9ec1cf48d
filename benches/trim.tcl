# Inter-stage gain of the residue path, and the residue of the whole stage at the codes that
# make trim found for this corner or sample on transistors.

source [file join [file dirname [info script]] .. tcl replay.tcl]
source [file join [file dirname [info script]] .. tcl trimtable.tcl]

set root [pwd]
set dir [spicerun::env SIGNOFF_DIR]
set header [spicerun::env SIGNOFF_HEADER]
set netlist [spicerun::env SIGNOFF_NETLIST]

proc levels {names} {
    global root
    set text ""
    foreach name $names {
        append text ".include $root/spice/$name.spice\n"
    }
    return $text
}

# residue path alone: residue DAC toggled by one level at 1 MHz, lattice input at vcm. The
# retimers see a 5 ns clock pulse every 250 ns, enough to pass each code change, so the
# simulator takes long steps while nothing switches.
set ones {}
for {set k 1} {$k <= 15} {incr k} {
    if {$k < 8} {
        lappend ones "vc$k c$k 0 pwl(0 0 20n {vddd})\nvcb$k cb$k 0 0"
    } elseif {$k == 8} {
        lappend ones "vc$k c${k}_src 0 pulse(0 {vddd} 100n 100p 100p 500n 1u)\nrc$k c${k}_src c$k 100"
        lappend ones "vcb$k cb${k}_src 0 pulse({vddd} 0 100n 100p 100p 500n 1u)\nrcb$k cb${k}_src cb$k 100"
    } else {
        lappend ones "vc$k c$k 0 0\nvcb$k cb$k 0 pwl(0 0 20n {vddd})"
    }
}
spicerun::write $dir/residue_gain.sp "residue path gain at 1 MHz
.include $header
.include $netlist
[levels {dac resdac}]
* supplies and references ramp up, so no operating point of the latches is needed
vdda vdda 0 pwl(0 0 20n {vdd})
vddd vddd 0 pwl(0 0 20n {vddd})
vcmsrc vcm_src 0 pwl(0 0 20n {vdd/2})
rcm vcm_src vcm 50
ccm vcm 0 20p
vrefsrc vref_src 0 pwl(0 0 20n 0.3)
rref vref_src vref 1k
vclk clk_src 0 pulse(0 {vddd} 50n 50p 50p 4.95n 250n)
rclk clk_src clk 50
[join $ones \n]

* lattice input held at vcm through the summer's output impedance
ryp vcm_src yp 50
ryn vcm_src yn 50

* main and ELD outputs into virtual grounds
vmain_p mainp 0 pwl(0 0 20n {vdd/2})
vmain_n mainn 0 pwl(0 0 20n {vdd/2})
veld_p eldp 0 pwl(0 0 20n {vdd/2})
veld_n eldn 0 pwl(0 0 20n {vdd/2})

vd0 dly0 0 0
vd1 dly1 0 0
vd2 dly2 0 0
vd3 dly3 0 0
vd4 dly4 0 pwl(0 0 20n {vddd})
vg0 gain0 0 0
vg1 gain1 0 0
vg2 gain2 0 0
vg3 gain3 0 0
vg4 gain4 0 pwl(0 0 20n {vddd})

vcm2 cm2 0 pwl(0 0 20n {vdd/2})
rl_p resp cm2 2k
cl_p resp 0 0.5p
rl_n resn cm2 2k
cl_n resn 0 0.5p

xbias vref ibn_int ibn_sum ibn_sub ibn_lad ibn_main ibn_eld ibn_res
+ ibp_lad ibp_main ibp_eld ibp_res vdda 0 bias
vint ibn_int 0 0.5
vsum ibn_sum 0 0.5
vlad ibn_lad 0 0.5
vplad vdda ibp_lad 0.55
xclock clk clkc clkr clkrb vddd 0 clkbuf
xrt1 c1 cb1 clkr clkrb e1 eb1 m1 mb1 vddd 0 retimer
xrt2 c2 cb2 clkr clkrb e2 eb2 m2 mb2 vddd 0 retimer
xrt3 c3 cb3 clkr clkrb e3 eb3 m3 mb3 vddd 0 retimer
xrt4 c4 cb4 clkr clkrb e4 eb4 m4 mb4 vddd 0 retimer
xrt5 c5 cb5 clkr clkrb e5 eb5 m5 mb5 vddd 0 retimer
xrt6 c6 cb6 clkr clkrb e6 eb6 m6 mb6 vddd 0 retimer
xrt7 c7 cb7 clkr clkrb e7 eb7 m7 mb7 vddd 0 retimer
xrt8 c8 cb8 clkr clkrb e8 eb8 m8 mb8 vddd 0 retimer
xrt9 c9 cb9 clkr clkrb e9 eb9 m9 mb9 vddd 0 retimer
xrt10 c10 cb10 clkr clkrb e10 eb10 m10 mb10 vddd 0 retimer
xrt11 c11 cb11 clkr clkrb e11 eb11 m11 mb11 vddd 0 retimer
xrt12 c12 cb12 clkr clkrb e12 eb12 m12 mb12 vddd 0 retimer
xrt13 c13 cb13 clkr clkrb e13 eb13 m13 mb13 vddd 0 retimer
xrt14 c14 cb14 clkr clkrb e14 eb14 m14 mb14 vddd 0 retimer
xrt15 c15 cb15 clkr clkrb e15 eb15 m15 mb15 vddd 0 retimer
xdac m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15
+ mb1 mb2 mb3 mb4 mb5 mb6 mb7 mb8 mb9 mb10 mb11 mb12 mb13 mb14 mb15
+ e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15
+ eb1 eb2 eb3 eb4 eb5 eb6 eb7 eb8 eb9 eb10 eb11 eb12 eb13 eb14 eb15
+ mainp mainn eldp eldn ibp_main ibp_eld ibn_main ibn_eld vdda vddd 0 dac
xresdac m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15
+ mb1 mb2 mb3 mb4 mb5 mb6 mb7 mb8 mb9 mb10 mb11 mb12 mb13 mb14 mb15
+ sump sumn ibp_res ibn_res vdda vddd 0 resdac
xlattice yp yn latp latn sump sumn vcm dly0 dly1 dly2 dly3 dly4
+ gain0 gain1 gain2 gain3 gain4 vddd 0 lattice
xsub latp latn sump sumn resp resn vcm ibn_sub vdda 0 subtractor
.option method=gear reltol=1e-3
.control
set num_threads=1
save resp resn
tran 1n 2.55u 0 5n uic
let residue = v(resp) - v(resn)
meas tran high1 avg residue from=950n to=1040n
meas tran low1 avg residue from=1450n to=1540n
meas tran high2 avg residue from=1950n to=2040n
meas tran low2 avg residue from=2450n to=2540n
let ig_vv = (high1 + high2 - low1 - low2) / 2 / (1/15)
print ig_vv
.endc
.end
"
lassign [spicerun::run_tolerant $dir/residue_gain.sp ig_vv] gain_values retries
puts "ig_vv = [format %.4f [dict get $gain_values ig_vv]]"
puts "ig_retries = $retries"

# whole stage at the codes found for this corner or sample
set corner [spicerun::env SIGNOFF_CORNER]
set seed [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? $::env(SIGNOFF_SEED) : "none"}]
# Without codes found on these very netlists the leakage is not measured: the bench says
# why and prints no leakage figure, so the leakage rows fail while ig_vv still stands.
if {[catch {trimtable::lookup [trimtable::read $root/benches/trim_codes.tsv] $corner $seed \
        [replay::checksum $netlist $corner $seed]} codes]} {
    puts "no trim codes: $codes"
    exit 0
}
set dly [dict get $codes dly]
set gain [dict get $codes gain]

set deck $dir/stage_trim.sp
set data [replay::stage_deck $deck $header $netlist $dly $gain]
lassign [spicerun::run_tolerant $deck {finished mismatch_draw}] values retries
puts "stage_retries = $retries"
set rows [sinefit::read_columns $data 66]
set stage [replay::measure $rows]
replay::drive_file $dir/drive.spice $rows
unset rows
puts "leakage_dbfs = [format %.2f [dict get $stage leakage_dbfs]]"
puts "leakage_phase_rad = [format %.4f [dict get $stage phase]]"
puts "leakage_floor_dbfs = [format %.2f [dict get $stage floor_dbfs]]"
puts "residue_peak_v = [format %.3f [dict get $stage peak]]"
puts "dly_code = $dly"
puts "gain_code = $gain"

# the replay at the held codes, against the whole stage it was recorded from
set deck $dir/replay_held.sp
set data [replay::path_deck $deck $header $netlist $dir/drive.spice $dly $gain]
set replay_values [spicerun::run $deck {finished mismatch_draw}]
if {[dict get $replay_values mismatch_draw] != [dict get $values mismatch_draw]} {
    error "trim: the replay draws another die than the whole stage"
}
set replayed [replay::measure [sinefit::read_columns $data 2]]
puts "replay_error_db = [format %.2f [replay::phasor_error_db $replayed $stage]]"
