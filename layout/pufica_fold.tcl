# DEVICE SIZES
set SOURCE_W 20.0         ;# MP1 and MP2, 18 fingers of 20 um
set SOURCE_L 2.0
set SOURCE_NF 3           ;# six three-finger units a device, so both rows hold three of each
set CASCODE_W 10.0        ;# MC1 and MC2, four fingers of 10 um
set CASCODE_L 1.0
set CASCODE_NF 2
set MIRROR_W 10.0         ;# MN1 and MN2, four fingers of 10 um
set MIRROR_L 4.0
set MIRROR_NF 2
set NCASCODE_W 10.0       ;# MNC1 and MNC2, two fingers of 10 um
set NCASCODE_L 1.0
set NCASCODE_NF 1
set RP_L 9.6              ;# two series units make RP1 or RP2 (4 by 19.2 um)
set RP_W 4.0
set RN_L 19.0             ;# two series units make RN1 or RN2 (4 by 38 um)
set RN_W 4.0

# PITCHES AND CLEARANCES
set UNIT_GAP 0.5          ;# thick-oxide markers and wells of neighbours overlap
set RES_GAP 1.0
set ROW_GAP 3.0           ;# between the two resistor rows
set BUS_W 0.6             ;# source and drain buses, Metal2 over the fingers
set BUS_FIRST 1.2
set BUS_PITCH_MAX 2.3
set GATE_RISE 1.2         ;# gate bus above the generator's gate strip
set STACK_GAP 2.5         ;# from a row's gate bus to the next row's diffusion
set TRACK_W 0.6           ;# resistor tracks, Metal4
set TRACK_PITCH 1.2
set TRUNK_W 0.6           ;# vertical trunks, Metal3
set TRUNK_PITCH 1.5
set TIE_W 1.0
set TIE_CLEAR 1.5         ;# tie to finger diffusion, outside the TGO marker
set BAR_CLEAR 1.0         ;# gate bus to the well tie bar above it
set WELL_MARGIN 0.6       ;# n-well beyond its own tie ring
set WELL_GAP 4.0          ;# n-well to the substrate tie ring

# The generator's fingers: a 0.26 um Metal1 stripe on each diffusion, every L + 0.38 um,
# and a gate strip 0.14 to 0.30 um above the diffusion
set STRIPE_OFFSET 0.15
set STRIPE_GAP 0.38

# COMMON-CENTROID PATTERNS
# The sources are two rows cross-coupled, so MP1 and MP2 share their centroid and their
# second moment about it. The mirror, both cascode pairs and the resistors are ABBA rows.
# D is an end dummy with gate and diffusions on its bulk net.
set SOURCE_ROWS {{D P1 P2 P1 P2 P1 P2 D} {D P2 P1 P2 P1 P2 P1 D}}
set CASCODE_ROW {D C1 C2 C2 C1 D}
set NCASCODE_ROW {D K1 K2 K2 K1 D}
set MIRROR_ROW {D N1 N2 N2 N1 D}

# unit nets: gate, source, drain
array set UNIT_NETS {
    P1 {vbp sp1 suma}
    P2 {vbp sp2 sumb}
    C1 {vbpc suma o1}
    C2 {vbpc sumb nd}
    K1 {vbnc n1 o1}
    K2 {vbnc n2 nd}
    N1 {nd r1 n1}
    N2 {nd r2 n2}
}

# resistor units: name kind top bottom. pm and qm are the series joints of each pair of
# units. Each split adds two heads (about 17 Ohm), so the extracted RP is 1.4 % and RN
# 0.7 % above the schematic's, alike on both sides.
set RP_ROW {{RPD1 RP vss vss} {RP1A RP vdd pm1} {RP2A RP vdd pm2}
            {RP2B RP sp2 pm2} {RP1B RP sp1 pm1} {RPD2 RP vss vss}}
set RN_ROW {{RND1 RN vss vss} {RN1A RN r1 qm1} {RN2A RN r2 qm2}
            {RN2B RN vss qm2} {RN1B RN vss qm1} {RND2 RN vss vss}}
set TRACKS_ABOVE {vss vdd sp1 sp2 r1 r2}
set TRACKS_BELOW {}

