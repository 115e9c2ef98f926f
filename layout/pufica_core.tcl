# DEVICE SIZES
set FINGER_W 15.0         ;# every MOS finger, pairs and tails alike
set PAIR_L 3.0
set TAIL_L 4.0
set DEGEN_L 7.5           ;# R_in and R_fb units, 1 kOhm
set DEGEN_W 2.0
set DIVIDER_L 19.2        ;# divider units, 1.25 kOhm
set DIVIDER_W 4.0         ;# one unit matches to 0.18 %, which the 20 V/V gain rests on
set CENTRING_L 11.6       ;# centring segment RTC, 0.61 unit
set CENTRING_W 4.0

# PITCHES AND CLEARANCES
set UNIT_GAP 0.5          ;# thick-oxide markers of neighbours overlap, so no TGO notch
set RES_GAP 1.0           ;# between resistor bodies of a row
set ROW_GAP 3.0           ;# between the divider row and the R_in and R_fb row
set BUS_W 0.6             ;# source and drain buses, Metal2 over the fingers
set BUS_PITCH 2.3
set GATE_BUS_W 0.5
set GATE_BUS_PITCH 1.1
set TRACK_W 0.6           ;# sense tracks, Metal4
set TRUNK_W 0.6           ;# vertical trunks, Metal3
set TRUNK_PITCH 1.5
set TIE_W 1.0
set TIE_CLEAR 1.5         ;# tie to finger diffusion, outside the TGO marker
set SHIELD_GAP 0.3        ;# tail drain stripe to the widened source stripes beside it
set JUNCTION 1.1          ;# side of the via arrays where a bus or track meets its trunk
set FORCE_JUNCTION 2.0    ;# the same for a force track
set JUMP_W 4.0            ;# Metal2 jumps between the heads of one net
set PAD_H 0.6             ;# Metal2 pad beyond a head for a via array
set STRAP_W 2.0           ;# tails' vss strap, Metal3
set FORCE_STRAP_W 5.0     ;# Metal4 beside the ref trunk

# The generator's fingers: a 0.26 um Metal1 stripe on each diffusion, every L + 0.38 um
set STRIPE_OFFSET 0.15
set STRIPE_GAP 0.38

# COMMON-CENTROID PATTERNS
# Each pair device and each tail has four two-finger units, two in each row, placed
# symmetrically about the array's centre. D is an end dummy. The devices on suma
# (M1, M4) and on sumb (M2, M3) also share their second moment about the centre, so
# a bowed threshold profile gives no offset either.
set PAIR_ROWS {{D M1 M4 M2 M3 M3 M2 M4 M1 D} {D M3 M2 M4 M1 M1 M4 M2 M3 D}}
set TAIL_ROWS {{D T1 T4 T2 T3 T3 T2 T4 T1 D} {D T3 T2 T4 T1 T1 T4 T2 T3 D}}

# unit nets: gate, then the three diffusions
array set UNIT_NETS {
    M1 {inp s1 suma s1}
    M2 {inn s2 sumb s2}
    M3 {fbg s3 sumb s3}
    M4 {ref s4 suma s4}
    T1 {vbt vss s1 vss}
    T2 {vbt vss s2 vss}
    T3 {vbt vss s3 vss}
    T4 {vbt vss s4 vss}
}
# s1 to s4 lie in the same order in both arrays, so each pair's current reaches its tail
# over the same length of trunk and no drop sets one resistor's end against the other's
set PAIR_BUSES {s4 s1 s2 s3 suma sumb}
# fbg runs between two ref buses, with inn and inp outside them, so that a common-mode
# input couples into fbg weakly and nearly equally from both sides. A gate takes the
# nearer bus of its net. With inn on the lower side the two extract closer than in the
# mirror order.
set PAIR_GATES {inn ref fbg ref inp}
# s1 and s2 lie beside the sources on their own summing node (s4, s3) rather than vss
set TAIL_BUSES {vss s4 s1 s2 s3}
set TAIL_GATES {vbt}
# buses that return to a strap at the array's centre rather than to their trunk
set STRAPPED {vss}
# gates that take their net from a sense line rather than from their trunk
set SENSED {ref}

# R_in and R_fb interleaved, divider in one row; unit: name kind top bottom
set DEGEN_ROW {{RD3 DEGEN vss vss} {RI1 DEGEN mi s1} {RF1 DEGEN mf s3}
               {RF2 DEGEN mf s4} {RI2 DEGEN mi s2} {RD4 DEGEN vss vss}}

