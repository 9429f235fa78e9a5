# One-shot core layout

set top oneshot_core
set pfet sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt

# Supply tracks and trunks are wide; the other trunks keep 0.8 um of space
# between them to hold their coupling down
set wide {VDD 1.0 VSS 1.0}
set supply_trunks {VDD -1.5 VSS -4.3}
set trunk_step 1.2

set ports {VDD VSS TRIG TRIM2 TRIM1 TRIM0 PULSE_B IB_LIM IB_DBL IB_LPF IB_SLC}
set probes {vth ramp pb}

# Geometry helpers, in um
proc u {v} {return [expr {round($v * 200.0)}]}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc via {layer x y {size 0.26}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc lseq {a b} {
    set out {}
    for {set k $a} {$k <= $b} {incr k} {lappend out $k}
    return $out
}

# Bounding box of one layer inside a window of the loaded cell, in um
proc window_bbox {layer {window {-500 -500 500 500}}} {
    box values {*}[lmap v $window {u $v}]
    select clear
    select area $layer
    set bb [lmap v [select bbox] {expr {$v / 200.0}}]
    select clear
    return $bb
}

# Make a device cell once and read where its contacts are
proc device_cell {type args} {
    global geometry top
    set cell [magic::gencell_makecell sky130::$type {*}$args]
    if {[info exists geometry($cell)]} {return $cell}
    load $cell
    select top cell
    set bb [lmap v [select bbox] {expr {$v / 200.0}}]
    set g [dict create bbox $bb]
    if {[string match *fet* $type]} {
        dict set g diff [window_bbox [expr {[string match *pfet* $type] ? "pdcontact" : "ndcontact"}]]
        dict set g gate [window_bbox pcontact]
    } elseif {[string match *res* $type]} {
        dict set g top [window_bbox xpolycontact {-5 0 5 100}]
        dict set g bottom [window_bbox xpolycontact {-5 -100 5 0}]
    } else {
        dict set g plate [window_bbox mimcapcontact]
        dict set g strip [window_bbox via3]
    }
    set geometry($cell) $g
    load $top
    return $cell
}

proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [u $x] [u $y]
    identify $name
}