# The fold's current crosses vdd, the sp tracks and the pm joints, where 0.1 Ohm more on
# one side moves o1 by about 6 nA. vdd therefore comes down once, midway between RP1A and
# RP2A. RP2B rises from its right end and RP1B from its left, so the sp tracks to their
# swapped trunks are equally long. sp2 keeps the longer stub and trunk, since its track and
# source buses lie higher, so its track is 25 nm wider to take off those 0.4 Ohm. The trim
# was set from the fold extracted with wire resistance and must be set again when these
# tracks move.
set MIDDLE_FEED {vdd}
array set STUB_AT {RP2B right RP1B left}
array set TRACK_TRIM {sp2 0.025}

# Both pairs of each kind join alike, in a wide stub down to a Metal4 track of their own.
# The outer pair spans three pitches and the inner one a single pitch, so the outer pair's
# track is the nearer one and the inner pair's stubs are the longer, which evens their
# resistance. The qm tracks keep the row's old depth below RN.
set JOINT_STUB 3.4
array set JOINT_DEPTH {pm1 1.5 pm2 10.0 qm1 1.69 qm2 2.89}
array set JOINT_W {pm1 2.0 pm2 2.0 qm1 0.6 qm2 0.6}

# suma beside sumb and o1 beside nd, so each pair's wiring is alike
set TRUNKS {vss vdd vbp vbpc vbnc sp2 sp1 suma sumb o1 nd n1 n2 r1 r2}
set PORTS {vdd vss suma sumb o1 vbp vbpc vbnc}

# HELPERS
source [file join [file dirname [info script]] paint.tcl]

proc ring {kind left low right high} {
    global TIE_W
    set layers [expr {$kind eq "p" ? {psd psc} : {nsd nsc}}]
    tie {*}$layers $left $low $right [expr {$low + $TIE_W}]
    tie {*}$layers $left [expr {$high - $TIE_W}] $right $high
    tie {*}$layers $left $low [expr {$left + $TIE_W}] $high
    tie {*}$layers [expr {$right - $TIE_W}] $low $right $high
}

proc track_y {side net} {
    global TRACKS_ABOVE TRACKS_BELOW TRACK_PITCH RES_TOP RES_BOTTOM
    if {$side eq "top"} {
        return [expr {$RES_TOP + 1.5 + [lsearch $TRACKS_ABOVE $net] * $TRACK_PITCH}]
    }
    return [expr {$RES_BOTTOM - 1.5 - [lsearch $TRACKS_BELOW $net] * $TRACK_PITCH}]
}

