# DEVICE SIZES
# kind: generator, finger width, length, fingers a unit
set KIND(LOAD)      {sg13_hv_pmos 20.0 1.0 2}   ;# ML, ten units make 400/1 um for 200 uA
set KIND(DRIVER)    {sg13_hv_nmos 8.0 1.0 2}    ;# MD, two units make 32/1 um
set KIND(SWITCH)    {sg13_hv_nmos 4.0 0.45 1}   ;# MSW and MHOLD, 2 V of gate drive at the plates
set KIND(REPLICA_P) {sg13_hv_pmos 20.0 1.0 1}   ;# MPR, 1/20 of ML
set KIND(REPLICA_N) {sg13_hv_nmos 1.6 1.0 1}    ;# MNR, 1/20 of MD, so rep sits at o1's level
set KIND(OFF)       {sg13_hv_nmos 1.0 0.45 1}   ;# MOFF, holds o1 at vss in power-down
set KIND(PULL)      {sg13_hv_pmos 2.0 0.45 1}   ;# MPO1 and MPO2, outdrive the fold on o1 until ldy
set RZ_W 2.0
set RZ_L 8.0              ;# about 1 kOhm, near 1/gm of MD
set CC1_W 20.0
set CC1_L 13.3            ;# 0.40 pF, in the loop in both modes
set CC2_W 20.0
set CC2_L 9.7             ;# 0.29 pF, switched out at 20 V/V

# PITCHES AND CLEARANCES
set UNIT_GAP 0.5          ;# thick-oxide markers of neighbours overlap, so no TGO notch
set BUS_W 0.6             ;# diffusion buses, Metal2 below and above the rows
set BUS_PITCH 1.2
set GATE_BUS_W 0.5
set GATE_BUS_PITCH 1.1
set TRUNK_W 0.6           ;# vertical trunks, Metal3
set TRUNK_PITCH 1.5
set TIE_W 1.0
set TIE_CLEAR 1.5         ;# tie to finger diffusion, outside the TGO marker
set WELL_EDGE 0.6         ;# n-well beyond its tie bars
set CAP_GAP 2.0
set PLATE_STRIP 2.0       ;# TopMetal1 lead off a top plate, above the 1.64 um minimum

# ROWS
# Ten load units with a dummy at each end, then the replica and the wake-up pull-up.
# The switches and the replica's NMOS sit at the row end next to the trunks and the
# capacitors, and the driver at the far end.
set PMOS_ROW {D ML ML ML ML ML ML ML ML ML ML D MPR MPO1 MPO2}
set NMOS_ROW {MSW MHOLD MNR MOFF MD MD}

# unit: kind, gate, source stripes, drain stripes
array set UNIT {
    ML    {LOAD vbpo vdd out}
    D     {LOAD vdd vdd vdd}
    MPR   {REPLICA_P vbpo vdd rep}
    MPO1  {PULL enb vdd ou}
    MPO2  {PULL ldy ou o1}
    MD    {DRIVER o1 vss out}
    MOFF  {OFF enb vss o1}
    MSW   {SWITCH g20b cx cz}
    MHOLD {SWITCH g20d rep cx}
    MNR   {REPLICA_N rep vss rep}
}

# Metal2 buses: below the NMOS row, between the rows for every gate, above the PMOS row.
# NMOS gates take the lower gate buses and PMOS gates the upper ones, so that the jogs
# from the two rows never meet.
set NMOS_BUSES {out o1 cz cx rep}
set GATE_BUSES {o1 rep g20b g20d enb vbpo ldy}
set PMOS_BUSES {o1 out rep ou}
set TRUNKS {out cx cz rep o1}
set PORTS {vdd vss o1 out vbpo g20b g20d enb ldy}

# HELPERS
source [file join [file dirname [info script]] paint.tcl]

# n-well tie bar that the PMOS gate jogs cross: contacts and Metal1 between the jogs,
# joined along the bar by its diffusion
proc split_tie {x1 y1 x2 y2 jogs} {
    rect nsd $x1 $y1 $x2 $y2
    set from $x1
    foreach jog [concat [lsort -real $jogs] [expr {$x2 + 0.45}]] {
        set to [expr {$jog - 0.45}]
        if {$to - $from > 1.0} {
            rect nsc [expr {$from + 0.3}] [expr {($y1 + $y2) / 2 - 0.18}] [expr {$to - 0.2}] [expr {($y1 + $y2) / 2 + 0.18}]
            rect metal1 [expr {$from + 0.1}] [expr {$y1 + 0.1}] [expr {$to - 0.1}] [expr {$y2 - 0.1}]
        }
        set from [expr {$jog + 0.45}]
    }
}