# The string runs from out through RTC and RT1 to RT8 leftwards, jumps to RT9 and runs
# rightwards to RT17 and tap10, and comes back to RB2 and RB1. RB2 and RB1 straddle the
# row's centre, and RTC beside them puts the whole string's centroid within 0.03 of a
# pitch of theirs.
set DIVIDER_ROW {{RD1 DIVIDER vss vss}
                 {RT8 DIVIDER d8 d9} {RT7 DIVIDER d8 d7} {RT6 DIVIDER d6 d7}
                 {RT5 DIVIDER d6 d5} {RT4 DIVIDER d4 d5} {RT3 DIVIDER d4 d3}
                 {RT2 DIVIDER d2 d3} {RT1 DIVIDER d2 d1} {RTC CENTRING out d1}
                 {RB2 DIVIDER tap10 tap20} {RB1 DIVIDER ref tap20}
                 {RT9 DIVIDER d10 d9} {RT10 DIVIDER d10 d11} {RT11 DIVIDER d12 d11}
                 {RT12 DIVIDER d12 d13} {RT13 DIVIDER d14 d13} {RT14 DIVIDER d14 d15}
                 {RT15 DIVIDER d16 d15} {RT16 DIVIDER d16 d17} {RT17 DIVIDER tap10 d17}
                 {RD2 DIVIDER vss vss}}

# Neighbours on one net join in Metal2 at their heads; the others below join in a Metal2
# jump beyond the heads: side and net
set JUMPS {{top tap10} {bottom d9} {top mi}}

# FORCE AND SENSE
# Metal4 tracks beside the resistor rows, each from its heads to its net's trunk: side,
# net, centre beyond the row of its first head, width, and the heads that join it as unit,
# offset and width on the head. out and ref carry the string's current on
# wide tracks. tap10 and tap20 are sensed where the string passes RB2's head and the joint
# of RB2 and RB1, on tracks that carry nothing. out, tap10 and tap20 keep the heights at
# which the top cell meets their trunks.
set TRACKS {
    {top    out   1.5  3.5 {{RTC 0.2 3.6}}}
    {top    tap10 3.9  0.6 {{RB2 3.2 0.5}}}
    {top    vss   4.9  0.6 {{RD1 1.7 0.5} {RD2 1.7 0.5} {RD3 0.7 0.5} {RD4 0.7 0.5}}}
    {top    ref   8.35 5.5 {{RB1 0.2 2.6}}}
    {bottom tap20 2.7  0.6 {{RB1 -0.75 0.5}}}
    {bottom s3    1.8  1.2 {{RF1 0.2 1.6}}}
    {bottom s1    3.6  1.2 {{RI1 0.2 1.6}}}
    {bottom s4    5.4  1.2 {{RF2 0.2 1.6}}}
    {bottom s2    7.2  1.2 {{RI2 0.2 1.6}}}
}
# M4's gates take ref from RB1's head on a Metal3 line of their own (unit, offset, width)
set REF_SENSE {RB1 3.2 0.5}
set TRUNKS {vss vbt s1 s2 s3 s4 suma sumb inp fbg inn ref out tap10 tap20}
set PORTS {inp inn ref out suma sumb vbt vss tap10 tap20 fbg}

# HELPERS
source [file join [file dirname [info script]] paint.tcl]

# index of the first unit in a row with a diffusion on net
proc first_unit {pattern net} {
    global UNIT_NETS
    set index 0
    foreach device $pattern {
        if {$device ne "D" && [lsearch [lrange $UNIT_NETS($device) 1 end] $net] >= 0} {
            return $index
        }
        incr index
    }
    error "no unit on $net in $pattern"
}

# Via array in a box of both metals, one cut to each 0.3 um square at the pitch of a large
# array
proc vias {type x1 y1 x2 y2} {
    foreach metal [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $type] {
        rect $metal $x1 $y1 $x2 $y2
    }
    set columns [expr {max(1, int((abs($x2 - $x1) - 0.3) / 0.48) + 1)}]
    set rows [expr {max(1, int((abs($y2 - $y1) - 0.3) / 0.48) + 1)}]
    set x0 [expr {($x1 + $x2) / 2 - ($columns - 1) * 0.24}]
    set y0 [expr {($y1 + $y2) / 2 - ($rows - 1) * 0.24}]
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            via $type [expr {$x0 + $column * 0.48}] [expr {$y0 + $row * 0.48}] 0.3 0.3
        }
    }
}

