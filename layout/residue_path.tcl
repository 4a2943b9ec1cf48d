set outdir [file normalize build/layout]
file mkdir $outdir
cd $outdir
# .mag files left by an earlier run would be loaded under the new cells
foreach old [glob -nocomplain *.mag] {file delete $old}

proc snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# the centre is snapped first so that a pad keeps its exact width
proc centred {layer x y w h} {
    set x [snap $x]
    set y [snap $y]
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# routing pitch
set stub_width  0.2
set track_width 0.3
set track_pitch 0.8
set spine_pitch 0.9
set channel_margin 0.8

# device bookkeeping
array set item {}
set serial 0

proc child_label {def name} {
    load $def
    findlabel $name
    set b [box values]
    load $::top_cell
    return [list [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}] [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]]
}

# a generated cell, parked below the drawing until the rows are placed
proc generate {kind params} {
    global serial item
    incr serial
    set inst "x$serial"
    # a fresh spot each time: Magic refuses a cell placed on an exact copy of itself
    box [expr {$serial * 10}] -2000 [expr {$serial * 10}] -2000
    magic::gencell sg13g2::$kind $inst {*}$params
    set def [instance list celldef $inst]
    load $def
    select top cell
    set cb [box values]
    load $::top_cell
    set item($inst,def) $def
    set item($inst,llx) [lindex $cb 0]
    set item($inst,lly) [lindex $cb 1]
    set item($inst,width) [expr {[lindex $cb 2] - [lindex $cb 0]}]
    set item($inst,height) [expr {[lindex $cb 3] - [lindex $cb 1]}]
    set item($inst,pins) {}
    set item($inst,extra) {}
    set item($inst,drop) 0.0
    return $inst
}

# pin: net, x and y from the item's lower left, start layer, pad size, direction of the
# stub, side toward which the intermediate metal grows
proc add_pin {inst net x y layer padw padh dir grow} {
    global item
    lappend item($inst,pins) [list $net $x $y $layer $padw $padh $dir $grow]
}

proc local {inst xy} {
    global item
    return [list [expr {[lindex $xy 0] - $item($inst,llx)}] [expr {[lindex $xy 1] - $item($inst,lly)}]]
}

# ring side of the generator's guard ring from the outer strip
set finger_pitch 0.51

proc mos {kind w l nf d g s b} {
    global item finger_pitch
    set wf [expr {$w / double($nf)}]
    set params [list w $wf l $l nf $nf m 1 guard 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0]
    # narrow fingers: the gate contact moves out so that its metal clears the drain contact
    if {$wf < 1.0} {lappend params gate_to_polycont 0.36}
    set inst [generate $kind $params]
    set def $item($inst,def)
    lassign [local $inst [child_label $def G]] xg yg
    if {$nf == 1} {
        lassign [local $inst [child_label $def D]] xd yd
        lassign [local $inst [child_label $def S]] xs ys
        # the gate pin is always the upper gate contact
        if {$yg < $yd} {set yg [expr {2 * $yd - $yg}]}
        # the lower gate contact alone is under Metal1's minimum area
        lappend item($inst,extra) [list metal1 $xg [expr {2 * $yd - $yg}] 0.51 0.21]
        add_pin $inst $d $xd $yd m1 0.26 0.36 down s
        add_pin $inst $s $xs $ys m1 0.26 0.36 down s
        add_pin $inst $g $xg $yg m1 0.29 0.21 up n
        add_pin $inst $b [expr {$xs + $finger_pitch}] $ys m1 0.29 0.36 up s
    } else {
        lassign [local $inst [child_label $def D0]] x0 yc
        lassign [local $inst [child_label $def S1]] x1 y1
        set pitch [expr {$x1 - $x0}]
        if {$yg < $yc} {set yg [expr {2 * $yc - $yg}]}
        set xn [expr {$x0 + $nf * $pitch}]
        # straps a quarter finger off the centre line on narrow fingers
        set offset [expr {min(0.9, $wf / 4.0)}]
        set strap [expr {min(0.8, $wf / 2.0 - 0.5)}]
        # drain strap above the centre line, source strap below
        for {set i 0} {$i <= $nf} {incr i} {
            set x [expr {$x0 + $i * $pitch}]
            set y [expr {$i % 2 == 0 ? $yc + $offset : $yc - $offset}]
            lappend item($inst,extra) [list via1 $x $y 0.26 0.36]
        }
        foreach y [list [expr {$yc + $offset}] [expr {$yc - $offset}]] {
            lappend item($inst,extra) [list metal2 [expr {($x0 + $xn) / 2.0}] $y [expr {$xn - $x0 + 0.26}] $strap]
        }
        add_pin $inst $d $x0 [expr {$yc + $offset}] m2 0.29 0.29 up n
        add_pin $inst $s $x1 [expr {$yc - $offset}] m2 0.29 0.29 down s
        add_pin $inst $g [expr {$xn - $pitch / 2.0}] $yg m1 0.29 0.21 up n
        add_pin $inst $b [expr {$xn + $finger_pitch}] $yc m1 0.29 0.36 down s
    }
    return $inst
}

