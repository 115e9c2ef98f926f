# FLOORPLAN
# Coordinates in um from the lower left corner of the boundary. The core, pufica_sel and
# the fold form the upper row, the inputs enter at the top edge, and the bias and the
# output stage form the lower row with a channel between the rows.
set BOUNDARY {0 0 364 309}
set RING_W 3.0            ;# vss outermost, vdd inside it
set RING_GAP 2.0

# cell, instance, origin, orientation (Magic's: v mirrors y, h mirrors x, 270h swaps x and y)
set LEAVES {
    {pufica_core xcore  66.4  192.5  0}
    {pufica_sel  xsel  195.4  249.95 v}
    {pufica_fold xfold 348.0  197.5  h}
    {pufica_out  xout  272.0   82.0  0}
    {pufica_bias xbias  12.65  16.12 270h}
}

# Substrate tie rings, outer corners. The output stage's ring also holds the room for
# pufica_cmp below the stage, 45 x 60 um from (270, 17), which is left empty.
set TIE_RINGS {{31.3 150.05 191.05 273.13} {265.4 13.5 350.98 140.7}}

# Leaf ports in the leaf's own coordinates, where the top cell meets them. A bias port is
# the end of its Metal4 line, which the top cell carries on along the same track.
set PORTS {
    core.vss   99.6  19.55 metal3   core.vbt   101.1  16.55 metal3
    core.suma  108.6 62.0  metal3   core.sumb  110.1  64.5  metal3
    core.inp   111.6 58.05 metal3   core.fbg   113.1  55.85 metal3
    core.inn   114.6 53.65 metal3   core.ref   118.05 56.5  metal4
    core.out   118.6 -12.4 metal4   core.tap10 119.1  -10.0 metal4
    core.tap20 120.6 -36.66 metal4
    sel.tap10  -1.5  2.95  metal3   sel.fbg    2.21   5.45  metal3
    sel.tap20  5.92  2.95  metal3   sel.g20    20.94  11.75 metal3
    sel.en     22.44 12.85 metal3   sel.g20b   23.94  9.55  metal3
    sel.g20d   25.44 10.65 metal3   sel.enb    26.94  13.95 metal3
    sel.ena    28.44 15.05 metal3   sel.vdd    19.44  24.0  metal3
    sel.vss    17.94 -1.0  metal3
    fold.vss   68.12 15.0  metal3   fold.vdd   69.62  75.8  metal4
    fold.vbp   71.12 71.5  metal3   fold.vbpc  72.62  46.2  metal3
    fold.vbnc  74.12 25.15 metal3   fold.suma  78.62  57.0  metal3
    fold.sumb  80.12 59.5  metal3   fold.o1    81.62  17.0  metal3
    out.o1     58.26 48.5  metal3   out.out    52.26  49.7  metal3
    out.pin    52.26 2.0   metal3   out.vbpo   40.0   23.5  metal2
    out.enb    46.0  22.4  metal2   out.ldy    47.8   24.6  metal2
    out.g20b   61.5  20.2  metal2   out.g20d   63.2   21.3  metal2
    out.vdd    30.0  54.0  metal1   out.vss    74.0   0.6   metal1
    bias.vbt   119.36 120.82 metal4 bias.vbp   116.96 170.92 metal4
    bias.vbpc  117.76 212.92 metal4 bias.vbnc  116.16 170.12 metal4
    bias.vbpo  118.56 214.52 metal4 bias.ldy   108.96 215.32 metal4
    bias.enb   107.36 178.12 metal4 bias.vdd   120.16 56.0   metal4
    bias.vss   123.36 56.0   metal4 bias.ena   34.5   176.37 metal3
}

# CHANNEL AND TRUNK LEVELS
set ENA_Y 142.0
set ENB_Y 143.5
set ENB_X 186.0           ;# enb drops onto the bias's enb line here
set OUT_Y 148.0
set O1_Y 153.0
set G20B_Y 157.0
set G20D_Y 160.5
set SEL_EXIT 186.0        ;# pufica_sel's lines leave Metal4 below the cell
set OUT_X 188.9           ;# out leaves the core between its edge and its tie ring
set INPUT_TOP 262.5       ;# inputs, ref, g20 and en turn to Metal4 here
set INP_X 173.6           ;# inp jogs left by 4.4 um, the height by which its port sits above inn's
set SUMB_JOG {230.0 232.0 1.5}   ;# sumb's 3 um of length to match suma
set SEL_VSS_X 207.4
set FOLD_VSS_X 288.0
set FOLD_VDD_X 293.0
set PIN_VSS 30.0
set PIN_VDD 40.0