# MOS ARRAY
# Two rows of two-finger units, gates facing a channel of gate buses between the
# rows. Source and drain buses run in Metal2 over the fingers of each row, from the
# first unit on their net to the trunks.
proc mos_array {name rows length buses gates y0 right} {
    global FINGER_W UNIT_GAP BUS_W BUS_PITCH GATE_BUS_W GATE_BUS_PITCH UNIT_NETS
    global STRIPE_OFFSET STRIPE_GAP TIE_CLEAR BUS_Y GATE_Y SHIELD_GAP JUNCTION STRAPPED SENSED

    set unit_w [expr {2 * $length + 1.06}]
    set pitch [expr {$unit_w + $UNIT_GAP}]
    set width [expr {[llength [lindex $rows 0]] * $pitch - $UNIT_GAP}]
    set height [expr {$FINGER_W + 0.55}]
    set channel_low [expr {$y0 + $height + 1.0}]
    set row_a [expr {$channel_low + ([llength $gates] - 1) * $GATE_BUS_PITCH + 1.0}]

    # gate buses, lowest first. A sensed net's bus stops at the array, and its trunk still
    # rises to the channel, where the top cell meets the port.
    set index 0
    foreach net $gates {
        set y [expr {$channel_low + $index * $GATE_BUS_PITCH}]
        if {$net in $SENSED} {
            rect metal2 -0.5 [expr {$y - $GATE_BUS_W / 2}] $right [expr {$y + $GATE_BUS_W / 2}]
        } else {
            rect metal2 -0.5 [expr {$y - $GATE_BUS_W / 2}] [expr {[trunk_x $net] + 0.3}] [expr {$y + $GATE_BUS_W / 2}]
            via via2 [trunk_x $net] $y 0.3 0.3
        }
        reach $net $y
        lappend gate_y($net) $y
        lappend GATE_Y($name,$net) $y
        incr index
    }

    # row B faces up with contacts on top, row A faces down
    foreach pattern $rows row {B A} {
        if {$row eq "B"} {
            set y $y0
            set gate_strip [expr {$y + $FINGER_W + 0.40}]
            set bus_first [expr {$y + 1.5}]
            set contacts {topc 1 botc 0}
            set inward 1
        } else {
            set y $row_a
            set gate_strip [expr {$y + 0.15}]
            set bus_first [expr {$y + 2.0}]
            set contacts {topc 0 botc 1}
            set inward -1
        }
        foreach net $buses {
            set bus_y($net) [expr {$bus_first + [lsearch $buses $net] * $BUS_PITCH}]
            set BUS_Y($name,$row,$net) $bus_y($net)
            set start [expr {[first_unit $pattern $net] * $pitch - 0.5}]
            if {$net in $STRAPPED} {
                rect metal2 $start [expr {$bus_y($net) - $BUS_W / 2}] [expr {$width - $start}] [expr {$bus_y($net) + $BUS_W / 2}]
                continue
            }
            rect metal2 $start [expr {$bus_y($net) - $BUS_W / 2}] [expr {[trunk_x $net] + 0.3}] [expr {$bus_y($net) + $BUS_W / 2}]
            set x [trunk_x $net]
            vias via2 [expr {$x - $JUNCTION / 2}] [expr {$bus_y($net) - $JUNCTION / 2}] [expr {$x + $JUNCTION / 2}] [expr {$bus_y($net) + $JUNCTION / 2}]
            reach $net $bus_y($net)
        }
        set index 0
        foreach device $pattern {
            set x [expr {$index * $pitch}]
            place $name$length$row $x $y sg13g2::sg13_hv_nmos $name$row$index w $FINGER_W l $length nf 2 \
                guard 0 {*}$contacts viasrc 0 viadrn 0 viagate 0 conn_gates 1
            set stripes {}
            foreach k {0 1 2} { lappend stripes [expr {$x + $STRIPE_OFFSET + $k * ($length + $STRIPE_GAP)}] }

            if {$device eq "D"} {
                # dummy: fingers, gate and both diffusions shorted, then tied to the ring
                rect metal1 [expr {$x + 0.02}] [expr {$gate_strip - 0.4 * $inward}] [expr {$x + $unit_w - 0.02}] [expr {$gate_strip + 0.08 * $inward}]
                if {$index == 0} {
                    rect metal1 [expr {-$TIE_CLEAR - 0.5}] [expr {$y + 7.0}] [expr {$x + 0.28}] [expr {$y + 8.0}]
                } else {
                    rect metal1 [expr {$x + $unit_w - 0.28}] [expr {$y + 7.0}] [expr {$right + 0.5}] [expr {$y + 8.0}]
                }
            } else {
                lassign $UNIT_NETS($device) gate source drain
                foreach stripe $stripes net [list $source $drain $source] {
                    via via1 $stripe $bus_y($net) 0.2 0.4
                }

                # A tail's source stripes widen over its gates under the buses, so that the
                # drain buses couple to vss rather than to vbt, which every tail shares.
                if {$source eq "vss"} {
                    set low [expr {$bus_first - $BUS_W}]
                    set high [expr {$bus_first + ([llength $buses] - 1) * $BUS_PITCH + $BUS_W}]
                    lassign $stripes first middle last
                    rect metal1 [expr {$first - 0.13}] $low [expr {$middle - 0.13 - $SHIELD_GAP}] $high
                    rect metal1 [expr {$middle + 0.13 + $SHIELD_GAP}] $low [expr {$last + 0.13}] $high
                }

                # gate jog to the nearer bus of its net, off the jog of the unit facing it
                set bus [expr {$row eq "B" ? [lindex $gate_y($gate) 0] : [lindex $gate_y($gate) end]}]
                set jog [expr {$row eq "B" ? $x + 0.25 * $unit_w : $x + 0.75 * $unit_w}]
                set end [expr {$row eq "B" ? $bus + 0.25 : $bus - 0.25}]
                rect metal1 [expr {$jog - 0.15}] $gate_strip [expr {$jog + 0.15}] $end
                via via1 $jog $bus
            }
            incr index
        }
    }
    return [expr {$row_a + $height}]
}

