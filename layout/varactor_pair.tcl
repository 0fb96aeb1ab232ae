set cell varactor_pair
set dir $env(LAYOUT_DIR)
source [file join [file dirname [file normalize [info script]]] common.tcl]

# device sizes, as on xschem/varactor_pair.sch
set cap_w 20.0
set cap_l 20.0
set var_w 6.0
set var_l 0.5
set var_nf 6
set res_w 0.35
set res_l 20.0

set bus_height 0.8
set res_to_cap 0.5

file mkdir $dir
cd $dir
foreach stale [glob -nocomplain ${cell}*.mag ${cell}*.gds] {
    file delete $stale
}

# coupling capacitor
set cap_name ${cell}_cap
draw_device $cap_name sky130_fd_pr__cap_mim_m3_1 [dict create w $cap_w l $cap_l]
set cap_box [extent [concat [shapes $cap_name metal3] [shapes $cap_name via3]]]
set capm [extent [shapes $cap_name mimcap]]
set top_plate [extent [shapes $cap_name mimcapcontact]]

# varactor with a strapped gate and both diffusions on one metal2 strap
set var_name ${cell}_varactor
draw_device $var_name sky130_fd_pr__nfet_01v8 [dict create w $var_w l $var_l nf $var_nf set_y_to_guard 1.4]
set contacts [shapes $var_name polycont]
set strips [shapes $var_name ndiffc]
set var_sides [ring_sides $var_name]
load $var_name

set upper {}
set lower {}
foreach r $contacts {
    if {[lindex $r 1] > 0} {lappend upper $r} else {lappend lower $r}
}
lassign [extent $upper] gx1 gy1 gx2 gy2
set strap_x1 [expr {$gx1 - 0.06}]
set strap_x2 [expr {$gx2 + 0.06}]
set gate_top [expr {$gy1 - 0.03}]
rect metal1 $strap_x1 $gate_top $strap_x2 [expr {$gate_top + 0.5}]
via_stack [expr {$strap_x1 + 0.06}] [expr {$gate_top + 0.06}] [expr {$strap_x2 - 0.06}] [expr {$gate_top + 0.44}]
lassign [extent $lower] gx1 gy1 gx2 gy2
set gate_bottom [expr {$gy2 + 0.03}]
rect metal1 $strap_x1 [expr {$gate_bottom - 0.5}] $strap_x2 $gate_bottom
# lower gate strap up to the upper one at both ends
foreach x [list [expr {$strap_x1 + 0.06}] [expr {$strap_x2 - 0.44}]] {
    via_stack $x [expr {$gate_bottom - 0.44}] [expr {$x + 0.38}] [expr {$gate_bottom - 0.06}]
    rect metal3 [expr {$x - 0.06}] [expr {$gate_bottom - 0.5}] [expr {$x + 0.44}] [expr {$gate_top + 0.5}]
}

set drive_half [expr {min(1.0, $var_w / 2.0 - 0.3)}]
foreach r $strips {
    lassign $r x1 y1 x2 y2
    rect metal1 [expr {$x1 - 0.045}] [expr {-$drive_half - 0.06}] [expr {$x2 + 0.045}] [expr {$drive_half + 0.06}]
    rect via1 [expr {$x1 - 0.045}] [expr {-$drive_half}] [expr {$x2 + 0.045}] $drive_half
}
lassign [extent $strips] sx1 sy1 sx2 sy2
rect metal2 [expr {$sx1 - 0.1}] [expr {-$drive_half - 0.06}] [expr {$sx2 + 0.1}] [expr {$drive_half + 0.06}]
ring_tie [dict get $var_sides bottom]
set var_ring_bottom [expr {([lindex [dict get $var_sides bottom] 1] + [lindex [dict get $var_sides bottom] 3]) / 2.0}]
resave $var_name

# gate bias resistor
set res_name ${cell}_res
draw_device $res_name sky130_fd_pr__res_high_po_0p35 [dict create w $res_w l $res_l]
set res_sides [ring_sides $res_name]
set res_ring [extent [shapes $res_name psubdiffcont]]
set res_heads [shapes $res_name xpolycontact]
load $res_name
foreach r $res_heads {
    lassign $r x1 y1 x2 y2
    set middle [expr {($x1 + $x2) / 2.0}]
    if {$y1 > 0} {set top via2} else {set top via1}
    via_stack [expr {$middle - 0.15}] [expr {$y1 + 0.15}] [expr {$middle + 0.15}] [expr {$y2 - 0.15}] $top
}
ring_tie [dict get $res_sides bottom]
set res_ring_bottom [expr {([lindex [dict get $res_sides bottom] 1] + [lindex [dict get $res_sides bottom] 3]) / 2.0}]
resave $res_name