# rppd unit, upright; a is the top head, b the bottom one. The heads already carry Via1.
proc rppd {l a b {w 0.5}} {
    global item
    set inst [generate rppd [list w $w l $l m 1 nx 1 bar 0 guard 0]]
    set def $item($inst,def)
    lassign [local $inst [child_label $def R1]] xt yt
    lassign [local $inst [child_label $def R2]] xb yb
    # the heads' Metal2 alone is under its minimum area
    lappend item($inst,extra) [list metal2 $xt [expr {$yt + 0.2}] 0.36 0.6] [list metal2 $xb [expr {$yb - 0.2}] 0.36 0.6]
    add_pin $inst $a $xt $yt m2 0.29 0.29 up n
    add_pin $inst $b $xb $yb m2 0.29 0.29 down s
    return $inst
}

# cmim unit; the bottom plate leaves on a Metal5 tab below it, the top plate on a
# TopMetal1 strap drawn once the array is placed
proc cmim {bottom top} {
    global item
    set inst [generate cap_cmim [list w 8.91 l 8.91 m 1]]
    set xc [expr {$item($inst,width) / 2.0}]
    set item($inst,drop) 0.8
    set item($inst,height) [expr {$item($inst,height) + 0.8}]
    set item($inst,top) $top
    lappend item($inst,extra) [list metal5 $xc 0.5 0.6 0.8]
    add_pin $inst $bottom $xc 0.3 m5 0.29 0.29 down s
    return $inst
}

# cmim with its own TopMetal1 drop at its right
proc cmim_drop {size top bottom} {
    global item
    set inst [generate cap_cmim [list w $size l $size m 1]]
    set plate $item($inst,width)
    set xc [expr {$plate / 2.0}]
    set yc [expr {0.8 + $item($inst,height) / 2.0}]
    set xd [expr {$plate + 1.6}]
    set item($inst,drop) 0.8
    set item($inst,height) [expr {$item($inst,height) + 0.8}]
    set item($inst,width) [expr {$plate + 3.2}]
    set item($inst,top) $top
    lappend item($inst,extra) [list metal5 $xc 0.5 0.6 0.8] \
        [list metal6 [expr {($xc + $xd + 1.0) / 2.0}] $yc [expr {$xd + 1.0 - $xc}] 2.0] \
        [list metal5 $xd [expr {$yc - 0.9}] 1.2 3.2] \
        [list via5 $xd $yc 0.62 0.62]
    add_pin $inst $bottom $xc 0.3 m5 0.29 0.29 down s
    add_pin $inst $top $xd [expr {$yc - 2.0}] m5 0.29 0.29 down s
    return $inst
}

# TopMetal1 down to Metal5 for one comb of top plates
proc comb_drop {net} {
    global serial item
    incr serial
    set inst "drop$serial"
    set item($inst,def) ""
    set item($inst,width) 2.4
    set item($inst,height) 4.0
    set item($inst,drop) 0.0
    set item($inst,top) $net
    set item($inst,pins) {}
    set item($inst,extra) [list \
        [list metal6 1.2 2.6 2.0 2.0] \
        [list metal5 1.2 1.7 1.2 3.2] \
        [list via5 1.2 2.6 0.62 0.62]]
    add_pin $inst $net 1.2 0.5 m5 0.29 0.29 down s
    return $inst
}

# series chain of rppd units in the order given; units alternate so that every inner
# node joins two heads in the same channel
proc chain {l from to count prefix {w 0.5}} {
    set units {}
    set previous $from
    for {set j 1} {$j <= $count} {incr j} {
        set next [expr {$j == $count ? $to : "${prefix}_$j"}]
        if {$j % 2 == 1} {
            lappend units [rppd $l $previous $next $w]
        } else {
            lappend units [rppd $l $next $previous $w]
        }
        set previous $next
    }
    return $units
}

proc dummy_rppd {l {w 0.5}} {
    return [rppd $l vss vss $w]
}

