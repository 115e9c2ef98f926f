# DEVICE SIZES
set SWITCH_W 8.0          ;# finger of MS10 and MS20, two fingers each, 16 um
set SWITCH_L 0.45
set NMOS_W 1.0            ;# inverter devices, minimum, they drive gates only
set PMOS_W 2.0
set INVERTER_L 0.45

# PITCHES AND CLEARANCES
set UNIT_GAP 0.5          ;# thick-oxide markers of neighbours overlap, so no TGO notch
set BUS_W 0.6
set BUS_PITCH 1.1
set TRUNK_W 0.6           ;# vertical trunks, Metal3
set TRUNK_PITCH 1.5
set TRUNK_CLEAR 1.5       ;# tap trunks to the switch pair, mirrored about fbg
set BLOCK_GAP 3.5         ;# switch pair to the inverters
set TIE_W 1.0
set TIE_CLEAR 1.5         ;# tie to device diffusion, outside the TGO marker
set WELL_MARGIN 1.0       ;# NWell beyond the n+ tie

# The generator's fingers: a 0.26 um Metal1 stripe on each diffusion, every L + 0.38 um
set STRIPE_OFFSET 0.15
set STRIPE_GAP 0.38

# SWITCH PAIR
# fbg takes the middle diffusion of each switch and runs up the centre line between
# them, tap10 and tap20 the outer ones with their trunks mirrored about it, so the two
# switches give fbg the same junction, overlap and channel charge.
set SWITCHES {{MS10 tap10 g20b} {MS20 tap20 g20d}}

# INVERTERS: input, output
set INVERTERS {{G1 g20 g20b} {G2 g20b g20d} {E1 en enb} {E2 enb ena}}

# channel buses between the NMOS and PMOS rows, lowest first
set CHANNEL {g20b g20d g20 en enb ena}
set TRUNKS {vss vdd g20 en g20b g20d enb ena}
set PORTS {vdd vss g20 en tap10 tap20 fbg g20b g20d enb ena}

# HELPERS
source [file join [file dirname [info script]] paint.tcl]

# Metal1 up to Metal3 in one stack
proc stack {x y} {
    via via1 $x $y
    via via2 $x $y 0.3 0.3
    via metal2 $x $y 0.4 0.4
}

proc channel_y {net} {
    global CHANNEL BUS_PITCH CHANNEL_LOW
    return [expr {$CHANNEL_LOW + [lsearch $CHANNEL $net] * $BUS_PITCH}]
}

# a channel bus from x to its trunk
proc bus {net x} {
    global BUS_W
    set y [channel_y $net]
    rect metal2 [expr {$x - 0.3}] [expr {$y - $BUS_W / 2}] [expr {[trunk_x $net] + 0.3}] [expr {$y + $BUS_W / 2}]
    via via2 [trunk_x $net] $y 0.3 0.3
    reach $net $y
}

# DRAWING
load pufica_sel -silent
box 0 0 0 0

set switch_w [expr {2 * $SWITCH_L + 1.06}]
set switch_pitch [expr {$switch_w + $UNIT_GAP}]
set centre [expr {$switch_w + $UNIT_GAP / 2}]
set CHANNEL_LOW [expr {$SWITCH_W + 0.55 + 1.0}]
set inverter_w [expr {$INVERTER_L + 0.68}]
set inverter_pitch [expr {$inverter_w + $UNIT_GAP}]
set inverter_x0 [expr {2 * $switch_w + $UNIT_GAP + $TRUNK_CLEAR + $BLOCK_GAP}]
set inverters_right [expr {$inverter_x0 + [llength $INVERTERS] * $inverter_pitch - $UNIT_GAP}]
set TRUNK_X0 [expr {$inverters_right + 2.5}]

# SWITCHES
# MS20 is MS10 mirrored about the centre line; each has its tap on the outer stripes.
set bus_tap [expr {0.25 + 1.5}]
set bus_fbg [expr {0.25 + $SWITCH_W / 2}]
set index 0
foreach switch $SWITCHES side {-1 1} {
    lassign $switch name tap gate
    set x [expr {$index * $switch_pitch}]
    place $name $x 0 sg13g2::sg13_hv_nmos $name w $SWITCH_W l $SWITCH_L nf 2 guard 0 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 conn_gates 1
    set stripes {}
    foreach k {0 1 2} { lappend stripes [expr {$x + $STRIPE_OFFSET + $k * ($SWITCH_L + $STRIPE_GAP)}] }
    lassign $stripes first middle last

    # tap bus out to its trunk, fbg across the middle stripe
    set trunk [expr {$centre + $side * ($switch_w + $UNIT_GAP / 2 + $TRUNK_CLEAR)}]
    set TAP_X($tap) $trunk
    rect metal2 [expr {min($trunk, $first) - 0.2}] [expr {$bus_tap - $BUS_W / 2}] \
        [expr {max($trunk, $last) + 0.2}] [expr {$bus_tap + $BUS_W / 2}]
    via via1 $first $bus_tap 0.2 0.4
    via via1 $last $bus_tap 0.2 0.4
    via via1 $middle $bus_fbg 0.2 0.4
    via via2 $trunk $bus_tap 0.3 0.3

    # gate strip up to its channel bus
    set y [channel_y $gate]
    rect metal1 [expr {$middle - 0.15}] [expr {$SWITCH_W + 0.32}] [expr {$middle + 0.15}] [expr {$y + 0.25}]
    via via1 $middle $y
    bus $gate [expr {$middle - 0.3}]
    incr index
}
rect metal2 [expr {$STRIPE_OFFSET + $SWITCH_L + $STRIPE_GAP - 0.3}] [expr {$bus_fbg - $BUS_W / 2}] \
    [expr {$switch_pitch + $STRIPE_OFFSET + $SWITCH_L + $STRIPE_GAP + 0.3}] [expr {$bus_fbg + $BUS_W / 2}]
