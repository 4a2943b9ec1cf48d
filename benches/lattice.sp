lattice trim switches against ideal switches at 6.2 MHz
.option method=gear reltol=1e-4

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm vcm 0 {vdd/2}
vrefsrc vref_src 0 0.3
rref vref_src vref 1k

* bias block; the subtractors take ibn_sub and ibn_int, equal mirror outputs
xbias vref ibn_int ibn_sum ibn_sub ibn_lad ibn_main ibn_eld ibn_res
+ ibp_lad ibp_main ibp_eld ibp_res vdda 0 bias
vsum ibn_sum 0 0.5
vlad ibn_lad 0 0.5
vmain ibn_main 0 0.5
veld ibn_eld 0 0.5
vres ibn_res 0 0.5
vplad vdda ibp_lad 0.55
vpmain vdda ibp_main 0.55
vpeld vdda ibp_eld 0.55
vpres vdda ibp_res 0.55

* summer output y through 50 ohm
vyp yp_src 0 dc {vdd/2} ac 0.5
vyn yn_src 0 dc {vdd/2} ac 0.5 180
ryp yp_src yp 50
ryn yn_src yn 50

* trim codes, set by the gains from control
ed0 dly0 0 vddd 0 0
ed1 dly1 0 vddd 0 0
ed2 dly2 0 vddd 0 0
ed3 dly3 0 vddd 0 0
ed4 dly4 0 vddd 0 1
eg0 gain0 0 vddd 0 0
eg1 gain1 0 vddd 0 0
eg2 gain2 0 vddd 0 0
eg3 gain3 0 vddd 0 0
eg4 gain4 0 vddd 0 1

* lattice with its own switches, real subtractor, second-stage load
xreal yp yn rlatp rlatn rsump rsumn vcm dly0 dly1 dly2 dly3 dly4 gain0 gain1 gain2 gain3 gain4
+ vddd 0 lattice
xrsub rlatp rlatn rsump rsumn rresp rresn vcm ibn_sub vdda 0 subtractor
crlp rlatp 0 30f
crln rlatn 0 30f
rrlp rresp vcm 2k
rrln rresn vcm 2k
crrp rresp 0 0.52p
crrn rresn 0 0.52p

* the same lattice with ideal switches, same loads. The switches are resistors set from
* control: the sw model kept a wrong state through the operating point.
.subckt ideal_lattice inp inn outp outn sump sumn vcm vss
xr1 inp outp vss rppd w=1e-6 l=6.0e-6 m=1 b=0
xr2 inn outn vss rppd w=1e-6 l=6.0e-6 m=1 b=0
xc1 outn inp cap_cmim w=8.91e-6 l=8.91e-6 m=36
xc2 outp inn cap_cmim w=8.91e-6 l=8.91e-6 m=36
xca0 outn da0 cap_cmim w=8.91e-6 l=8.91e-6 m=1
xca1 outn da1 cap_cmim w=8.91e-6 l=8.91e-6 m=2
xca2 outn da2 cap_cmim w=8.91e-6 l=8.91e-6 m=4
xca3 outn da3 cap_cmim w=8.91e-6 l=8.91e-6 m=8
xca4 outn da4 cap_cmim w=8.91e-6 l=8.91e-6 m=16
xcb0 outp db0 cap_cmim w=8.91e-6 l=8.91e-6 m=1
xcb1 outp db1 cap_cmim w=8.91e-6 l=8.91e-6 m=2
xcb2 outp db2 cap_cmim w=8.91e-6 l=8.91e-6 m=4
xcb3 outp db3 cap_cmim w=8.91e-6 l=8.91e-6 m=8
xcb4 outp db4 cap_cmim w=8.91e-6 l=8.91e-6 m=16
ra0 inp da0 1e12
ra1 inp da1 1e12
ra2 inp da2 1e12
ra3 inp da3 1e12
ra4 inp da4 1e12
rb0 inn db0 1e12
rb1 inn db1 1e12
rb2 inn db2 1e12
rb3 inn db3 1e12
rb4 inn db4 1e12
rka0 da0 outn 1e12
rka1 da1 outn 1e12
rka2 da2 outn 1e12
rka3 da3 outn 1e12
rka4 da4 outn 1e12
rkb0 db0 outp 1e12
rkb1 db1 outp 1e12
rkb2 db2 outp 1e12
rkb3 db3 outp 1e12
rkb4 db4 outp 1e12
xrp0 outp gp0 vss rppd w=0.5e-6 l=1064.3e-6 m=1 b=0
xrp1 outp gp1 vss rppd w=0.5e-6 l=532.0e-6 m=1 b=0
xrp2 outp gp2 vss rppd w=0.5e-6 l=265.9e-6 m=1 b=0
xrp3 outp gp3 vss rppd w=0.5e-6 l=132.8e-6 m=1 b=0
xrp4 outp gp4 vss rppd w=0.5e-6 l=66.3e-6 m=1 b=0
xrn0 outn gn0 vss rppd w=0.5e-6 l=1064.3e-6 m=1 b=0
xrn1 outn gn1 vss rppd w=0.5e-6 l=532.0e-6 m=1 b=0
xrn2 outn gn2 vss rppd w=0.5e-6 l=265.9e-6 m=1 b=0
xrn3 outn gn3 vss rppd w=0.5e-6 l=132.8e-6 m=1 b=0
xrn4 outn gn4 vss rppd w=0.5e-6 l=66.3e-6 m=1 b=0
rsp0 gp0 sump 1e12
rsp1 gp1 sump 1e12
rsp2 gp2 sump 1e12
rsp3 gp3 sump 1e12
rsp4 gp4 sump 1e12
rsn0 gn0 sumn 1e12
rsn1 gn1 sumn 1e12
rsn2 gn2 sumn 1e12
rsn3 gn3 sumn 1e12
rsn4 gn4 sumn 1e12
rvp0 gp0 vcm 1e12
rvp1 gp1 vcm 1e12
rvp2 gp2 vcm 1e12
rvp3 gp3 vcm 1e12
rvp4 gp4 vcm 1e12
rvn0 gn0 vcm 1e12
rvn1 gn1 vcm 1e12
rvn2 gn2 vcm 1e12
rvn3 gn3 vcm 1e12
rvn4 gn4 vcm 1e12
.ends
ximag yp yn ilatp ilatn isump isumn vcm 0 ideal_lattice
xisub ilatp ilatn isump isumn iresp iresn vcm ibn_int vdda 0 subtractor
cilp ilatp 0 30f
ciln ilatn 0 30f
rilp iresp vcm 2k
riln iresn vcm 2k
cirp iresp 0 0.52p
cirn iresn 0 0.52p