# placement and routing of the rows of the current top cell. Every terminal rises or
# falls on a Metal3 stub to a Metal4 track in the channel beside its row, and nets that
# use more than one channel meet on Metal3 spines at the left edge.
proc route {} {
    uplevel #0 {
        foreach name {row_height row_width net_channels spine_x track_of track_count channel_y row_y track_span} {
            unset -nocomplain $name
        }
        # horizontal placement
        set spacer_width 2.4
        proc place_row {r offset} {
            global rows item spacer_width row_height row_width
            lassign [lindex $rows $r] gap insts
            set x $offset
            set height 0.0
            foreach inst $insts {
                if {$inst eq "spacer"} {
                    set x [expr {$x + $spacer_width + $gap}]
                    continue
                }
                set item($inst,x) $x
                set item($inst,row) $r
                set x [expr {$x + $item($inst,width) + $gap}]
                if {$item($inst,height) > $height} {set height $item($inst,height)}
            }
            set row_height($r) $height
            set row_width($r) $x
        }

        # pins of channel c: row c drops into it and row c - 1 rises into it
        proc channel_pins {c} {
            global rows item row_count
            set pins {}
            foreach r [list [expr {$c - 1}] $c] dir {up down} {
                if {$r < 0 || $r >= $row_count} continue
                foreach inst [lindex [lindex $rows $r] 1] {
                    if {$inst eq "spacer"} continue
                    foreach pin $item($inst,pins) {
                        lassign $pin net x y layer padw padh pdir grow
                        if {$pdir eq $dir} {lappend pins [list $net [expr {$item($inst,x) + $x}] $dir]}
                    }
                }
            }
            return $pins
        }

        # pairs of nets whose stubs share a column: the rising one must end on the lower track
        proc constraints {pins} {
            set pairs {}
            foreach fall $pins {
                lassign $fall fnet fx fdir
                if {$fdir ne "down"} continue
                foreach rise $pins {
                    lassign $rise rnet rx rdir
                    if {$rdir ne "up" || $rnet eq $fnet} continue
                    if {abs($fx - $rx) < 0.6} {lappend pairs [list $fnet $rnet]}
                }
            }
            return [lsort -unique $pairs]
        }

        # order nodes so that every pair {upper lower} puts lower first; empty on a cycle
        proc topological {nodes pairs} {
            foreach n $nodes {set below($n) {}}
            foreach pair $pairs {
                lassign $pair upper lower
                if {[lsearch $below($upper) $lower] < 0} {lappend below($upper) $lower}
            }
            set order {}
            set left $nodes
            while {[llength $left] > 0} {
                set found ""
                foreach n $left {
                    set ready 1
                    foreach u $below($n) {if {[lsearch $order $u] < 0} {set ready 0; break}}
                    if {$ready} {set found $n; break}
                }
                if {$found eq ""} {return {}}
                lappend order $found
                set left [lsearch -all -inline -not -exact $left $found]
            }
            return $order
        }

        proc nets_of {pins} {
            set nets {}
            foreach pin $pins {lappend nets [lindex $pin 0]}
            return [lsort -unique $nets]
        }

        set row_count [llength $rows]
        place_row 0 0.0
        # each row is slid until no two nets need each other's track below their own
        for {set r 1} {$r < $row_count} {incr r} {
            set done 0
            for {set step 0} {$step < 40 && !$done} {incr step} {
                place_row $r [expr {$step * 0.1}]
                set pins [channel_pins $r]
                if {[llength [topological [nets_of $pins] [constraints $pins]]] == [llength [nets_of $pins]]} {set done 1}
            }
            if {!$done} {error "row $r: no offset frees its stubs"}
        }

        array set net_channels {}
        for {set c 0} {$c <= $row_count} {incr c} {
            foreach net [nets_of [channel_pins $c]] {lappend net_channels($net) $c}
        }

        set spine_nets {}
        foreach net [lsort [array names net_channels]] {
            if {[llength $net_channels($net)] > 1 || [lsearch $ports $net] >= 0} {lappend spine_nets $net}
        }
        # ports first so that their spines lie next to the devices
        set ordered {}
        foreach net $ports {if {[lsearch $spine_nets $net] >= 0} {lappend ordered $net}}
        foreach net $spine_nets {if {[lsearch $ordered $net] < 0} {lappend ordered $net}}
        array set spine_x {}
        set index 0
        foreach net $ordered {
            set spine_x($net) [expr {-2.0 - $index * $spine_pitch}]
            incr index
        }

        # tracks: left-edge packing in the order that the column constraints allow; a channel
        # whose packed tracks would cross falls back to one track for each net
        array set track_of {}
        for {set c 0} {$c <= $row_count} {incr c} {
            set pins [channel_pins $c]
            set nets [nets_of $pins]
            set pairs [constraints $pins]
            foreach pin $pins {
                lassign $pin net x dir
                if {![info exists lo($net)]} {set lo($net) $x; set hi($net) $x}
                if {$x < $lo($net)} {set lo($net) $x}
                if {$x > $hi($net)} {set hi($net) $x}
            }
            set spans {}
            foreach net $nets {
                if {[info exists spine_x($net)]} {set lo($net) $spine_x($net)}
                lappend spans [list $net $lo($net) $hi($net)]
            }
            set spans [lsort -real -index 1 $spans]
            set track_end {}
            foreach span $spans {
                lassign $span net a b
                set placed -1
                for {set t 0} {$t < [llength $track_end]} {incr t} {
                    if {[lindex $track_end $t] + 1.0 < $a} {set placed $t; break}
                }
                if {$placed < 0} {
                    set placed [llength $track_end]
                    lappend track_end $b
                } else {
                    lset track_end $placed $b
                }
                set raw($net) $placed
            }
            set track_pairs {}
            set clash 0
            foreach pair $pairs {
                lassign $pair upper lower
                if {$raw($upper) == $raw($lower)} {set clash 1}
                lappend track_pairs [list $raw($upper) $raw($lower)]
            }
            set tracks {}
            for {set t 0} {$t < [llength $track_end]} {incr t} {lappend tracks $t}
            set order [expr {$clash ? {} : [topological $tracks $track_pairs]}]
            if {[llength $order] == [llength $tracks]} {
                foreach net $nets {set track_of($c,$net) [lsearch $order $raw($net)]}
                set track_count($c) [llength $tracks]
            } else {
                set order [topological $nets $pairs]
                foreach net $nets {set track_of($c,$net) [lsearch $order $net]}
                set track_count($c) [llength $nets]
            }
            unset -nocomplain lo hi raw
        }

        # vertical placement
        set y 0.0
        for {set c 0} {$c <= $row_count} {incr c} {
            set channel_y($c) $y
            set y [expr {$y + 2 * $channel_margin + max(1, $track_count($c)) * $track_pitch}]
            if {$c < $row_count} {
                set row_y($c) $y
                set y [expr {$y + $row_height($c)}]
            }
        }
        set top_y $y
        select clear

        proc track_y {c t} {
            global channel_y channel_margin track_pitch
            return [expr {$channel_y($c) + $channel_margin + ($t + 0.5) * $track_pitch}]
        }

        # devices
        foreach spec $rows {
            foreach inst [lindex $spec 1] {
                if {$inst eq "spacer"} continue
                set x0 $item($inst,x)
                set y0 $row_y($item($inst,row))
                if {$item($inst,def) ne ""} {
                    select cell $inst
                    move to [snap $x0] [snap [expr {$y0 + $item($inst,drop)}]]
                }
                foreach shape $item($inst,extra) {
                    lassign $shape layer x y w h
                    centred $layer [expr {$x0 + $x}] [expr {$y0 + $y}] $w $h
                }
            }
        }
        select clear

        # pins, stubs and tracks
        set stack(m1) {via1 via2}
        set stack(m2) {via2}
        set stack(m5) {via4 via3}
        set between(m1) metal2
        set between(m5) metal4
        array set track_span {}
        array unset track_pads
        foreach spec $rows {
            foreach inst [lindex $spec 1] {
                if {$inst eq "spacer"} continue
                set r $item($inst,row)
                foreach pin $item($inst,pins) {
                    lassign $pin net x y layer padw padh dir grow
                    set px [snap [expr {$item($inst,x) + $x}]]
                    set py [snap [expr {$row_y($r) + $y}]]
                    foreach via $stack($layer) {centred $via $px $py $padw $padh}
                    if {[info exists between($layer)]} {
                        set sign [expr {$grow eq "n" ? 1.0 : -1.0}]
                        set edge [expr {$py - $sign * $padh / 2.0}]
                        rect $between($layer) [expr {$px - $padw / 2.0}] $edge [expr {$px + $padw / 2.0}] [expr {$edge + $sign * 0.6}]
                    }
                    set c [expr {$dir eq "up" ? $r + 1 : $r}]
                    set ty [snap [track_y $c $track_of($c,$net)]]
                    rect metal3 [expr {$px - $stub_width / 2.0}] [expr {min($py, $ty)}] [expr {$px + $stub_width / 2.0}] [expr {max($py, $ty)}]
                    centred via3 $px $ty 0.29 0.29
                    set key "$c,$net"
                    lappend track_pads($key) $px
                    if {![info exists track_span($key)]} {
                        set track_span($key) [list $px $px]
                        if {[info exists spine_x($net)]} {set track_span($key) [list $spine_x($net) $px]}
                    }
                    lassign $track_span($key) a b
                    set track_span($key) [list [expr {min($a, $px)}] [expr {max($b, $px)}]]
                }
            }
        }
        foreach key [array names track_span] {
            lassign [split $key ,] c net
            lassign $track_span($key) a b
            set ty [snap [track_y $c $track_of($c,$net)]]
            rect metal4 [expr {$a - 0.15}] [expr {$ty - $track_width / 2.0}] [expr {$b + 0.15}] [expr {$ty + $track_width / 2.0}]
            if {[info exists spine_x($net)]} {centred via3 $spine_x($net) $ty 0.3 0.3}
            # a rising and a falling stub of one net may meet the track side by side;
            # their pads are bridged, as a gap under 0.21 um fails M3.b
            set pads [lsort -real $track_pads($key)]
            foreach a [lrange $pads 0 end-1] b [lrange $pads 1 end] {
                if {$b - $a > 0.0 && $b - $a < 0.5} {rect metal3 [expr {$a - 0.145}] [expr {$ty - 0.145}] [expr {$b + 0.145}] [expr {$ty + 0.145}]}
            }
        }

        # spines and port labels
        foreach net $ordered {
            set ys {}
            foreach c $net_channels($net) {lappend ys [snap [track_y $c $track_of($c,$net)]]}
            set ys [lsort -real $ys]
            set x [snap $spine_x($net)]
            # at least 1 um long, above Metal3's minimum area
            rect metal3 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.5}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.5}]
            if {[lsearch $ports $net] >= 0} {
                set ly [lindex $ys 0]
                box [snap [expr {$x - 0.15}]] [snap [expr {$ly - 0.15}]] [snap [expr {$x + 0.15}]] [snap [expr {$ly + 0.15}]]
                label $net c metal3
                port make
            }
        }
    }
}

