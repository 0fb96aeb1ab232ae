set cell vco_core
set dir $env(LAYOUT_DIR)
source [file join [file dirname [file normalize [info script]]] common.tcl]

# device sizes, as on xschem/vco_core.sch
set pair_w 4.0
set pair_half_nf 4
set dummy_nf 2
set link_w 4.0
set link_nf 6
set inv_p_w 2.0
set inv_n_w 1.0
set drive_p_w 4.0
set drive_p_nf 2
set r1_l 14.0
set r3_segment_l 13.0
set r3_segments 4
set r2_segment_l 14.0
set r2_segments 2
set trim_w 4.5
set trim_l 4.5
set hold_w 10.0
set hold_l 10.0

# floorplan
set strap_width 1.5
set strap_pitch 4.98
set vdd_width 2.0
set tail1_width 2.0
set tail2_width 2.0
set tail2_x 5.0
set rail_x1 10.0
set rail_x2 10.6
set row_gap 6.1
set link_to_gm1 6.5
set cap_band 5.85
set top_margin 0.6
set bottom_margin 0.9
set stack 0.4
set inverter_x 12.3
set inverter_gap 0.4
set glink_x 12.6
set rail_to_res 0.2
set res_to_hold 0.6
set tap_gap 0.3

proc tag {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
}

# stripes, poly contacts and ring of a transistor cell
proc describe {name tap diffcont} {
    global geometry
    set stripes {}
    foreach r [lsort -real -index 0 [shapes $name $diffcont]] {
        lappend stripes [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]
    }
    set top {}
    set bottom {}
    foreach r [shapes $name polycont] {
        if {[lindex $r 1] > 0} {lappend top $r} else {lappend bottom $r}
    }
    lassign [extent [shapes $name $diffcont]] dx1 dy1 dx2 dy2
    dict set geometry $name [dict create stripes $stripes top $top bottom $bottom \
        ring [extent [shapes $name $tap]] stripe_top [expr {$dy2 + 0.03}]]
}

# ring and segment ends of a resistor cell
proc describe_res {name} {
    global geometry
    set heads {}
    foreach r [shapes $name xpolycontact] {
        lassign $r x1 y1 x2 y2
        if {$y1 > 0} {set which high} else {set which low}
        lappend heads [list [expr {($x1 + $x2) / 2.0}] $y1 $y2 $which]
    }
    dict set geometry $name [dict create ring [extent [shapes $name psubdiffcont]] heads $heads]
}

proc info_of {name key} {
    global geometry
    return [dict get $geometry $name $key]
}

