# BOXES AND CONTACTS
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc via {type x y {wide 0.2} {high 0.2}} {
    rect $type [expr {$x - $wide / 2}] [expr {$y - $high / 2}] [expr {$x + $wide / 2}] [expr {$y + $high / 2}]
}

# TRUNK POSITION AND EXTENT
proc trunk_x {net} {
    global TRUNKS TRUNK_PITCH TRUNK_X0
    return [expr {$TRUNK_X0 + [lsearch $TRUNKS $net] * $TRUNK_PITCH}]
}

proc reach {net y} {
    global TRUNK_LOW TRUNK_HIGH
    if {![info exists TRUNK_LOW($net)] || $y < $TRUNK_LOW($net)} { set TRUNK_LOW($net) $y }
    if {![info exists TRUNK_HIGH($net)] || $y > $TRUNK_HIGH($net)} { set TRUNK_HIGH($net) $y }
}

# TIE BAR
# One row of contacts along the bar, p+ to the substrate or n+ in a well
proc tie {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2}]
        rect $contact [expr {$x1 + 0.3}] [expr {$y - 0.18}] [expr {$x2 - 0.3}] [expr {$y + 0.18}]
    } else {
        set x [expr {($x1 + $x2) / 2}]
        rect $contact [expr {$x - 0.18}] [expr {$y1 + 0.3}] [expr {$x + 0.18}] [expr {$y2 - 0.3}]
    }
    rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# GENERATOR CELLS
# One generator call a kind of unit, copies after it
set GENERATED [dict create]
proc place {kind x y args} {
    global GENERATED
    box $x $y $x $y
    if {[dict exists $GENERATED $kind]} {
        getcell [dict get $GENERATED $kind]
    } else {
        magic::gencell {*}$args
        select cell [lindex $args 1]
        dict set GENERATED $kind [instance list celldef [lindex $args 1]]
    }
}

# CAPACITOR PAIR
# Two square cap_cmim of side w side by side, their bottom plates bridged in Metal5, and
# a TopMetal1 lead of PLATE_STRIP up from each top plate's centre to 2 um above the pair,
# where the caller draws their bar. Returns the second's x, the side of each with its
# rim, and the leads' y.
proc cap_pair {kind names w x1 y gap} {
    global PLATE_STRIP
    set size [expr {$w + 1.2}]
    set x2 [expr {$x1 + $size + $gap}]
    set lead_y [expr {$y + $size + 2.0}]
    foreach x [list $x1 $x2] name $names {
        place $kind $x $y sg13g2::cap_cmim $name w $w l $w
    }
    rect metal5 [expr {$x1 + $size - 0.5}] $y [expr {$x2 + 0.5}] [expr {$y + $size}]
    set half [expr {$PLATE_STRIP / 2}]
    foreach x [list $x1 $x2] {
        set lead_x [expr {$x + $size / 2}]
        rect metal6 [expr {$lead_x - $half}] [expr {$y + $size - 1.0}] [expr {$lead_x + $half}] [expr {$lead_y + 0.9}]
    }
    return [list $x2 $size $lead_y]
}

# TRACKS AND TRUNKS
# Each Metal4 track runs from its first stub to its trunk, or to its last stub where the
# net has no trunk. Uses the script's track_y and trunk_x.
proc tracks_to_trunks {} {
    global TRACKS_ABOVE TRACKS_BELOW TRUNKS TRACK_W TRACK_FROM TRACK_TO
    foreach side {top bottom} tracks [list $TRACKS_ABOVE $TRACKS_BELOW] {
        foreach net $tracks {
            set y [track_y $side $net]
            if {[lsearch $TRUNKS $net] >= 0} {
                set end [trunk_x $net]
                via via3 $end $y 0.3 0.3
                reach $net $y
            } else {
                set end $TRACK_TO($net)
            }
            rect metal4 [expr {$TRACK_FROM($net) - 0.3}] [expr {$y - $TRACK_W / 2}] [expr {$end + 0.3}] [expr {$y + $TRACK_W / 2}]
        }
    }
}

# Metal3 trunks over the extent of their connections, labelled at the top, ports numbered
# in the order of the subcircuit line
proc trunks {} {
    global TRUNKS PORTS TRUNK_W TRUNK_LOW TRUNK_HIGH
    foreach net $TRUNKS {
        set x [trunk_x $net]
        rect metal3 [expr {$x - $TRUNK_W / 2}] [expr {$TRUNK_LOW($net) - 0.3}] [expr {$x + $TRUNK_W / 2}] [expr {$TRUNK_HIGH($net) + 0.3}]
        box [expr {$x - $TRUNK_W / 2}] [expr {$TRUNK_HIGH($net) - 0.3}] [expr {$x + $TRUNK_W / 2}] [expr {$TRUNK_HIGH($net) + 0.3}]
        label $net c metal3
        if {[lsearch $PORTS $net] >= 0} {
            port make [expr {[lsearch $PORTS $net] + 1}]
        }
    }
}

# RESISTOR ROW WIDTH
# units: name kind ..., each kind with its KIND_W
proc resistor_row_width {units} {
    global RES_GAP
    set width [expr {-$RES_GAP}]
    foreach unit $units {
        global [lindex $unit 1]_W
        set width [expr {$width + [set [lindex $unit 1]_W] + $RES_GAP}]
    }
    return $width
}