# MOS ROW
# One row of units facing up, its diffusion starting at (0, y0). Source and drain buses run
# in Metal2 over the fingers from the first unit on their net to the trunks, and the gate
# bus runs above the generator's gate strip. Even stripes are sources, odd ones drains.
# Returns the top of the gate bus.
proc mos_row {name type pattern width length fingers buses y0} {
    global UNIT_GAP BUS_W BUS_FIRST BUS_PITCH_MAX GATE_RISE STRIPE_OFFSET STRIPE_GAP UNIT_NETS
    global BUS_Y

    set unit_w [expr {$fingers * ($length + $STRIPE_GAP) + 0.3}]
    set pitch [expr {$unit_w + $UNIT_GAP}]
    set bulk [expr {$type eq "pmos" ? "vdd" : "vss"}]
    set bus_pitch [expr {min($BUS_PITCH_MAX, ($width - 2 * $BUS_FIRST) / ([llength $buses] - 1))}]
    set gate_y [expr {$y0 + $width + $GATE_RISE}]
    set strip_low [expr {$y0 + $width + 0.14}]

    foreach net $buses {
        set y [expr {$y0 + $BUS_FIRST + [lsearch $buses $net] * $bus_pitch}]
        set BUS_Y($name,$net) $y
        set first [lsearch -exact $pattern D]
        if {$net ne $bulk} {
            set index 0
            foreach device $pattern {
                if {$device ne "D" && [lsearch [lrange $UNIT_NETS($device) 1 end] $net] >= 0} break
                incr index
            }
            set first $index
        }
        set start [expr {$first * $pitch - 0.5}]
        rect metal2 $start [expr {$y - $BUS_W / 2}] [expr {[trunk_x $net] + 0.3}] [expr {$y + $BUS_W / 2}]
        via via2 [trunk_x $net] $y 0.3 0.3
        reach $net $y
    }

    set index 0
    set gate {}
    foreach device $pattern {
        set x [expr {$index * $pitch}]
        if {$type eq "pmos"} {
            place $name [expr {$x - 0.62}] [expr {$y0 - 0.62}] sg13g2::sg13_hv_pmos ${name}_unit \
                w $width l $length nf $fingers guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1
        } else {
            place $name $x [expr {$y0 - 0.18}] sg13g2::sg13_hv_nmos ${name}_unit \
                w $width l $length nf $fingers guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1
        }
        set stripes {}
        for {set k 0} {$k <= $fingers} {incr k} {
            lappend stripes [expr {$x + $STRIPE_OFFSET + $k * ($length + $STRIPE_GAP)}]
        }

        if {$device eq "D"} {
            # dummy: stripes and gate strip shorted, then to the bulk bus
            rect metal1 [expr {$x + 0.02}] [expr {$y0 + $width - 0.25}] [expr {$x + $unit_w - 0.02}] [expr {$strip_low + 0.16}]
            via via1 [lindex $stripes 0] $BUS_Y($name,$bulk) 0.2 0.4
        } else {
            lassign $UNIT_NETS($device) gate source drain
            set k 0
            foreach stripe $stripes {
                set net [expr {$k % 2 == 0 ? $source : $drain}]
                via via1 $stripe $BUS_Y($name,$net) 0.2 0.4
                incr k
            }
            set jog [expr {$x + $unit_w / 2}]
            rect metal1 [expr {$jog - 0.15}] $strip_low [expr {$jog + 0.15}] [expr {$gate_y + 0.25}]
            via via1 $jog $gate_y
            if {![info exists gate_from]} { set gate_from [expr {$jog - 0.3}] }
        }
        incr index
    }

    rect metal2 $gate_from [expr {$gate_y - 0.25}] [expr {[trunk_x $gate] + 0.3}] [expr {$gate_y + 0.25}]
    via via2 [trunk_x $gate] $gate_y 0.3 0.3
    reach $gate $gate_y
    return [expr {$gate_y + 0.25}]
}

proc row_width {pattern length fingers} {
    global UNIT_GAP STRIPE_GAP
    return [expr {[llength $pattern] * ($fingers * ($length + $STRIPE_GAP) + 0.3 + $UNIT_GAP) - $UNIT_GAP}]
}

# RESISTOR ROW
# Each rppd unit has Metal2 on both heads, its top head at y_top. Neighbours on one net
# join in Metal2, joints fall to their own tracks, and the rest rise or fall to a Metal4
# track in a Metal3 stub.
proc resistor_row {units x0 y_top} {
    global RES_GAP TRACKS_ABOVE TRACKS_BELOW TRACK_FROM TRACK_TO MIDDLE_FEED STUB_AT
    global JOINT_STUB JOINT_DEPTH JOINT_FROM JOINT_TO JOINT_Y
    set x $x0
    set previous {}
    foreach unit $units {
        lassign $unit name kind top bottom
        global ${kind}_L ${kind}_W
        set l [set ${kind}_L]
        set w [set ${kind}_W]
        set y0 [expr {$y_top - ($l + 0.86)}]
        place $kind $x $y0 sg13g2::rppd ${kind}_unit w $w l $l bar 0 guard 0
        set head(bottom) [expr {$y0 + 0.19}]
        set head(top) [expr {$y0 + $l + 0.86 - 0.19}]
        set centre [expr {$x + $w / 2 + 0.2}]

        if {$top eq "vss" && $bottom eq "vss"} {
            # dummy: heads shorted along the body, then to vss from the top
            rect metal2 [expr {$x + 0.07}] $head(bottom) [expr {$x + 0.57}] $head(top)
        }
        foreach side {top bottom} net [list $top $bottom] {
            if {$side eq "bottom" && $net eq "vss" && $top eq "vss"} continue

            # joint
            if {[info exists JOINT_DEPTH($net)]} {
                set track [expr {$head($side) - $JOINT_DEPTH($net)}]
                set JOINT_Y($net) $track
                set half [expr {$JOINT_STUB / 2}]
                rect via2 [expr {$centre - $half + 0.1}] [expr {$head($side) - 0.15}] [expr {$centre + $half - 0.1}] [expr {$head($side) + 0.15}]
                rect metal3 [expr {$centre - $half}] [expr {$head($side) + 0.185}] [expr {$centre + $half}] $track
                joint_via $net $centre
                if {![info exists JOINT_FROM($net)] || $centre < $JOINT_FROM($net)} { set JOINT_FROM($net) $centre }
                if {![info exists JOINT_TO($net)] || $centre > $JOINT_TO($net)} { set JOINT_TO($net) $centre }
                continue
            }

            if {$side eq "top" && [lsearch $MIDDLE_FEED $net] >= 0} {
                lappend feed($net) $centre
                set feed_y $head(top)
                continue
            }
            set tracks [expr {$side eq "top" ? $TRACKS_ABOVE : $TRACKS_BELOW}]
            if {[lsearch $tracks $net] < 0} continue
            set stub [expr {$side eq "top" ? $x + 0.55 : $x + $w - 0.55}]
            if {$side eq "top" && [info exists STUB_AT($name)]} {
                set stub [expr {$STUB_AT($name) eq "left" ? $centre - 1.75 : $centre + 1.75}]
            }
            track_stub $net $side $stub $head($side)
        }

        # neighbours on one net, joints excepted
        if {$previous ne ""} {
            lassign $previous px ptop pbottom
            foreach side {top bottom} net [list $top $bottom] pnet [list $ptop $pbottom] {
                if {$net ne $pnet || $net eq "vss" || [info exists JOINT_DEPTH($net)]} continue
                rect metal2 [expr {$px + 0.07}] [expr {$head($side) - 0.185}] [expr {$x + 1.0}] [expr {$head($side) + 0.185}]
            }
        }
        set previous [list $x $top $bottom]
        set x [expr {$x + $w + $RES_GAP}]
    }

    # one feed midway along the Metal2 that joins the heads
    foreach net [array names feed] {
        set middle [expr {([lindex $feed($net) 0] + [lindex $feed($net) end]) / 2}]
        track_stub $net top $middle $feed_y
    }
}

