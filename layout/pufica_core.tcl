# DEVICE SIZES
set FINGER_W 15.0         ;# every MOS finger, pairs and tails alike
set PAIR_L 3.0
set TAIL_L 4.0
set DEGEN_L 7.5           ;# R_in and R_fb units, 1 kOhm
set DIVIDER_L 19.2        ;# divider units, 2.5 kOhm
set CENTRING_L 15.4       ;# centring segment RTC
set RES_W 2.0

# PITCHES AND CLEARANCES
set UNIT_GAP 0.5          ;# thick-oxide markers of neighbours overlap, so no TGO notch
set RES_PITCH 3.0
set BUS_W 1.0             ;# source and drain buses, Metal2 over the fingers
set BUS_PITCH 2.3
set GATE_BUS_W 0.5
set GATE_BUS_PITCH 1.1
set TRACK_W 0.6           ;# resistor tracks, Metal4
set TRACK_PITCH 1.2
set TRUNK_W 0.6           ;# vertical trunks, Metal3
set TRUNK_PITCH 1.5
set TIE_W 1.0
set TIE_CLEAR 1.5         ;# tie to finger diffusion, outside the TGO marker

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
    M3 {tap s3 sumb s3}
    M4 {ref s4 suma s4}
    T1 {vbt vss s1 vss}
    T2 {vbt vss s2 vss}
    T3 {vbt vss s3 vss}
    T4 {vbt vss s4 vss}
}
set PAIR_BUSES {s1 s2 s3 s4 suma sumb}
set PAIR_GATES {inp inn tap ref}
set TAIL_BUSES {vss s1 s2 s3 s4}
set TAIL_GATES {vbt}

# R_in and R_fb interleaved, divider in one row; unit: name length top bottom
set DEGEN_ROW {{RD3 DEGEN vss vss} {RI1 DEGEN s1 mi} {RF1 DEGEN s3 mf}
               {RF2 DEGEN s4 mf} {RI2 DEGEN s2 mi} {RD4 DEGEN vss vss}}
set DIVIDER_ROW {{RD1 DIVIDER vss vss} {RT1 DIVIDER out d1} {RT2 DIVIDER d2 d1}
                 {RT3 DIVIDER d2 d3} {RT4 DIVIDER d4 d3} {RB1 DIVIDER ref tap}
                 {RT5 DIVIDER d4 d5} {RT6 DIVIDER d6 d5} {RT7 DIVIDER d6 d7}
                 {RT8 DIVIDER d8 d7} {RTC CENTRING d8 tap} {RD2 DIVIDER vss vss}}

# Nets that leave a resistor row on a Metal4 track; neighbours join directly in Metal2
set TRACKS_ABOVE {out ref d4 vss s1 s2 s3 s4}
set TRACKS_BELOW {tap mi}
set TRUNKS {vss vbt s1 s2 s3 s4 suma sumb inp inn tap ref out}
set PORTS {inp inn ref out suma sumb vbt vss}

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc via {type x y {wide 0.2} {high 0.2}} {
    rect $type [expr {$x - $wide / 2}] [expr {$y - $high / 2}] [expr {$x + $wide / 2}] [expr {$y + $high / 2}]
}

# substrate tie bar with one row of contacts along it
proc tie {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2}]
        rect psc [expr {$x1 + 0.3}] [expr {$y - 0.18}] [expr {$x2 - 0.3}] [expr {$y + 0.18}]
    } else {
        set x [expr {($x1 + $x2) / 2}]
        rect psc [expr {$x - 0.18}] [expr {$y1 + 0.3}] [expr {$x + 0.18}] [expr {$y2 - 0.3}]
    }
    rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# trunk and track positions
proc trunk_x {net} {
    global TRUNKS TRUNK_PITCH TRUNK_X0
    return [expr {$TRUNK_X0 + [lsearch $TRUNKS $net] * $TRUNK_PITCH}]
}

proc track_y {side net} {
    global TRACKS_ABOVE TRACKS_BELOW TRACK_PITCH RES_TOP DIVIDER_Y
    if {$side eq "top"} {
        return [expr {$RES_TOP + 1.5 + [lsearch $TRACKS_ABOVE $net] * $TRACK_PITCH}]
    }
    return [expr {$DIVIDER_Y - 1.5 - [lsearch $TRACKS_BELOW $net] * $TRACK_PITCH}]
}