# A well or substrate tap, as a column of contacts
proc tap {kind x y1 y2} {
    if {$kind eq "p"} {
        set diff nsubstratendiff
        set cont nsubstratencontact
    } else {
        set diff psubstratepdiff
        set cont psubstratepcontact
    }
    rect $diff [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect $cont [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect locali [expr {$x - 0.085}] [expr {$y1 + 0.04}] [expr {$x + 0.085}] [expr {$y2 - 0.04}]
    rect viali [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    vwire metal1 $x [expr {$y1 + 0.12}] [expr {$y2 - 0.12}] 0.23
}

# Tie a dummy's gate to its source
proc dummy_tie {g cx cy} {
    lassign [dict get $g diff] d1 d2 d3 d4
    lassign [dict get $g gate] g1 g2 g3 g4
    rect metal1 [expr {$cx + $d1 - 0.03}] [expr {$cy + $d4 - 0.3}] \
        [expr {$cx + $g1 + 0.3}] [expr {$cy + $g4 + 0.03}]
}

# Place a row's items along x and list its terminals. A tap goes in wherever a
# device would end more than 14 um from the last tap. Terminal heights are
# from the row's top.
proc row_plan {spec} {
    global geometry
    lassign $spec name kind items x0
    set gap [expr {$kind eq "p" ? 0.0 : 0.4}]
    set supply [expr {$kind eq "p" ? "VDD" : "VSS"}]
    set x [expr {$x0 eq "" ? 0.0 : $x0}]
    set placed {}
    set lasttap -100.0
    foreach item [concat $items {end}] {
        switch [lindex $item 0] {
            gap {set x [expr {$x + [lindex $item 1]}]; continue}
            end {
                if {$kind ne "r"} {lappend placed [list tap [expr {$x + 0.5}] {}]}
                set x [expr {$x + 1.0}]
                continue
            }
            pnp {
                lappend placed [list pnp $x {}]
                set x [expr {$x + 4 * 6.44 + 6.7 + $gap}]
                continue
            }
            res {set cell [device_cell sky130_fd_pr__res_high_po_0p69 w 0.69 l 32 guard 0]}
            default {
                lassign $item inst type w l
                set cell [device_cell $type w $w l $l nf 1 guard 0 botc 0]
            }
        }
        lassign [dict get $geometry($cell) bbox] bx1 by1 bx2 by2
        if {$kind ne "r" && $x + $bx2 - $bx1 - $lasttap > 14.0 && [lindex $placed end 0] ne "tap"} {
            set lasttap [expr {$x + 0.5}]
            lappend placed [list tap $lasttap {}]
            set x [expr {$x + 1.0 + $gap}]
        }
        set cx [expr {$x - $bx1}]
        lappend placed [list $cell $cx $item]
        set x [expr {$cx + $bx2 + $gap}]
    }

    set down {}
    set up {}
    foreach p $placed {
        lassign $p cell cx item
        if {$cell in {tap pnp}} continue
        set g $geometry($cell)
        set ytop [lindex [dict get $g bbox] 3]
        if {[lindex $item 0] eq "res"} {
            lassign $item - inst tnet bnet
            lappend up [list $tnet $cx [expr {[lindex [dict get $g top] 3] - 0.1 - $ytop}] 0.3]
            lappend down [list $bnet $cx [expr {[lindex [dict get $g bottom] 1] + 0.1 - $ytop}] 0.3]
            continue
        }
        lassign $item inst type w l d gnet s
        lassign [dict get $g diff] d1 d2 d3 d4
        lassign [dict get $g gate] g1 g2 g3 g4
        lappend down [list $s [expr {$cx + $d1 + 0.085}] [expr {$d2 + 0.1 - $ytop}] 0.23]
        lappend down [list $d [expr {$cx + $d3 - 0.085}] [expr {$d2 + 0.1 - $ytop}] 0.23]
        if {!($d eq $gnet && $gnet eq $s)} {
            lappend up [list $gnet [expr {$cx + ($g1 + $g3) / 2.0}] [expr {$g4 - 0.1 - $ytop}] 0.23]
        }
    }
    set lowest 0.0
    foreach t $down {set lowest [expr {min($lowest, [lindex $t 2])}]}
    set tapbottom [expr {min($lowest, -1.0) - 0.1}]
    foreach p $placed {
        if {[lindex $p 0] eq "tap"} {lappend down [list $supply [lindex $p 1] [expr {$tapbottom + 0.3}] 0.23]}
        if {[lindex $p 0] eq "pnp"} {
            foreach c [lseq 0 4] {lappend up [list VSS [expr {[lindex $p 1] + $c * 6.44 + 3.35}] -0.335 0.3]}
        }
    }
    return [dict create placed $placed down $down up $up lowest $lowest tapbottom $tapbottom \
        xstart [expr {$x0 eq "" ? 0.0 : $x0}] xend $x]
}

# Tracks of a channel, packed by left edge. Each net spans its terminals and
# its trunk; the supplies run to their trunks at the left edge on tracks of
# their own.
proc assign_tracks {terminals} {
    global trunk_x wide
    set spans {}
    foreach t $terminals {
        lassign $t net x
        if {![dict exists $spans $net]} {
            dict set spans $net [list $x $x]
            if {[dict exists $trunk_x $net]} {
                set xt [dict get $trunk_x $net]
                dict set spans $net [list [expr {min($x, $xt)}] [expr {max($x, $xt)}]]
            }
        }
        lassign [dict get $spans $net] a b
        dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    }
    set tracks {}
    set ends {}
    foreach net [dict keys $wide] {
        if {[dict exists $spans $net]} {
            dict set tracks $net [llength $ends]
            lappend ends 1e9
        }
    }
    foreach span [lsort -real -index 1 [lmap {net span} $spans {list $net {*}$span}]] {
        lassign $span net a b
        if {[dict exists $wide $net]} continue
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] > $a - 1.0} {incr k}
        if {$k == [llength $ends]} {lappend ends $b} else {lset ends $k $b}
        dict set tracks $net $k
    }
    return [list $tracks [llength $ends] $spans]
}

# Offsets of the tracks from the channel's edge, and the channel's height
proc track_offsets {tracks count} {
    global wide
    set widths [lrepeat $count 0.3]
    dict for {net k} $tracks {
        if {[dict exists $wide $net]} {lset widths $k [dict get $wide $net]}
    }
    set offsets {}
    set y 0.3
    foreach w $widths {
        lappend offsets [expr {$y + $w / 2.0}]
        set y [expr {$y + $w + 0.3}]
    }
    return [list $offsets [expr {$count ? $y + 0.2 : 0.0}]]
}

proc channel_height {terminals} {
    if {[llength $terminals] == 0} {return 0.0}
    lassign [assign_tracks $terminals] tracks count
    return [lindex [track_offsets $tracks $count] 1]
}

# Draw one channel: stubs from the terminals to their tracks, and the tracks;
# where a track meets its net's trunk, the junction is kept for the trunks
proc channel {terminals ystart direction} {
    global wide junctions trunk_x
    if {[llength $terminals] == 0} {return 0.0}
    lassign [assign_tracks $terminals] tracks count spans
    lassign [track_offsets $tracks $count] offsets height
    set sign [expr {$direction eq "up" ? 1 : -1}]
    set ytrack {}
    dict for {net k} $tracks {
        dict set ytrack $net [expr {$ystart + $sign * [lindex $offsets $k]}]
    }
    foreach t $terminals {
        lassign $t net x y width
        set yt [dict get $ytrack $net]
        vwire metal1 $x $y [expr {$yt + $sign * 0.2}] [expr {max($width, 0.26)}]
        via m2contact $x $yt
    }
    dict for {net span} $spans {
        set yt [dict get $ytrack $net]
        set width [expr {[dict exists $wide $net] ? [dict get $wide $net] : 0.3}]
        lassign $span a b
        hwire metal2 $yt [expr {$a - 0.2}] [expr {$b + 0.2}] $width
        if {[dict exists $trunk_x $net]} {lappend junctions [list $net $yt $width]}
    }
    return $height
}

# Draw a planned row from y up: S/D channel, devices, gate channel
proc row_draw {spec plan y} {
    global geometry nwells
    lassign $spec name kind
    dict with plan {}
    set ybottom [expr {$y + [channel_height $down]}]
    set rowtop [expr {$ybottom - $lowest + 0.5}]
    foreach p $placed {
        lassign $p cell cx item
        switch $cell {
            tap {tap $kind $cx [expr {$rowtop + $tapbottom}] [expr {$rowtop - 0.3}]}
            pnp {pnp_array $cx [expr {$rowtop - 4 * 6.44 - 6.7}]}
            default {
                set g $geometry($cell)
                set cy [expr {$rowtop - [lindex [dict get $g bbox] 3]}]
                if {[lindex $item 0] eq "res"} {
                    place $cell [lindex $item 1] $cx $cy
                } else {
                    lassign $item inst - - - d gnet s
                    place $cell $inst $cx $cy
                    if {$d eq $gnet && $gnet eq $s} {dummy_tie $g $cx $cy}
                }
            }
        }
    }
    channel [lmap t $down {lreplace $t 2 2 [expr {$rowtop + [lindex $t 2]}]}] $ybottom down
    set ygate [expr {$rowtop + 0.3}]
    set yend [expr {$ygate + [channel [lmap t $up {lreplace $t 2 2 [expr {$rowtop + [lindex $t 2]}]}] $ygate up]}]
    if {$kind eq "p"} {lappend nwells [list [expr {$xstart - 0.5}] $y [expr {$xend + 0.5}] $yend]}
    return $yend
}

# The pnp array: Q1 in the centre, the eight Q2 units around it, and a ring
# of dummies that holds QS. Bases are tied to the collector ring.
set pnp_grid {
    {VSS VSS thr_vs VSS VSS}
    {VSS thr_e2 thr_e2 thr_e2 VSS}
    {VSS thr_e2 a thr_e2 VSS}
    {VSS thr_e2 thr_e2 thr_e2 VSS}
    {VSS VSS VSS VSS VSS}
}
set pnp_tracks {{0 thr_vs 0} {1 thr_e2 0} {2 thr_e2 0.8} {2 a -0.8} {3 thr_e2 0}}

proc pnp_array {x0 y0} {
    global pnp_grid pnp_tracks junctions trunk_x
    set step 6.44
    for {set r 0} {$r < 5} {incr r} {
        for {set c 0} {$c < 5} {incr c} {
            set x [expr {$x0 + $c * $step}]
            set y [expr {$y0 + $r * $step}]
            box values [u $x] [u $y] [u $x] [u $y]
            magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 Q_${r}_$c
            rect viali [expr {$x + 2.0}] [expr {$y + 5.49}] [expr {$x + 4.7}] [expr {$y + 5.66}]
            rect viali [expr {$x + 2.0}] [expr {$y + 6.235}] [expr {$x + 4.7}] [expr {$y + 6.405}]
            rect metal1 [expr {$x + 1.94}] [expr {$y + 5.43}] [expr {$x + 4.76}] [expr {$y + 6.465}]
            if {[lindex $pnp_grid $r $c] eq "VSS"} {
                rect metal1 [expr {$x + 3.0}] [expr {$y + 4.8}] [expr {$x + 3.7}] [expr {$y + 5.5}]
            }
        }
    }

    # emitters on metal2 to their trunks
    foreach t $pnp_tracks {
        lassign $t r net dy
        set y [expr {$y0 + $r * $step + 3.35 + $dy}]
        set xs {}
        for {set c 0} {$c < 5} {incr c} {
            if {[lindex $pnp_grid $r $c] eq $net} {
                set x [expr {$x0 + $c * $step + 3.35}]
                via m2contact $x $y
                lappend xs $x
            }
        }
        set xt [dict get $trunk_x $net]
        hwire metal2 $y [expr {min($xt, [lindex $xs 0]) - 0.2}] [expr {max($xt, [lindex $xs end]) + 0.2}] 0.3
        lappend junctions [list $net $y 0.3]
    }
}

# A MIM capacitor beside the rows, both plates on metal4 lines to the trunks
proc capacitor {name size cx cy top bottom} {
    global geometry junctions lines trunk_x
    set cell [device_cell sky130_fd_pr__cap_mim_m3_1 w $size l $size]
    set g $geometry($cell)
    place $cell $name $cx $cy
    lassign [dict get $g plate] p1 p2 p3 p4
    lassign [dict get $g strip] s1 s2 s3 s4
    set sx [expr {$cx + ($s1 + $s3) / 2.0}]
    set ys [expr {$cy + [lindex [dict get $g bbox] 3] + 1.0}]
    vwire metal4 $sx [expr {$cy + $s4 - 0.5}] [expr {$ys + 0.3}] 0.6
    foreach {net y x} [list $bottom $ys [expr {$sx + 0.3}] $top $cy [expr {$cx + $p1 + 1.0}]] {
        set xt [dict get $trunk_x $net]
        hwire metal4 $y [expr {$xt - 0.3}] $x 0.6
        lappend lines [list $net $y]
    }
}

# Trunk positions: a net's trunk sits where its tracks are shortest, moved
# aside where it would meet another trunk or a capacitor over the same channels
proc place_trunks {plans extra blocked} {
    global trunk_x supply_trunks trunk_step ports probes
    set trunk_x $supply_trunks
    set spans {}
    set index 0
    foreach plan $plans {
        foreach side {down up} {
            foreach t [dict get $plan $side] {
                lassign $t net x
                if {[dict exists $supply_trunks $net]} continue
                if {![dict exists $spans $net $index]} {dict set spans $net $index [list $x $x]}
                lassign [dict get $spans $net $index] a b
                dict set spans $net $index [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
            }
            incr index
        }
    }
    set forced [concat $ports $probes]
    foreach {net x where} $extra {
        if {[dict exists $supply_trunks $net]} continue
        dict set spans $net "$where+" [list $x $x]
        lappend forced $net
    }
    set taken {}
    foreach net [lsort [dict keys $spans]] {
        set channels [lmap c [dict keys [dict get $spans $net]] {string trimright $c +}]
        if {[llength $channels] == 1 && $net ni $forced} continue
        set a [tcl::mathfunc::min {*}$channels]
        set b [tcl::mathfunc::max {*}$channels]
        set best 1e9
        foreach span [dict values [dict get $spans $net]] {
            foreach x $span {
                set cost 0.0
                foreach other [dict values [dict get $spans $net]] {
                    lassign $other p q
                    set cost [expr {$cost + max($q, $x) - min($p, $x)}]
                }
                if {$cost < $best} {
                    set best $cost
                    set want $x
                }
            }
        }
        for {set k 0} {1} {incr k} {
            set x [expr {max(0.5, $want) + (($k % 2) ? 1 : -1) * (($k + 1) / 2) * $trunk_step}]
            if {$x < 0.5} continue
            set free 1
            foreach used $blocked {
                lassign $used x1 x2 ua ub
                if {$x > $x1 - 1.6 && $x < $x2 + 1.6 && $a <= $ub && $b >= $ua} {set free 0; break}
            }
            foreach used $taken {
                lassign $used ux ua ub
                if {abs($ux - $x) < $trunk_step && $a <= $ub && $b >= $ua} {set free 0; break}
            }
            if {$free} break
        }
        dict set trunk_x $net $x
        lappend taken [list $x $a $b]
    }
}

# Draw every trunk between its lowest and highest junction, with the vias
proc draw_trunks {} {
    global trunk_x junctions lines wide
    set spans {}
    foreach t [concat $junctions $lines] {
        lassign $t net y
        if {![dict exists $spans $net]} {dict set spans $net [list $y $y]}
        lassign [dict get $spans $net] a b
        dict set spans $net [list [expr {min($a, $y)}] [expr {max($b, $y)}]]
    }
    dict for {net span} $spans {
        lassign $span a b
        set w [expr {[dict exists $wide $net] ? 2.0 : 0.4}]
        vwire metal3 [dict get $trunk_x $net] [expr {$a - 0.5}] [expr {$b + 0.5}] $w
    }
    foreach t $junctions {
        lassign $t net y width
        set x [dict get $trunk_x $net]
        set size [expr {max(0.32, $width - 0.1)}]
        via metal2 $x $y [expr {$size + 0.1}]
        via m3contact $x $y $size
    }
    foreach t $lines {
        lassign $t net y
        via via3 [dict get $trunk_x $net] $y 0.32
    }
    return $spans
}

# Resistor array: R0 in the centre, RA and RB interleaved, R3 spread through
# it, dummies at the ends, then the op-amp's zero resistor
proc resistor_row {} {
    set side {R0 R0}
    for {set k 0} {$k < 13} {incr k} {
        lappend side {*}[expr {$k % 2 ? {RB RA} : {RA RB}}]
        if {$k in {1 4 6 9 12}} {lappend side R3}
    }
    set order [concat [lreverse $side] R3 $side]

    # series chains alternate ends, so every link is short
    set chains [list RA [concat a [lmap k [lseq 1 25] {string cat ra $k}] VSS] \
        RB [concat b [lmap k [lseq 1 25] {string cat rb $k}] VSS] \
        R3 [concat vth [lmap k [lseq 1 10] {string cat r3_ $k}] VSS]]
    set ends {}
    foreach {group nets} $chains {
        set k 0
        for {set p 0} {$p < [llength $order]} {incr p} {
            if {[lindex $order $p] ne $group} continue
            set pair [lrange $nets $k [expr {$k + 1}]]
            dict set ends $p [expr {$k % 2 ? [lreverse $pair] : $pair}]
            incr k
        }
    }
    foreach p [lsearch -all $order R0] pair {{b r0_1} {thr_e2 r0_1} {b r0_2} {thr_e2 r0_2}} {
        dict set ends $p $pair
    }

    set items [list {res RD_1 VSS VSS}]
    for {set p 0} {$p < [llength $order]} {incr p} {
        lappend items [list res [lindex $order $p]_$p {*}[dict get $ends $p]]
    }
    lappend items {res RD_2 VSS VSS} {gap 2.0} {res RD_3 VSS VSS} \
        {res RZ_1 amp_o1 amp_rz1} {res RZ_2 amp_rz2 amp_rz1} {res RZ_3 amp_rz2 amp_cz} \
        {res RD_4 VSS VSS}
    return $items
}

# Rows, bottom to top
set rows {}
lappend rows [list res r [concat {pnp {gap 3.0}} [resistor_row]]]

# BG sources as a Latin square, with the start-up PMOS of the threshold and
# the reference at the ends
set r 0
foreach line {{a b vth} {vth a b} {b vth a}} startup [list \
    [list {gap 1.0} [list MLA_t $plvt 2 2 thr_da thr_da VDD] [list MLO $plvt 2 2 thr_do thr_da VDD] \
        [list MJ $plvt 0.42 8 a thr_do VDD]] \
    [list {gap 1.0} [list MS4 $pfet 0.42 20 ref_s1 VSS VDD]] \
    [list {gap 1.0} [list MS1 $pfet 0.42 20 ref_s VSS ref_s1]]] {
    set items [list [list MDB_${r}_0 $plvt 3 20 VDD VDD VDD]]
    set c 0
    foreach net $line {lappend items [list MG_${r}_[incr c] $plvt 3 20 $net bg VDD]}
    lappend items [list MDB_${r}_1 $plvt 3 20 VDD VDD VDD] {*}$startup
    lappend rows [list bg$r p $items]
    incr r
}

# op-amp loads, ABBA, and its output device
lappend rows [list pa p [list [list MDL_1 $plvt 3 20 VDD VDD VDD] \
    [list ML1_1 $plvt 3 20 amp_d1 amp_d1 VDD] [list ML2_1 $plvt 3 20 amp_o1 amp_d1 VDD] \
    [list ML2_2 $plvt 3 20 amp_o1 amp_d1 VDD] [list ML1_2 $plvt 3 20 amp_d1 amp_d1 VDD] \
    [list MDL_2 $plvt 3 20 VDD VDD VDD] [list MQ $plvt 6 5 bg amp_o1 VDD]]]

# op-amp input pair, ABBA ABBA
set items [list [list MDI_1 $nlvt 12 5 VSS VSS VSS]]
set k 0
foreach unit {1 2 2 1 1 2 2 1} {
    incr k
    if {$unit == 1} {
        lappend items [list MI1_$k $nlvt 12 5 amp_d1 a amp_tl]
    } else {
        lappend items [list MI2_$k $nlvt 12 5 amp_o1 b amp_tl]
    }
}
lappend items [list MDI_2 $nlvt 12 5 VSS VSS VSS]
lappend rows [list mi n $items]

# current sources of the op-amp, the threshold start-up and the comparator
set items [list [list MDK_1 $nfet 2 4 VSS VSS VSS]]
set k 0
foreach unit {K K K K T B T K K K K} {
    set net [dict get {K bg T amp_tl B amp_nb} $unit]
    lappend items [list MK_[incr k] $nfet 2 4 $net amp_nb VSS]
}
lappend items [list MDK_2 $nfet 2 4 VSS VSS VSS] \
    [list MND $nfet 2 4 thr_nd thr_nd VSS] [list MNT $nfet 2 4 thr_dt thr_nd VSS] \
    [list MDC_1 $nfet 2 2 VSS VSS VSS]
foreach unit {N N N N T T B T T N N N N} {
    set net [dict get {N cmp_o2 T cmp_t B cmp_nb} $unit]
    lappend items [list MC_[incr k] $nfet 2 2 $net cmp_nb VSS]
}
lappend items [list MDC_2 $nfet 2 2 VSS VSS VSS]
lappend rows [list mk n $items]

# comparator pair, threshold start-up pair and the NMOS of the logic
lappend rows [list mc n [list [list MDM_1 $nlvt 6 1 VSS VSS VSS] \
    [list M1_1 $nlvt 6 1 cmp_da vth cmp_t] [list M2_1 $nlvt 6 1 cmp_o1 ramp cmp_t] \
    [list M2_2 $nlvt 6 1 cmp_o1 ramp cmp_t] [list M1_2 $nlvt 6 1 cmp_da vth cmp_t] \
    [list MDM_2 $nlvt 6 1 VSS VSS VSS] {gap 1.0} \
    [list MD1 $nlvt 4 2 thr_da a thr_dt] [list MD2 $nlvt 4 2 thr_do thr_vs thr_dt] {gap 1.0} \
    [list MCN3 $nfet 0.5 0.15 cmp_o3 cmp_o2 VSS] [list MCN4 $nfet 0.5 0.15 rst cmp_o3 VSS] \
    [list MNA $nfet 0.5 0.15 lat_q rst VSS] [list MNB $nfet 0.5 0.15 lat_q lat_qb VSS] \
    [list MNC $nfet 0.5 0.15 lat_qb TRIG VSS] [list MND_l $nfet 0.5 0.15 lat_qb lat_q VSS] \
    [list MNE $nfet 0.5 0.15 lat_qn lat_q VSS] [list MSW $nfet 2 0.15 ramp lat_qn VSS] \
    [list MNF $nfet 0.5 0.15 lat_qp lat_qn VSS] [list MNG $nfet 2 0.15 PULSE_B lat_qp VSS] \
    [list MIN0 $nfet 0.5 0.15 dac_tn0 TRIM0 VSS] [list MIN1 $nfet 0.5 0.15 dac_tn1 TRIM1 VSS] \
    [list MIN2 $nfet 0.5 0.15 dac_tn2 TRIM2 VSS]] 66.0]

# PMOS of the latch and the trim switches
lappend rows [list pl p [list \
    [list MPA $pfet 1 0.15 lat_n1 rst VDD] [list MPB $pfet 1 0.15 lat_q lat_qb lat_n1] \
    [list MPC $pfet 1 0.15 lat_n2 TRIG VDD] [list MPD $pfet 1 0.15 lat_qb lat_q lat_n2] \
    [list MPE $pfet 1 0.15 lat_qn lat_q VDD] [list MPF $pfet 1 0.15 lat_qp lat_qn VDD] \
    [list MPG $pfet 4 0.15 PULSE_B lat_qp VDD] {gap 1.0} \
    [list MS0 $pfet 1 0.15 ramp dac_tn0 dac_n0] [list MSD1 $pfet 1 0.15 ramp dac_tn1 dac_n1] \
    [list MSD2 $pfet 1 0.15 ramp dac_tn2 dac_n2] [list MIP0 $pfet 1 0.15 dac_tn0 TRIM0 VDD] \
    [list MIP1 $pfet 1 0.15 dac_tn1 TRIM1 VDD] [list MIP2 $pfet 1 0.15 dac_tn2 TRIM2 VDD]] 76.0]

# PMOS of the comparator
lappend rows [list ps p [list \
    [list MLA $plvt 2 1 cmp_da cmp_da VDD] [list MLB $plvt 2 1 cmp_o1 cmp_da VDD] \
    [list MP2_1 $plvt 2 1 cmp_o2 cmp_o1 VDD] [list MP2_2 $plvt 2 1 cmp_o2 cmp_o1 VDD] \
    [list MCP3 $pfet 1 0.15 cmp_o3 cmp_o2 VDD] [list MCP4 $pfet 1 0.15 rst cmp_o3 VDD]] 72.0]

# PB units in one common-centroid array, the reference's and the DAC's at the centre
set r 0
foreach line {
    {IB_LIM IB_DBL IB_LPF IB_SLC}
    {dac_n1 dac_n0 thr_vs amp_nb}
    {dac_n2 ref_h ref_g dac_n2}
    {ref_g ramp ramp ref_h}
    {ramp pb pb ramp}
    {ramp pb pb ramp}
    {ref_h ramp ramp ref_g}
    {dac_n2 ref_g ref_h dac_n2}
    {amp_nb thr_nd cmp_nb dac_n1}
    {IB_SLC IB_LPF IB_DBL IB_LIM}
} {
    set items [list [list MDP_${r}_0 $plvt 3 20 VDD VDD VDD]]
    set c 0
    foreach net $line {lappend items [list MP_${r}_[incr c] $plvt 3 20 $net pb VDD]}
    lappend items [list MDP_${r}_1 $plvt 3 20 VDD VDD VDD]
    lappend rows [list pb$r p $items]
    incr r
}

# reference triode pair, cascodes and start-up
set items [list [list MDX_1 $nfet 0.95 5 VSS VSS VSS]]
set k 0
foreach unit {3 4 3 4 4 3 4 3} {
    incr k
    if {$unit == 3} {
        lappend items [list MN3_$k $nfet 0.95 5 ref_x ref_h VSS]
    } else {
        lappend items [list MN4_$k $nfet 0.7 10 ref_h ref_h VSS]
    }
}
lappend items [list MDX_2 $nfet 0.7 10 VSS VSS VSS] {gap 1.0} \
    [list MC1 $nfet 16 1 ref_g ref_h ref_d1] [list MC2 $nfet 16 1 pb ref_h ref_d2] \
    [list MS2 $nfet 2 1 ref_s ref_h VSS] [list MS3 $nfet 0.42 1 pb ref_s VSS]
lappend rows [list mx n $items]

# reference core: MN1 among MN2, each unit as two 16/1 fingers
set items {}
set k 0
foreach unit {D 2 2 2 2 1 2 2 2 2 2 2 2 2 1 2 2 2 2 D} {
    foreach finger {1 2} {
        switch $unit {
            D {lappend items [list MDN_[incr k] $nfet 16 1 VSS VSS VSS]}
            1 {lappend items [list MN1_[incr k] $nfet 16 1 ref_d1 ref_g VSS]}
            2 {lappend items [list MN2_[incr k] $nfet 16 1 ref_d2 ref_g ref_x]}
        }
    }
}
lappend rows [list mn n $items]

# Build from an empty cell
load $top
set junctions {}
set lines {}
set nwells {}
set plans [lmap spec $rows {row_plan $spec}]

# capacitors beside the rows that their nets reach: name, size, rows, plates
set caps {
    XCC 45 {res} bg amp_cz
    XCV 20 {bg0 bg1 bg2} vth VSS
    XCR 19.35 {mc pl ps} ramp VSS
}
set names [lmap spec $rows {lindex $spec 0}]
set extra {}
set blocked {}
foreach t $pnp_tracks {lappend extra [lindex $t 1] 15.0 0}
foreach {name size beside upper lower} $caps {
    set a [expr {2 * [lsearch $names [lindex $beside 0]]}]
    set b [expr {2 * [lsearch $names [lindex $beside end]] + 1}]
    set x [expr {[tcl::mathfunc::max {*}[lmap n $beside {dict get [lindex $plans [lsearch $names $n]] xend}]] + 3.0}]
    dict set capx $name $x
    lappend blocked [list [expr {$x - 1.0}] [expr {$x + $size + 2.0}] $a $b]
    foreach net [list $upper $lower] {lappend extra $net $x $a $net $x $b}
}
place_trunks $plans $extra $blocked

set y 0.0
set ys {}
foreach spec $rows plan $plans {
    set yend [row_draw $spec $plan $y]
    dict set ys [lindex $spec 0] [list $y $yend]
    puts "row [lindex $spec 0]: $y to $yend um, [dict get $plan xend] um wide"
    set y $yend
}
foreach box $nwells {rect nwell {*}$box}

foreach {name size beside upper lower} $caps {
    set y1 [lindex [dict get $ys [lindex $beside 0]] 0]
    set y2 [lindex [dict get $ys [lindex $beside end]] 1]
    capacitor $name $size [expr {[dict get $capx $name] + 0.5 + $size / 2.0}] [expr {($y1 + $y2) / 2.0 - 0.5}] $upper $lower
}
set spans [draw_trunks]
dict for {net span} $spans {puts "trunk $net at x [dict get $trunk_x $net]: y $span"}

# Labels on each trunk at its lowest junction
set index 0
foreach net [concat $ports $probes] {
    set x [dict get $trunk_x $net]
    set y [expr {[lindex [dict get $spans $net] 0] - 0.3}]
    box values [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $net FreeSans 0.5um 0 0 0 c metal3
    if {$net in $ports} {port make [incr index]}
}

select top cell
puts "oneshot_core: [lmap v [select bbox] {expr {$v / 200.0}}] um"
writeall force
gds write $top.gds
quit -noprompt