# Grounded Metal4 over out and o1 in the channel, x1 y1 x2 y2, and its tie to the bias's
# vss line
set SHIELDS {
    {215.0 145.5 326.5 150.5}
    {264.0 150.5 332.5 155.5}
    {264.38 150.5 268.38 162.0}
}
set SHIELD_TIE {226.0 139.48 145.5}

# Grounded Metal4 under the output stage's vdd strap where it crosses the o1 and out
# drops, tied to the stage's tie ring, x1 y1 x2 y2 and the tie's x
set STRAP_SHIELD {322.0 134.0 332.0 140.6 327.5}

# HELPERS
source [file join [file dirname [info script]] paint.tcl]

set METALS {metal1 metal2 metal3 metal4 metal5 metal6}
set PAD {0.4 0.4 0.4 0.4 0.4 1.64}   ;# via landings; TopMetal1 is at least 1.64 um wide
lassign $BOUNDARY LEFT BOTTOM RIGHT TOP
set VSS_RING [expr {$RING_W / 2}]
set VDD_RING [expr {$RING_W + $RING_GAP + $RING_W / 2}]
set VSS_TOP [expr {$TOP - $VSS_RING}]
set VDD_TOP [expr {$TOP - $VDD_RING}]

array set TRANSFORM {0 {1 0 0 1} v {1 0 0 -1} h {-1 0 0 1} 270h {0 1 1 0}}
foreach leaf $LEAVES {
    lassign $leaf cell instance x y orientation
    set ORIGIN([string range $instance 1 end]) [list $x $y $TRANSFORM($orientation)]
}
foreach {name x y metal} $PORTS {
    lassign [split $name .] leaf
    lassign $ORIGIN($leaf) x0 y0 matrix
    lassign $matrix a b c d
    set PORT($name) [list [expr {$x0 + $a * $x + $b * $y}] [expr {$y0 + $c * $x + $d * $y}] $metal]
}

# A coordinate is a number or a port, whose x or y it takes by its place
proc coordinate {value index} {
    global PORT
    if {[info exists PORT($value)]} { return [lindex $PORT($value) $index] }
    return $value
}

proc level {metal} {
    global METALS
    return [lsearch $METALS $metal]
}

# landing pads and vias from metal index low up to high
proc stack {x y low high} {
    global METALS PAD
    for {set k $low} {$k <= $high} {incr k} {
        via [lindex $METALS $k] $x $y [lindex $PAD $k] [lindex $PAD $k]
    }
    for {set k $low} {$k < $high} {incr k} {
        if {$k == 4} {
            via via5 $x $y 0.62 0.62
        } else {
            via via[expr {$k + 1}] $x $y 0.3 0.3
        }
    }
}

# A route: stops and, between them, {metal width}. A stop is {x y} with an optional
# metal that its via stack must reach as well (a port's or a ring's).
proc route {stops} {
    global LEFT BOTTOM RIGHT TOP
    set count [expr {([llength $stops] + 1) / 2}]
    for {set i 0} {$i < $count} {incr i} {
        set stop [lindex $stops [expr {2 * $i}]]
        set x($i) [coordinate [lindex $stop 0] 0]
        set y($i) [coordinate [lindex $stop 1] 1]
        set reach($i) {}
        if {[llength $stop] > 2} { lappend reach($i) [level [lindex $stop 2]] }
    }
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lindex $stops [expr {2 * $i + 1}]] metal width
        set half [expr {$width / 2}]
        set j [expr {$i + 1}]
        rect $metal [expr {max(min($x($i), $x($j)) - $half, $LEFT)}] [expr {max(min($y($i), $y($j)) - $half, $BOTTOM)}] \
            [expr {min(max($x($i), $x($j)) + $half, $RIGHT)}] [expr {min(max($y($i), $y($j)) + $half, $TOP)}]
        lappend reach($i) [level $metal]
        lappend reach($j) [level $metal]
    }
    for {set i 0} {$i < $count} {incr i} {
        set low [tcl::mathfunc::min {*}$reach($i)]
        set high [tcl::mathfunc::max {*}$reach($i)]
        if {$low < $high} { stack $x($i) $y($i) $low $high }
    }
}

# A via array between two metals where a force path changes layer, side by side um
proc joint {x y cut side} {
    set metals [dict get {via3 {metal3 metal4} via4 {metal4 metal5}} $cut]
    foreach layer [list {*}$metals $cut] {
        via $layer $x $y $side $side
    }
}