proc label_at {net layer x1 y1 x2 y2} {
    global PORTS
    box $x1 $y1 $x2 $y2
    label $net c $layer
    if {[lsearch $PORTS $net] >= 0} {
        port make [expr {[lsearch $PORTS $net] + 1}]
    }
}

# extent of each trunk and bus
proc span {key x} {
    global SPAN_LOW SPAN_HIGH
    if {![info exists SPAN_LOW($key)] || $x < $SPAN_LOW($key)} { set SPAN_LOW($key) $x }
    if {![info exists SPAN_HIGH($key)] || $x > $SPAN_HIGH($key)} { set SPAN_HIGH($key) $x }
}

# active width of a unit, and its cell's margin round the active area: the n-well for
# PMOS, and for NMOS the gate's end beyond the active area
proc active_width {kind} {
    global KIND
    lassign $KIND($kind) device w l nf
    return [expr {$nf * $l + ($nf - 1) * 0.38 + 0.68}]
}

proc margin {kind} {
    global KIND
    return [expr {[lindex $KIND($kind) 0] eq "sg13_hv_pmos" ? {0.62 0.62} : {0.0 0.18}}]
}

# MOS ROW
# Units stand on one active edge at y0. Gates are contacted on the side facing the gate
# channel and jog to their buses in Metal1. Each diffusion stripe runs on in Metal1 across
# the diffusion channel on the far side, to its bus or to the tie bar.
proc mos_row {pattern x0 y0 facing buses bus_y0 tie_y} {
    global KIND UNIT UNIT_GAP BUS_PITCH GATE_BUSES GATE_BUS_PITCH GATE_Y0 JOGS

    set x $x0
    set index 0
    foreach name $pattern {
        lassign $UNIT($name) kind gate source drain
        lassign $KIND($kind) device w l nf
        set width [active_width $kind]
        lassign [margin $kind] edge_x edge_y
        set top [expr {$y0 + $w}]
        if {$facing eq "up"} {
            set contacts {topc 1 botc 0}
            set strip_low [expr {$top + 0.14}]
            set strip_high [expr {$top + 0.30}]
            set inner [expr {$y0 + 0.3}]
        } else {
            set contacts {topc 0 botc 1}
            set strip_low [expr {$y0 - 0.30}]
            set strip_high [expr {$y0 - 0.14}]
            set inner [expr {$top - 0.3}]
        }
        place $kind [expr {$x - $edge_x}] [expr {$y0 - $edge_y}] sg13g2::$device $name$index \
            w $w l $l nf $nf guard 0 {*}$contacts viasrc 0 viadrn 0 viagate 0 conn_gates 1

        if {$name eq "D"} {
            # dummy: gate strip shorted to every stripe
            rect metal1 [expr {$x + 0.02}] [expr {$strip_low - 0.02}] [expr {$x + $width - 0.02}] $inner
        } else {
            set jog [expr {$x + $width / 2}]
            set bus [expr {$GATE_Y0 + [lsearch $GATE_BUSES $gate] * $GATE_BUS_PITCH}]
            if {$facing eq "up"} {
                rect metal1 [expr {$jog - 0.15}] $strip_low [expr {$jog + 0.15}] [expr {$bus + 0.25}]
            } else {
                rect metal1 [expr {$jog - 0.15}] [expr {$bus - 0.25}] [expr {$jog + 0.15}] $strip_high
            }
            via via1 $jog $bus
            span gate,$gate $jog
            lappend JOGS($facing) $jog
        }

        # stripes: sources on the even ones
        for {set k 0} {$k <= $nf} {incr k} {
            set stripe [expr {$x + 0.15 + $k * ($l + 0.38)}]
            set net [expr {$k % 2 ? $drain : $source}]
            if {$net in {vdd vss}} {
                rect metal1 [expr {$stripe - 0.13}] $inner [expr {$stripe + 0.13}] $tie_y
                continue
            }
            set y [expr {$bus_y0 + [lsearch $buses $net] * $BUS_PITCH}]
            set end [expr {$facing eq "up" ? $y - 0.25 : $y + 0.25}]
            rect metal1 [expr {$stripe - 0.13}] $inner [expr {$stripe + 0.13}] $end
            via via1 $stripe $y 0.2 0.4
            span $facing,$net $stripe
        }
        incr index
        set x [expr {$x + $width + $UNIT_GAP}]
    }
    return [expr {$x - $UNIT_GAP}]
}