# lattice
set top_cell lattice
load $top_cell
set rows {}
set ports {inp inn outp outn sump sumn vcm dly0 dly1 dly2 dly3 dly4 gain0 gain1 gain2 gain3 gain4 vddd vss}

# cmim array: columns alternate top plates N P P N, and every bottom net is placed in
# point-symmetric pairs about the centre of its own half
set columns 12
set cap_rows 12
set top_of_column {}
foreach c {0 1 2 3 4 5 6 7 8 9 10 11} {
    lappend top_of_column [expr {[lsearch {0 3 4 7 8 11} $c] >= 0 ? "outn" : "outp"}]
}
set n_sites {}
for {set r 0} {$r < $cap_rows} {incr r} {
    foreach c {0 3 4 7 8 11} {
        set mirror_c [expr {$columns - 1 - $c}]
        set mirror_r [expr {$cap_rows - 1 - $r}]
        if {$c * $cap_rows + $r > $mirror_c * $cap_rows + $mirror_r} continue
        set dx [expr {$c - ($columns - 1) / 2.0}]
        set dy [expr {$r - ($cap_rows - 1) / 2.0}]
        lappend n_sites [list [expr {$dx * $dx * 0.85 + $dy * $dy}] $c $r $mirror_c $mirror_r]
    }
}
set n_sites [lsort -real -index 0 $n_sites]
# pair order from the centre out: the LSB shares its pair with a dummy
set pair_nets [list {0 dummy}]
foreach bit {1 2 3 4} {
    for {set p 0} {$p < (1 << $bit) / 2} {incr p} {lappend pair_nets [list $bit $bit]}
}
for {set p 0} {$p < 18} {incr p} {lappend pair_nets {arm arm}}
lappend pair_nets {dummy dummy} {dummy dummy}
array set site {}
foreach pair $n_sites nets $pair_nets {
    lassign $pair distance c r mc mr
    set site($c,$r) [lindex $nets 0]
    set site($mc,$mr) [lindex $nets 1]
}
# the P half mirrors the N half column by column
foreach {nc pc} {0 1 3 2 4 5 7 6 8 9 11 10} {
    for {set r 0} {$r < $cap_rows} {incr r} {set site($pc,$r) $site($nc,$r)}
}
for {set r 0} {$r < $cap_rows} {incr r} {
    set row {}
    if {$r == 0} {
        lappend row [comb_drop outp]
    } elseif {$r == $cap_rows - 1} {
        lappend row [comb_drop outn]
    } else {
        lappend row spacer
    }
    for {set c 0} {$c < $columns} {incr c} {
        set top [lindex $top_of_column $c]
        set what $site($c,$r)
        if {$what eq "dummy"} {
            set bottom $top
        } elseif {$what eq "arm"} {
            set bottom [expr {$top eq "outn" ? "inp" : "inn"}]
        } else {
            set bottom [expr {$top eq "outn" ? "da$what" : "db$what"}]
        }
        lappend row [cmim $bottom $top]
    }
    lappend rows [list 0.9 $row]
}