# a label on a route's piece, centred on x y
proc name {net metal x y} {
    box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c $metal
}

# DRAWING
load pufica -silent
gds readonly true
gds rescale false
foreach leaf $LEAVES {
    lassign $leaf cell instance x y orientation
    gds read ../$cell.gds
    load pufica -silent
    set flip [expr {$orientation eq "0" ? "" : $orientation}]
    getcell $cell {*}$flip child 0 0 parent ${x}um ${y}um
    identify $instance
}
box 0 0 0 0

# SUPPLY RINGS
# Metal5 along the top and bottom, TopMetal1 up the sides, TopVia1 at the corners
foreach inset [list $VSS_RING $VDD_RING] {
    set x1 [expr {$LEFT + $inset}]
    set x2 [expr {$RIGHT - $inset}]
    set y1 [expr {$BOTTOM + $inset}]
    set y2 [expr {$TOP - $inset}]
    set half [expr {$RING_W / 2}]
    foreach y [list $y1 $y2] {
        rect metal5 [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]
    }
    foreach x [list $x1 $x2] {
        rect metal6 [expr {$x - $half}] [expr {$y1 - $half}] [expr {$x + $half}] [expr {$y2 + $half}]
        foreach y [list $y1 $y2] {
            foreach dx {-0.8 0.8} {
                foreach dy {-0.8 0.8} { via via5 [expr {$x + $dx}] [expr {$y + $dy}] 0.62 0.62 }
            }
        }
    }
}
set VSS_LEFT [expr {$LEFT + $VSS_RING}]
set VDD_LEFT [expr {$LEFT + $VDD_RING}]
set VSS_RIGHT [expr {$RIGHT - $VSS_RING}]
set VDD_RIGHT [expr {$RIGHT - $VDD_RING}]

# SUBSTRATE TIES
foreach ring $TIE_RINGS {
    lassign $ring x1 y1 x2 y2
    tie psd psc $x1 $y1 $x2 [expr {$y1 + 1.0}]
    tie psd psc $x1 [expr {$y2 - 1.0}] $x2 $y2
    tie psd psc $x1 $y1 [expr {$x1 + 1.0}] $y2
    tie psd psc [expr {$x2 - 1.0}] $y1 $x2 $y2
}
lassign $TIE_RINGS core_ring out_ring
set CORE_RING_TOP [expr {[lindex $core_ring 3] - 0.5}]
set OUT_RING_RIGHT [expr {[lindex $out_ring 2] - 0.5}]