via via2 $centre $bus_fbg 0.3 0.3
set TAP_X(fbg) $centre
foreach net {tap10 fbg tap20} {
    set y [expr {$net eq "fbg" ? $bus_fbg : $bus_tap}]
    set x $TAP_X($net)
    rect metal3 [expr {$x - $TRUNK_W / 2}] [expr {$y - 0.3}] [expr {$x + $TRUNK_W / 2}] [expr {$y + 1.5}]
    box [expr {$x - $TRUNK_W / 2}] [expr {$y + 0.9}] [expr {$x + $TRUNK_W / 2}] [expr {$y + 1.5}]
    label $net c metal3
    port make [expr {[lsearch $PORTS $net] + 1}]
}

# INVERTERS
# NMOS gates face up and PMOS gates down, into the channel. The gate riser is Metal1,
# the output riser Metal3 on the drains' left stripes.
set pmos_y [expr {[channel_y [lindex $CHANNEL end]] + 0.25 + 1.0 - 0.32}]
set index 0
foreach inverter $INVERTERS {
    lassign $inverter name input output
    set x [expr {$inverter_x0 + $index * $inverter_pitch}]
    place MN$name $x 0 sg13g2::sg13_hv_nmos MN$name w $NMOS_W l $INVERTER_L nf 1 guard 0 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 conn_gates 1
    place MP$name [expr {$x - 0.62}] $pmos_y sg13g2::sg13_hv_pmos MP$name w $PMOS_W l $INVERTER_L nf 1 guard 0 \
        topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 conn_gates 1
    set drain [expr {$x + $STRIPE_OFFSET}]
    set source [expr {$drain + $INVERTER_L + $STRIPE_GAP}]

    # gate riser from the NMOS gate strip to the PMOS one, tapped by the input's bus
    set riser [expr {$x + 0.64}]
    rect metal1 [expr {$riser - 0.14}] [expr {$NMOS_W + 0.32}] [expr {$riser + 0.14}] [expr {$pmos_y + 0.48}]
    via via1 $riser [channel_y $input]
    bus $input [expr {$riser - 0.3}]

    # output riser between the drains, tapped by the output's bus
    set low [expr {0.68}]
    set high [expr {$pmos_y + 0.62 + $PMOS_W / 2}]
    stack $drain $low
    stack $drain $high
    rect metal3 [expr {$drain - 0.15}] [expr {$low - 0.15}] [expr {$drain + 0.15}] [expr {$high + 0.15}]
    via via2 $drain [channel_y $output] 0.3 0.3
    bus $output [expr {$drain - 0.3}]

    # sources to the tie bars
    rect metal1 [expr {$source - 0.13}] [expr {-$TIE_CLEAR - 0.5}] [expr {$source + 0.13}] 0.5
    rect metal1 [expr {$source - 0.13}] [expr {$pmos_y + 2.0}] [expr {$source + 0.13}] [expr {$pmos_y + 0.62 + $PMOS_W + $TIE_CLEAR + 0.5}]
    incr index
}

# TIES
# p+ under both rows to vss, n+ over the PMOS row to vdd in one NWell
set tie_left [expr {-$TRUNK_CLEAR - 1.0}]
tie psd psc $tie_left [expr {-$TIE_CLEAR - $TIE_W}] [expr {$inverters_right + 0.5}] -$TIE_CLEAR
set ntie_low [expr {$pmos_y + 0.62 + $PMOS_W + $TIE_CLEAR}]
set well_left [expr {$inverter_x0 - 0.62 - $WELL_MARGIN}]
set well_right [expr {$inverters_right + 0.62 + $WELL_MARGIN}]
rect nwell $well_left $pmos_y $well_right [expr {$ntie_low + $TIE_W + $WELL_MARGIN}]
tie nsd nsc [expr {$well_left + $WELL_MARGIN}] $ntie_low [expr {$well_right - $WELL_MARGIN}] [expr {$ntie_low + $TIE_W}]

# tie bars to their trunks
foreach net {vss vdd} y [list [expr {-$TIE_CLEAR - $TIE_W / 2}] [expr {$ntie_low + $TIE_W / 2}]] {
    rect metal1 [expr {$inverters_right}] [expr {$y - 0.3}] [expr {[trunk_x $net] + 0.3}] [expr {$y + 0.3}]
    stack [trunk_x $net] $y
    reach $net $y
}

# TRUNKS AND PORTS
trunks

select top cell
save pufica_sel
gds write pufica_sel.gds
quit -noprompt
