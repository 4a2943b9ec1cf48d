# In-band noise of the stage as a .noise estimate: each path at mid code with its real
# neighbours as loads, combined by the weights of the stage. Noise added at y and in the
# residue path is shaped by NTF1 like quantization error, so those decks read it through
# a bench differentiator. The clock is stopped and the
# DAC codes are held by bench sources, so every deck has a plain operating point.

source [file join [file dirname [info script]] .. tcl spicerun.tcl]

set root [pwd]
set dir [spicerun::env SIGNOFF_DIR]
set header [spicerun::env SIGNOFF_HEADER]
set netlist [spicerun::env SIGNOFF_NETLIST]

# A decade sweep stops at its last grid point under the stop frequency, so the start is
# chosen for a grid that reaches 6.25 MHz (6.2503 MHz) from under 1 kHz.
set start 990.6

proc supplies {} {
    return "vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcmsrc vcm_src 0 {vdd/2}
rcm vcm_src vcm 50 noisy=0
ccm vcm 0 20p
vrefsrc vref_src 0 0.3
rref vref_src vref 1k noisy=0
cref vref 0 10p
vcm2 cm2 0 {vdd/2}
"
}

# register outputs held at a code: ones on the first n units of each array
proc code_sources {ones} {
    set text ""
    for {set k 1} {$k <= 15} {incr k} {
        set high [expr {$k <= $ones ? "vddd" : "0"}]
        set low [expr {$k <= $ones ? "0" : "vddd"}]
        append text "vm$k m$k 0 {$high}\nvmb$k mb$k 0 {$low}\nve$k e$k 0 {$high}\nveb$k eb$k 0 {$low}\n"
    }
    return $text
}

# Integrator with R_in, main and ELD DACs and the summer that loads x, fed by the real bias
# block. The loop is open, so a noiseless 100 kOhm across each integrating capacitor holds
# the operating point (corner 212 kHz, the same transfer for every source at the summing
# node), and the input carries the dc that balances the held code. That dc is trimmed by a
# secant on x before the analysis, because the DAC level itself is off by the bias error.
proc loop_deck {name ones output} {
    global root header netlist dir
    set udc [expr {($ones - 7.5) / 7.5 * 0.5}]
    spicerun::write $dir/$name.sp "stage noise, $name
.include $header
.include $netlist
.include $root/spice/integrator.spice
.include $root/spice/summer.spice
.include $root/spice/dac.spice
[supplies]
vinp_dc inp_mid 0 {vdd/2+$udc/2}
vinn_dc inn_mid 0 {vdd/2-$udc/2}
eadjust inp_trim inp_mid servo 0 1
eservo servo_raw 0 xp xn -100
rservo servo_raw servo 1g noisy=0
cservo servo 0 1
vinp inp_src inp_trim dc 0 ac 1
rinp inp_src inp 10 noisy=0
rinn inn_mid inn 10 noisy=0
[code_sources $ones]
xbias vref ibn_int ibn_sum ibn_sub ibn_lad ibn_main ibn_eld ibn_res
+ ibp_lad ibp_main ibp_eld ibp_res vdda 0 bias
xint inp inn mainp mainn xp xn vcm ibn_int vdda 0 integrator
xsum xp xn eldp eldn yp yn vcm ibn_sum vdda 0 summer
xdac m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15
+ mb1 mb2 mb3 mb4 mb5 mb6 mb7 mb8 mb9 mb10 mb11 mb12 mb13 mb14 mb15
+ e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15
+ eb1 eb2 eb3 eb4 eb5 eb6 eb7 eb8 eb9 eb10 eb11 eb12 eb13 eb14 eb15
+ mainp mainn eldp eldn ibp_main ibp_eld ibn_main ibn_eld vdda vddd 0 dac
rhold_p mainp xn 100k noisy=0
rhold_n mainn xp 100k noisy=0

* bias outputs of the blocks left out, held near the gate voltage of their diodes
vsub ibn_sub 0 0.5
vlad ibn_lad 0 0.5
vres ibn_res 0 0.5
vplad ibp_lad 0 {vdd-0.55}
vpres ibp_res 0 {vdd-0.55}

* the lattice on y, as a first-order load
rlatp yp 0 5k noisy=0
rlatn yn 0 5k noisy=0

* NTF1 = 1 - z^-1 for noise read at y: its magnitude 2 sin(pi f/fs) is taken as 2 pi f Ts
* (0.6% high at the band edge), an ideal bench differentiator of y
gntf 0 ntf yp yn 1m
lntf ntf 0 10u

.control
set num_threads=1
op
let x_dc_mv = (v(xp) - v(xn)) * 1e3
print x_dc_mv
noise $output vinp dec 10 $::start 6.25meg 1
setplot noise1
set filetype=ascii
write $dir/$name.raw all
.endc
.end
"
    set values [spicerun::run $dir/$name.sp x_dc_mv]
    if {abs([dict get $values x_dc_mv]) > 100} {
        error "noise: $name left the integrator at [dict get $values x_dc_mv] mV"
    }
}

loop_deck noise_x 8 {v(xp, xn)}
loop_deck noise_y 8 {v(ntf)}
loop_deck noise_full 15 {v(xp, xn)}

# residue path: lattice, subtractor and residue DAC at mid code, y held at vcm
spicerun::write $dir/noise_residue.sp "stage noise, residue path
.include $header
.include $netlist
.include $root/spice/resdac.spice
[supplies]
vyp yp_src vcm_src dc 0 ac 1
ryp yp_src yp 20 noisy=0
ryn vcm_src yn 20 noisy=0
[code_sources 8]
vd0 dly0 0 0
vd1 dly1 0 0
vd2 dly2 0 0
vd3 dly3 0 0
vd4 dly4 0 {vddd}
vg0 gain0 0 0
vg1 gain1 0 0
vg2 gain2 0 0
vg3 gain3 0 0
vg4 gain4 0 {vddd}
.include $root/benches/residue_path.spice
vint ibn_int 0 0.5
vsum ibn_sum 0 0.5
vlad ibn_lad 0 0.5
vmain ibn_main 0 0.5
veld ibn_eld 0 0.5
vplad ibp_lad 0 {vdd-0.55}
vpmain ibp_main 0 {vdd-0.55}
vpeld ibp_eld 0 {vdd-0.55}
rl_p resp cm2 2k noisy=0
cl_p resp 0 0.5p
rl_n resn cm2 2k noisy=0
cl_n resn 0 0.5p

* NTF1 shaping of the residue path, as at y
gntf 0 ntf resp resn 1m
lntf ntf 0 10u

.control
set num_threads=1
op
let r_dc_mv = (v(resp) - v(resn)) * 1e3
print r_dc_mv
noise v(ntf) vyp dec 10 $start 6.25meg 1
setplot noise1
set filetype=ascii
write $dir/noise_residue.raw all
.endc
.end
"
spicerun::run $dir/noise_residue.sp r_dc_mv

set env(SIGNOFF_DIR) $dir
source [file join [file dirname [info script]] noise_post.tcl]
