set cell cap_bank
set dir $env(LAYOUT_DIR)
source [file join [file dirname [file normalize [info script]]] common.tcl]

# device sizes, as on xschem/cap_bank.sch
set unit_w 3.2
set unit_l 3.2
set fixed_w 9.25
set fixed_l 9.25
set switch_l 0.15
set switch_finger_w 4.0
set switch_fingers {1 2 4 8}
set res_w 0.35
set res_l 20.0
set series_l 4.8
set pulldown_segment_l 5.4
set pulldown_segments 10

set unit_columns 2
set cap_gap 1.2
set switch_gap 0.5
set control_pitch 0.9
set bus_width 2.0
set bus_gap 1.0
set vss_height 0.8
set tap_gap 0.3
set row_gap 0.8
set row_height 2.72
set vdd_height 0.8

# kit cells of the gate buffers, and where buf_4 has its pins
set stdcells $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
set buffer_in_x 0.235
set buffer_in_y 1.19
set buffer_out_x 1.615
set buffer_out_y 0.85

proc cell_width {type} {
    global stdcells
    set handle [open $stdcells/sky130_fd_sc_hd__$type.mag]
    set text [read $handle]
    close $handle
    return [expr {[lindex [regexp -inline {FIXED_BBOX \S+ \S+ (\S+)} $text] 1] / 200.0}]
}