# SIGNAL TRUNKS
lassign $SUMB_JOG jog_from jog_to jog_rise
set sumb_jog [expr {[coordinate core.sumb 1] + $jog_rise}]
set ROUTES [subst {
    suma {{core.suma core.suma metal3} {metal4 0.6} {fold.suma core.suma metal3}}
    sumb {{core.sumb core.sumb metal3} {metal4 0.6} {$jog_from core.sumb} {metal4 0.6} {$jog_from $sumb_jog}
          {metal4 0.6} {$jog_to $sumb_jog} {metal4 0.6} {$jog_to core.sumb} {metal4 0.6} {fold.sumb core.sumb metal3}}
    fbg {{core.fbg core.fbg metal3} {metal4 0.6} {core.fbg sel.fbg} {metal5 0.6} {sel.fbg sel.fbg metal3}}
    tap10 {{core.tap10 core.tap10} {metal4 0.6} {sel.tap10 core.tap10} {metal4 0.6} {sel.tap10 sel.tap10 metal3}}
    tap20 {{core.tap20 core.tap20} {metal4 0.6} {sel.tap20 core.tap20} {metal4 0.6} {sel.tap20 sel.tap20 metal3}}
    o1 {{fold.o1 fold.o1} {metal3 0.6} {fold.o1 $O1_Y} {metal3 0.6} {out.o1 $O1_Y} {metal3 0.6} {out.o1 out.o1}}
    vbt {{bias.vbt bias.vbt} {metal4 0.3} {core.vbt bias.vbt} {metal5 0.4} {core.vbt core.vbt metal3}}
    vbnc {{bias.vbnc bias.vbnc} {metal4 0.3} {fold.vbnc bias.vbnc} {metal5 0.4} {fold.vbnc fold.vbnc metal3}}
    vbp {{bias.vbp bias.vbp} {metal4 0.3} {fold.vbp bias.vbp} {metal5 0.4} {fold.vbp fold.vbp metal3}}
    vbpc {{bias.vbpc bias.vbpc} {metal4 0.3} {fold.vbpc bias.vbpc} {metal5 0.4} {fold.vbpc fold.vbpc metal3}}
    vbpo {{bias.vbpo bias.vbpo} {metal4 0.3} {out.vbpo bias.vbpo} {metal5 0.4} {out.vbpo out.vbpo metal2}}
    ldy {{bias.ldy bias.ldy} {metal4 0.3} {out.ldy bias.ldy} {metal5 0.4} {out.ldy out.ldy metal2}}
    enb {{bias.enb bias.enb} {metal4 0.3} {out.enb bias.enb} {metal5 0.4} {out.enb out.enb metal2}}
    enb {{sel.enb sel.enb metal3} {metal4 0.4} {sel.enb $SEL_EXIT} {metal5 0.4} {sel.enb $ENB_Y} {metal5 0.4}
         {$ENB_X $ENB_Y} {metal5 0.4} {$ENB_X bias.enb metal4}}
    ena {{sel.ena sel.ena metal3} {metal4 0.4} {sel.ena $SEL_EXIT} {metal5 0.4} {sel.ena $ENA_Y} {metal5 0.4}
         {bias.ena $ENA_Y} {metal5 0.4} {bias.ena bias.ena metal3}}
    g20b {{sel.g20b sel.g20b metal3} {metal4 0.4} {sel.g20b $SEL_EXIT} {metal5 0.4} {sel.g20b $G20B_Y}
          {metal6 1.64} {out.g20b $G20B_Y} {metal5 0.4} {out.g20b out.g20b metal2}}
    g20d {{sel.g20d sel.g20d metal3} {metal4 0.4} {sel.g20d $SEL_EXIT} {metal5 0.4} {sel.g20d $G20D_Y}
          {metal6 1.64} {out.g20d $G20D_Y} {metal5 0.4} {out.g20d out.g20d metal2}}
}]
foreach {net stops} $ROUTES {
    route $stops
}