proc track_stub {net side stub head} {
    global TRACK_FROM TRACK_TO
    set track [track_y $side $net]
    via via2 $stub $head 0.3 0.3
    rect metal3 [expr {$stub - 0.25}] $head [expr {$stub + 0.25}] $track
    via via3 $stub $track 0.3 0.3
    if {![info exists TRACK_FROM($net)] || $stub < $TRACK_FROM($net)} { set TRACK_FROM($net) $stub }
    if {![info exists TRACK_TO($net)] || $stub > $TRACK_TO($net)} { set TRACK_TO($net) $stub }
}

proc joint_via {net centre} {
    global JOINT_STUB JOINT_W JOINT_Y
    set half [expr {$JOINT_STUB / 2}]
    set edge [expr {max(0.15, $JOINT_W($net) / 2 - 0.1)}]
    rect via3 [expr {$centre - $half + 0.1}] [expr {$JOINT_Y($net) - $edge}] [expr {$centre + $half - 0.1}] [expr {$JOINT_Y($net) + $edge}]
}

# JOINT TRACKS
proc joint_tracks {} {
    global JOINT_W JOINT_Y JOINT_FROM JOINT_TO JOINT_STUB
    set half [expr {$JOINT_STUB / 2}]
    foreach net [array names JOINT_Y] {
        set edge [expr {$JOINT_W($net) / 2}]
        rect metal4 [expr {$JOINT_FROM($net) - $half}] [expr {$JOINT_Y($net) - $edge}] \
            [expr {$JOINT_TO($net) + $half}] [expr {$JOINT_Y($net) + $edge}]
    }
}

# DRAWING
load pufica_fold -silent
box 0 0 0 0

set MIRROR_WIDTH [row_width $MIRROR_ROW $MIRROR_L $MIRROR_NF]
set SOURCE_WIDTH [row_width [lindex $SOURCE_ROWS 0] $SOURCE_L $SOURCE_NF]
set NRING_RIGHT [expr {$MIRROR_WIDTH + $TIE_CLEAR + $TIE_W}]
set PRING_RIGHT [expr {$SOURCE_WIDTH + $TIE_CLEAR + $TIE_W}]
set TRUNK_X0 [expr {max($NRING_RIGHT, $PRING_RIGHT + $WELL_MARGIN) + 2.0}]

