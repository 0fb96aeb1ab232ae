# helpers that every layout script of this project sources

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc draw_device {name generator overrides} {
    cellname create $name
    load $name
    box values 0 0 0 0
    set params [sky130::${generator}_defaults]
    dict for {key value} $overrides {
        dict set params $key $value
    }
    sky130::${generator}_draw $params
    save $name
}

# rectangles of one layer in a saved cell, in um
proc shapes {name layer} {
    if {[file extension $name] ne ".mag"} {
        set name $name.mag
    }
    set handle [open $name]
    set scale 0.01
    set current ""
    set found {}
    while {[gets $handle line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>} $line -> current]} {
        } elseif {$current eq $layer && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend found [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $handle
    return $found
}

proc extent {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc place {name x y {orientation ""}} {
    if {$orientation eq ""} {
        getcell $name child 0 0 parent [grid $x]um [grid $y]um
    } else {
        getcell $name $orientation child 0 0 parent [grid $x]um [grid $y]um
    }
}

# a second save within the same second keeps the old timestamp and Magic reports it as out of date
proc resave {name} {
    cellname timestamp $name [expr {[cellname timestamp $name] + 1}]
    save $name
}

# li ring side to metal1 through mcon, clear of the corners
proc ring_tie {side} {
    lassign $side x1 y1 x2 y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect viali [expr {$x1 + 0.4}] $y1 [expr {$x2 - 0.4}] $y2
        rect metal1 [expr {$x1 + 0.34}] [expr {$y1 - 0.03}] [expr {$x2 - 0.34}] [expr {$y2 + 0.03}]
    } else {
        rect viali $x1 [expr {$y1 + 0.4}] $x2 [expr {$y2 - 0.4}]
        rect metal1 [expr {$x1 - 0.03}] [expr {$y1 + 0.34}] [expr {$x2 + 0.03}] [expr {$y2 - 0.34}]
    }
}

# full li sides of a generated guard ring, corners included
proc ring_sides {name} {
    set sides [shapes $name psubdiffcont]
    lassign [extent $sides] x1 y1 x2 y2
    set result {}
    foreach r $sides {
        lassign $r a b c d
        if {abs($b - $y1) < 0.001 && $c - $a > $d - $b} {dict set result bottom [list $x1 $b $x2 $d]}
        if {abs($d - $y2) < 0.001 && $c - $a > $d - $b} {dict set result top [list $x1 $b $x2 $d]}
        if {abs($a - $x1) < 0.001 && $d - $b > $c - $a} {dict set result left [list $a $y1 $c $y2]}
        if {abs($c - $x2) < 0.001 && $d - $b > $c - $a} {dict set result right [list $a $y1 $c $y2]}
    }
    return $result
}

proc via_stack {x1 y1 x2 y2 {top via2}} {
    rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect metal2 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect via1 $x1 $y1 $x2 $y2
    if {$top eq "via2"} {
        rect metal3 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
        rect via2 $x1 $y1 $x2 $y2
    }
}

# first count of drc errors, then the cell and its gds
proc finish {cell} {
    select top cell
    drc check
    drc catchup
    puts "drc errors: [drc list count total]"
    puts "size: [box size]"
    save $cell
    gds write $cell.gds
    quit -noprompt
}