# p half on the left, n half its mirror image on the right
cellname create $cell
load $cell

set bus_middle [expr {$bus_height / 2.0}]
set res_x [expr {0.085 - [lindex $res_ring 2]}]
set res_y [expr {$bus_middle - $res_ring_bottom}]
set res_outer [expr {$res_x + [lindex $res_ring 0]}]

set var_y [expr {$bus_middle - $var_ring_bottom}]
# the capacitor's metal3 overlaps the gate vias, its MIM layer stays clear of them
set cap_y [expr {$var_y + $gate_top + 0.4 - [lindex $cap_box 1]}]
set cap_x [expr {$res_outer - $res_to_cap - [lindex $cap_box 2]}]
set var_x [expr {$cap_x + ([lindex $capm 0] + [lindex $capm 2]) / 2.0}]

foreach sign {1 -1} orientation {"" h} {
    place $cap_name [expr {$sign * $cap_x}] $cap_y $orientation
    place $var_name [expr {$sign * $var_x}] $var_y $orientation
    place $res_name [expr {$sign * $res_x}] $res_y $orientation
}

set left_edge [expr {$cap_x + [lindex $cap_box 0]}]
set right_edge [expr {-$left_edge}]

# tank ports on the top plates at the outer edges
set plate_y1 [expr {$cap_y + [lindex $top_plate 1]}]
set plate_y2 [expr {$cap_y + [lindex $top_plate 3]}]
foreach sign {1 -1} name {p n} {
    set outer [expr {$sign * $left_edge}]
    set inner [expr {$sign * ($cap_x + [lindex $top_plate 0] + 1.0)}]
    rect metal4 [expr {min($outer, $inner)}] $plate_y1 [expr {max($outer, $inner)}] $plate_y2
    set label_x [expr {$outer + $sign * 0.3}]
    rect metal4 [expr {min($outer, $label_x)}] $plate_y1 [expr {max($outer, $label_x)}] $plate_y2
    label $name center metal4
}

# upper resistor heads to the capacitor bottom plates
foreach r $res_heads {
    lassign $r x1 y1 x2 y2
    if {$y1 > 0} {
        set jumper_y1 [expr {$res_y + $y1}]
        set jumper_y2 [expr {$res_y + $y2}]
    } else {
        set bias_y1 [expr {$res_y + $y1}]
    }
}
set cap_inner [expr {$cap_x + [lindex $cap_box 2]}]
set cap_y1 [expr {$cap_y + [lindex $cap_box 1] + 0.5}]
set cap_y2 [expr {$cap_y + [lindex $cap_box 3] - 0.5}]
foreach sign {1 -1} {
    set from [expr {$sign * ($cap_inner - 0.5)}]
    set to [expr {$sign * ($res_x + 0.3)}]
    rect metal3 [expr {min($from, $to)}] $jumper_y1 [expr {max($from, $to)}] $jumper_y2
    set from [expr {$sign * ($cap_inner - 0.1)}]
    set to [expr {$sign * ($cap_inner + 0.7)}]
    rect metal3 [expr {min($from, $to)}] [expr {min($jumper_y1, $cap_y2)}] [expr {max($from, $to)}] [expr {max($jumper_y2, $cap_y1)}]
}

# vbias link between the lower heads, out at the bottom edge
rect metal2 [expr {$res_x - 0.25}] $bias_y1 [expr {0.25 - $res_x}] [expr {$bias_y1 + 1.2}]
rect metal2 -0.3 0 0.3 [expr {$bias_y1 + 1.2}]
rect metal2 -0.3 0 0.3 0.3
label vbias center metal2

# vtune from each varactor down to its bus
foreach sign {1 -1} {
    set x [expr {$sign * $var_x}]
    rect metal2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] [expr {$var_y + 0.5}]
    rect via2 [expr {$x - 0.4}] 0.1 [expr {$x + 0.4}] [expr {$bus_height - 0.1}]
}
rect metal3 [expr {$var_x - 0.5}] 0 [expr {-$var_x + 0.5}] $bus_height
rect metal3 [expr {$var_x - 0.5}] 0 $var_x $bus_height
label vtune center metal3

# vss along the bottom edge over the ring ties
rect metal1 $left_edge 0 $right_edge $bus_height
rect metal1 $left_edge 0 [expr {$left_edge + 0.5}] $bus_height
label vss center metal1

finish $cell
