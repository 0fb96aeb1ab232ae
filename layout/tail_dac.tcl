set cell tail_dac
set dir [file normalize $env(LAYOUT_DIR)]
source [file join [file dirname [file normalize [info script]]] common.tcl]
set stdcells $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

# unit of every leg and of both local diodes, two schematic units per placed unit
set unit_w 4.0
set unit_l 1.0
set unit_nf 2
set groups {
    local 5  local2 5  base1 33  base2 33  low 15
    b1_0 4  b1_1 8  b1_2 16  b1_3 32
    b2_0 4  b2_1 8  b2_2 16  b2_3 32
}
array set drain_net {
    local vgl  local2 vgd  base1 d1base  base2 d2base  low d1low
    b1_0 d1b0  b1_1 d1b1  b1_2 d1b2  b1_3 d1b3
    b2_0 d2b0  b2_1 d2b1  b2_2 d2b2  b2_3 d2b3  dummy vss
}
array set gate_net {
    local vgl  local2 vgd  base1 vbase  base2 vbase  low vbase
    b1_0 vgl  b1_1 vgl  b1_2 vgl  b1_3 vgl
    b2_0 vgl  b2_1 vgl  b2_2 vgl  b2_3 vgl  dummy vss
}

# 15 by 15 units inside a ring of dummies
set columns 17
set rows 17
set pitch_x 3.4
set unit_height 4.9
set track_pitch 0.7
set group_gap 2.2

# other devices: cell, generator, parameters
set device_cells {
    sw_base   nfet_01v8 {w 3 l 0.15 nf 22}
    sw_low    nfet_01v8 {w 3 l 0.15 nf 10}
    sw_b0     nfet_01v8 {w 4 l 0.15 nf 2}
    sw_b1     nfet_01v8 {w 4 l 0.15 nf 4}
    sw_b2     nfet_01v8 {w 4 l 0.15 nf 8}
    sw_b3     nfet_01v8 {w 4 l 0.15 nf 16}
    single    nfet_01v8 {w 4 l 0.5 nf 1}
    bypass_n  nfet_01v8 {w 10 l 0.15 nf 2}
    bypass_p  pfet_01v8 {w 10 l 0.15 nf 2}
    pdiode    pfet_01v8 {w 5 l 1 nf 8}
    plocal    pfet_01v8 {w 5 l 1 nf 20}
    cpgate    pfet_01v8 {w 10 l 10 nf 5}
    cbase     nfet_01v8 {w 10 l 10 nf 5}
}

# rows of devices: instance, cell, gate, even stripes, odd stripes, ring
set switch_rows {
    {
        Msw1base sw_base base1_gate d1base tail1 vss
        Msw1low sw_low extra1_gate d1low tail1 vss
        Msw1b0 sw_b0 code1_0_gate d1b0 tail1 vss
        Msw1b1 sw_b1 code1_1_gate d1b1 tail1 vss
        Msw1b2 sw_b2 code1_2_gate d1b2 tail1 vss
        Msw1b3 sw_b3 code1_3_gate d1b3 tail1 vss
    }
    {
        Msw2base sw_base base2_gate d2base tail2 vss
        Msw2b0 sw_b0 code2_0_gate d2b0 tail2 vss
        Msw2b1 sw_b1 code2_1_gate d2b1 tail2 vss
        Msw2b2 sw_b2 code2_2_gate d2b2 tail2 vss
        Msw2b3 sw_b3 code2_3_gate d2b3 tail2 vss
    }
}
set bias_rows {
    {
        Miref single vbn vss iref vss
        Mfeed single vbn vss pdiode vss
        Mbypass_n bypass_n bypass_gate vgd vbase vss
        Mbypass_p bypass_p bypass_n_gate vgd vbase vgd
    }
    {
        Mplocal_a plocal pgate vdd vgl vdd
        Mplocal2_a plocal pgate vdd vgd vdd
        Mplocal_b plocal pgate vdd vgl vdd
    }
    {
        Mplocal2_b plocal pgate vdd vgd vdd
        Mpdiode pdiode pdiode vdd pdiode vdd
        Mplocal2_c plocal pgate vdd vgd vdd
    }
    {
        Mplocal_c plocal pgate vdd vgl vdd
        Mplocal2_d plocal pgate vdd vgd vdd
        Mplocal_d plocal pgate vdd vgl vdd
    }
    {
        Mcpgate_a cpgate pgate vdd vdd vdd
        Mcpgate_b cpgate pgate vdd vdd vdd
    }
    {
        Mcbase_a cbase vbase vss vss vss
        Mcbase_b cbase vbase vss vss vss
    }
    {
        Mcbase_c cbase vbase vss vss vss
        Mcbase_d cbase vbase vss vss vss
    }
}