# gain-bank legs: 16, 8, 4, 2 and 1 units of 66.3 um per side, each leg in mirrored
# pairs, the single-unit legs of both sides in the middle, two dummies at each end.
# The schematic's legs are these unit counts plus their heads' resistance, so the series
# units match them within 0.33% in length and about 0.1% in resistance.
set leg_unit 66.3
set half {}
foreach bit {3 2 1 0} {
    set pairs [expr {(1 << (4 - $bit)) / 2}]
    for {set p 0} {$p < $pairs} {incr p} {lappend half "p$bit" "n$bit"}
}
# half holds 30 pairs from the centre out; positions 0..61 of the active units
array set leg_at {}
set leg_at(30) p4
set leg_at(31) n4
set k 0
foreach leg $half {
    set leg_at([expr {29 - $k}]) $leg
    set leg_at([expr {32 + $k}]) $leg
    incr k
}
array set leg_units {}
for {set i 0} {$i < 62} {incr i} {lappend leg_units($leg_at($i)) $i}
array set leg_slot {}
foreach leg [array names leg_units] {
    set side [string index $leg 0]
    set bit [string index $leg 1]
    set from [expr {$side eq "p" ? "outp" : "outn"}]
    set to "g${side}$bit"
    set units [chain $leg_unit $from $to [llength $leg_units($leg)] "leg_${side}$bit"]
    foreach i $leg_units($leg) unit $units {set leg_slot($i) $unit}
}
set row [list [dummy_rppd $leg_unit] [dummy_rppd $leg_unit]]
for {set i 0} {$i < 62} {incr i} {lappend row $leg_slot($i)}
lappend row [dummy_rppd $leg_unit] [dummy_rppd $leg_unit]
lappend rows [list 1.1 $row]

# gain-bank switches, each pmos in its own well tied to its leg
set row {}
foreach side {p n} {
    set sum [expr {$side eq "p" ? "sump" : "sumn"}]
    foreach bit {0 1 2 3 4} {
        set nf [expr {3 << $bit}]
        set w [expr {5.0 * $nf}]
        set leg "g${side}$bit"
        lappend row [mos sg13_lv_pmos $w 0.13 $nf $sum gainb$bit $leg $leg]
        lappend row [mos sg13_lv_pmos $w 0.13 $nf vcm gain$bit $leg $leg]
    }
}
lappend rows [list 2.0 $row]

# lattice arms (two parallel halves each, A B B A between dummies) and code inverters
set row [list [dummy_rppd 6.0] [rppd 6.0 inp outp] [rppd 6.0 inn outn]              [rppd 6.0 inn outn] [rppd 6.0 inp outp] [dummy_rppd 6.0]]
foreach code {gain dly} {
    foreach bit {0 1 2 3 4} {
        lappend row [mos sg13_lv_pmos 0.6 0.13 1 ${code}b$bit $code$bit vddd vddd]
        lappend row [mos sg13_lv_nmos 0.3 0.13 1 ${code}b$bit $code$bit vss vss]
    }
}
lappend rows [list 2.0 $row]