# a via region with the metals on both sides grown around it
proc cut {via x1 y1 x2 y2 {grow 0.05}} {
    set metals [dict create viali {locali metal1} via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}]
    foreach metal [dict get $metals $via] {
        if {$metal eq "locali"} continue
        rect $metal [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    rect $via $x1 $y1 $x2 $y2
}

# metal2 up to metal4 at one point
proc stack_up {x y {top metal4}} {
    global stack
    set h [expr {$stack / 2.0}]
    cut via2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    if {$top eq "metal4"} {
        cut via3 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# metal1 up to metal4 at one point
proc stack_from_metal1 {x y} {
    cut via1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    stack_up $x $y
}

# abut the guard rings of a row of cells, centred on x = 0
proc place_row {cells y} {
    set width 0.0
    foreach name $cells {
        lassign [info_of $name ring] x1 y1 x2 y2
        set width [expr {$width + $x2 - $x1 - 0.17}]
    }
    set width [expr {$width + 0.17}]
    set left [expr {-$width / 2.0}]
    set placed {}
    foreach name $cells {
        lassign [info_of $name ring] x1 y1 x2 y2
        set x [expr {$left - $x1}]
        place $name $x $y
        lappend placed [list $name $x]
        set left [expr {$left + $x2 - $x1 - 0.17}]
    }
    return $placed
}

# gate straps over the poly contacts of one side, reaching out to an optional connector
proc gate_strap {name x y side reach} {
    set pads [info_of $name $side]
    lassign [extent $pads] px1 py1 px2 py2
    set x1 [expr {$x + $px1 - 0.03}]
    set x2 [expr {$x + $px2 + 0.03}]
    if {$reach ne ""} {
        set x1 [expr {min($x1, $reach - 0.15)}]
        set x2 [expr {max($x2, $reach + 0.15)}]
    }
    if {$side eq "top"} {
        set y1 [expr {$y + $py1 - 0.03}]
        set y2 [expr {$y1 + 0.26}]
    } else {
        set y2 [expr {$y + $py2 + 0.03}]
        set y1 [expr {$y2 - 0.26}]
    }
    rect metal1 $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}

proc widen {spans name x1 x2} {
    if {[dict exists $spans $name]} {
        lassign [dict get $spans $name] a b
        set x1 [expr {min($a, $x1)}]
        set x2 [expr {max($b, $x2)}]
    }
    dict set spans $name [list $x1 $x2]
    return $spans
}

# row of transistors wired onto metal2 tracks (name -> {y1 y2}) and two gate buses,
# where reach lists the x positions that a track or bus must also cover for a stack
proc device_row {row_cells y tracks devices tie reach} {
    set placed [place_row $row_cells $y]
    set first [lindex [info_of [lindex $row_cells 0] ring] 0]
    set last [lindex [info_of [lindex $row_cells end] ring] 2]
    set row_x1 [expr {[lindex $placed 0 1] + $first}]
    set row_x2 [expr {[lindex $placed end 1] + $last}]

    set spans {}
    set bus_y {}
    foreach entry $placed device $devices {
        lassign $entry name x
        set ring [info_of $name ring]
        set stripes [info_of $name stripes]
        if {[dict get $device kind] eq "dummy"} {
            # gate, source and drain of a dummy all go to the ring
            lassign [extent [concat [info_of $name top] [info_of $name bottom]]] px1 py1 px2 py2
            set half [expr {max(abs([lindex $stripes 0]), abs([lindex $stripes end])) + 0.115}]
            set half [expr {max($half, $px2 + 0.03)}]
            rect metal1 [expr {$x - $half}] [expr {$y + $py1 - 0.03}] [expr {$x + $half}] [expr {$y + [lindex $ring 3] - 0.2}]
            continue
        }

        # source and drain stripes onto their tracks
        set index 0
        foreach stripe $stripes {
            if {$index % 2 == 0} {set track [dict get $device outer]} else {set track [dict get $device inner]}
            lassign [dict get $tracks $track] t1 t2
            set sx [expr {$x + $stripe}]
            rect metal1 [expr {$sx - 0.13}] [expr {$y + $t1}] [expr {$sx + 0.13}] [expr {$y + $t2}]
            rect via1 [expr {$sx - 0.13}] [expr {$y + $t1 + 0.05}] [expr {$sx + 0.13}] [expr {$y + $t2 - 0.05}]
            set spans [widen $spans $track [expr {$sx - 0.13}] [expr {$sx + 0.13}]]
            incr index
        }

        # gates: connector at one ring side when the two buses differ
        set connector ""
        if {[dict exists $device connector]} {
            if {[dict get $device connector] eq "left"} {
                set connector [expr {$x + [lindex $ring 0] + 0.085}]
            } else {
                set connector [expr {$x + [lindex $ring 2] - 0.085}]
            }
        }
        set upper [gate_strap $name $x $y top $connector]
        set lower [gate_strap $name $x $y bottom $connector]
        if {$connector ne ""} {
            rect metal1 [expr {$connector - 0.15}] [lindex $lower 1] [expr {$connector + 0.15}] [lindex $upper 3]
        }
        foreach strap [list $upper $lower] bus {top bottom} {
            lassign $strap x1 y1 x2 y2
            dict set bus_y $bus [list $y1 $y2]
            if {[lsearch [dict get $device gate] $bus] < 0} continue
            foreach px [list [expr {$x - 0.5}] [expr {$x + 0.5}]] {
                set px [expr {max($x1 + 0.21, min($x2 - 0.21, $px))}]
                rect via1 [expr {$px - 0.16}] $y1 [expr {$px + 0.16}] $y2
                set spans [widen $spans $bus [expr {$px - 0.21}] [expr {$px + 0.21}]]
            }
        }
    }

    # metal2 tracks and gate buses, only as long as their contacts need
    dict for {name xs} $reach {
        foreach x $xs {
            set spans [widen $spans $name [expr {$x - 0.25}] [expr {$x + 0.25}]]
        }
    }
    dict for {name span} $spans {
        lassign $span x1 x2
        if {[dict exists $tracks $name]} {
            lassign [dict get $tracks $name] t1 t2
            rect metal2 $x1 [expr {$y + $t1}] $x2 [expr {$y + $t2}]
        } else {
            lassign [dict get $bus_y $name] y1 y2
            rect metal2 $x1 $y1 $x2 $y2
        }
    }

    lassign [info_of [lindex $row_cells 0] ring] rx1 ry1 rx2 ry2
    ring_ties $row_x1 $row_x2 $y $ry1 $ry2 $tie
    return [list $row_x1 [expr {$y + $ry1}] $row_x2 [expr {$y + $ry2}]]
}

# contacts and metal1 along the top and bottom sides of abutted rings
proc ring_ties {x1 x2 y ry1 ry2 {extend ""}} {
    foreach edge [list $ry1 $ry2] sign {1 -1} {
        set inner [expr {$y + $edge + $sign * 0.2}]
        set outer [expr {$y + $edge - $sign * 0.03}]
        rect metal1 [expr {$x1 - 0.03}] $inner [expr {$x2 + 0.03}] $outer
        rect viali [expr {$x1 + 0.4}] [expr {$y + $edge}] [expr {$x2 - 0.4}] [expr {$y + $edge + $sign * 0.17}]
        if {$extend ne ""} {
            lassign $extend tx1 tx2
            rect metal1 $tx1 $inner $tx2 $outer
        }
    }
}

# dummy, a, b, b, a, dummy with the b gates on the top bus and the a gates on the bottom one
proc pair_devices {a_track b_track outer a_gate b_gate connectors} {
    set devices [list [dict create kind dummy]]
    foreach track [list $a_track $b_track $b_track $a_track] gate [list $a_gate $b_gate $b_gate $a_gate] \
        side {left left right right} {
        set device [dict create kind device outer $outer inner $track gate $gate]
        if {$connectors} {dict set device connector $side}
        lappend devices $device
    }
    lappend devices [dict create kind dummy]
    return $devices
}

proc track_y {row_y tracks name} {
    lassign [dict get $tracks $name] t1 t2
    return [expr {$row_y + ($t1 + $t2) / 2.0}]
}

# tail1 from a metal2 track onto the axis
proc tail_via {y1 y2} {
    global tail1_width
    set t [expr {$tail1_width / 2.0 - 0.1}]
    rect metal2 [expr {-$t - 0.05}] $y1 [expr {$t + 0.05}] $y2
    rect via2 -$t [expr {$y1 + 0.06}] $t [expr {$y2 - 0.06}]
}

# stripe contacts: via1 only, or on up to metal3
proc stripe_via {x y1 y2 {up ""}} {
    rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.05}] [expr {$x + 0.13}] [expr {$y2 + 0.05}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    if {$up eq ""} {
        rect metal2 [expr {$x - 0.13}] [expr {$y1 - 0.05}] [expr {$x + 0.13}] [expr {$y2 + 0.05}]
    } else {
        rect metal2 [expr {$x - 0.14}] [expr {$y1 - 0.05}] [expr {$x + 0.14}] [expr {$y2 + 0.05}]
        rect metal3 [expr {$x - 0.19}] [expr {$y1 - 0.05}] [expr {$x + 0.19}] [expr {$y2 + 0.05}]
        rect via2 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2
    }
}

# gate contact on one poly pad, metal2 on top
proc pad_via {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
}

# segment ends of a resistor, left to right, on the high or low side
proc head {heads index which} {
    set ends [lsort -real -index 0 [lsearch -all -inline -index 3 $heads $which]]
    return [lindex $ends $index]
}

# metal1 between two segment ends
proc bridge {x_origin y_origin first second} {
    lassign $first x1 y1 y2 side
    lassign $second x2
    set middle [expr {$y_origin + ($y1 + $y2) / 2.0}]
    rect metal1 [expr {$x_origin + min($x1, $x2) - 0.125}] [expr {$middle - 0.15}] \
        [expr {$x_origin + max($x1, $x2) + 0.125}] [expr {$middle + 0.15}]
}

file mkdir $dir
cd $dir
foreach stale [glob -nocomplain ${cell}*.mag ${cell}*.gds] {
    file delete $stale
}

# device cells
set half ${cell}_pair_half
set dummy ${cell}_pair_dummy
set link ${cell}_link
set inv_p ${cell}_inv_p
set inv_n ${cell}_inv_n
set drive_p ${cell}_drive_p
set r1 ${cell}_r1
set r2 ${cell}_r2
set r3 ${cell}_r3
set trim ${cell}_trim
set hold ${cell}_hold
draw_device $half sky130_fd_pr__nfet_01v8 [dict create w $pair_w l 0.15 nf $pair_half_nf]
draw_device $dummy sky130_fd_pr__nfet_01v8 [dict create w $pair_w l 0.15 nf $dummy_nf]
draw_device $link sky130_fd_pr__pfet_01v8 [dict create w $link_w l 0.15 nf $link_nf]
draw_device $inv_p sky130_fd_pr__pfet_01v8 [dict create w $inv_p_w l 0.15 nf 1]
draw_device $inv_n sky130_fd_pr__nfet_01v8 [dict create w $inv_n_w l 0.15 nf 1]
draw_device $drive_p sky130_fd_pr__pfet_01v8 [dict create w $drive_p_w l 0.15 nf $drive_p_nf]
draw_device $r1 sky130_fd_pr__res_high_po_0p35 [dict create w 0.35 l $r1_l nx 1]
draw_device $r2 sky130_fd_pr__res_high_po_0p35 [dict create w 0.35 l $r2_segment_l nx $r2_segments]
draw_device $r3 sky130_fd_pr__res_high_po_0p35 [dict create w 0.35 l $r3_segment_l nx $r3_segments]
draw_device $trim sky130_fd_pr__cap_mim_m3_1 [dict create w $trim_w l $trim_l]
draw_device $hold sky130_fd_pr__cap_mim_m3_1 [dict create w $hold_w l $hold_l]
foreach name [list $half $dummy $inv_n] {describe $name psubdiffcont ndiffc}
foreach name [list $link $inv_p $drive_p] {describe $name nsubdiffcont pdiffc}
foreach name [list $r1 $r2 $r3] {describe_res $name}

cellname create $cell
load $cell

# row heights and strap positions
set half_top [info_of $half stripe_top]
set link_top [info_of $link stripe_top]
set pair_cells [list $dummy $half $half $half $half $dummy]
set link_cells [list $link $link $link $link]
# the straps keep their pitch when the link is resized, so each link cell meets its strap off centre
set x_inner [expr {$strap_pitch / 2.0}]
set x_outer [expr {$strap_pitch * 1.5}]

# a drains above the tail track and b drains below it, so that no p track runs beside an n track
set pair_tracks [dict create \
    high [list 0.75 [expr {$half_top - 0.1}]] \
    outer {-0.6 0.6} \
    low [list [expr {-$half_top + 0.1}] -0.75]]
set load_tracks [dict create all {-1.45 1.45}]
set link_window_outer [list [expr {-$link_top + 0.1}] -0.1]
set link_window_inner [list 0.05 [expr {$link_top - 0.1}]]
set link_tracks [dict create mp $link_window_outer mn $link_window_outer \
    p1 $link_window_inner n1 $link_window_inner p2 $link_window_inner n2 $link_window_inner]

set y_link 0.0
set y_gm1 [expr {$y_link - $link_to_gm1}]
set y_cap [expr {$y_gm1 - $cap_band - 0.2}]
set y_drain_load [expr {$y_cap - $cap_band + 0.2}]
set y_gate_load [expr {$y_drain_load - $row_gap}]
set y_gm2 [expr {$y_gate_load - $row_gap}]
set rails [list [expr {-$rail_x2}] [expr {-$rail_x1}] $rail_x1 $rail_x2]
set vss_tie [list [expr {-$rail_x2}] $rail_x2]
set top_bus [expr {[lindex [info_of $half top] 0 1] - 0.03 + 0.13}]
set bottom_bus [expr {[lindex [info_of $half bottom] 0 3] + 0.03 - 0.13}]
set jumper_x $x_inner
set tail2_half [expr {$tail2_width / 2.0 - 0.25}]
set tail2_reach [list [expr {-$tail2_x - $tail2_half}] [expr {-$tail2_x + $tail2_half}] \
    [expr {$tail2_x - $tail2_half}] [expr {$tail2_x + $tail2_half}]]

# gm1: a halves are M1a (drain p1, gate n1), b halves M1b (drain n1, gate p1)
set gm1 [device_row $pair_cells $y_gm1 $pair_tracks [pair_devices high low outer bottom top 1] $vss_tie \
    [dict create high -$jumper_x top -$jumper_x low $jumper_x bottom $jumper_x]]

# gm2 swaps the halves of gm1, which evens out the metal on p1 and n1
# a halves are M2b (drain n2, gate n1), b halves M2a (drain p2, gate p1)
set gm2 [device_row $pair_cells $y_gm2 $pair_tracks [pair_devices high low outer bottom top 1] $vss_tie \
    [dict create top -$x_inner bottom $x_inner low -$x_outer high $x_outer outer $tail2_reach]]

# drain dummies M3a (p2) and M3b (n2), gate and source on tail1
set drain_load [device_row $pair_cells $y_drain_load $pair_tracks [pair_devices high low outer {top bottom} {top bottom} 0] \
    $vss_tie [dict create high -$x_outer low $x_outer top 0 bottom 0]]

# gate dummies M4a (p2) and M4b (n2), drain and source on tail1
set gate_load [device_row $pair_cells $y_gate_load $load_tracks [pair_devices all all all bottom top 1] $vss_tie \
    [dict create bottom -$x_outer top $x_outer]]

# link M5c M5a M5b M5d, tank nets on the inner stripes
set link_devices {}
foreach outer {mp mp mn mn} inner {p2 p1 n1 n2} {
    lappend link_devices [dict create kind device outer $outer inner $inner gate {top bottom}]
}
set jx [expr {($rail_x1 + $rail_x2) / 2.0}]
set link_row [device_row $link_cells $y_link $link_tracks $link_devices "" \
    [dict create top $jx bottom $jx p2 -$x_outer p1 -$x_inner n1 $x_inner n2 $x_outer]]
lassign $link_row link_x1 link_y1 link_x2 link_y2

# tank straps on metal4
set top_edge [expr {$link_y2 + $top_margin}]
set bottom_edge [expr {[lindex $gm2 1] - $bottom_margin}]
set w [expr {$strap_width / 2.0}]
set inner_top [expr {$y_link + [lindex $link_window_inner 1]}]
foreach side {-1 1} primary {p1 n1} secondary {p2 n2} gm2_bus [list $top_bus $bottom_bus] {
    set xp [expr {$side * $x_inner}]
    set xs [expr {$side * $x_outer}]
    set end [expr {$y_gm2 + $gm2_bus - 0.3}]
    rect metal4 [expr {$xp - $w}] $end [expr {$xp + $w}] $top_edge
    tag $primary metal4 [expr {$xp - $w}] [expr {$top_edge - 0.5}] [expr {$xp + $w}] $top_edge
    rect metal4 [expr {$xs - $w}] $bottom_edge [expr {$xs + $w}] $inner_top
    tag $secondary metal4 [expr {$xs - $w}] $bottom_edge [expr {$xs + $w}] [expr {$bottom_edge + 0.5}]
}

# centre taps between the ports
set v [expr {$vdd_width / 2.0}]
rect metal4 -$v $bottom_edge $v $top_edge
tag vdd metal4 -$v [expr {$top_edge - 0.5}] $v $top_edge

# link connections: inner tracks to the straps, ring to vdd
set inner_y [expr {$y_link + ([lindex $link_window_inner 0] + [lindex $link_window_inner 1]) / 2.0}]
foreach x [list -$x_outer -$x_inner $x_inner $x_outer] {
    stack_up $x $inner_y
}
stack_from_metal1 0 [expr {$link_y2 + 0.1}]
stack_from_metal1 0 [expr {$link_y1 - 0.1}]

# gm1 cross coupling on metal3 under the primary straps
foreach side {-1 1} track {high low} bus [list $top_bus $bottom_bus] {
    set x [expr {$side * $jumper_x}]
    set track_y [track_y $y_gm1 $pair_tracks $track]
    set bus_y [expr {$y_gm1 + $bus}]
    stack_up $x $track_y
    stack_up $x $bus_y metal3
    rect metal3 [expr {$x - 0.2}] [expr {min($track_y, $bus_y) - 0.2}] [expr {$x + 0.2}] [expr {max($track_y, $bus_y) + 0.2}]
}

# gm2: gates on the primary straps, drains on the secondary ones
stack_up -$x_inner [expr {$y_gm2 + $top_bus}]
stack_up $x_inner [expr {$y_gm2 + $bottom_bus}]
stack_up -$x_outer [track_y $y_gm2 $pair_tracks low]
stack_up $x_outer [track_y $y_gm2 $pair_tracks high]

# balance load onto the secondary straps
stack_up -$x_outer [track_y $y_drain_load $pair_tracks high]
stack_up $x_outer [track_y $y_drain_load $pair_tracks low]
stack_up -$x_outer [expr {$y_gate_load + $bottom_bus}]
stack_up $x_outer [expr {$y_gate_load + $top_bus}]

# tail1 down the axis on metal3
set t [expr {$tail1_width / 2.0}]
set pair_outer [dict get $pair_tracks outer]
rect metal3 -$t $bottom_edge $t [expr {$y_gm1 + [lindex $pair_outer 1]}]
tag tail1 metal3 -$t $bottom_edge $t [expr {$bottom_edge + 0.5}]
foreach row_y [list $y_gm1 $y_drain_load] {
    tail_via [expr {$row_y + [lindex $pair_outer 0]}] [expr {$row_y + [lindex $pair_outer 1]}]
}
lassign [dict get $load_tracks all] t1 t2
tail_via [expr {$y_gate_load + $t1}] [expr {$y_gate_load + $t2}]
foreach bus [list $top_bus $bottom_bus] {
    tail_via [expr {$y_drain_load + $bus - 0.2}] [expr {$y_drain_load + $bus + 0.2}]
}

# tail2 from the gm2 sources down to the edge
set t [expr {$tail2_width / 2.0}]
foreach side {-1 1} {
    set x [expr {$side * $tail2_x}]
    set y1 [expr {$y_gm2 + [lindex $pair_outer 0]}]
    set y2 [expr {$y_gm2 + [lindex $pair_outer 1]}]
    rect metal3 [expr {$x - $t}] $bottom_edge [expr {$x + $t}] $y2
    rect via2 [expr {$x - $t + 0.1}] [expr {$y1 + 0.06}] [expr {$x + $t - 0.1}] [expr {$y2 - 0.06}]
}
tag tail2 metal3 [expr {$tail2_x - $t}] $bottom_edge [expr {$tail2_x + $t}] [expr {$bottom_edge + 0.5}]

# trim capacitors, bottom plate contact facing out
set trim_plate [extent [shapes $trim mimcapcontact]]
set trim_offset [expr {([lindex $trim_plate 0] + [lindex $trim_plate 2]) / 2.0}]
place $trim [expr {$x_outer - $trim_offset}] $y_cap
place $trim [expr {-$x_outer + $trim_offset}] $y_cap h
set mim [extent [shapes $trim mimcap]]
set contact_x [expr {$x_outer - $trim_offset + ([lindex $mim 2] + [lindex [extent [shapes $trim via3]] 0]) / 2.0}]
foreach side {-1 1} {
    set x [expr {$side * $contact_x}]
    cut via1 [expr {$x - 0.2}] [expr {$y_cap - 1.0}] [expr {$x + 0.2}] [expr {$y_cap + 1.0}]
    cut via2 [expr {$x - 0.2}] [expr {$y_cap - 1.0}] [expr {$x + 0.2}] [expr {$y_cap + 1.0}]
}

# link gate drive: M7 beside the link row, M6 outside it, nfets below
set drive_ring [info_of $drive_p ring]
set inv_ring [info_of $inv_p ring]
set n_ring [info_of $inv_n ring]
set x_m7 [expr {$inverter_x - [lindex $drive_ring 0]}]
set x_m6 [expr {$x_m7 + [lindex $drive_ring 2] - [lindex $inv_ring 0] + $tap_gap}]
set drive_bottom_pad [lindex [info_of $drive_p bottom] 0]
set drive_top_pad [lindex [info_of $drive_p top] 0]
set x_n7 [expr {$x_m7 + ([lindex $drive_bottom_pad 0] + [lindex $drive_bottom_pad 2]) / 2.0}]
set x_n6 $x_m6
set nwell_half [lindex [extent [shapes $drive_p nwell]] 3]
set pwell_half [lindex [extent [shapes $inv_n pwell]] 3]
set y_invn [expr {$y_link - $nwell_half - $inverter_gap - $pwell_half}]
place $drive_p $x_m7 $y_link
place $inv_p $x_m6 $y_link
place $inv_n $x_n7 $y_invn
place $inv_n $x_n6 $y_invn

# rings of unequal height stand apart, because Magic refuses partly overlapping contacts
lassign $drive_ring dx1 dy1 dx2 dy2
ring_ties [expr {$x_m7 + $dx1}] [expr {$x_m7 + $dx2}] $y_link $dy1 $dy2
lassign $inv_ring ix1 iy1 ix2 iy2
ring_ties [expr {$x_m6 + $ix1}] [expr {$x_m6 + $ix2}] $y_link $iy1 $iy2
lassign $n_ring nx1 ny1 nx2 ny2
set inv_x1 [expr {$x_n7 + $nx1}]
ring_ties $inv_x1 [expr {$x_n6 + $nx2}] $y_invn $ny1 $ny2
rect metal1 $rail_x1 [expr {$y_invn + $ny1 - 0.03}] [expr {$inv_x1 + 0.1}] [expr {$y_invn + $ny1 + 0.2}]
rect metal1 [expr {$link_x2 - 0.1}] [expr {$y_link + $dy2 - 0.2}] [expr {$x_m7 + $dx1 + 0.1}] [expr {$link_y2 + 0.03}]

set p_upper [list [expr {$y_link + 0.2}] [expr {$y_link + 0.7}]]
set p_lower [list [expr {$y_link - 0.7}] [expr {$y_link - 0.2}]]
set n_upper [list [expr {$y_invn + 0.12}] [expr {$y_invn + 0.4}]]
set n_lower [list [expr {$y_invn - 0.42}] [expr {$y_invn - 0.14}]]
set n_pad [lindex [info_of $inv_n top] 0]
set n_pad_y [expr {$y_invn + ([lindex $n_pad 1] + [lindex $n_pad 3]) / 2.0}]
set m6_pad [lindex [info_of $inv_p bottom] 0]
set m6_pad_y [expr {$y_link + ([lindex $m6_pad 1] + [lindex $m6_pad 3]) / 2.0}]
set m7_pad_y [expr {$y_link + ([lindex $drive_bottom_pad 1] + [lindex $drive_bottom_pad 3]) / 2.0}]
set m7_top_x [expr {$x_m7 + ([lindex $drive_top_pad 0] + [lindex $drive_top_pad 2]) / 2.0}]
set m7_top_y [expr {$y_link + ([lindex $drive_top_pad 1] + [lindex $drive_top_pad 3]) / 2.0}]
set band_y [expr {($m7_pad_y + $n_pad_y) / 2.0}]

# M7p sources onto the ring sides, because its gate pads take both ring ends
lassign [info_of $drive_p stripes] source_left drain_middle source_right
foreach stripe [list $source_left $source_right] side [list $dx1 $dx2] {
    set sx [expr {$x_m7 + $stripe}]
    set rx [expr {$x_m7 + $side + ($side < 0 ? 0.085 : -0.085)}]
    rect metal1 [expr {min($sx, $rx) - 0.115}] [expr {$y_link + 0.8}] [expr {max($sx, $rx) + 0.115}] [expr {$y_link + 1.2}]
    rect viali [expr {$rx - 0.085}] [expr {$y_link + 0.915}] [expr {$rx + 0.085}] [expr {$y_link + 1.085}]
}

# gate lines between the rows, band labelled on M6's
foreach x [list $x_n7 $x_m6] pad_y [list $m7_pad_y $m6_pad_y] {
    pad_via $x $pad_y
    pad_via $x $n_pad_y
    rect metal2 [expr {$x - 0.14}] $n_pad_y [expr {$x + 0.14}] $pad_y
}
tag band metal2 [expr {$x_m6 - 0.14}] [expr {$band_y - 0.15}] [expr {$x_m6 + 0.14}] [expr {$band_y + 0.15}]

# unused pads widened to the minimum metal1 area
set m6_top [lindex [info_of $inv_p top] 0]
set n_bottom [lindex [info_of $inv_n bottom] 0]
foreach x [list $x_m6 $x_n7 $x_n6] pad [list $m6_top $n_bottom $n_bottom] row_y [list $y_link $y_invn $y_invn] \
    away {1 -1 -1} {
    set cy [expr {$row_y + ([lindex $pad 1] + [lindex $pad 3]) / 2.0 + $away * 0.06}]
    rect metal1 [expr {$x - 0.145}] [expr {$cy - 0.16}] [expr {$x + 0.145}] [expr {$cy + 0.16}]
}

# bandb: M6 drains up to M7's top pad and across to its gate line
lassign [info_of $inv_p stripes] p_left p_right
lassign [info_of $inv_n stripes] n_left n_right
set bx [expr {$x_m6 + $p_left}]
stripe_via $bx {*}$p_lower up
stripe_via [expr {$x_n6 + $n_left}] {*}$n_upper up
rect metal3 [expr {$bx - 0.19}] [expr {[lindex $n_upper 0] - 0.05}] [expr {$bx + 0.19}] [expr {$m7_top_y + 0.19}]
pad_via $m7_top_x $m7_top_y
cut via2 [expr {$m7_top_x - 0.14}] [expr {$m7_top_y - 0.14}] [expr {$m7_top_x + 0.14}] [expr {$m7_top_y + 0.14}]
rect metal3 [expr {$m7_top_x - 0.19}] [expr {$m7_top_y - 0.19}] [expr {$bx + 0.19}] [expr {$m7_top_y + 0.19}]
cut via2 [expr {$x_n7 - 0.14}] [expr {$band_y - 0.14}] [expr {$x_n7 + 0.14}] [expr {$band_y + 0.14}]
rect metal3 [expr {$x_n7 - 0.19}] [expr {$band_y - 0.19}] [expr {$bx + 0.19}] [expr {$band_y + 0.19}]

# glink: M7 drains left to the link row's gate column, and down to C3 on metal4
set link_top_bus [expr {$y_link + [lindex [info_of $link top] 0 1] - 0.03 + 0.13}]
set link_bottom_bus [expr {$y_link + [lindex [info_of $link bottom] 0 3] + 0.03 - 0.13}]
foreach bus [list $link_top_bus $link_bottom_bus] {
    cut via2 [expr {$jx - 0.14}] [expr {$bus - 0.14}] [expr {$jx + 0.14}] [expr {$bus + 0.14}]
}
set glink_y [expr {([lindex $n_upper 0] + [lindex $n_upper 1]) / 2.0}]
rect metal3 [expr {$jx - 0.19}] [expr {$glink_y - 0.19}] [expr {$jx + 0.19}] [expr {$link_top_bus + 0.19}]
foreach drain [list [expr {$x_m7 + $drain_middle}] [expr {$x_n7 + $n_left}]] window [list $p_lower $n_upper] {
    stripe_via $drain {*}$window
    lassign $window y1 y2
    rect metal2 [expr {$jx - 0.19}] [expr {$y1 - 0.05}] $drain [expr {$y2 + 0.05}]
    cut via2 [expr {$jx - 0.14}] $y1 [expr {$jx + 0.14}] $y2
}
stack_up $glink_x $glink_y

# divider: R1, R3 and R2 right of the drivers, bottom ends level
set r1_ring [info_of $r1 ring]
set r2_ring [info_of $r2 ring]
set r3_ring [info_of $r3 ring]
set r1_heads [info_of $r1 heads]
set r2_heads [info_of $r2 heads]
set r3_heads [info_of $r3 heads]
set nwell_right [expr {$x_m6 + [lindex [extent [shapes $inv_p nwell]] 2]}]
set x_r1 [expr {$nwell_right + $rail_to_res - [lindex $r1_ring 0]}]
set y_r1 [expr {$y_link + $dy2 - [lindex $r1_ring 3]}]
set x_r3 [expr {$x_r1 + [lindex $r1_ring 2] - [lindex $r3_ring 0] + $tap_gap}]
set y_r3 [expr {$y_r1 + [lindex [head $r1_heads 0 low] 1] - [lindex [head $r3_heads 0 low] 1]}]
set x_r2 [expr {$x_r3 + [lindex $r3_ring 2] - [lindex $r2_ring 0] + $tap_gap}]
set y_r2 [expr {$y_r1 + [lindex [head $r1_heads 0 low] 1] - [lindex [head $r2_heads 0 low] 1]}]
foreach name [list $r1 $r3 $r2] x [list $x_r1 $x_r3 $x_r2] y [list $y_r1 $y_r3 $y_r2] {
    place $name $x $y
    lassign [info_of $name ring] rx1 ry1 rx2 ry2
    ring_ties [expr {$x + $rx1}] [expr {$x + $rx2}] $y $ry1 $ry2
}
set ring_bottom [expr {$y_r1 + [lindex $r1_ring 1]}]
set res_x2 [expr {$x_r2 + [lindex $r2_ring 2]}]
rect metal1 $rail_x1 [expr {$ring_bottom - 0.03}] $res_x2 [expr {$ring_bottom + 0.2}]

bridge $x_r3 $y_r3 [head $r3_heads 0 high] [head $r3_heads 1 high]
bridge $x_r3 $y_r3 [head $r3_heads 1 low] [head $r3_heads 2 low]
bridge $x_r3 $y_r3 [head $r3_heads 2 high] [head $r3_heads 3 high]
bridge $x_r2 $y_r2 [head $r2_heads 0 high] [head $r2_heads 1 high]

# bottom ends: vhi from R1 into R3, vlo from R3 into R2
lassign [head $r1_heads 0 low] r1_low hy1 hy2
set head_y [expr {$y_r1 + ($hy1 + $hy2) / 2.0}]
set r1_low [expr {$x_r1 + $r1_low}]
set r3_first [expr {$x_r3 + [lindex [head $r3_heads 0 low] 0]}]
set r3_last [expr {$x_r3 + [lindex [head $r3_heads 3 low] 0]}]
set r2_first [expr {$x_r2 + [lindex [head $r2_heads 0 low] 0]}]
rect metal1 [expr {$r1_low - 0.125}] [expr {$head_y - 0.15}] [expr {$r3_first + 0.125}] [expr {$head_y + 0.15}]
rect metal1 [expr {$r3_last - 0.125}] [expr {$head_y - 0.15}] [expr {$r2_first + 0.125}] [expr {$head_y + 0.15}]

# R2 end to the ring
lassign [head $r2_heads 1 low] hx hy1 hy2
set hx [expr {$x_r2 + $hx}]
rect metal1 [expr {$hx - 0.125}] $ring_bottom [expr {$hx + 0.125}] [expr {$y_r2 + $hy1 + 0.1}]

# R1 top to vdd at M6p's ring
lassign [head $r1_heads 0 high] hx hy1 hy2
set hx [expr {$x_r1 + $hx}]
rect metal1 [expr {$x_m6 + $ix2 - 0.2}] [expr {$y_link + $iy2 - 0.2}] [expr {$hx + 0.125}] [expr {$y_link + $iy2 + 0.03}]

# vhi: M6p source to the R1 and R3 ends
set vlo_x [expr {$nwell_right}]
set vhi_x [expr {$vlo_x + 0.6}]
set vhi_y [expr {$head_y + 0.55}]
set vlo_y [expr {$head_y - 0.55}]
set sx [expr {$x_m6 + $p_right}]
stripe_via $sx {*}$p_upper
rect metal2 [expr {$sx - 0.13}] [expr {[lindex $p_upper 0] - 0.05}] [expr {$vhi_x + 0.15}] [expr {[lindex $p_upper 1] + 0.05}]
rect metal2 [expr {$vhi_x - 0.15}] [expr {$vhi_y - 0.15}] [expr {$vhi_x + 0.15}] [lindex $p_upper 1]
rect metal2 [expr {$vhi_x - 0.15}] [expr {$vhi_y - 0.15}] [expr {$r1_low + 0.16}] [expr {$vhi_y + 0.15}]

# vlo: both nfet sources to the R3 and R2 ends
foreach x [list [expr {$x_n7 + $n_right}] [expr {$x_n6 + $n_right}]] {
    stripe_via $x {*}$n_lower
}
lassign $n_lower y1 y2
rect metal2 [expr {$x_n7 + $n_right - 0.13}] [expr {$y1 - 0.05}] [expr {$vlo_x + 0.15}] [expr {$y2 + 0.05}]
rect metal2 [expr {$vlo_x - 0.15}] [expr {$vlo_y - 0.15}] [expr {$vlo_x + 0.15}] [expr {$y2 + 0.05}]
rect metal2 [expr {$vlo_x - 0.15}] [expr {$vlo_y - 0.15}] [expr {$r2_first + 0.16}] [expr {$vlo_y + 0.15}]
foreach x [list $r1_low $r2_first] y [list $vhi_y $vlo_y] {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.18}] [expr {$x + 0.16}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# C3 under the divider, top plate on glink, bottom plate up to the resistor rings
set hold_mim [extent [shapes $hold mimcap]]
set hold_metal3 [extent [shapes $hold metal3]]
set hold_via3 [extent [shapes $hold via3]]
set y_hold [expr {$ring_bottom - $res_to_hold - [lindex $hold_metal3 3]}]
set x_hold [expr {$res_x2 - [lindex $hold_metal3 2]}]
set x_hold [expr {min($x_hold, $glink_x - 0.5 - [lindex $hold_mim 0])}]
place $hold $x_hold $y_hold
rect metal4 [expr {$glink_x - 0.25}] [expr {$y_hold + [lindex $hold_mim 3] - 1.0}] [expr {$glink_x + 0.25}] $glink_y
set x [expr {$x_hold + ([lindex $hold_mim 2] + [lindex $hold_via3 0]) / 2.0}]
set y [expr {$y_hold + [lindex $hold_mim 3] - 1.2}]
cut via1 [expr {$x - 0.2}] [expr {$y - 1.0}] [expr {$x + 0.2}] [expr {$y + 1.0}]
cut via2 [expr {$x - 0.2}] [expr {$y - 1.0}] [expr {$x + 0.2}] [expr {$y + 1.0}]
rect metal1 [expr {$x - 0.25}] $y [expr {$x + 0.25}] [expr {$ring_bottom + 0.2}]

# vss rails beside the nfet rows
foreach {x1 x2} $rails {
    rect metal1 $x1 $bottom_edge $x2 [lindex $gm1 3]
}
tag vss metal1 $rail_x1 $bottom_edge $rail_x2 [expr {$bottom_edge + 0.5}]

finish $cell