# RESISTOR ROW
# Each rppd unit has Metal2 on both heads, and neighbours on one net join there. A net
# without a trunk is labelled at its first head.
proc resistor_row {units x0 y0} {
    global RES_GAP TRUNKS LABELLED UNIT PAD_H
    set x $x0
    set previous {}
    foreach unit $units {
        lassign $unit name kind top bottom
        global ${kind}_L ${kind}_W
        set l [set ${kind}_L]
        set w [set ${kind}_W]
        place R$kind $x $y0 sg13g2::rppd $name w $w l $l bar 0 guard 0
        set head(bottom) [expr {$y0 + 0.19}]
        set head(top) [expr {$y0 + $l + 0.86 - 0.19}]
        set UNIT($name) [list $x $w $head(top) $head(bottom) $top $bottom]

        if {$top eq "vss" && $bottom eq "vss"} {
            # dummy: heads shorted along the body
            rect metal2 [expr {$x + 0.07}] $head(bottom) [expr {$x + 0.57}] $head(top)
        }
        foreach side {top bottom} net [list $top $bottom] {
            if {$net ni $TRUNKS && ![info exists LABELLED($net)]} {
                box [expr {$x + 0.8}] [expr {$head($side) - 0.1}] [expr {$x + 1.2}] [expr {$head($side) + 0.1}]
                label $net c metal2
                set LABELLED($net) 1
            }
        }

        # neighbours on one net, over both heads and a pad beyond them
        if {$previous ne ""} {
            lassign $previous px ptop pbottom phigh
            foreach side {top bottom} net [list $top $bottom] pnet [list $ptop $pbottom] {
                if {$net ne $pnet || $net eq "vss"} continue
                set y [expr {$side eq "top" ? min($head(top), $phigh) : $head(bottom)}]
                set outer [expr {$side eq "top" ? $y + 0.185 + $PAD_H : $y - 0.185 - $PAD_H}]
                rect metal2 [expr {$px + 0.07}] [expr {$y - 0.185}] [expr {$x + $w - 0.07}] [expr {$y + 0.185}]
                rect metal2 [expr {$px + 0.07}] $y [expr {$x + $w - 0.07}] $outer
                if {$side eq "top" && $head(top) != $phigh} {
                    set rise_x [expr {$head(top) < $phigh ? $px : $x}]
                    rect metal2 [expr {$rise_x + 0.07}] [expr {min($head(top), $phigh)}] [expr {$rise_x + 0.57}] [expr {max($head(top), $phigh)}]
                }
            }
        }
        set previous [list $x $top $bottom $head(top)]
        set x [expr {$x + $w + $RES_GAP}]
    }
}