# li pin of a kit cell up to metal2
proc pin_contact {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

file mkdir $dir
cd $dir
foreach stale [glob -nocomplain ${cell}*.mag ${cell}*.gds] {
    file delete $stale
}
set bits [llength $switch_fingers]

# lsb unit and fixed capacitor
set unit_name ${cell}_unit
draw_device $unit_name sky130_fd_pr__cap_mim_m3_1 [dict create w $unit_w l $unit_l]
set unit_box [extent [concat [shapes $unit_name metal3] [shapes $unit_name via3]]]
set unit_plate [extent [shapes $unit_name mimcapcontact]]
set column_pitch [expr {[lindex $unit_box 2] - [lindex $unit_box 0] + $cap_gap}]
set row_pitch [expr {[lindex $unit_box 3] - [lindex $unit_box 1] + $cap_gap}]

set fixed_name ${cell}_fixed
draw_device $fixed_name sky130_fd_pr__cap_mim_m3_1 [dict create w $fixed_w l $fixed_l]
set fixed_box [extent [concat [shapes $fixed_name metal3] [shapes $fixed_name via3]]]
set fixed_capm [extent [shapes $fixed_name mimcap]]
set fixed_plate [extent [shapes $fixed_name mimcapcontact]]
set fixed_strip [extent [shapes $fixed_name via3]]

# switches: a on the upper half of the fingers, b on the lower
# at this length the generator alternates the gate heads, so a poly bar along each row joins every finger
set switch_half 0.0
for {set bit 0} {$bit < $bits} {incr bit} {
    set name ${cell}_switch$bit
    draw_device $name sky130_fd_pr__nfet_01v8 [dict create w $switch_finger_w l $switch_l \
        nf [lindex $switch_fingers $bit] guard 0]
    set fingers [extent [shapes $name nmos]]
    set contacts [shapes $name polycont]
    set strips [lsort -real -index 0 [shapes $name ndiffc]]
    load $name

    foreach row {1 -1} {
        set pads {}
        foreach r $contacts {
            if {[lindex $r 1] * $row > 0} {lappend pads $r}
        }
        lassign [extent $pads] px1 py1 px2 py2
        rect poly [lindex $fingers 0] [expr {$py1 - 0.08}] [lindex $fingers 2] [expr {$py2 + 0.08}]
        set sx1 [expr {min($px1 - 0.06, ($px1 + $px2) / 2.0 - 0.3)}]
        set sx2 [expr {max($px2 + 0.06, ($px1 + $px2) / 2.0 + 0.3)}]
        if {$row > 0} {
            rect metal1 $sx1 [expr {$py1 - 0.03}] $sx2 [expr {$py2 + 0.03}]
        } else {
            set gate_y1 [expr {$py1 - 0.33}]
            set gate_y2 [expr {$py2 + 0.03}]
            rect metal1 $sx1 $gate_y1 $sx2 $gate_y2
            dict set switches $bit gate [list $sx1 $gate_y1 $sx2 $gate_y2]
        }
    }

    set reach [expr {$switch_finger_w / 2.0 - 0.25}]
    set ranges [dict create a [list 0.15 $reach] b [list [expr {-$reach}] -0.15]]
    set index 0
    foreach r $strips {
        lassign $r x1 y1 x2 y2
        set side [expr {$index % 2 ? "a" : "b"}]
        lassign [dict get $ranges $side] ry1 ry2
        rect metal1 [expr {$x1 - 0.045}] [expr {$ry1 - 0.06}] [expr {$x2 + 0.045}] [expr {$ry2 + 0.06}]
        rect via1 [expr {$x1 - 0.045}] $ry1 [expr {$x2 + 0.045}] $ry2
        dict lappend spans $bit,$side $x1 $x2
        incr index
    }
    foreach side {a b} {
        lassign [dict get $ranges $side] ry1 ry2
        set xs [dict get $spans $bit,$side]
        set sx1 [expr {[tcl::mathfunc::min {*}$xs] - 0.1}]
        set sx2 [expr {[tcl::mathfunc::max {*}$xs] + 0.1}]
        rect metal2 $sx1 [expr {$ry1 - 0.06}] $sx2 [expr {$ry2 + 0.06}]
        dict set switches $bit $side [list $sx1 [expr {$ry1 - 0.06}] $sx2 [expr {$ry2 + 0.06}]]
    }
    resave $name

    set drawn {}
    foreach layer {poly metal1 metal2 ndiff ndiffc} {
        set drawn [concat $drawn [shapes $name $layer]]
    }
    lassign [extent $drawn] x1 y1 x2 y2
    set switch_half [expr {max($switch_half, $x2, -$x1)}]
    dict set switches $bit height [expr {$y2 - $y1}]
}

# bias resistor: upper head to the bit node, lower head tied to its own ring
set res_name ${cell}_res
draw_device $res_name sky130_fd_pr__res_high_po_0p35 [dict create w $res_w l $res_l]
set res_sides [ring_sides $res_name]
set res_ring [extent [shapes $res_name psubdiffcont]]
set res_heads [lsort -real -index 1 [shapes $res_name xpolycontact]]
load $res_name
lassign [lindex $res_heads 1] x1 y1 x2 y2
set res_head [expr {($y1 + $y2) / 2.0}]
via_stack -0.15 [expr {$y1 + 0.15}] 0.15 [expr {$y2 - 0.15}]
lassign [lindex $res_heads 0] x1 y1 x2 y2
set tie [dict get $res_sides bottom]
rect metal1 -0.2 [lindex $tie 1] 0.2 [expr {$y2 - 0.15}]
ring_tie $tie
ring_tie [dict get $res_sides top]
resave $res_name

# gate divider: series resistor with a via stack on each head
set series_name ${cell}_series
draw_device $series_name sky130_fd_pr__res_high_po_0p35 [dict create w $res_w l $series_l]
set series_sides [ring_sides $series_name]
set series_ring [extent [shapes $series_name psubdiffcont]]
set series_heads [lsort -real -index 1 [shapes $series_name xpolycontact]]
load $series_name
foreach head $series_heads {
    lassign $head x1 y1 x2 y2
    via_stack -0.15 [expr {$y1 + 0.15}] 0.15 [expr {$y2 - 0.15}]
}
ring_tie [dict get $series_sides bottom]
ring_tie [dict get $series_sides top]
resave $series_name

# gate divider: pull-down folded into segments, the left end on its ring and the right end free
set pulldown_name ${cell}_pulldown
draw_device $pulldown_name sky130_fd_pr__res_high_po_0p35 [dict create w $res_w l $pulldown_segment_l \
    nx $pulldown_segments]
set pulldown_sides [ring_sides $pulldown_name]
set pulldown_ring [extent [shapes $pulldown_name psubdiffcont]]
set pulldown_heads [shapes $pulldown_name xpolycontact]
load $pulldown_name
foreach which {top bottom} {
    set ends {}
    foreach r $pulldown_heads {
        if {([lindex $r 1] > 0) == ($which eq "top")} {lappend ends $r}
    }
    dict set pulldown_ends $which [lsort -real -index 0 $ends]
}
for {set segment 0} {$segment < $pulldown_segments - 1} {incr segment} {
    set which [expr {$segment % 2 ? "top" : "bottom"}]
    lassign [lindex [dict get $pulldown_ends $which] $segment] x1 y1 x2 y2
    lassign [lindex [dict get $pulldown_ends $which] [expr {$segment + 1}]] x3
    set middle [expr {($y1 + $y2) / 2.0}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$middle - 0.15}] [expr {$x3 + 0.3}] [expr {$middle + 0.15}]
}
set tie [dict get $pulldown_sides top]
lassign [lindex [dict get $pulldown_ends top] 0] x1 y1 x2 y2
rect metal1 [expr {$x1 + 0.05}] [expr {$y1 + 0.15}] [expr {$x2 - 0.05}] [lindex $tie 3]
ring_tie $tie
ring_tie [dict get $pulldown_sides bottom]
resave $pulldown_name
set pulldown_free [lindex [dict get $pulldown_ends top] end]