# delay-bank switches and keepers, one row per side
foreach side {a b} {
    set in [expr {$side eq "a" ? "inp" : "inn"}]
    set out [expr {$side eq "a" ? "outn" : "outp"}]
    set row {}
    foreach bit {0 1 2 3 4} {
        set nf [expr {7 << $bit}]
        set w [expr {5.0 * $nf}]
        set node "d${side}$bit"
        lappend row [mos sg13_lv_pmos $w 0.13 $nf $node dlyb$bit$side $in $in]
        lappend row [mos sg13_lv_nmos $w 0.13 $nf $node dly$bit$side $in vss]
        lappend row [mos sg13_lv_nmos 0.3 1.0 1 $node dlyb$bit$side $out vss]
    }
    lappend rows [list 2.0 $row]
}

# switch gate resistors, six 65 um units for each 390 um
set row [list [dummy_rppd 65.0]]
foreach bit {0 1 2 3 4} {
    foreach side {a b} {
        foreach code {dlyb dly} {
            lappend row {*}[chain 65.0 $code$bit $code$bit$side 6 "${code}${bit}${side}_r"]
        }
    }
}
lappend row [dummy_rppd 65.0]
lappend rows [list 1.1 $row]

route

# TopMetal1 combs over the cmim columns, outn above the array and outp below it
set first_cap_row 0
set last_cap_row [expr {$cap_rows - 1}]
set bar_n_bottom [expr {$row_y($last_cap_row) + $row_height($last_cap_row) + 1.7}]
set bar_p_top [expr {$row_y($first_cap_row) + 0.8 + 0.8 - 1.7}]
set comb_left(outn) 1e9
set comb_right(outn) -1e9
set comb_left(outp) 1e9
set comb_right(outp) -1e9
for {set r 0} {$r < $cap_rows} {incr r} {
    foreach inst [lindex [lindex $rows $r] 1] {
        if {$inst eq "spacer"} continue
        set top $item($inst,top)
        set xc [expr {$item($inst,x) + $item($inst,width) / 2.0}]
        set yc [expr {$row_y($r) + 0.8 + 4.99}]
        if {[string match drop* $inst]} {set yc [expr {$row_y($r) + 2.6}]}
        if {$top eq "outn"} {
            rect metal6 [expr {$xc - 0.82}] $yc [expr {$xc + 0.82}] [expr {$bar_n_bottom + 2.0}]
        } else {
            rect metal6 [expr {$xc - 0.82}] [expr {$bar_p_top - 2.0}] [expr {$xc + 0.82}] $yc
        }
        if {$xc - 0.82 < $comb_left($top)} {set comb_left($top) [expr {$xc - 0.82}]}
        if {$xc + 0.82 > $comb_right($top)} {set comb_right($top) [expr {$xc + 0.82}]}
    }
}
rect metal6 $comb_left(outn) $bar_n_bottom $comb_right(outn) [expr {$bar_n_bottom + 2.0}]
rect metal6 $comb_left(outp) [expr {$bar_p_top - 2.0}] $comb_right(outp) $bar_p_top

save lattice
gds write lattice.gds
puts "drawn lattice: [llength [array names track_span]] track pieces, [llength $ordered] spines, top at [snap $top_y] um"


# subtractor, its OTA flattened with nets x1_*
set top_cell subtractor
load $top_cell
set rows {}
set ports {latp latn sump sumn outp outn vcm ibias vdda vss}

# C_f, compensation, common-mode sense and reference caps
set row {}
foreach {size top bottom} {
    11.99 sump outp  11.99 sumn outn
    8.70 x1_zerop outp  8.70 x1_zeron outn
    7.00 outp x1_cmsense  7.00 outn x1_cmsense
    7.00 x1_cmsense vcm  7.00 x1_cmsense vcm
} {
    lappend row [cmim_drop $size $top $bottom]
}
lappend rows [list 2.0 $row]

# R_f (two parallel halves of four 71.2 um units a side, A B B A), the cascode bias
# resistor and the common-mode sense resistors, between dummies
set row [list [dummy_rppd 71.2]]
lappend row {*}[chain 71.2 sump outp 4 rfp_a] {*}[chain 71.2 sumn outn 4 rfn_a]
lappend row {*}[chain 71.2 sumn outn 4 rfn_b] {*}[chain 71.2 sump outp 4 rfp_b]
lappend row [dummy_rppd 71.2] [dummy_rppd 64.4]
lappend row {*}[chain 64.4 vdda x1_pcasc 3 pcasc_a] {*}[chain 64.4 vdda x1_pcasc 3 pcasc_b]
lappend row [dummy_rppd 64.4] [dummy_rppd 77.11]
foreach net {outp outn outn outp} {lappend row [rppd 77.11 $net x1_cmsense]}
foreach unit {1 2 3 4} {lappend row [rppd 77.11 x1_cmsense vcm]}
lappend row [dummy_rppd 77.11]
lappend rows [list 1.1 $row]