* on-resistance of each switch size at the channel's dc level, gates and bodies as in the
* lattice, against its branch: the bank capacitor at 6.2 MHz or the gain leg
vrs rs 0 {vdd/2}
vrd0 rd0 0 dc {vdd/2} ac 1
vrd1 rd1 0 dc {vdd/2} ac 1
vrd2 rd2 0 dc {vdd/2} ac 1
vrd3 rd3 0 dc {vdd/2} ac 1
vrd4 rd4 0 dc {vdd/2} ac 1
xpd0 rd0 0 rs rs sg13_lv_pmos w=35u l=0.13u ng=7 m=1
xnd0 rd0 vddd rs 0 sg13_lv_nmos w=35u l=0.13u ng=7 m=1
xpd1 rd1 0 rs rs sg13_lv_pmos w=70u l=0.13u ng=14 m=1
xnd1 rd1 vddd rs 0 sg13_lv_nmos w=70u l=0.13u ng=14 m=1
xpd2 rd2 0 rs rs sg13_lv_pmos w=140u l=0.13u ng=28 m=1
xnd2 rd2 vddd rs 0 sg13_lv_nmos w=140u l=0.13u ng=28 m=1
xpd3 rd3 0 rs rs sg13_lv_pmos w=280u l=0.13u ng=56 m=1
xnd3 rd3 vddd rs 0 sg13_lv_nmos w=280u l=0.13u ng=56 m=1
xpd4 rd4 0 rs rs sg13_lv_pmos w=560u l=0.13u ng=112 m=1
xnd4 rd4 vddd rs 0 sg13_lv_nmos w=560u l=0.13u ng=112 m=1
vrg0 rg0 0 dc {vdd/2} ac 1
vrg1 rg1 0 dc {vdd/2} ac 1
vrg2 rg2 0 dc {vdd/2} ac 1
vrg3 rg3 0 dc {vdd/2} ac 1
vrg4 rg4 0 dc {vdd/2} ac 1
xpg0 rg0 0 rs rs sg13_lv_pmos w=15u l=0.13u ng=3 m=1
xpg1 rg1 0 rs rs sg13_lv_pmos w=30u l=0.13u ng=6 m=1
xpg2 rg2 0 rs rs sg13_lv_pmos w=60u l=0.13u ng=12 m=1
xpg3 rg3 0 rs rs sg13_lv_pmos w=120u l=0.13u ng=24 m=1
xpg4 rg4 0 rs rs sg13_lv_pmos w=240u l=0.13u ng=48 m=1
vbc0 bc0 0 dc 0 ac 1
vbc1 bc1 0 dc 0 ac 1
vbc2 bc2 0 dc 0 ac 1
vbc3 bc3 0 dc 0 ac 1
vbc4 bc4 0 dc 0 ac 1
xbc0 bc0 0 cap_cmim w=8.91e-6 l=8.91e-6 m=1
xbc1 bc1 0 cap_cmim w=8.91e-6 l=8.91e-6 m=2
xbc2 bc2 0 cap_cmim w=8.91e-6 l=8.91e-6 m=4
xbc3 bc3 0 cap_cmim w=8.91e-6 l=8.91e-6 m=8
xbc4 bc4 0 cap_cmim w=8.91e-6 l=8.91e-6 m=16
vbl0 bl0 0 dc 0 ac 1
vbl1 bl1 0 dc 0 ac 1
vbl2 bl2 0 dc 0 ac 1
vbl3 bl3 0 dc 0 ac 1
vbl4 bl4 0 dc 0 ac 1
xbl0 bl0 0 0 rppd w=0.5e-6 l=1064.3e-6 m=1 b=0
xbl1 bl1 0 0 rppd w=0.5e-6 l=532.0e-6 m=1 b=0
xbl2 bl2 0 0 rppd w=0.5e-6 l=265.9e-6 m=1 b=0
xbl3 bl3 0 0 rppd w=0.5e-6 l=132.8e-6 m=1 b=0
xbl4 bl4 0 0 rppd w=0.5e-6 l=66.3e-6 m=1 b=0

