# BOXES AND CONTACTS
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc via {type x y {wide 0.2} {high 0.2}} {
    rect $type [expr {$x - $wide / 2}] [expr {$y - $high / 2}] [expr {$x + $wide / 2}] [expr {$y + $high / 2}]
}

# EXTENT OF EACH TRUNK
proc reach {net y} {
    global TRUNK_LOW TRUNK_HIGH
    if {![info exists TRUNK_LOW($net)] || $y < $TRUNK_LOW($net)} { set TRUNK_LOW($net) $y }
    if {![info exists TRUNK_HIGH($net)] || $y > $TRUNK_HIGH($net)} { set TRUNK_HIGH($net) $y }
}