# R_L A B B A, the cascode resistor and the zero resistors, between dummies
set row [list [dummy_rppd 17.55] [rppd 17.55 latp sump] [rppd 17.55 latn sumn] \
             [rppd 17.55 latn sumn] [rppd 17.55 latp sump] [dummy_rppd 17.55]]
lappend row [dummy_rppd 38.42] [rppd 38.42 vdda x1_casc] [rppd 38.42 vdda x1_casc] [dummy_rppd 38.42]
lappend row [dummy_rppd 2.82]
foreach side {p n n p p n n p} {lappend row [rppd 2.82 x1_first$side x1_zero$side]}
lappend row [dummy_rppd 2.82]
lappend rows [list 1.1 $row]

# nmos: mirrors, the input pair as A B B A halves, cascodes, common-mode pair
set row {}
lappend row [mos sg13_lv_nmos 2 0.5 1 ibias ibias vss vss]
lappend row [mos sg13_lv_nmos 2 0.5 1 x1_casc ibias vss vss]
lappend row [mos sg13_lv_nmos 2 0.5 1 x1_pcasc ibias vss vss]
lappend row [mos sg13_lv_nmos 36 0.5 18 x1_tail ibias vss vss]
lappend row [mos sg13_lv_nmos 12 0.5 6 x1_cmtail ibias vss vss]
lappend row [mos sg13_lv_nmos 24 0.3 3 x1_srcp sumn x1_tail vss]
lappend row [mos sg13_lv_nmos 24 0.3 3 x1_srcn sump x1_tail vss]
lappend row [mos sg13_lv_nmos 24 0.3 3 x1_srcn sump x1_tail vss]
lappend row [mos sg13_lv_nmos 24 0.3 3 x1_srcp sumn x1_tail vss]
lappend row [mos sg13_lv_nmos 20 0.13 2 x1_firstp x1_casc x1_srcp vss]
lappend row [mos sg13_lv_nmos 20 0.13 2 x1_firstn x1_casc x1_srcn vss]
lappend row [mos sg13_lv_nmos 12 0.5 1 x1_cmctl x1_cmsense x1_cmtail vss]
lappend row [mos sg13_lv_nmos 12 0.5 1 x1_cmref vcm x1_cmtail vss]
lappend row [mos sg13_lv_nmos 160 1.0 40 outp ibias vss vss]
lappend row [mos sg13_lv_nmos 160 1.0 40 outn ibias vss vss]
lappend rows [list 2.0 $row]

# pmos: loads, cascodes, output stage, common-mode loop
set row {}
lappend row [mos sg13_lv_pmos 12.5 0.25 5 x1_loadp x1_cmctl vdda vdda]
lappend row [mos sg13_lv_pmos 12.5 0.25 5 x1_loadn x1_cmctl vdda vdda]
lappend row [mos sg13_lv_pmos 2.5 0.25 1 x1_loadp x1_cmref vdda vdda]
lappend row [mos sg13_lv_pmos 2.5 0.25 1 x1_loadn x1_cmref vdda vdda]
lappend row [mos sg13_lv_pmos 30 0.13 3 x1_firstp x1_pcasc x1_loadp vdda]
lappend row [mos sg13_lv_pmos 30 0.13 3 x1_firstn x1_pcasc x1_loadn vdda]
lappend row [mos sg13_lv_pmos 5 0.25 2 x1_cmdiode x1_cmctl vdda vdda]
lappend row [mos sg13_lv_pmos 5 0.25 2 x1_refdiode x1_cmref vdda vdda]
lappend row [mos sg13_lv_pmos 10 0.13 1 x1_cmctl x1_pcasc x1_cmdiode vdda]
lappend row [mos sg13_lv_pmos 10 0.13 1 x1_cmref x1_pcasc x1_refdiode vdda]
lappend row [mos sg13_lv_pmos 220 0.2 22 outp x1_firstp vdda vdda]
lappend row [mos sg13_lv_pmos 220 0.2 22 outn x1_firstn vdda vdda]
lappend rows [list 2.0 $row]

route
save subtractor
gds write subtractor.gds
puts "drawn subtractor: [llength [array names track_span]] track pieces, [llength $ordered] spines, top at [snap $top_y] um"

# bias block
set top_cell bias
load $top_cell
set rows {}
set ports {vref ibn_int ibn_sum ibn_sub ibn_lad ibn_main ibn_eld ibn_res ibp_lad ibp_main ibp_eld ibp_res vdda vss}

# Miller capacitor: nine 30 um units, the largest that the generator draws, since one
# plate may not exceed 5625 um2 (MIM.g). Beside them, the tail resistor in two parallel
# halves of four units and the vcn bias resistor, between dummies.
set beside [list \
    [list [dummy_rppd 26.75] {*}[chain 26.75 vdda tail 4 tail_a] {*}[chain 26.75 vdda tail 4 tail_b] [dummy_rppd 26.75]] \
    [list [dummy_rppd 31.5] {*}[chain 31.5 vdda vcn 2 vcn_r] [dummy_rppd 31.5]] \
    {}]
foreach extra $beside {
    set row {}
    for {set c 0} {$c < 3} {incr c} {lappend row [cmim_drop 30.0 gate cz]}
    lappend rows [list 2.0 [concat $row $extra]]
}

