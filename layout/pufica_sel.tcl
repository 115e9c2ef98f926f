# DEVICE SIZES
set SWITCH_W 8.0          ;# finger of MS10 and MS20, two fingers each, 16 um
set SWITCH_L 0.45
set NMOS_W 1.0            ;# inverter devices, minimum, they drive gates only
set PMOS_W 2.0
set INVERTER_L 0.45
set QUIET_W 0.5           ;# RQ, 250 kOhm in twenty units of 24 um, no matching needed
set QUIET_L 24.0
set QUIET_UNITS 20
set CQ_W 26.0             ;# CQ1 and CQ2, 2.06 pF together
set PLATE_STRIP 2.0       ;# TopMetal1 leads off the top plates, above the 1.64 um minimum

# PITCHES AND CLEARANCES
set UNIT_GAP 0.5          ;# thick-oxide markers of neighbours overlap, so no TGO notch
set BUS_W 0.6
set BUS_PITCH 1.1
set TRUNK_W 0.6           ;# vertical trunks, Metal3
set TRUNK_PITCH 1.5
set TRUNK_CLEAR 1.5       ;# tap trunks to the switch pair, mirrored about fbg
set BLOCK_GAP 2.0         ;# switch pair to the inverters
set WELL_SPLIT 1.5        ;# extra gap between the g20 and en inverters, for two wells
set RES_PITCH 1.5
set CAP_GAP 2.0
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
set inverters_right [expr {$inverter_x0 + [llength $INVERTERS] * $inverter_pitch - $UNIT_GAP + $WELL_SPLIT}]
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
set QUIET_Y [expr {$pmos_y + 0.62 + $PMOS_W + 0.7}]
set index 0
foreach inverter $INVERTERS {
    lassign $inverter name input output
    set x [expr {$inverter_x0 + $index * $inverter_pitch + ($index >= 2 ? $WELL_SPLIT : 0)}]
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

    # sources to the tie bars, the mode inverters' PMOS to the quiet supply above the row
    rect metal1 [expr {$source - 0.13}] [expr {-$TIE_CLEAR - 0.5}] [expr {$source + 0.13}] 0.5
    rect metal1 [expr {$source - 0.13}] [expr {$pmos_y + 2.0}] [expr {$source + 0.13}] [expr {$pmos_y + 0.62 + $PMOS_W + $TIE_CLEAR + 0.5}]
    if {[string match G* $name]} {
        via via1 $source $QUIET_Y
        lappend quiet_sources $source
        set split_left [expr {$x + $inverter_w + 0.62}]
    } elseif {![info exists split_right]} {
        set split_right [expr {$x - 0.62}]
    }
    incr index
}

# TIES
# p+ under both rows to vss. The g20 inverters' PMOS sit in an NWell of their own on vq
# and the en inverters' in one on vdd, so that neither source forward-biases into its
# well while vq lags a falling or rising vdd. Each well has its n+ tie bar, which the
# sources' strips reach.
set tie_left [expr {-$TRUNK_CLEAR - 1.0}]
tie psd psc $tie_left [expr {-$TIE_CLEAR - $TIE_W}] [expr {$inverters_right + 0.5}] -$TIE_CLEAR
set ntie_low [expr {$pmos_y + 0.62 + $PMOS_W + $TIE_CLEAR}]
set well_top [expr {$ntie_low + $TIE_W + $WELL_MARGIN}]
set well_left [expr {$inverter_x0 - 0.62 - $WELL_MARGIN}]
set well_right [expr {$inverters_right + 0.62 + $WELL_MARGIN}]
rect nwell $well_left $pmos_y $split_left $well_top
rect nwell $split_right $pmos_y $well_right $well_top
tie nsd nsc [expr {$well_left + $WELL_MARGIN}] $ntie_low [expr {$split_left - 0.62}] [expr {$ntie_low + $TIE_W}]
tie nsd nsc [expr {$split_right + 0.62}] $ntie_low [expr {$well_right - $WELL_MARGIN}] [expr {$ntie_low + $TIE_W}]

# tie bars to their trunks
foreach net {vss vdd} y [list [expr {-$TIE_CLEAR - $TIE_W / 2}] [expr {$ntie_low + $TIE_W / 2}]] {
    rect metal1 [expr {$inverters_right}] [expr {$y - 0.3}] [expr {[trunk_x $net] + 0.3}] [expr {$y + 0.3}]
    stack [trunk_x $net] $y
    reach $net $y
}