# width of a row's active areas
proc row_width {pattern} {
    global UNIT UNIT_GAP
    set width [expr {-$UNIT_GAP}]
    foreach name $pattern {
        set width [expr {$width + [active_width [lindex $UNIT($name) 0]] + $UNIT_GAP}]
    }
    return $width
}

# Metal2 bus from its units to its trunk, or between its units with room for a label
proc bus {key net y wide} {
    global SPAN_LOW SPAN_HIGH TRUNKS
    set low [expr {$SPAN_LOW($key) - 0.3}]
    set high [expr {$SPAN_HIGH($key) + 0.3}]
    if {[lsearch $TRUNKS $net] >= 0} {
        set high [expr {max($high, [trunk_x $net] + 0.3)}]
        set low [expr {min($low, [trunk_x $net] - 0.3)}]
        via via2 [trunk_x $net] $y 0.3 0.3
        reach $net $y
    } elseif {$high - $low < 2.0} {
        set high [expr {$low + 2.0}]
    }
    rect metal2 $low [expr {$y - $wide / 2}] $high [expr {$y + $wide / 2}]
    if {[lsearch $TRUNKS $net] < 0} {
        label_at $net metal2 [expr {$high - 1.0}] [expr {$y - $wide / 2}] [expr {$high - 0.4}] [expr {$y + $wide / 2}]
    }
}

# Metal5 to a Metal3 trunk, via4 above via3
proc drop {net x y} {
    via via4 $x [expr {$y + 0.35}] 0.3 0.3
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.65}] [expr {$x + 0.3}] [expr {$y + 0.65}]
    via via3 $x [expr {$y - 0.35}] 0.3 0.3
    reach $net [expr {$y - 0.35}]
}

# TopMetal1 lead off a top plate to a Metal5 pad, then Metal4 to the plate's trunk
proc plate_lead {net x plate_top y} {
    global PLATE_STRIP
    set half [expr {$PLATE_STRIP / 2}]
    rect metal6 [expr {$x - $half}] [expr {$plate_top - 1.0}] [expr {$x + $half}] [expr {$y + 0.9}]
    via via5 $x $y 1.0 1.0
    rect metal5 [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 2.0}] [expr {$y + 0.7}]
    via via4 [expr {$x + 1.4}] $y 0.3 0.3
    rect metal4 [expr {$x + 1.1}] [expr {$y - 0.3}] [expr {[trunk_x $net] + 0.3}] [expr {$y + 0.3}]
    via via3 [trunk_x $net] $y 0.3 0.3
    reach $net $y
}

# DRAWING
load pufica_out -silent
box 0 0 0 0

# vertical plan, from the substrate tie up to the well tie
set PTAP_Y 0.0
set NMOS_BUS_Y0 2.0
set NMOS_Y 8.0
set GATE_Y0 18.0
set PMOS_Y 27.0
set PMOS_BUS_Y0 48.5
set NTAP_Y 53.6

set PMOS_X 0.0
set PMOS_RIGHT [expr {$PMOS_X + [row_width $PMOS_ROW]}]
set WELL_LEFT [expr {$PMOS_X - $TIE_CLEAR - $TIE_W}]
set WELL_RIGHT [expr {$PMOS_RIGHT + $TIE_CLEAR + $TIE_W}]
set TRUNK_X0 [expr {$WELL_RIGHT + $WELL_EDGE + 1.5}]
set NMOS_X [expr {[trunk_x [lindex $TRUNKS end]] + 2.0}]

# ROWS
mos_row $PMOS_ROW $PMOS_X $PMOS_Y down $PMOS_BUSES $PMOS_BUS_Y0 [expr {$NTAP_Y + 0.5}]
set nmos_right [mos_row $NMOS_ROW $NMOS_X $NMOS_Y up $NMOS_BUSES $NMOS_BUS_Y0 [expr {$PTAP_Y + 0.5}]]

# TIES
# One substrate bar under the NMOS row keeps every finger within 16 um of a tie. The
# n-well has a tie bar above its bus channel, one at each end of the row and one below
# it, so that no p+ finger is more than 20 um from a well tie (LU.a).
tie psd psc [expr {$NMOS_X - $TIE_CLEAR}] $PTAP_Y [expr {$nmos_right + $TIE_CLEAR}] [expr {$PTAP_Y + $TIE_W}]
set bar_low [expr {$PMOS_Y - $TIE_CLEAR - $TIE_W}]
set bar_high [expr {$NTAP_Y + $TIE_W}]
tie nsd nsc $WELL_LEFT $NTAP_Y $WELL_RIGHT $bar_high
tie nsd nsc $WELL_LEFT $bar_low [expr {$WELL_LEFT + $TIE_W}] $bar_high
tie nsd nsc [expr {$WELL_RIGHT - $TIE_W}] $bar_low $WELL_RIGHT $bar_high
split_tie $WELL_LEFT $bar_low $WELL_RIGHT [expr {$bar_low + $TIE_W}] $JOGS(down)
rect nwell [expr {$WELL_LEFT - $WELL_EDGE}] [expr {$bar_low - $WELL_EDGE}] [expr {$WELL_RIGHT + $WELL_EDGE}] [expr {$bar_high + $WELL_EDGE}]