# extent of each trunk
proc reach {net y} {
    global TRUNK_LOW TRUNK_HIGH
    if {![info exists TRUNK_LOW($net)] || $y < $TRUNK_LOW($net)} { set TRUNK_LOW($net) $y }
    if {![info exists TRUNK_HIGH($net)] || $y > $TRUNK_HIGH($net)} { set TRUNK_HIGH($net) $y }
}

# one generator call a kind of unit, copies after it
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

# MOS ARRAY
# Two rows of two-finger units, gates facing a channel of gate buses between the
# rows. Source and drain buses run in Metal2 over the fingers of each row.
proc mos_array {name rows length buses gates y0 right} {
    global FINGER_W UNIT_GAP BUS_W BUS_PITCH GATE_BUS_W GATE_BUS_PITCH UNIT_NETS
    global STRIPE_OFFSET STRIPE_GAP TIE_CLEAR BUS_Y

    set unit_w [expr {2 * $length + 1.06}]
    set pitch [expr {$unit_w + $UNIT_GAP}]
    set height [expr {$FINGER_W + 0.55}]
    set channel_low [expr {$y0 + $height + 1.0}]
    set row_a [expr {$channel_low + ([llength $gates] - 1) * $GATE_BUS_PITCH + 1.0}]

    # gate buses
    foreach net $gates {
        set y [expr {$channel_low + [lsearch $gates $net] * $GATE_BUS_PITCH}]
        rect metal2 -0.5 [expr {$y - $GATE_BUS_W / 2}] [expr {[trunk_x $net] + 0.3}] [expr {$y + $GATE_BUS_W / 2}]
        via via2 [trunk_x $net] $y 0.3 0.3
        reach $net $y
        set gate_y($net) $y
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
            rect metal2 -0.5 [expr {$bus_y($net) - $BUS_W / 2}] [expr {[trunk_x $net] + 0.3}] [expr {$bus_y($net) + $BUS_W / 2}]
            via via2 [trunk_x $net] $bus_y($net) 0.3 0.3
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
                # gate jog to its bus, off the jog of the unit facing it
                set jog [expr {$row eq "B" ? $x + 0.25 * $unit_w : $x + 0.75 * $unit_w}]
                set end [expr {$row eq "B" ? $gate_y($gate) + 0.25 : $gate_y($gate) - 0.25}]
                rect metal1 [expr {$jog - 0.15}] $gate_strip [expr {$jog + 0.15}] $end
                via via1 $jog $gate_y($gate)
            }
            incr index
        }
    }
    return [expr {$row_a + $height}]
}