# QUIET MODE SUPPLY
# RQ stands right of the trunks as a meander of units joined at alternate heads, vq at
# the first unit and vdd at the last. CQ1 and CQ2 lie above, bottom plates (vss) bridged
# and dropped to the vss trunk, top plates (vq) on TopMetal1 leads to a bar. vq rises in
# Metal3 left of the trunks from the inverters' sources to the bar.
set riser [expr {$TRUNK_X0 - 1.25}]
rect metal2 [expr {[lindex $quiet_sources 0] - 0.15}] [expr {$QUIET_Y - 0.15}] [expr {$riser + 0.15}] [expr {$QUIET_Y + 0.15}]
via via2 $riser $QUIET_Y 0.3 0.3

set res_x0 [expr {[trunk_x [lindex $TRUNKS end]] + 2.5}]
set head(bottom) 0.19
set head(top) [expr {$QUIET_L + 0.86 - 0.19}]
for {set unit 0} {$unit < $QUIET_UNITS} {incr unit} {
    set x [expr {$res_x0 + $unit * $RES_PITCH}]
    place RQ $x 0 sg13g2::rppd RQ$unit w $QUIET_W l $QUIET_L bar 0 guard 0
    if {$unit < $QUIET_UNITS - 1} {
        set y $head([expr {$unit % 2 ? "top" : "bottom"}])
        rect metal2 [expr {$x + 0.07}] [expr {$y - 0.185}] [expr {$x + $RES_PITCH + 0.43}] [expr {$y + 0.185}]
    }
}
set vq_y [expr {$head(top) + 1.5}]
set vdd_y [expr {$vq_y + 1.2}]
set last [expr {$res_x0 + ($QUIET_UNITS - 1) * $RES_PITCH + 0.25}]
rect metal2 [expr {$res_x0 + 0.1}] [expr {$head(top) - 0.2}] [expr {$res_x0 + 0.4}] [expr {$vq_y + 0.15}]
rect metal2 [expr {$riser - 0.15}] [expr {$vq_y - 0.15}] [expr {$res_x0 + 0.4}] [expr {$vq_y + 0.15}]
via via2 $riser $vq_y 0.3 0.3
rect metal2 [expr {$last - 0.15}] [expr {$head(top) - 0.2}] [expr {$last + 0.15}] [expr {$vdd_y + 0.15}]
rect metal2 [expr {[trunk_x vdd] - 0.15}] [expr {$vdd_y - 0.15}] [expr {$last + 0.15}] [expr {$vdd_y + 0.15}]
via via2 [trunk_x vdd] $vdd_y 0.3 0.3
reach vdd $vdd_y

set cap_y [expr {$vdd_y + 3.0}]
set cap_x1 $tie_left
lassign [cap_pair CQ {CQ1 CQ2} $CQ_W $cap_x1 $cap_y $CAP_GAP] cap_x2 cap_size lead_y
set drop_y [expr {$cap_y - 1.0}]
rect metal5 [expr {[trunk_x vss] - 0.5}] [expr {$drop_y - 0.5}] [expr {[trunk_x vss] + 0.5}] [expr {$cap_y + 0.5}]
via via4 [trunk_x vss] [expr {$drop_y + 0.35}] 0.3 0.3
rect metal4 [expr {[trunk_x vss] - 0.3}] [expr {$drop_y - 0.65}] [expr {[trunk_x vss] + 0.3}] [expr {$drop_y + 0.65}]
via via3 [trunk_x vss] [expr {$drop_y - 0.35}] 0.3 0.3
reach vss [expr {$drop_y - 0.35}]

set half [expr {$PLATE_STRIP / 2}]
rect metal6 [expr {$cap_x1 + $cap_size / 2 - $half}] [expr {$lead_y - 0.9}] [expr {$cap_x2 + $cap_size / 2 + $half}] [expr {$lead_y + 0.9}]
via via5 $riser $lead_y 1.0 1.0
rect metal5 [expr {$riser - 0.7}] [expr {$lead_y - 0.7}] [expr {$riser + 0.7}] [expr {$lead_y + 0.7}]
via via4 $riser [expr {$lead_y - 0.35}] 0.3 0.3
rect metal4 [expr {$riser - 0.3}] [expr {$lead_y - 1.0}] [expr {$riser + 0.3}] [expr {$lead_y + 0.3}]
via via3 $riser [expr {$lead_y - 0.7}] 0.3 0.3
rect metal3 [expr {$riser - 0.15}] [expr {$QUIET_Y - 0.3}] [expr {$riser + 0.15}] [expr {$lead_y - 0.4}]
box [expr {$riser - 0.15}] [expr {$vq_y + 1.0}] [expr {$riser + 0.15}] [expr {$vq_y + 1.3}]
label vq c metal3

# TRUNKS AND PORTS
trunks

select top cell
save pufica_sel
gds write pufica_sel.gds
quit -noprompt