# bands of units, the msb at the bottom
set y 0.0
for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
    set units [expr {1 << $bit}]
    set rows [expr {($units + $unit_columns - 1) / $unit_columns}]
    set height [expr {max($rows * $row_pitch, [dict get $switches $bit height] + $switch_gap)}]
    dict set band $bit units $units
    dict set band $bit rows $rows
    dict set band $bit y1 $y
    dict set band $bit middle [expr {$y + $height / 2.0}]
    set y [expr {$y + $height}]
}
set array_top $y
set vss_y [expr {-$vss_height / 2.0 - 0.6}]

# switch column inside one guard ring, control lines on metal3 down the middle
set ring_x [expr {max($switch_half, ($bits - 1) * $control_pitch / 2.0 + 0.26) + 0.5}]
set ring_top [expr {$array_top + 0.3}]
set inner_edge [expr {-$ring_x - 0.085 - 1.6}]

# divider band under the vss bar: per side an inner and an outer bit, series resistor nearer the middle
set band_top [expr {$vss_y - $vss_height / 2.0 - 0.3}]
lassign $series_ring sx1 sy1 sx2 sy2
lassign $pulldown_ring px1 py1 px2 py2
set series_y [expr {$band_top - $sy2}]
set pulldown_y [expr {$band_top - $py2}]
set series_inner [expr {-$tap_gap / 2.0 - $sx2}]
set pulldown_inner [expr {$series_inner + $sx1 - $tap_gap - $px2}]
set series_outer [expr {$pulldown_inner + $px1 - $tap_gap - $sx2}]
set pulldown_outer [expr {$series_outer + $sx1 - $tap_gap - $px2}]
set band_bits [dict create 0 [list -1 $series_outer $pulldown_outer] 1 [list -1 $series_inner $pulldown_inner] \
    2 [list 1 $series_inner $pulldown_inner] 3 [list 1 $series_outer $pulldown_outer]]
lassign [lindex $series_heads 1] -> hy1 -> hy2
set g_y [expr {$series_y + ($hy1 + $hy2) / 2.0}]
lassign [lindex $series_heads 0] -> cy1 -> cy2
set c_y [expr {$series_y + ($cy1 + $cy2) / 2.0}]
set band_bottom [expr {min($series_y + $sy1, $pulldown_y + $py1)}]

addpath $stdcells
cellname create $cell
load $cell