# BUSES
set index 0
foreach net $NMOS_BUSES {
    bus up,$net $net [expr {$NMOS_BUS_Y0 + $index * $BUS_PITCH}] $BUS_W
    incr index
}
set index 0
foreach net $PMOS_BUSES {
    bus down,$net $net [expr {$PMOS_BUS_Y0 + $index * $BUS_PITCH}] $BUS_W
    incr index
}
set index 0
foreach net $GATE_BUSES {
    bus gate,$net $net [expr {$GATE_Y0 + $index * $GATE_BUS_PITCH}] $GATE_BUS_W
    incr index
}

# MILLER NETWORK
# CC2 and CC1 side by side with tops aligned, RZ beside CC1 next to the trunks. The bottom
# plates (out) are joined in Metal5 and drop to the out trunk. Each top plate leaves on a
# TopMetal1 lead above the pair, cx one pad higher than cz so that the two Metal4 runs to
# the trunks do not cross.
set CAP_TOP [expr {$CC1_L + 1.2}]
set CC2_X 0.0
set CC1_X [expr {$CC2_X + $CC2_W + 1.2 + $CAP_GAP}]
set CC1_RIGHT [expr {$CC1_X + $CC1_W + 1.2}]
place CC2 $CC2_X [expr {$CAP_TOP - $CC2_L - 1.2}] sg13g2::cap_cmim CC2 w $CC2_W l $CC2_L
place CC1 $CC1_X 0 sg13g2::cap_cmim CC1 w $CC1_W l $CC1_L
rect metal5 [expr {$CC1_X - $CAP_GAP}] [expr {$CAP_TOP - $CC2_L - 1.2}] $CC1_X $CAP_TOP
rect metal5 $CC1_RIGHT 4.0 [expr {[trunk_x out] + 0.5}] 5.5
drop out [trunk_x out] 4.75
plate_lead cz [expr {$CC1_RIGHT - 4.0}] [expr {$CAP_TOP - 0.8}] [expr {$CAP_TOP + 1.5}]
plate_lead cx [expr {$CC1_X - $CAP_GAP - 4.0}] [expr {$CAP_TOP - 0.8}] [expr {$CAP_TOP + 3.5}]

# RZ stands between CC1 and the trunks, o1 on its upper head
set RZ_X [expr {$CC1_RIGHT + 1.5}]
place RZ $RZ_X $NMOS_Y sg13g2::rppd RZ w $RZ_W l $RZ_L bar 0 guard 0
foreach net {cz o1} head [list [expr {$NMOS_Y + 0.37}] [expr {$NMOS_Y + $RZ_L + 0.85}]] {
    rect metal2 [expr {$RZ_X + 1.0}] [expr {$head - 0.25}] [expr {[trunk_x $net] + 0.3}] [expr {$head + 0.25}]
    via via2 [trunk_x $net] $head 0.3 0.3
    reach $net $head
}

# TRUNKS AND PORTS
foreach net $TRUNKS {
    set x [trunk_x $net]
    rect metal3 [expr {$x - $TRUNK_W / 2}] [expr {$TRUNK_LOW($net) - 0.3}] [expr {$x + $TRUNK_W / 2}] [expr {$TRUNK_HIGH($net) + 0.3}]
    label_at $net metal3 [expr {$x - $TRUNK_W / 2}] [expr {$TRUNK_HIGH($net) - 0.3}] [expr {$x + $TRUNK_W / 2}] [expr {$TRUNK_HIGH($net) + 0.3}]
}
label_at vss metal1 [expr {$NMOS_X}] [expr {$PTAP_Y + 0.2}] [expr {$NMOS_X + 1.0}] [expr {$PTAP_Y + 0.8}]
label_at vdd metal1 [expr {$PMOS_X}] [expr {$NTAP_Y + 0.2}] [expr {$PMOS_X + 1.0}] [expr {$NTAP_Y + 0.8}]

select top cell
save pufica_out
gds write pufica_out.gds
quit -noprompt