.control
set num_threads=1
let freq = 127 / 2048 * 100e6
compose dcodes values 16 0 31 16 16
compose gcodes values 16 16 16 0 31
let ratio_re = vector(5)
let ratio_im = vector(5)
let ron_corner = vector(10)
let branch_corner = vector(10)

* pass 0 at the corner, pass 1 at its trim point (same process, 27 C, 1.2 V)
foreach pass 0 1
  set point = corner
  if $pass = 1
    set point = trim
    option temp = 27
    alter vdda dc = 1.2
    alter vddd dc = 1.2
    foreach source vcm vyp vyn vrs vrd0 vrd1 vrd2 vrd3 vrd4 vrg0 vrg1 vrg2 vrg3 vrg4
      alter {$source} dc = 0.6
    end
  end
  foreach n 0 1 2 3 4
    let dcode = dcodes[$n]
    let gcode = gcodes[$n]
    set dc = "$&dcode"
    set gc = "$&gcode"
    set tag = d{$dc}g{$gc}_{$point}
    let weight = 1
    foreach bit 0 1 2 3 4
      let dbit = floor(dcode / weight) - 2 * floor(dcode / weight / 2)
      let gbit = floor(gcode / weight) - 2 * floor(gcode / weight / 2)
      alter @ed{$bit}[gain] = dbit
      alter @eg{$bit}[gain] = gbit
      let ron = 0.01 + (1 - dbit) * 1e12
      let roff = 0.01 + dbit * 1e12
      foreach side a b
        alter @r.ximag.r{$side}{$bit}[resistance] = ron
        alter @r.ximag.rk{$side}{$bit}[resistance] = roff
      end
      let ron = 0.01 + (1 - gbit) * 1e12
      let roff = 0.01 + gbit * 1e12
      foreach side p n
        alter @r.ximag.rs{$side}{$bit}[resistance] = ron
        alter @r.ximag.rv{$side}{$bit}[resistance] = roff
      end
      let weight = weight * 2
    end
    ac lin 1 $&freq $&freq
    let hreal = (v(rresp) - v(rresn)) / (v(yp) - v(yn))
    let hideal = (v(iresp) - v(iresn)) / (v(yp) - v(yn))
    let ratio = hreal / hideal
    let mag_{$tag} = abs(hreal)
    let phase_deg_{$tag} = cph(hreal) * 180 / pi
    let ideal_mag_{$tag} = abs(hideal)
    let ideal_phase_deg_{$tag} = cph(hideal) * 180 / pi
    let diff_pct_{$tag} = abs(ratio - 1) * 100
    print mag_{$tag} phase_deg_{$tag} ideal_mag_{$tag} ideal_phase_deg_{$tag} diff_pct_{$tag}
    set acplot = $curplot
    setplot const
    if $pass = 0
      let ratio_re[$n] = real({$acplot}.ratio)
      let ratio_im[$n] = imag({$acplot}.ratio)
    else
      let drift_pct_{$tag} = 100 * sqrt((real({$acplot}.ratio) - ratio_re[$n])^2 + (imag({$acplot}.ratio) - ratio_im[$n])^2)
      print drift_pct_{$tag}
    end
  end

  * switch on-resistance against its branch
  foreach bit 0 1 2 3 4
    let ron_delay = 1 / real(-{$acplot}.i(vrd{$bit}))
    let branch_delay = 1 / abs({$acplot}.i(vbc{$bit}))
    let ron_gain = 1 / real(-{$acplot}.i(vrg{$bit}))
    let branch_gain = 1 / real(-{$acplot}.i(vbl{$bit}))
    let ron_delay{$bit}_{$point}_pct = 100 * ron_delay / branch_delay
    let ron_gain{$bit}_{$point}_pct = 100 * ron_gain / branch_gain
    print ron_delay{$bit}_{$point}_pct ron_gain{$bit}_{$point}_pct
    if $pass = 0
      let ron_corner[$bit] = ron_delay
      let ron_corner[$bit + 5] = ron_gain
      let branch_corner[$bit] = branch_delay
      let branch_corner[$bit + 5] = branch_gain
    else
      let ron_delay{$bit}_drift_pct = 100 * abs(ron_corner[$bit] - ron_delay) / branch_corner[$bit]
      let ron_gain{$bit}_drift_pct = 100 * abs(ron_corner[$bit + 5] - ron_gain) / branch_corner[$bit + 5]
      print ron_delay{$bit}_drift_pct ron_gain{$bit}_drift_pct
    end
  end
end
.endc
.end