# nmos sink mirror in 4u/4u units, M15 in the middle and every other output mirrored
# about it
set sink_drain {14 n14 15 n15 16 n16 17 n17 18 n18}
set half {14 16 17 18 14 16 17 18}
set row [list [mos sg13_lv_nmos 4 4 1 vss vss vss vss]]
foreach unit [concat [lreverse $half] 15 $half] {
    lappend row [mos sg13_lv_nmos 4 4 1 [dict get $sink_drain $unit] sink vss vss]
}
lappend row [mos sg13_lv_nmos 4 4 1 vss vss vss vss]
lappend rows [list 2.0 $row]

# nmos cascodes, the vcn diode, the error-amplifier loads M3 and M4 as A B B A halves
# and the second-stage device MA
set row {}
lappend row [mos sg13_lv_nmos 64 2 4 sink vcn n14 vss]
lappend row [mos sg13_lv_nmos 16 2 1 ibp_lad vcn n15 vss]
lappend row [mos sg13_lv_nmos 64 2 4 ibp_main vcn n16 vss]
lappend row [mos sg13_lv_nmos 64 2 4 ibp_eld vcn n17 vss]
lappend row [mos sg13_lv_nmos 64 2 4 ibp_res vcn n18 vss]
lappend row [mos sg13_lv_nmos 8 2 1 mirror vcn n4 vss]
lappend row [mos sg13_lv_nmos 8 2 1 a vcn n3 vss]
lappend row [mos sg13_lv_nmos 2 4 1 vcn vcn vss vss]
lappend row [mos sg13_lv_nmos 4 8 1 vss vss vss vss]
foreach drain {n4 n3 n3 n4} {lappend row [mos sg13_lv_nmos 4 8 1 $drain mirror vss vss]}
lappend row [mos sg13_lv_nmos 4 8 1 vss vss vss vss]
lappend row [mos sg13_lv_nmos 64 8 8 gate a vss vss]
lappend rows [list 2.0 $row]

# replica of R_in (nine series units of the input resistor), the nulling resistor as two
# parallel halves and the vcp bias resistor, each between dummies
set row [list [dummy_rppd 15.2 2.0]]
lappend row {*}[chain 15.2 sense vss 9 replica 2.0]
lappend row [dummy_rppd 15.2 2.0] [dummy_rppd 15.0] [rppd 15.0 cz a] [rppd 15.0 cz a] [dummy_rppd 15.0]
lappend row [dummy_rppd 12.5] [rppd 12.5 vcp vss] [dummy_rppd 12.5]
lappend rows [list 1.1 $row]

# pmos cascodes, and the input pair as A B B A halves in wells tied to the tail
set row {}
foreach {drain source} {sense p5 ibn_int p6 ibn_sum p7 ibn_sub p8 ibn_lad p9 ibn_eld p11 ibn_res p12} {
    lappend row [mos sg13_lv_pmos 16 2 1 $drain vcp $source vdda]
}
lappend row [mos sg13_lv_pmos 64 2 4 sink vcp p13 vdda]
lappend row [mos sg13_lv_pmos 8 2 1 vdda vdda vdda vdda]
foreach side {m s s m} {
    if {$side eq "m"} {
        lappend row [mos sg13_lv_pmos 16 2 2 mirror vref tail tail]
    } else {
        lappend row [mos sg13_lv_pmos 16 2 2 a sense tail tail]
    }
}
lappend row [mos sg13_lv_pmos 8 2 1 vdda vdda vdda vdda]
lappend rows [list 2.0 $row]

# pmos source mirror in 5u/4u units: M5 in the middle, the 4 I_u output M13 spread
# through the row, the whole row mirrored about its centre
set source_drain {5 p5 6 p6 7 p7 8 p8 9 p9 10 ibn_main 11 p11 12 p12 13 p13}
set half {5 13 6 7 13 8 9 13 10 11 13 12}
set row [list [mos sg13_lv_pmos 5 4 1 vdda vdda vdda vdda]]
foreach unit [concat [lreverse $half] $half] {
    lappend row [mos sg13_lv_pmos 5 4 1 [dict get $source_drain $unit] gate vdda vdda]
}
lappend row [mos sg13_lv_pmos 5 4 1 vdda vdda vdda vdda]
lappend rows [list 2.0 $row]

# second-stage load MB (24 units) with the vcp diode (8 units) spread through it, on two
# rows, the upper one the lower one turned end for end
set half {mb mb mb vcp mb mb mb vcp mb mb mb vcp mb mb mb vcp}
foreach order [list $half [lreverse $half]] {
    set row [list [mos sg13_lv_pmos 1 8 1 vdda vdda vdda vdda]]
    foreach unit $order {
        if {$unit eq "mb"} {
            lappend row [mos sg13_lv_pmos 1 8 1 gate vcp vdda vdda]
        } else {
            lappend row [mos sg13_lv_pmos 1 8 1 vcp vcp vdda vdda]
        }
    }
    lappend row [mos sg13_lv_pmos 1 8 1 vdda vdda vdda vdda]
    lappend rows [list 2.0 $row]
}

route
save bias
gds write bias.gds
puts "drawn bias: [llength [array names track_span]] track pieces, [llength $ordered] spines, top at [snap $top_y] um"
quit -noprompt