# resistors: chain of straight segments, first end, last end
set segment_l 50.0
set segment_pitch 2.4
set resistor_chains {
    Riso   riso   1 vbn iref
    Rpgate rseg   2 pdiode pgate
    Rbase  rseg  10 vgd vbase
}

# one kit buffer a line, in one row: instance, cell, pins in label order
# the two bypass lines switch in opposite directions, so their bus lines are kept apart
set logic_row {
    tap tapvpwrvgnd_1 {}
    xbase1 buf_4 {A base1 X base1_gate}
    xextra1 buf_2 {A extra1 X extra1_gate}
    xcode1_0 buf_1 {A code1_0 X code1_0_gate}
    xcode1_1 buf_1 {A code1_1 X code1_1_gate}
    xcode1_2 buf_2 {A code1_2 X code1_2_gate}
    xcode1_3 buf_4 {A code1_3 X code1_3_gate}
    tap tapvpwrvgnd_1 {}
    xbypass buf_1 {A bypass X bypass_gate}
    xbase2 buf_4 {A base2 X base2_gate}
    xcode2_0 buf_1 {A code2_0 X code2_0_gate}
    xcode2_1 buf_1 {A code2_1 X code2_1_gate}
    xcode2_2 buf_2 {A code2_2 X code2_2_gate}
    xcode2_3 buf_4 {A code2_3 X code2_3_gate}
    xbypass_n buf_1 {A bypass_n X bypass_n_gate}
    tap tapvpwrvgnd_1 {}
}

set ports {
    vdd vss iref base1 base2 extra1 code1_0 code1_1 code1_2 code1_3
    code2_0 code2_1 code2_2 code2_3 bypass bypass_n tail1 tail2 vbn
}
set bus_pitch 0.8
set trunk_pitch 1.2
set trunk_width 0.6
set row_gap 2.0