for {set bit 0} {$bit < $bits} {incr bit} {
    set y [dict get $band $bit middle]
    place ${cell}_switch$bit 0 $y
    set control_x [expr {($bit - ($bits - 1) / 2.0) * $control_pitch}]
    lassign [dict get $switches $bit gate] gx1 gy1 gx2 gy2
    rect metal1 [expr {min($gx1, $control_x - 0.26)}] [expr {$y + $gy1}] [expr {max($gx2, $control_x + 0.26)}] [expr {$y + $gy2}]
    via_stack [expr {$control_x - 0.2}] [expr {$y + $gy1 + 0.06}] [expr {$control_x + 0.2}] [expr {$y + $gy2 - 0.06}]
    lassign [dict get $band_bits $bit] sign series_x pulldown_x
    set series_x [expr {-$sign * $series_x}]
    set pulldown_x [expr {-$sign * $pulldown_x}]
    if {$bit == 1 || $bit == 2} {set jog_y $g_y} else {set jog_y $vss_y}
    rect metal3 [expr {$control_x - 0.2}] [expr {$jog_y - 0.2}] [expr {$control_x + 0.2}] [expr {$y + $gy2}]
    rect metal3 [expr {min($control_x, $series_x) - 0.2}] [expr {$jog_y - 0.2}] [expr {max($control_x, $series_x) + 0.2}] [expr {$jog_y + 0.2}]
    rect metal3 [expr {$series_x - 0.21}] $g_y [expr {$series_x + 0.21}] [expr {$jog_y + 0.2}]
    if {$jog_y == $g_y} {
        rect metal3 [expr {min($control_x, $series_x) - 0.2}] [expr {$g_y - 0.2}] \
            [expr {max($control_x, $series_x) + 0.2}] [expr {$series_y + $hy2 - 0.09}]
    }

    # divider: c pin through the series resistor, pull-down to the band's rings
    place $series_name $series_x $series_y
    place $pulldown_name $pulldown_x $pulldown_y [expr {$sign < 0 ? "" : "h"}]
    set free_x [expr {$pulldown_x - $sign * ([lindex $pulldown_free 0] + [lindex $pulldown_free 2]) / 2.0}]
    rect metal1 [expr {min($series_x, $free_x) - 0.125}] [expr {$g_y - 0.15}] [expr {max($series_x, $free_x) + 0.125}] [expr {$g_y + 0.15}]
    rect metal3 [expr {$series_x - 0.21}] [expr {$series_y + $sy1}] [expr {$series_x + 0.21}] $c_y
    dict set drive_x $bit $series_x

    foreach side {a b} sign {1 -1} {
        lassign [dict get $switches $bit $side] sx1 sy1 sx2 sy2
        set land [expr {$sign * $inner_edge}]
        set near [expr {$sign * ($inner_edge + 1.2)}]
        rect metal2 [expr {min($land, $sx1)}] [expr {$y + $sy1}] [expr {max($land, $sx2)}] [expr {$y + $sy2}]
        rect metal3 [expr {min($land - $sign * 0.1, $near)}] [expr {$y + $sy1}] [expr {max($land - $sign * 0.1, $near)}] [expr {$y + $sy2}]
        set via_x1 [expr {$sign * ($inner_edge + 0.2)}]
        set via_x2 [expr {$sign * ($inner_edge + 1.0)}]
        rect via2 [expr {min($via_x1, $via_x2)}] [expr {$y + $sy1 + 0.06}] [expr {max($via_x1, $via_x2)}] [expr {$y + $sy2 - 0.06}]
    }
}

set band_x [expr {-$pulldown_outer - $px1}]
rect metal1 -$band_x [expr {$band_top - 0.1}] $band_x [expr {$vss_y - $vss_height / 2.0 + 0.1}]

set ring_middle [grid [expr {($ring_top + $vss_y) / 2.0}]]
box values 0 ${ring_middle}um 0 ${ring_middle}um
set saved_snap [snap]
snap internal
sky130::guard_ring [expr {2.0 * $ring_x}] [expr {$ring_top - $vss_y}] \
    [dict merge $sky130::ruleset [dict create plus_diff_type psd plus_contact_type psc sub_type psub]]
snap $saved_snap
ring_tie [list [expr {-$ring_x - 0.085}] [expr {$vss_y - 0.085}] [expr {$ring_x + 0.085}] [expr {$vss_y + 0.085}]]
foreach x [list [expr {-$ring_x}] $ring_x] {
    ring_tie [list [expr {$x - 0.085}] [expr {$vss_y - 0.085}] [expr {$x + 0.085}] [expr {$ring_top + 0.085}]]
}

# unit arrays, p half on the left and its mirror image on the right
set plate_middle [expr {([lindex $unit_plate 0] + [lindex $unit_plate 2]) / 2.0}]
set res_pitch [expr {[lindex $res_ring 2] - [lindex $res_ring 0] + 0.4}]
set array_outer [expr {$inner_edge - [lindex $unit_box 2] + [lindex $unit_box 0] - ($unit_columns - 1) * $column_pitch}]
set res_first [expr {$array_outer - 0.8 - [lindex $res_ring 2]}]
set left_edge [expr {$res_first - ($bits - 1) * $res_pitch + [lindex $res_ring 0]}]
set bus_y1 [expr {$array_top + $bus_gap}]
set bus_y2 [expr {$bus_y1 + $bus_width}]