# METAL2 JUMP
# A strap 1 um beyond the heads, with a leg from each head on the net
proc jump {side net} {
    global UNIT JUMP_W
    set sign [expr {$side eq "top" ? 1 : -1}]
    set lefts {}
    foreach name [array names UNIT] {
        lassign $UNIT($name) x w top bottom top_net bottom_net
        if {[set ${side}_net] ne $net} continue
        set head [set $side]
        set near [expr {$head + $sign * 1.185}]
        set far [expr {$near + $sign * $JUMP_W}]
        rect metal2 [expr {$x + 0.2}] $head [expr {$x + $w - 0.2}] $far
        lappend lefts [expr {$x + 0.2}]
        lappend rights [expr {$x + $w - 0.2}]
    }
    rect metal2 [tcl::mathfunc::min {*}$lefts] $near [tcl::mathfunc::max {*}$rights] $far
}

# HEAD TO TRACK
# A wide stub takes a pad beyond the head for its via array; a narrow one a single via on
# the head. The stub runs in Metal3 to its track.
proc stub {name offset width side y track_w} {
    global UNIT PAD_H
    lassign $UNIT($name) x w top bottom
    set head [set $side]
    set sign [expr {$side eq "top" ? 1 : -1}]
    set left [expr {$x + $offset}]
    set right [expr {$left + $width}]
    set middle [expr {$left + $width / 2}]
    if {$width > 1.0} {
        set outer [expr {$head + $sign * (0.185 + $PAD_H)}]
        rect metal2 $left $head $right $outer
        vias via2 $left [expr {$head - $sign * 0.15}] $right [expr {$outer - $sign * 0.05}]
    } else {
        via via2 $middle $head 0.3 0.3
    }
    rect metal3 $left $head $right [expr {$y + $sign * $track_w / 2}]
    vias via3 $left [expr {$y - $track_w / 2}] $right [expr {$y + $track_w / 2}]
    return [list $left $right]
}

# DRAWING
load pufica_core -silent
box 0 0 0 0

set TAIL_WIDTH [expr {[llength [lindex $TAIL_ROWS 0]] * (2 * $TAIL_L + 1.06 + $UNIT_GAP) - $UNIT_GAP}]
set RING_RIGHT [expr {$TAIL_WIDTH + $TIE_CLEAR}]
set TRUNK_X0 [expr {$RING_RIGHT + $TIE_W + 2.0}]

# tails below, pairs above, one tie bar between them
set tail_h [mos_array tail $TAIL_ROWS $TAIL_L $TAIL_BUSES $TAIL_GATES 0 $RING_RIGHT]
set TIE_MID [expr {$tail_h + $TIE_CLEAR}]
set PAIR_Y [expr {$TIE_MID + $TIE_W + $TIE_CLEAR}]
set pair_h [mos_array pair $PAIR_ROWS $PAIR_L $PAIR_BUSES $PAIR_GATES $PAIR_Y $RING_RIGHT]

# TAILS' RETURN
# Both rows' vss buses meet one Metal3 strap at the array's centre, and the strap meets the
# vss trunk once, level with its middle, so the four tails return alike and nothing else
# runs on it. The trunk keeps its height for the port.
set centre [expr {$TAIL_WIDTH / 2}]
set low $BUS_Y(tail,B,vss)
set high $BUS_Y(tail,A,vss)
set middle [expr {($low + $high) / 2}]
rect metal3 [expr {$centre - $STRAP_W / 2}] $low [expr {$centre + $STRAP_W / 2}] $high
foreach y [list $low $high] {
    vias via2 [expr {$centre - $STRAP_W / 2}] [expr {$y - $JUNCTION / 2}] [expr {$centre + $STRAP_W / 2}] [expr {$y + $JUNCTION / 2}]
}
rect metal3 $centre [expr {$middle - $STRAP_W / 2}] [expr {[trunk_x vss] + 0.3}] [expr {$middle + $STRAP_W / 2}]
reach vss $middle
reach vss $high