# one via, square metal pads around it
proc via {via x y} {
    set sizes [dict create via1 {0.26 metal1 metal2} via2 {0.28 metal2 metal3} via3 {0.32 metal3 metal4}]
    lassign [dict get $sizes $via] size lower upper
    set h [expr {$size / 2.0}]
    foreach metal [list $lower $upper] {
        set p [expr {$h + 0.05}]
        if {$metal in {metal3 metal4}} {set p [expr {max($p, 0.25)}]}
        rect $metal [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    }
    rect $via [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc stack {x y from to} {
    set order {metal1 via1 metal2 via2 metal3 via3 metal4}
    set i [lsearch $order $from]
    set j [lsearch $order $to]
    for {set k [expr {$i + 1}]} {$k < $j} {incr k 2} {
        via [lindex $order $k] $x $y
    }
}

# stripes, gate pads and guard ring of a transistor cell
proc describe {name} {
    global geometry dir
    set path $dir/$name.mag
    set contacts [concat [shapes $path ndiffc] [shapes $path pdiffc]]
    set stripes {}
    foreach r [lsort -real -index 0 $contacts] {
        lappend stripes [list [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] [lindex $r 1] [lindex $r 3]]
    }
    set top {}
    set bottom {}
    foreach r [shapes $path polycont] {
        if {[lindex $r 1] > 0} {lappend top $r} else {lappend bottom $r}
    }
    set ring [extent [concat [shapes $path psubdiffcont] [shapes $path nsubdiffcont]]]
    set right {}
    foreach r [concat [shapes $path psubdiffcont] [shapes $path nsubdiffcont]] {
        if {[lindex $r 2] == [lindex $ring 2]} {set right $r}
    }
    dict set geometry $name [dict create stripes $stripes top $top bottom $bottom ring $ring right $right]
}

proc info_of {name key} {
    global geometry
    return [dict get $geometry $name $key]
}

# drops wait for their row's bus: net, x, y
set drops {}
proc drop {net x y} {
    global drops
    lappend drops [list $net $x $y]
}

# a transistor with its gate, stripes and ring brought to four metal4 drops beside it
proc transistor {instance name x y gate even odd ring} {
    getcell $name child 0 0 parent [grid $x]um [grid $y]um
    lassign [info_of $name ring] rx1 ry1 rx2 ry2
    set stripes [info_of $name stripes]
    lassign [lindex $stripes 0] sx sy1 sy2
    set even_y [expr {$y + max($sy2 - 0.3, 0.25)}]
    set odd_y [expr {$y + min($sy1 + 0.3, -0.25)}]

    # gate pads joined on metal1 above the stripes, both rows where narrow gates alternate
    set gate_x [expr {$x + $rx1 - 1.0}]
    lassign [extent [info_of $name top]] px1 py1 px2 py2
    set gate_y [expr {$y + $py2 + 0.45}]
    foreach pad [info_of $name top] {
        lassign $pad ax1 ay1 ax2 ay2
        rect metal1 [expr {$x + $ax1 - 0.03}] [expr {$y + $ay1 - 0.03}] [expr {$x + $ax2 + 0.03}] [expr {$gate_y + 0.15}]
    }
    rect metal1 [expr {$gate_x - 0.18}] [expr {$gate_y - 0.15}] [expr {$x + $px2 + 0.03}] [expr {$gate_y + 0.15}]
    set bottom [info_of $name bottom]
    if {[llength $bottom] > 0} {
        lassign [extent $bottom] bx1 by1 bx2 by2
        set low_y [expr {$y + $by1 - 0.45}]
        foreach pad $bottom {
            lassign $pad ax1 ay1 ax2 ay2
            rect metal1 [expr {$x + $ax1 - 0.03}] [expr {$low_y - 0.15}] [expr {$x + $ax2 + 0.03}] [expr {$y + $ay2 + 0.03}]
        }
        rect metal1 [expr {$gate_x - 0.18}] [expr {$low_y - 0.15}] [expr {$x + $bx2 + 0.03}] [expr {$low_y + 0.15}]
        rect metal1 [expr {$gate_x - 0.18}] [expr {$low_y - 0.15}] [expr {$gate_x + 0.18}] [expr {$gate_y + 0.15}]
    }
    stack $gate_x $gate_y metal1 metal4
    drop $gate $gate_x $gate_y

    # stripes on two metal2 bars carried right
    set index 0
    set even_x [expr {$x + $rx2 + 1.0}]
    set odd_x [expr {$x + $rx2 + 2.2}]
    foreach stripe $stripes {
        set sx [expr {$x + [lindex $stripe 0]}]
        if {$index % 2 == 0} {
            via via1 $sx $even_y
            rect metal2 $sx [expr {$even_y - 0.18}] $even_x [expr {$even_y + 0.18}]
        } else {
            via via1 $sx $odd_y
            rect metal2 $sx [expr {$odd_y - 0.18}] $odd_x [expr {$odd_y + 0.18}]
        }
        incr index
    }
    stack $even_x $even_y metal2 metal4
    drop $even $even_x $even_y
    if {$index > 1} {
        stack $odd_x $odd_y metal2 metal4
        drop $odd $odd_x $odd_y
    }

    # guard ring tapped on its right side
    set ring_x [expr {$x + $rx2 + 3.4}]
    lassign [info_of $name right] lx1 ly1 lx2 ly2
    set cx [expr {$x + ($lx1 + $lx2) / 2.0}]
    rect viali [expr {$cx - 0.085}] [expr {$y - 0.3}] [expr {$cx + 0.085}] [expr {$y + 0.3}]
    rect metal1 [expr {$cx - 0.115}] [expr {$y - 0.36}] [expr {$ring_x + 0.18}] [expr {$y + 0.36}]
    stack $ring_x $y metal1 metal4
    drop $ring $ring_x $y
    return [expr {$x + $rx2 + 3.8}]
}

# analog nets, then the rails, then the switch gate lines, so a rail line separates
# the logic edges from the mirror's nets
proc bus_order {nets} {
    set analog {}
    set rails {}
    set switched {}
    foreach net [lsort $nets] {
        if {$net in {vdd vss}} {
            lappend rails $net
        } elseif {[string match *_gate $net]} {
            lappend switched $net
        } else {
            lappend analog $net
        }
    }
    return [concat $analog $rails $switched]
}

# drops of one row down to their bus lines
proc bus {bottom} {
    global drops bus_pitch
    set nets {}
    foreach item $drops {
        set net [lindex $item 0]
        if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
    }
    set nets [bus_order $nets]
    set lines {}
    set y [expr {$bottom + 0.6}]
    foreach net $nets {
        dict set lines $net $y
        set y [expr {$y + $bus_pitch}]
    }
    foreach item $drops {
        lassign $item net x top
        set line [dict get $lines $net]
        rect metal4 [expr {$x - 0.25}] [expr {$line - 0.25}] [expr {$x + 0.25}] $top
        via via3 $x $line
        register $net $x $line
    }
    set drops {}
}

# every metal3 line that must reach its net's trunk: net, leftmost x, y
set lines {}
proc register {net x y} {
    global lines
    lappend lines [list $net $x $y]
}

# rows of transistors, each over its own bus; returns the next free y
proc device_rows {rows y} {
    global cell row_gap bus_pitch right
    foreach row $rows {
        set height 0.0
        set bus_nets {}
        foreach {instance name gate even odd ring} $row {
            lassign [info_of ${cell}_$name ring] rx1 ry1 rx2 ry2
            set height [expr {max($height, $ry2 - $ry1)}]
            foreach net [list $gate $even $odd $ring] {
                if {[lsearch -exact $bus_nets $net] < 0} {lappend bus_nets $net}
            }
        }
        set bus_height [expr {[llength $bus_nets] * $bus_pitch + 1.0}]
        set centre [expr {$y + $bus_height + 1.0 + $height / 2.0}]
        set x 3.0
        foreach {instance name gate even odd ring} $row {
            lassign [info_of ${cell}_$name ring] rx1 ry1 rx2 ry2
            set x [expr {$x - $rx1 + 1.6}]
            set x [transistor $instance ${cell}_$name $x $centre $gate $even $odd $ring]
            set x [expr {$x + 0.6}]
        }
        set right [expr {max($right, $x)}]
        bus $y
        set y [expr {$centre + $height / 2.0 + $row_gap}]
    }
    return $y
}

# cells
cd $dir
foreach stale [glob -nocomplain ${cell}*.mag ${cell}*.gds] {
    file delete $stale
}
draw_device ${cell}_unit sky130_fd_pr__nfet_01v8 [list w $unit_w l $unit_l nf $unit_nf guard 0 botc 0]
foreach {name kind overrides} $device_cells {
    draw_device ${cell}_$name sky130_fd_pr__$kind [concat $overrides {botc 0}]
    describe ${cell}_$name
}
draw_device ${cell}_rseg sky130_fd_pr__res_high_po_0p35 [list l $segment_l guard 0]
draw_device ${cell}_riso sky130_fd_pr__res_high_po_1p41 [list l 19.7 guard 0]
addpath $stdcells

# common-centroid assignment: pairs of cells symmetric about the array centre, nearest
# first, each pair to the group furthest behind its share
set centre_x [expr {($columns - 1) / 2.0}]
set centre_y [expr {($rows - 1) / 2.0}]
set pairs {}
for {set row 1} {$row < $rows - 1} {incr row} {
    for {set column 1} {$column < $columns - 1} {incr column} {
        set mirror_row [expr {$rows - 1 - $row}]
        set mirror_column [expr {$columns - 1 - $column}]
        if {$row * $columns + $column > $mirror_row * $columns + $mirror_column} continue
        set radius [expr {hypot($column - $centre_x, $row - $centre_y)}]
        lappend pairs [list $radius $row $column $mirror_row $mirror_column]
    }
}
set pairs [lsort -real -index 0 $pairs]
array set left {}
foreach {group count} $groups {
    set left($group) $count
}
proc behind {} {
    global groups left
    set best dummy
    set best_share 0.0
    foreach {group count} $groups {
        if {$left($group) <= 0} continue
        set share [expr {double($left($group)) / $count}]
        if {$share > $best_share} {
            set best $group
            set best_share $share
        }
    }
    if {$best ne "dummy"} {incr left($best) -1}
    return $best
}
array set owner {}
foreach pair $pairs {
    lassign $pair radius row column mirror_row mirror_column
    set owner($row,$column) [behind]
    if {$row != $mirror_row || $column != $mirror_column} {
        set owner($mirror_row,$mirror_column) [behind]
    }
}
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {![info exists owner($row,$column)]} {set owner($row,$column) dummy}
    }
}

# nets of one array row, drains with vss or gates
proc row_nets {row kind} {
    global columns owner drain_net gate_net
    set nets {}
    if {$kind eq "drain"} {set nets {vss}}
    for {set column 0} {$column < $columns} {incr column} {
        set group $owner($row,$column)
        if {$kind eq "drain"} {
            set net $drain_net($group)
        } else {
            set net $gate_net($group)
        }
        if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
    }
    return [lsort $nets]
}

load $cell

# array rows and the channels between them
set row_y {}
set channels {}
set taps {}
set y 0.0
for {set row 0} {$row <= $rows} {incr row} {
    set tracks {}
    set track_y [expr {$y + 0.5}]
    if {$row == 0} {set track_y [expr {$track_y + $group_gap}]}
    if {$row > 0} {
        foreach net [row_nets [expr {$row - 1}] gate] {
            lappend tracks [list $net $track_y gate]
            set track_y [expr {$track_y + $track_pitch}]
        }
        set track_y [expr {$track_y - $track_pitch + $group_gap}]
    }
    lappend taps [expr {$track_y - $group_gap / 2.0}]
    if {$row < $rows} {
        foreach net [row_nets $row drain] {
            lappend tracks [list $net $track_y drain]
            set track_y [expr {$track_y + $track_pitch}]
        }
    }
    lappend channels $tracks
    set y [expr {$track_y + 0.2 + $unit_height / 2.0}]
    if {$row < $rows} {
        lappend row_y $y
        set y [expr {$y + $unit_height / 2.0}]
    }
}
set array_top $y

proc track_of {tracks net kind} {
    foreach track $tracks {
        lassign $track name y which
        if {$name eq $net && $which eq $kind} {return $y}
    }
    error "no $kind track for $net"
}

for {set row 0} {$row < $rows} {incr row} {
    set yc [lindex $row_y $row]
    set below [lindex $channels $row]
    set above [lindex $channels [expr {$row + 1}]]
    for {set column 0} {$column < $columns} {incr column} {
        set xc [expr {$column * $pitch_x}]
        set group $owner($row,$column)
        getcell ${cell}_unit child 0 0 parent [grid $xc]um [grid $yc]um

        # gate pads joined over the top, up to the gate track
        rect metal1 [expr {$xc - 1.125}] [expr {$yc + 2.16}] [expr {$xc + 1.125}] [expr {$yc + 2.39}]
        rect metal1 [expr {$xc + 0.35}] [expr {$yc + 2.16}] [expr {$xc + 0.85}] [expr {$yc + 2.75}]
        via via1 [expr {$xc + 0.6}] [expr {$yc + 2.5}]
        set gate_y [track_of $above $gate_net($group) gate]
        rect metal2 [expr {$xc + 0.42}] [expr {$yc + 2.5}] [expr {$xc + 0.78}] $gate_y
        via via2 [expr {$xc + 0.6}] $gate_y

        # drain and sources down to their tracks
        set drain_y [track_of $below $drain_net($group) drain]
        set vss_y [track_of $below vss drain]
        foreach {offset net_y} [list 0.0 $drain_y -1.29 $vss_y 1.29 $vss_y] {
            set x [expr {$xc + $offset}]
            via via1 $x [expr {$yc - 1.2}]
            rect metal2 [expr {$x - 0.18}] $net_y [expr {$x + 0.18}] [expr {$yc - 1.2}]
            via via2 $x $net_y
        }
    }
}
# substrate taps along every channel, so no unit is far from one
foreach tap_y $taps {
    set x1 [expr {-$pitch_x / 2.0}]
    set x2 [expr {($columns - 0.5) * $pitch_x}]
    rect psubdiff $x1 [expr {$tap_y - 0.25}] $x2 [expr {$tap_y + 0.25}]
    rect psubdiffcont [expr {$x1 + 0.2}] [expr {$tap_y - 0.085}] [expr {$x2 - 0.2}] [expr {$tap_y + 0.085}]
    rect locali [expr {$x1 + 0.1}] [expr {$tap_y - 0.17}] [expr {$x2 - 0.1}] [expr {$tap_y + 0.17}]
}
foreach tracks $channels {
    foreach track $tracks {
        lassign $track net y which
        rect metal3 [expr {-$pitch_x / 2.0}] [expr {$y - 0.15}] [expr {($columns - 0.5) * $pitch_x}] [expr {$y + 0.15}]
        register $net [expr {-$pitch_x / 2.0}] $y
    }
}

# switches just above the array, kit logic above them, then the mirror and filters
set right [expr {($columns - 0.5) * $pitch_x}]
set y [device_rows $switch_rows [expr {$array_top + $row_gap}]]

# kit logic, abutted, pins down to its bus on metal2
set bus_nets {vdd vss}
foreach {instance type pins} $logic_row {
    foreach {pin net} $pins {
        if {[lsearch -exact $bus_nets $net] < 0} {lappend bus_nets $net}
    }
}
set bus_bottom $y
set base [expr {$y + [llength $bus_nets] * $bus_pitch + 2.0}]
set x 3.0
set pin_drops {}
foreach {instance type pins} $logic_row {
    set path $stdcells/sky130_fd_sc_hd__$type.mag
    getcell sky130_fd_sc_hd__$type child 0 0 parent [grid $x]um [grid $base]um
    set handle [open $path]
    set text [read $handle]
    close $handle
    set width [expr {[lindex [regexp -inline {FIXED_BBOX \S+ \S+ (\S+)} $text] 1] / 200.0}]

    # lowest label of each pin
    set placed {}
    foreach {pin net} $pins {
        set best ""
        foreach line [split $text "\n"] {
            if {[regexp {^flabel locali \S+ (\S+) (\S+) (\S+) (\S+) .* (\S+)$} $line -> x1 y1 x2 y2 name] && $name eq $pin} {
                set px [expr {($x1 + $x2) / 400.0}]
                set py [expr {($y1 + $y2) / 400.0}]
                if {$best eq "" || $py < [lindex $best 1]} {set best [list $px $py]}
            }
        }
        lappend placed [list $net {*}$best]
    }

    # a pin above another one at the same x moves its drop sideways
    set used {}
    foreach item [lsort -real -decreasing -index 2 $placed] {
        lassign $item net px py
        set clear {}
        foreach other $placed {
            lassign $other onet ox oy
            if {$oy < $py} {lappend clear $ox}
        }
        set drop_x ""
        foreach step {0 1 -1 2 -2 3 -3} {
            set candidate [expr {$px + $step * 0.46}]
            if {$candidate < 0.13 || $candidate > $width - 0.13} continue
            set ok 1
            foreach ox [concat $clear $used] {
                if {abs($ox - $candidate) < 0.45} {set ok 0}
            }
            foreach ux $used {
                if {($ux - $px) * ($ux - $candidate) < 0} {set ok 0}
            }
            if {$ok} {
                set drop_x $candidate
                break
            }
        }
        lappend used $drop_x
        set ax [expr {$x + $px}]
        set ay [expr {$base + $py}]
        set dx [expr {$x + $drop_x}]
        rect viali [expr {$ax - 0.085}] [expr {$ay - 0.085}] [expr {$ax + 0.085}] [expr {$ay + 0.085}]
        rect metal1 [expr {$ax - 0.16}] [expr {$ay - 0.13}] [expr {$ax + 0.16}] [expr {$ay + 0.13}]
        rect via1 [expr {$ax - 0.13}] [expr {$ay - 0.13}] [expr {$ax + 0.13}] [expr {$ay + 0.13}]
        rect metal2 [expr {min($ax, $dx) - 0.16}] [expr {$ay - 0.13}] [expr {max($ax, $dx) + 0.16}] [expr {$ay + 0.13}]
        lappend pin_drops [list $net $dx $ay]
    }
    set x [expr {$x + $width}]
}
set logic_right $x
set lines_of_logic {}
set line_y [expr {$bus_bottom + 0.6}]
foreach net $bus_nets {
    dict set lines_of_logic $net $line_y
    set line_y [expr {$line_y + $bus_pitch}]
}
foreach item $pin_drops {
    lassign $item net px py
    set line [dict get $lines_of_logic $net]
    rect metal2 [expr {$px - 0.1}] [expr {$line - 0.19}] [expr {$px + 0.1}] $py
    rect metal2 [expr {$px - 0.14}] [expr {$line - 0.19}] [expr {$px + 0.14}] [expr {$line + 0.19}]
    rect metal3 [expr {$px - 0.25}] [expr {$line - 0.25}] [expr {$px + 0.25}] [expr {$line + 0.25}]
    rect via2 [expr {$px - 0.14}] [expr {$line - 0.14}] [expr {$px + 0.14}] [expr {$line + 0.14}]
    register $net $px $line
}

# rails down at the row's left end
foreach {net rail_y} [list vss $base vdd [expr {$base + 2.72}]] {
    set rx [expr {$net eq "vss" ? 1.0 : 2.0}]
    rect metal1 $rx [expr {$rail_y - 0.24}] 3.2 [expr {$rail_y + 0.24}]
    stack $rx $rail_y metal1 metal4
    set line [dict get $lines_of_logic $net]
    rect metal4 [expr {$rx - 0.25}] $line [expr {$rx + 0.25}] $rail_y
    via via3 $rx $line
    register $net $rx $line
}
set right [expr {max($right, $logic_right)}]
set y [expr {$base + 2.72 + $row_gap + 1.0}]
set y [device_rows [lrange $bias_rows 0 0] $y]
set gate_right $right
set y [device_rows [lrange $bias_rows 1 end] $y]

# resistor segments in a row, chained by metal2 jumpers at alternate ends
set bus_nets {}
foreach {instance name count first last} $resistor_chains {
    foreach net [list $first $last] {
        if {[lsearch -exact $bus_nets $net] < 0} {lappend bus_nets $net}
    }
}
foreach name {rseg riso} {
    lassign [extent [shapes $dir/${cell}_$name.mag xpolycontact]] hx1 hy1 hx2 hy2
    set head($name) [expr {$hy2 - 1.08}]
}
set bus_bottom $y
set centre [expr {$y + [llength $bus_nets] * $bus_pitch + 3.0 + $head(rseg) + 1.5}]
set x 3.0
foreach {instance name count first last} $resistor_chains {
    set offset $head($name)
    for {set segment 0} {$segment < $count} {incr segment} {
        getcell ${cell}_$name child 0 0 parent [grid $x]um [grid $centre]um
        set top_y [expr {$centre + $offset}]
        set bottom_y [expr {$centre - $offset}]
        foreach hy [list $top_y $bottom_y] {
            rect metal1 [expr {$x - 0.18}] [expr {$hy - 0.5}] [expr {$x + 0.18}] [expr {$hy + 0.5}]
            via via1 $x $hy
        }
        if {$segment == 0} {
            stack $x $bottom_y metal2 metal4
            drop $first $x $bottom_y
        }
        if {$segment < $count - 1} {
            set jumper_y [expr {$segment % 2 == 0 ? $top_y : $bottom_y}]
            rect metal2 [expr {$x - 0.18}] [expr {$jumper_y - 0.18}] [expr {$x + $segment_pitch + 0.18}] [expr {$jumper_y + 0.18}]
        } elseif {$segment % 2 == 1} {
            stack $x $bottom_y metal2 metal4
            drop $last $x $bottom_y
        } else {
            # free end at the top: over to the gap beside the segment, then down
            set side_x [expr {$x + 1.2}]
            rect metal2 [expr {$x - 0.18}] [expr {$top_y - 0.18}] $side_x [expr {$top_y + 0.18}]
            stack $side_x $top_y metal2 metal4
            drop $last $side_x $top_y
        }
        set x [expr {$x + $segment_pitch}]
    }
    set x [expr {$x + 2.0}]
}
set right [expr {max($right, $x)}]
bus $bus_bottom
set y [expr {$centre + $head(rseg) + 1.5 + $row_gap}]

# trunks: one metal4 line a net, every metal3 line run over to it
set trunk_nets {}
foreach item $lines {
    set net [lindex $item 0]
    if {[lsearch -exact $trunk_nets $net] < 0} {lappend trunk_nets $net}
}
set trunk_nets [lsort $trunk_nets]

# switch gate lines take their trunks just past the switch, logic and bypass rows,
# because the full width of the cell put about 50 fF of wiring on each of them
set x [expr {$right + 3.0}]
set gate_x [expr {$gate_right + 3.0}]
foreach net $trunk_nets {
    if {[string match *_gate $net]} {
        set trunk($net) $gate_x
        set gate_x [expr {$gate_x + $trunk_pitch}]
    } else {
        set trunk($net) $x
        set x [expr {$x + $trunk_pitch}]
    }
    set low 1e9
    set high -1e9
    foreach item $lines {
        lassign $item name lx ly
        if {$name ne $net} continue
        set low [expr {min($low, $ly)}]
        set high [expr {max($high, $ly)}]
    }
    set tx $trunk($net)
    rect metal4 [expr {$tx - $trunk_width / 2.0}] [expr {$low - 0.3}] [expr {$tx + $trunk_width / 2.0}] [expr {$high + 0.3}]
    set trunk_top($net) [expr {$high + 0.3}]
}
set seen {}
foreach item $lines {
    lassign $item net lx ly
    set key "$net $ly"
    if {[lsearch -exact $seen $key] >= 0} continue
    lappend seen $key
    set left_x $lx
    foreach other $lines {
        lassign $other name ox oy
        if {$name eq $net && $oy == $ly} {set left_x [expr {min($left_x, $ox)}]}
    }
    rect metal3 [expr {$left_x - 0.25}] [expr {$ly - 0.15}] [expr {$trunk($net) + 0.25}] [expr {$ly + 0.15}]
    via via3 $trunk($net) $ly
}

# ports on their trunks
foreach port $ports {
    set tx $trunk($port)
    set ty $trunk_top($port)
    box values [grid [expr {$tx - 0.2}]]um [grid [expr {$ty - 0.5}]]um [grid [expr {$tx + 0.2}]]um [grid [expr {$ty - 0.1}]]um
    label $port center metal4
    port make
}

finish $cell