# RESISTOR ROW
# Each rppd unit has Metal2 on both heads. Neighbours on the same net join in Metal2,
# and the rest rise or fall to a Metal4 track in a Metal3 stub.
proc resistor_row {units x0 y0} {
    global RES_W RES_PITCH TRACKS_ABOVE TRACKS_BELOW TRACK_FROM TRACK_TO LABELLED
    set index 0
    set previous {}
    foreach unit $units {
        lassign $unit name length top bottom
        global ${length}_L
        set l [set ${length}_L]
        set x [expr {$x0 + $index * $RES_PITCH}]
        place R$length $x $y0 sg13g2::rppd $name w $RES_W l $l bar 0 guard 0
        set head(bottom) [expr {$y0 + 0.19}]
        set head(top) [expr {$y0 + $l + 0.86 - 0.19}]

        if {$top eq "vss" && $bottom eq "vss"} {
            # dummy: heads shorted along the body
            rect metal2 [expr {$x + 0.07}] $head(bottom) [expr {$x + 0.57}] $head(top)
        }
        foreach side {top bottom} net [list $top $bottom] {
            if {$net ne "vss" && ![info exists LABELLED($net)]} {
                box [expr {$x + 0.8}] [expr {$head($side) - 0.1}] [expr {$x + 1.2}] [expr {$head($side) + 0.1}]
                label $net c metal2
                set LABELLED($net) 1
            }
            if {$side eq "bottom" && $net eq "vss" && $top eq "vss"} continue
            set tracks [expr {$side eq "top" ? $TRACKS_ABOVE : $TRACKS_BELOW}]
            if {[lsearch $tracks $net] >= 0} {
                set stub [expr {$side eq "top" ? $x + 0.55 : $x + 1.45}]
                set track [track_y $side $net]
                via via2 $stub $head($side) 0.3 0.3
                rect metal3 [expr {$stub - 0.25}] $head($side) [expr {$stub + 0.25}] $track
                via via3 $stub $track 0.3 0.3
                if {![info exists TRACK_FROM($net)] || $stub < $TRACK_FROM($net)} { set TRACK_FROM($net) $stub }
                if {![info exists TRACK_TO($net)] || $stub > $TRACK_TO($net)} { set TRACK_TO($net) $stub }
            }
        }

        # neighbours on one net
        if {$previous ne ""} {
            lassign $previous px ptop pbottom phigh
            foreach side {top bottom} net [list $top $bottom] pnet [list $ptop $pbottom] {
                if {$net ne $pnet || $net eq "vss"} continue
                set y [expr {$side eq "top" ? min($head(top), $phigh) : $head(bottom)}]
                rect metal2 [expr {$px + 0.07}] [expr {$y - 0.185}] [expr {$x + 1.0}] [expr {$y + 0.185}]
                if {$side eq "top" && $head(top) != $phigh} {
                    set rise_x [expr {$head(top) < $phigh ? $px : $x}]
                    rect metal2 [expr {$rise_x + 0.07}] [expr {min($head(top), $phigh)}] [expr {$rise_x + 0.57}] [expr {max($head(top), $phigh)}]
                }
            }
        }
        set previous [list $x $top $bottom $head(top)]
        incr index
    }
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

# SUBSTRATE TIES
# One ring round both arrays and a bar between them keep every finger within
# 17 um of a tie.
set RING_LEFT [expr {-$TIE_CLEAR - $TIE_W}]
set RING_LOW [expr {-$TIE_CLEAR - $TIE_W}]
set RING_HIGH [expr {$pair_h + $TIE_CLEAR}]
tie $RING_LEFT $RING_LOW [expr {$RING_RIGHT + $TIE_W}] [expr {$RING_LOW + $TIE_W}]
tie $RING_LEFT $RING_HIGH [expr {$RING_RIGHT + $TIE_W}] [expr {$RING_HIGH + $TIE_W}]
tie $RING_LEFT $RING_LOW [expr {$RING_LEFT + $TIE_W}] [expr {$RING_HIGH + $TIE_W}]
tie $RING_RIGHT $RING_LOW [expr {$RING_RIGHT + $TIE_W}] [expr {$RING_HIGH + $TIE_W}]
tie $RING_LEFT $TIE_MID [expr {$RING_RIGHT + $TIE_W}] [expr {$TIE_MID + $TIE_W}]

# ring to the tails' vss buses where they cross its right side
foreach row {A B} {
    via via1 [expr {$RING_RIGHT + $TIE_W / 2}] $BUS_Y(tail,$row,vss) 0.4 0.4
}

# RESISTORS
# Below the ring, with their tracks between the ring and the heads
set RES_TOP [expr {$RING_LOW - 1.5 - ([llength $TRACKS_ABOVE] - 1) * $TRACK_PITCH - 1.5}]
set DIVIDER_Y [expr {$RES_TOP - ($DIVIDER_L + 0.86)}]
resistor_row $DIVIDER_ROW 0 $DIVIDER_Y
resistor_row $DEGEN_ROW [expr {[llength $DIVIDER_ROW] * $RES_PITCH + 3.0}] [expr {$RES_TOP - ($DEGEN_L + 0.86)}]

# tracks to their trunks, d4 and mi local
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

# TRUNKS AND PORTS
foreach net $TRUNKS {
    set x [trunk_x $net]
    rect metal3 [expr {$x - $TRUNK_W / 2}] [expr {$TRUNK_LOW($net) - 0.3}] [expr {$x + $TRUNK_W / 2}] [expr {$TRUNK_HIGH($net) + 0.3}]
    box [expr {$x - $TRUNK_W / 2}] [expr {$TRUNK_HIGH($net) - 0.3}] [expr {$x + $TRUNK_W / 2}] [expr {$TRUNK_HIGH($net) + 0.3}]
    label $net c metal3
    if {[lsearch $PORTS $net] >= 0} {
        port make [expr {[lsearch $PORTS $net] + 1}]
    }
}

select top cell
save pufica_core
gds write pufica_core.gds
quit -noprompt