foreach sign {1 -1} orientation {"" h} {
    for {set bit 0} {$bit < $bits} {incr bit} {
        set rows [dict get $band $bit rows]
        set units [dict get $band $bit units]
        set y1 [expr {[dict get $band $bit middle] - $rows * $row_pitch / 2.0 + $cap_gap / 2.0}]
        set column_count [expr {min($units, $unit_columns)}]
        set x_inner [expr {$inner_edge - [lindex $unit_box 2]}]
        set x_outer [expr {$x_inner - ($column_count - 1) * $column_pitch}]
        for {set unit 0} {$unit < $units} {incr unit} {
            set x [expr {$x_inner - ($unit % $unit_columns) * $column_pitch}]
            set y [expr {$y1 - [lindex $unit_box 1] + ($unit / $unit_columns) * $row_pitch}]
            place $unit_name [expr {$sign * $x}] $y $orientation
        }
        set fill_x1 [expr {$sign * ($x_outer + [lindex $unit_box 0])}]
        set fill_x2 [expr {$sign * $inner_edge}]
        set fill_y2 [expr {$y1 + $rows * $row_pitch - $cap_gap}]
        rect metal3 [expr {min($fill_x1, $fill_x2)}] $y1 [expr {max($fill_x1, $fill_x2)}] $fill_y2

        # out to this bit's resistor
        set middle [dict get $band $bit middle]
        set res_x [expr {$res_first - $bit * $res_pitch}]
        set res_y [expr {$middle - $res_head}]
        set res_orientation $orientation
        if {$res_y + [lindex $res_ring 1] < $vss_y + 1.0} {
            set res_y [expr {$middle + $res_head}]
            set res_orientation [expr {$sign > 0 ? "v" : "180"}]
        }
        place $res_name [expr {$sign * $res_x}] $res_y $res_orientation
        set from [expr {$sign * ($res_x - 0.26)}]
        rect metal3 [expr {min($from, $fill_x1)}] [expr {$middle - 0.75}] [expr {max($from, $fill_x1)}] [expr {$middle + 0.75}]
        set ring_low [expr {$res_orientation eq $orientation ? $res_y + [lindex $res_ring 1] : $res_y - [lindex $res_ring 3]}]
        rect metal1 [expr {$sign * $res_x - 0.45}] $vss_y [expr {$sign * $res_x + 0.45}] [expr {$ring_low + 0.17}]
    }

    # top plates up to the bus
    for {set column 0} {$column < $unit_columns} {incr column} {
        set x [expr {$sign * ($inner_edge - [lindex $unit_box 2] - $column * $column_pitch + $plate_middle)}]
        set msb [expr {$bits - 1}]
        set low [expr {[dict get $band $msb middle] - ([dict get $band $msb rows] - 1) * $row_pitch / 2.0}]
        rect metal4 [expr {$x - 0.5}] $low [expr {$x + 0.5}] $bus_y2
    }
}

# fixed capacitor over the column, top plate to p and bottom plate to n
set fixed_x [expr {-([lindex $fixed_capm 0] + [lindex $fixed_capm 2]) / 2.0}]
set fixed_y [expr {$bus_y2 + 0.3 - [lindex $fixed_box 1]}]
place $fixed_name $fixed_x $fixed_y
set link_x1 [expr {$fixed_x + [lindex $fixed_plate 0] + 0.3}]
set link_x2 [expr {$link_x1 + min(2.0, ([lindex $fixed_plate 2] - [lindex $fixed_plate 0]) / 3.0)}]
rect metal4 $link_x1 $bus_y1 $link_x2 [expr {$fixed_y + [lindex $fixed_plate 1] + 0.5}]
rect metal4 $left_edge $bus_y1 $link_x2 $bus_y2
set strip_x1 [expr {$fixed_x + [lindex $fixed_strip 0] - 0.08}]
set strip_x2 [expr {$fixed_x + [lindex $fixed_strip 2] + 0.08}]
rect metal4 $strip_x1 $bus_y1 $strip_x2 [expr {$fixed_y + [lindex $fixed_strip 1] + 0.5}]
rect metal4 $strip_x1 $bus_y1 [expr {-$left_edge}] $bus_y2