# one label a net, on the longest piece of its first route
foreach {net stops} $ROUTES {
    if {[info exists NAMED($net)]} continue
    set NAMED($net) 1
    set longest -1
    for {set i 1} {$i < [llength $stops]} {incr i 2} {
        set from [lindex $stops [expr {$i - 1}]]
        set to [lindex $stops [expr {$i + 1}]]
        set x1 [coordinate [lindex $from 0] 0]
        set y1 [coordinate [lindex $from 1] 1]
        set x2 [coordinate [lindex $to 0] 0]
        set y2 [coordinate [lindex $to 1] 1]
        set length [expr {abs($x2 - $x1) + abs($y2 - $y1)}]
        if {$length > $longest} {
            set longest $length
            set piece [list [lindex $stops $i 0] [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
        }
    }
    name $net {*}$piece
}

# OUT
# The divider's current runs from the output stage's trunk to the core on a 2 um trunk,
# and the pin is taken from the foot of the stage's trunk, below o1's, so that out
# never crosses o1.
route [subst {{core.out core.out} {metal4 3.5} {$OUT_X core.out} {metal3 2.0} {$OUT_X $OUT_Y} {metal3 2.0}
    {out.out $OUT_Y} {metal3 2.0} {out.out out.out}}]
joint $OUT_X [coordinate core.out 1] via3 1.6
route [list {out.pin out.pin metal3} {metal4 1.0} [list $RIGHT out.pin]]

# CHANNEL SHIELD
# Every bias and control line that crosses out or o1 in the channel does so on Metal5 or
# TopMetal1, over this grounded Metal4.
foreach shield $SHIELDS {
    rect metal4 {*}$shield
}
lassign $SHIELD_TIE x y1 y2
rect metal4 [expr {$x - 0.5}] [expr {$y1 - 0.15}] [expr {$x + 0.5}] $y2
lassign $STRAP_SHIELD x1 y1 x2 y2 x
rect metal4 $x1 $y1 $x2 $y2
stack $x [expr {[lindex $out_ring 3] - 0.5}] 0 3

# INPUTS
# inp and inn rise side by side to the top edge, each between two grounded lines, and
# are of equal length on each metal.
set inn_x [coordinate core.inn 0]
route [list {core.inp core.inp metal3} {metal5 0.6} [list core.inp $INPUT_TOP] {metal5 0.6} \
    [list $INP_X $INPUT_TOP] {metal4 0.6} [list $INP_X $TOP]]
route [list {core.inn core.inn metal3} {metal5 0.6} [list core.inn $INPUT_TOP] {metal4 0.6} [list core.inn $TOP]]
set pitch [expr {($inn_x - $INP_X) / 2}]
foreach x [list [expr {$INP_X - $pitch}] [expr {$INP_X + $pitch}] [expr {$inn_x + $pitch}]] {
    route [list [list $x [expr {$INPUT_TOP + 1.5}]] {metal4 0.6} [list $x $VSS_TOP metal5]]
}

# ref leaves the core's force strap at its head, on a wide trunk
set ref_x [expr {$inn_x + $pitch + 2.7}]
route [list {core.ref core.ref metal4} {metal5 2.0} [list $ref_x core.ref] {metal5 2.0} \
    [list $ref_x $INPUT_TOP] {metal4 2.0} [list $ref_x $TOP]]
joint [coordinate core.ref 0] [coordinate core.ref 1] via4 1.8
joint $ref_x $INPUT_TOP via4 1.8

foreach net {g20 en} {
    route [list [list sel.$net sel.$net metal3] {metal5 0.6} [list sel.$net $INPUT_TOP] {metal4 0.6} \
        [list sel.$net $TOP]]
}

# SUPPLY STRAPS
# TopMetal1 from the rings into each leaf, Metal5 across the side rings
foreach stops [subst {
    {{core.vss $VSS_TOP metal5} {metal6 2.0} {core.vss $CORE_RING_TOP metal1} {metal6 2.0} {core.vss core.vss metal3}}
    {{$SEL_VSS_X $VSS_TOP metal5} {metal6 2.0} {$SEL_VSS_X sel.vss} {metal5 0.6} {sel.vss sel.vss metal3}}
    {{sel.vdd $VDD_TOP metal5} {metal6 2.0} {sel.vdd sel.vdd metal3}}
    {{$FOLD_VSS_X $VSS_TOP metal5} {metal6 2.0} {$FOLD_VSS_X fold.vss} {metal5 0.6} {fold.vss fold.vss metal3}}
    {{$FOLD_VDD_X $VDD_TOP metal5} {metal6 2.0} {$FOLD_VDD_X fold.vdd} {metal5 0.6} {fold.vdd fold.vdd metal4}}
    {{$VDD_RIGHT out.vdd} {metal6 2.0} {out.vdd out.vdd metal1}}
    {{$VSS_RIGHT out.vss metal6} {metal5 2.0} {$OUT_RING_RIGHT out.vss metal1} {metal5 2.0} {out.vss out.vss metal1}}
    {{$VDD_LEFT bias.vdd metal6} {metal5 2.0} {[expr {[coordinate bias.vdd 0] + 10.0}] bias.vdd}}
    {{$VSS_LEFT bias.vss metal6} {metal5 2.0} {[expr {[coordinate bias.vss 0] + 10.0}] bias.vss}}
}] {
    route $stops
}

# The bias's supply lines are 0.3 um wide, so each strap lands on its line through a row
# of vias
foreach net {vdd vss} {
    lassign $PORT(bias.$net) x y
    for {set k 0} {$k < 6} {incr k} {
        stack [expr {$x + 2.0 * $k}] $y 3 4
    }
}

route [list [list $PIN_VSS $VSS_TOP metal5] {metal4 2.0} [list $PIN_VSS $TOP]]
route [list [list $PIN_VDD $VDD_TOP metal5] {metal4 2.0} [list $PIN_VDD $TOP]]

# PINS
# One Metal4 pin a port at the boundary, numbered in the order of the subcircuit line
set PINS [list vdd $PIN_VDD $TOP 2.0 vss $PIN_VSS $TOP 2.0 inp $INP_X $TOP 0.6 inn $inn_x $TOP 0.6 \
    ref $ref_x $TOP 2.0 out $RIGHT [coordinate out.pin 1] 1.0 g20 [coordinate sel.g20 0] $TOP 0.6 \
    en [coordinate sel.en 0] $TOP 0.6]
set index 1
foreach {net x y width} $PINS {
    set half [expr {$width / 2}]
    if {$x == $RIGHT} {
        box [expr {$x - 1.0}] [expr {$y - $half}] $x [expr {$y + $half}]
    } else {
        box [expr {$x - $half}] [expr {$y - 1.0}] [expr {$x + $half}] $y
    }
    label $net c metal4
    port make $index
    incr index
}

select top cell
save pufica
gds write pufica.gds
lef write pufica.lef -hide
quit -noprompt