# NMOS MIRROR AND CASCODES
set y [mos_row mirror nmos $MIRROR_ROW $MIRROR_W $MIRROR_L $MIRROR_NF {vss n1 n2 r1 r2} 0]
set y [expr {$y + $STACK_GAP}]
set ntop [mos_row ncascode nmos $NCASCODE_ROW $NCASCODE_W $NCASCODE_L $NCASCODE_NF {vss o1 nd n1 n2} $y]

set NRING_LEFT [expr {-$TIE_CLEAR - $TIE_W}]
set NRING_LOW [expr {-$TIE_CLEAR - $TIE_W}]
set NRING_HIGH [expr {$ntop + $TIE_CLEAR + $TIE_W}]
ring p $NRING_LEFT $NRING_LOW $NRING_RIGHT $NRING_HIGH
foreach row {mirror ncascode} {
    via via1 [expr {$NRING_RIGHT - $TIE_W / 2}] $BUS_Y($row,vss) 0.4 0.4
}

# PMOS CASCODES AND SOURCES
# A 20 um row is too tall for LU.a from the ring alone, so a well tie bar runs above each
# row but the last.
set PRING_LOW [expr {$NRING_HIGH + $WELL_GAP + $WELL_MARGIN}]
set y [expr {$PRING_LOW + $TIE_W + $TIE_CLEAR}]
set y [mos_row cascode pmos $CASCODE_ROW $CASCODE_W $CASCODE_L $CASCODE_NF {vdd suma sumb o1 nd} $y]
lappend WELL_BARS [expr {$y + $BAR_CLEAR}]
set y [expr {$y + $BAR_CLEAR + $TIE_W + $TIE_CLEAR}]
set y [mos_row sourceb pmos [lindex $SOURCE_ROWS 0] $SOURCE_W $SOURCE_L $SOURCE_NF {vdd sp1 sp2 suma sumb} $y]
lappend WELL_BARS [expr {$y + $BAR_CLEAR}]
set y [expr {$y + $BAR_CLEAR + $TIE_W + $TIE_CLEAR}]
set ptop [mos_row sourcea pmos [lindex $SOURCE_ROWS 1] $SOURCE_W $SOURCE_L $SOURCE_NF {vdd sp1 sp2 suma sumb} $y]

set PRING_LEFT [expr {-$TIE_CLEAR - $TIE_W}]
set PRING_HIGH [expr {$ptop + $TIE_CLEAR + $TIE_W}]
ring n $PRING_LEFT $PRING_LOW $PRING_RIGHT $PRING_HIGH
foreach bar $WELL_BARS {
    tie nsd nsc $PRING_LEFT $bar $PRING_RIGHT [expr {$bar + $TIE_W}]
}
rect nwell [expr {$PRING_LEFT - $WELL_MARGIN}] [expr {$PRING_LOW - $WELL_MARGIN}] \
    [expr {$PRING_RIGHT + $WELL_MARGIN}] [expr {$PRING_HIGH + $WELL_MARGIN}]
foreach row {cascode sourceb sourcea} {
    via via1 [expr {$PRING_RIGHT - $TIE_W / 2}] $BUS_Y($row,vdd) 0.4 0.4
}

# RESISTORS
# Below the substrate ring, tops aligned, tracks between the ring and the heads
set RES_TOP [expr {$NRING_LOW - 1.5 - ([llength $TRACKS_ABOVE] - 1) * $TRACK_PITCH - 1.5}]
set RES_BOTTOM [expr {$RES_TOP - max($RP_L, $RN_L) - 0.86}]
set RN_X [expr {$TRUNK_X0 - 2.0 - [resistor_row_width $RN_ROW]}]
set RP_X [expr {$RN_X - $ROW_GAP - [resistor_row_width $RP_ROW]}]
resistor_row $RP_ROW $RP_X $RES_TOP
resistor_row $RN_ROW $RN_X $RES_TOP

# tracks to their trunks, the series joints local
tracks_to_trunks
joint_tracks

# track trims
foreach net [array names TRACK_TRIM] {
    set y [expr {[track_y top $net] + $TRACK_W / 2}]
    rect metal4 [expr {$TRACK_FROM($net) - 0.3}] $y [expr {[trunk_x $net] + 0.3}] [expr {$y + $TRACK_TRIM($net)}]
}

# TRUNKS AND PORTS
trunks

select top cell
save pufica_fold
gds write pufica_fold.gds
quit -noprompt