# SUBSTRATE TIES
# One ring round both arrays and a bar between them keep every finger within
# 17 um of a tie.
set RING_LEFT [expr {-$TIE_CLEAR - $TIE_W}]
set RING_LOW [expr {-$TIE_CLEAR - $TIE_W}]
set RING_HIGH [expr {$pair_h + $TIE_CLEAR}]
tie psd psc $RING_LEFT $RING_LOW [expr {$RING_RIGHT + $TIE_W}] [expr {$RING_LOW + $TIE_W}]
tie psd psc $RING_LEFT $RING_HIGH [expr {$RING_RIGHT + $TIE_W}] [expr {$RING_HIGH + $TIE_W}]
tie psd psc $RING_LEFT $RING_LOW [expr {$RING_LEFT + $TIE_W}] [expr {$RING_HIGH + $TIE_W}]
tie psd psc $RING_RIGHT $RING_LOW [expr {$RING_RIGHT + $TIE_W}] [expr {$RING_HIGH + $TIE_W}]
tie psd psc $RING_LEFT $TIE_MID [expr {$RING_RIGHT + $TIE_W}] [expr {$TIE_MID + $TIE_W}]

# ring to the vss trunk below the tails
set x [expr {$RING_RIGHT + $TIE_W / 2}]
via via1 $x 0 0.4 0.4
rect metal2 [expr {$x - 0.2}] -0.3 [expr {[trunk_x vss] + 0.3}] 0.3
via via2 [trunk_x vss] 0 0.3 0.3

# RESISTORS
# Below the ring, with 11.4 um of tracks between the ring and the heads. Both rows end short
# of the trunks, because a trunk that reaches a track below the divider would cross the row.
set RES_TOP [expr {$RING_LOW - 11.4}]
set DIVIDER_Y [expr {$RES_TOP - ($DIVIDER_L + 0.86)}]
set DEGEN_X [expr {$TRUNK_X0 - 2.0 - [resistor_row_width $DEGEN_ROW]}]
set DIVIDER_X [expr {$DEGEN_X - $ROW_GAP - [resistor_row_width $DIVIDER_ROW]}]
resistor_row $DIVIDER_ROW $DIVIDER_X $DIVIDER_Y
resistor_row $DEGEN_ROW $DEGEN_X [expr {$RES_TOP - ($DEGEN_L + 0.86)}]
foreach pair $JUMPS {
    jump {*}$pair
}

# tracks from their heads to their trunks
foreach track $TRACKS {
    lassign $track side net offset width heads
    set first [lindex $UNIT([lindex $heads 0 0]) 3]
    set y [expr {$side eq "top" ? $RES_TOP + $offset : $first - 0.19 - $offset}]
    set from {}
    foreach head $heads {
        lappend from {*}[stub {*}$head $side $y $width]
    }
    set x [trunk_x $net]
    set pad [expr {$width > 2.0 ? $FORCE_JUNCTION : $JUNCTION}]
    vias via3 [expr {$x - $pad / 2}] [expr {$y - $width / 2}] [expr {$x + $pad / 2}] [expr {$y + $width / 2}]
    rect metal4 [tcl::mathfunc::min {*}$from] [expr {$y - $width / 2}] [expr {$x + $pad / 2}] [expr {$y + $width / 2}]
    reach $net $y
    set TRACK_Y($net) [list $y $width]
}

# The ref pin's current comes down the ref trunk from the port to its force track. A Metal4
# strap beside the trunk shares it, joined to the trunk where the top cell meets the port.
# It lies on the trunks that end lower down, so the ports left of ref stay open in Metal4.
lassign $TRACK_Y(ref) y width
set x [trunk_x ref]
set top [lindex $GATE_Y(pair,ref) end]
rect metal4 [expr {$x - $JUNCTION / 2}] [expr {$y - $width / 2}] [expr {$x - $JUNCTION / 2 + $FORCE_STRAP_W}] [expr {$top + 0.3}]
vias via3 [expr {$x - $JUNCTION / 2}] [expr {$top - 2.0}] [expr {$x + $JUNCTION / 2}] [expr {$top + 0.3}]

# ref from RB1's head to M4's gate buses
lassign $REF_SENSE name offset width
set x [expr {[lindex $UNIT($name) 0] + $offset + $width / 2}]
set head [lindex $UNIT($name) 2]
via via2 $x $head 0.3 0.3
rect metal3 [expr {$x - $width / 2}] $head [expr {$x + $width / 2}] [expr {[lindex $GATE_Y(pair,ref) end] + 0.25}]
foreach y $GATE_Y(pair,ref) {
    via via2 $x $y 0.3 0.3
}

# TRUNKS AND PORTS
trunks

select top cell
save pufica_core
gds write pufica_core.gds
quit -noprompt