# gate buffers: one kit row under the band, flipped so that its vss rail faces the rings
set row_top [grid [expr {$band_bottom - $row_gap - 0.24}]]
set row_bottom [expr {$row_top - $row_height}]
set row_cells [list tapvpwrvgnd_1 v {} buf_4 v 0 buf_4 v 1 tapvpwrvgnd_1 v {} \
    buf_4 180 2 buf_4 180 3 tapvpwrvgnd_1 v {}]
set row_width 0.0
foreach {type orientation bit} $row_cells {
    set row_width [expr {$row_width + [cell_width $type]}]
}
set x [expr {-$row_width / 2.0}]
foreach {type orientation bit} $row_cells {
    set width [cell_width $type]
    if {$orientation eq "180"} {
        place sky130_fd_sc_hd__$type [expr {$x + $width}] $row_top 180
        set sign -1
        set origin [expr {$x + $width}]
    } else {
        place sky130_fd_sc_hd__$type $x $row_top v
        set sign 1
        set origin $x
    }
    set x [expr {$x + $width}]
    if {$bit eq ""} continue

    # output on metal3 over to its series resistor and up to the drive head
    set out_x [expr {$origin + $sign * $buffer_out_x}]
    set out_y [expr {$row_top - $buffer_out_y}]
    pin_contact $out_x $out_y
    rect metal2 [expr {$out_x - 0.21}] [expr {$out_y - 0.16}] [expr {$out_x + 0.21}] [expr {$out_y + 0.16}]
    rect via2 [expr {$out_x - 0.14}] [expr {$out_y - 0.14}] [expr {$out_x + 0.14}] [expr {$out_y + 0.14}]
    rect metal3 [expr {$out_x - 0.25}] [expr {$out_y - 0.25}] [expr {$out_x + 0.25}] [expr {$out_y + 0.25}]
    set series_x [dict get $drive_x $bit]
    rect metal3 [expr {min($out_x, $series_x) - 0.21}] [expr {$out_y - 0.2}] [expr {max($out_x, $series_x) + 0.21}] [expr {$out_y + 0.2}]
    rect metal3 [expr {$series_x - 0.21}] [expr {$out_y - 0.2}] [expr {$series_x + 0.21}] [expr {$series_y + $sy1 + 0.2}]

    # input on metal2 down to its pin under the vdd rail
    set in_x [expr {$origin + $sign * $buffer_in_x}]
    set in_y [expr {$row_top - $buffer_in_y}]
    set pin_y [expr {$row_bottom - $vdd_height + 0.24 - 0.6}]
    pin_contact $in_x $in_y
    rect metal2 [expr {$in_x - 0.14}] [expr {$pin_y - 0.19}] [expr {$in_x + 0.14}] $in_y
    rect via2 [expr {$in_x - 0.14}] [expr {$pin_y - 0.14}] [expr {$in_x + 0.14}] [expr {$pin_y + 0.14}]
    rect metal3 [expr {$in_x - 0.25}] [expr {$pin_y - 0.25}] [expr {$in_x + 0.25}] [expr {$pin_y + 0.25}]
    label c$bit center metal3
}

# row rails across the cell, vss strapped up to its bar at both ends
rect metal1 $left_edge [expr {$row_top - 0.24}] [expr {-$left_edge}] [expr {$row_top + 0.24}]
rect metal1 $left_edge [expr {$row_bottom - $vdd_height + 0.24}] [expr {-$left_edge}] [expr {$row_bottom + 0.24}]
foreach x1 [list $left_edge [expr {-$left_edge - 0.5}]] {
    rect metal1 $x1 [expr {$row_top - 0.24}] [expr {$x1 + 0.5}] $vss_y
}

# ports
rect metal4 $left_edge $bus_y1 [expr {$left_edge + 0.3}] $bus_y2
label p center metal4
rect metal4 [expr {-$left_edge - 0.3}] $bus_y1 [expr {-$left_edge}] $bus_y2
label n center metal4
rect metal1 $left_edge [expr {$vss_y - $vss_height / 2.0}] [expr {-$left_edge}] [expr {$vss_y + $vss_height / 2.0}]
rect metal1 $left_edge [expr {$vss_y - $vss_height / 2.0}] [expr {$left_edge + 0.5}] [expr {$vss_y + $vss_height / 2.0}]
label vss center metal1
rect metal1 $left_edge [expr {$row_bottom - $vdd_height + 0.24}] [expr {$left_edge + 0.5}] [expr {$row_bottom + 0.24}]
label vdd center metal1

finish $cell
