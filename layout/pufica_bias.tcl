# DEVICE SIZES
# MOS widths are per finger, as the generator takes them
set MULT_W 20.0           ;# multiplier unit: Mref is two, MN8 two, MN10 one, MN2 eight
set MULT_L 4.0
set CASCODE_W 10.0        ;# MNC1, two fingers
set CASCODE_L 1.0
set NARROW_W 10.0         ;# MNC2, MN7, MSENSE
set FOLD_CASCODE_W 5.0    ;# MN3, MN5, MN9
set TRIODE_W 1.7          ;# MN4, MN6
set TRIODE_L 3.0
set START_W 1.0           ;# Mstart
set DETECT_W 17.0         ;# MNXS, MNL
set SWITCH_NW 1.0         ;# MND1 to MND5
set SWITCH_PW 2.0         ;# MPD1 to MPD3, MPUEN
set SWITCH_L 0.45
set MIRROR_W 10.0         ;# MP1 and MP2 two units each, MP3 one
set MIRROR_L 2.0
set SOURCE_W 22.5         ;# MP6 two units, MPX one
set TRIODE_PW 3.6         ;# MP4
set PCASCODE_W 10.0       ;# MPC1 and MPC2 two units each, MP5 one
set LOAD_W 20.0           ;# MP7, MPL
set PULLUP_W 1.0          ;# MPU
set PULLUP_L 80.0

# Split rppd units are shortened by 0.27 um for each added pair of heads (2 x 17.5 Ohm
# at 2 um wide), so each string keeps the schematic's resistance. LVS sums the lengths,
# which stay within 0.8 % of the schematic's.
set RES_W 2.0
set SOURCE_RL 39.205      ;# R3 and RX in four units, R5 in two
set REPLICA_RL 38.27      ;# R2 and R4 in two units
set SENSE_RL 18.465       ;# RS in two units
set CASCODE_RL 35.785     ;# RC in five units
set CPC_W 26.0            ;# CPC1 and CPC2, vpc to vdd, 2.06 pF together
set PLATE_STRIP 2.0       ;# TopMetal1 leads off the top plates, above the 1.64 um minimum
set CAP_GAP 2.0

# PITCHES AND CLEARANCES
set NGAP 0.5              ;# thick-oxide markers of neighbours overlap
set PGAP 0.34             ;# pSD of neighbours overlaps as well
set RES_GAP 1.0
set GROUP_GAP 2.0         ;# between resistor groups
set STRAP_W 0.2           ;# Metal2 from a terminal up to its track
set TRACK_W 0.3           ;# Metal3 tracks in the channels
set TRACK_PITCH 0.8
set TRUNK_W 0.3           ;# Metal4 trunks right of the rows
set TRUNK_PITCH 0.8
set TIE_W 1.0
set TIE_CLEAR 1.5         ;# tie to diffusion, outside the thick-oxide marker
set WELL_OVER 0.62        ;# n-well beyond an n-well tie

# UNIT KINDS
# kind: type finger width, length, fingers
array set KINDS [list \
    MULT    [list nmos $MULT_W $MULT_L 1] \
    CASCODE [list nmos $CASCODE_W $CASCODE_L 2] \
    NARROW  [list nmos $NARROW_W $CASCODE_L 1] \
    FOLDC   [list nmos $FOLD_CASCODE_W $CASCODE_L 1] \
    TRIODE  [list nmos $TRIODE_W $TRIODE_L 1] \
    START   [list nmos $START_W $CASCODE_L 1] \
    DETECT  [list nmos $DETECT_W $MULT_L 1] \
    NSWITCH [list nmos $SWITCH_NW $SWITCH_L 1] \
    MIRROR  [list pmos $MIRROR_W $MIRROR_L 1] \
    SOURCE  [list pmos $SOURCE_W $MIRROR_L 1] \
    PTRIODE [list pmos $TRIODE_PW $MIRROR_L 1] \
    PCASC   [list pmos $PCASCODE_W $CASCODE_L 1] \
    LOAD    [list pmos $LOAD_W $CASCODE_L 1] \
    PSWITCH [list pmos $SWITCH_PW $SWITCH_L 1] \
    PULLUP  [list pmos $PULLUP_W $PULLUP_L 1]]

# unit: kind, gate, then the diffusions from the left
array set UNITS {
    MN2    {MULT vbt s2 a2}
    Mref   {MULT vbt vss vbt}
    MN8    {MULT vbt vss b2}
    MN10   {MULT vbt vss o2}
    DN     {MULT vss vss vss}
    MNC1   {CASCODE vnc vbt vnc vbt}
    MNC2   {NARROW vnc a2 vpc}
    MN7    {NARROW vbnc b2 vbp}
    MSENSE {NARROW vbt vss sx}
    MN3    {FOLDC vbnc n1 vbnc}
    MN5    {FOLDC vbnc k1 vbpc}
    MN9    {FOLDC vbnc o2 vbpo}
    MN4    {TRIODE vbnc n2 n1}
    MN6    {TRIODE vbnc k2 k1}
    Mstart {START sx vbt vpg}
    MNXS   {DETECT vbt vss rdy}
    MNL    {DETECT vbt vss ldy}
    MND1   {NSWITCH enb vss vbt}
    MND2   {NSWITCH enb vss vbnc}
    MND3   {NSWITCH enb vss rdy}
    MND4   {NSWITCH enb vss sx}
    MND5   {NSWITCH enb vss ldy}
    MP1    {MIRROR vpg vdd t1}
    MP2    {MIRROR vpg vdd t2}
    MP3    {MIRROR vpg vdd vbnc}
    DP     {MIRROR vdd vdd vdd}
    MP6    {SOURCE vbp b1 vbp}
    MPX    {SOURCE vbp x1 rdy}
    MP4    {PTRIODE vbpc c1 c2}
    MPC1   {PCASC vpc t1 vnc}
    MPC2   {PCASC vpc t2 vpg}
    MP5    {PCASC vbpc c2 vbpc}
    DPC    {PCASC vdd vdd vdd}
    MP7    {LOAD vbpo vdd vbpo}
    MPL    {LOAD vbpo vdd ldy}
    MPD1   {PSWITCH ena vdd vpg}
    MPD2   {PSWITCH ena vdd vbp}
    MPD3   {PSWITCH rdy vdd vbpo}
    MPUEN  {PSWITCH enb vdd su}
    MPU    {PULLUP vss su sx}
}

# MOS ROWS, BOTTOM UP
# The multiplier's NMOS is one common centroid about MN10: MN2's eight units, Mref's two
# and MN8's two are symmetric about it. MP1 and MP2 (with MP3) and MPC1 and MPC2 (with
# MP5) are mirrored pairs in the same way. MN3 and MN5, and MN4 and MN6, sit side by side.
set ROWS {
    {nmos {DN MN2 MN2 MN8 MN2 MN2 Mref MN10 Mref MN2 MN2 MN8 MN2 MN2 DN}}
    {nmos {MNC1 MNC2 MN7 MN9 MN3 MN5 MN4 MN6 MNXS MNL MSENSE Mstart MND1 MND2 MND3 MND4 MND5}}
    {pmos {DP MP1 MP2 MP3 MP2 MP1 DP MP6 MPX MP6 MP4 MPD1 MPD2 MPD3 MPUEN}}
    {pmos {DPC MPC1 MPC2 MP5 MPC2 MPC1 DPC MP7 MPL MPU}}
}

# RESISTOR GROUPS
# unit: length, top net, bottom net. Joints between units of one string are named
# with a dot; they are no nets of the schematic and stay unlabelled.
# R3 and RX interleave about a common centre, as do R2 and R4.
set RES_GROUPS {
    {{SOURCE vss vss} {SOURCE vdd r3.1} {SOURCE vdd rx.1} {SOURCE r3.2 r3.1}
     {SOURCE rx.2 rx.1} {SOURCE rx.2 rx.3} {SOURCE r3.2 r3.3} {SOURCE x1 rx.3}
     {SOURCE c1 r3.3} {SOURCE vdd r5.1} {SOURCE b1 r5.1} {SOURCE vss vss}}
    {{REPLICA vss vss} {REPLICA n2 r2.1} {REPLICA k2 r4.1} {REPLICA vss r4.1}
     {REPLICA vss r2.1} {REPLICA vss vss}}
    {{SENSE vss vss} {SENSE s2 rs.1} {SENSE vss rs.1} {SENSE vss vss}}
    {{CASCODE vss vss} {CASCODE vpg rc.1} {CASCODE rc.2 rc.1} {CASCODE rc.2 rc.3}
     {CASCODE rc.4 rc.3} {CASCODE rc.4 vpc} {CASCODE vss vss}}
}

set PORTS {vdd vss vbt vbp vbpc vbnc vbpo ena enb ldy}

# HELPERS
source [file join [file dirname [info script]] paint.tcl]

# A channel holds one Metal3 track a net above a row. The span of each track and the
# channels that each net reaches are kept for the tracks and trunks drawn at the end.
proc open_channel {name nets y0} {
    global CHANNEL_NETS CHANNEL_Y TRACK_PITCH
    set CHANNEL_NETS($name) $nets
    set CHANNEL_Y($name) $y0
    return [expr {$y0 + [llength $nets] * $TRACK_PITCH + 0.6}]
}

proc track_y {channel net} {
    global CHANNEL_NETS CHANNEL_Y TRACK_PITCH
    set index [lsearch -exact $CHANNEL_NETS($channel) $net]
    if {$index < 0} { error "no track for $net in channel $channel" }
    return [expr {$CHANNEL_Y($channel) + 0.5 + $index * $TRACK_PITCH}]
}

# Metal2 strap from y to the net's track, with its via2
proc strap {channel net x y} {
    global STRAP_W TRACK_FROM TRACK_TO
    set track [track_y $channel $net]
    set over [expr {$track > $y ? 0.15 : -0.15}]
    rect metal2 [expr {$x - $STRAP_W / 2}] [expr {$y - $over}] [expr {$x + $STRAP_W / 2}] [expr {$track + $over}]
    via via2 $x $track
    set key $channel,$net
    if {![info exists TRACK_FROM($key)] || $x < $TRACK_FROM($key)} { set TRACK_FROM($key) $x }
    if {![info exists TRACK_TO($key)] || $x > $TRACK_TO($key)} { set TRACK_TO($key) $x }
}

# nets of a row in order of first use
proc row_nets {units} {
    global UNITS
    set nets {}
    foreach unit $units {
        foreach net [lrange $UNITS($unit) 1 end] {
            if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
        }
    }
    return $nets
}

proc kind_size {kind} {
    global KINDS
    lassign $KINDS($kind) type w l nf
    return [list [expr {0.3 + $nf * ($l + 0.38)}] $w]
}

# MOS ROW
# Units sit on a common diffusion baseline with their gate contacts on top. Every
# diffusion stripe rises in Metal2 straight to its track in the channel above, and each
# gate rises in Metal1 above its poly and then in Metal2 between the stripes. The
# generator puts the diffusion 0.18 um above an NMOS cell's corner and 0.62 um inside
# a PMOS cell's n-well.
proc mos_row {index type units y_diff channel} {
    global KINDS UNITS NGAP PGAP
    set gap [expr {$type eq "nmos" ? $NGAP : $PGAP}]
    set x 0.0
    set count 0
    foreach unit $units {
        set nets $UNITS($unit)
        set kind [lindex $nets 0]
        lassign $KINDS($kind) ktype w l nf
        if {$ktype ne $type} { error "$unit is no $type" }
        lassign [kind_size $kind] width height
        if {$type eq "nmos"} {
            set cell_x $x
            set cell_y [expr {$y_diff - 0.18}]
        } else {
            set cell_x [expr {$x - 0.62}]
            set cell_y [expr {$y_diff - 0.62}]
        }
        place $kind $cell_x $cell_y sg13g2::sg13_hv_$type $unit$index$count w $w l $l nf $nf \
            guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1

        set pitch [expr {$l + 0.38}]
        set k 0
        foreach net [lrange $nets 2 end] {
            set stripe [expr {$x + 0.15 + $k * $pitch}]
            set y [expr {$y_diff + $w - 0.3}]
            via via1 $stripe $y 0.2 0.2
            strap $channel $net $stripe $y
            incr k
        }
        set gate [expr {$x + 0.15 + $pitch / 2}]
        set top [expr {$y_diff + $w}]
        rect metal1 [expr {$gate - 0.15}] [expr {$top + 0.14}] [expr {$gate + 0.15}] [expr {$top + 0.9}]
        via via1 $gate [expr {$top + 0.75}]
        strap $channel [lindex $nets 1] $gate [expr {$top + 0.75}]

        set x [expr {$x + $width + $gap}]
        incr count
    }
    return [expr {$x - $gap}]
}

# RESISTOR GROUPS
# Bodies stand side by side on one baseline. Top heads rise to the channel above, bottom
# heads fall to the channel below. A dummy's heads are shorted along its body and tied
# to vss from the top.
proc resistor_groups {groups x0 y0 above below} {
    global RES_W RES_GAP GROUP_GAP
    set x $x0
    set count 0
    foreach group $groups {
        foreach unit $group {
            lassign $unit kind top bottom
            global ${kind}_RL
            set l [set ${kind}_RL]
            place R$kind $x $y0 sg13g2::rppd R$count w $RES_W l $l bar 0 guard 0
            set head_bottom [expr {$y0 + 0.19}]
            set head_top [expr {$y0 + $l + 0.865 - 0.19}]
            set middle [expr {$x + $RES_W / 2}]
            strap $above $top $middle $head_top
            if {$top eq "vss" && $bottom eq "vss"} {
                rect metal2 [expr {$x + 0.07}] $head_bottom [expr {$x + 0.57}] $head_top
            } else {
                strap $below $bottom $middle $head_bottom
            }
            set x [expr {$x + $RES_W + $RES_GAP}]
            incr count
        }
        set x [expr {$x + $GROUP_GAP}]
    }
    return [expr {$x - $GROUP_GAP - $RES_GAP}]
}

# Tie bars below and above a row, joined by a bar on its left, which rises to the
# channel's tie net. NMOS rows get p+ substrate ties, PMOS rows n+ ties in their well.
proc tie_frame {type x1 x2 y_low y_high channel} {
    global TIE_W TIE_CLEAR
    if {$type eq "nmos"} {
        set diffusion psd
        set contact psc
        set net vss
    } else {
        set diffusion hvnsd
        set contact hvnsc
        set net vdd
    }
    set left [expr {$x1 - $TIE_CLEAR - $TIE_W}]
    set right [expr {$x2 + $TIE_CLEAR}]
    set bottom [expr {$y_low - $TIE_CLEAR - $TIE_W}]
    set top [expr {$y_high + $TIE_CLEAR}]
    tie $diffusion $contact $left $bottom [expr {$right + $TIE_W}] [expr {$bottom + $TIE_W}]
    tie $diffusion $contact $left $top [expr {$right + $TIE_W}] [expr {$top + $TIE_W}]
    tie $diffusion $contact $left $bottom [expr {$left + $TIE_W}] [expr {$top + $TIE_W}]
    set x [expr {$left + $TIE_W / 2}]
    set y [expr {$top + $TIE_W / 2}]
    via via1 $x $y 0.2 0.2
    strap $channel $net $x $y
    return [list $left $bottom [expr {$right + $TIE_W}] [expr {$top + $TIE_W}]]
}

# DRAWING
load pufica_bias -silent
box 0 0 0 0

# resistor groups between two channels
set top_nets {}
set bottom_nets {}
foreach group $RES_GROUPS {
    foreach unit $group {
        lassign $unit kind top bottom
        if {[lsearch -exact $top_nets $top] < 0} { lappend top_nets $top }
        if {$top ne "vss" || $bottom ne "vss"} {
            if {[lsearch -exact $bottom_nets $bottom] < 0} { lappend bottom_nets $bottom }
        }
    }
}
set y [open_channel below $bottom_nets 0.0]
set RES_Y [expr {$y + 0.5}]
set RES_HIGH [expr {$RES_Y + $SOURCE_RL + 0.865}]
set y [open_channel above $top_nets [expr {$RES_HIGH + 0.5}]]
set right [resistor_groups $RES_GROUPS 0.0 $RES_Y above below]

# MOS rows, each framed by its ties, with its channel above
set index 0
foreach row $ROWS {
    lassign $row type units
    set height 0
    foreach unit $units {
        set height [expr {max($height, [lindex [kind_size [lindex $UNITS($unit) 0]] 1])}]
    }
    set y_diff [expr {$y + $TIE_W + 2 * $TIE_CLEAR}]
    set y_high [expr {$y_diff + $height + 0.9}]
    set channel row$index
    set frame_top [expr {$y_high + $TIE_CLEAR + $TIE_W}]
    set nets [row_nets $units]
    set tie_net [expr {$type eq "nmos" ? "vss" : "vdd"}]
    if {[lsearch -exact $nets $tie_net] < 0} { lappend nets $tie_net }
    open_channel $channel $nets [expr {$frame_top + 0.3}]
    set row_right [mos_row $index $type $units $y_diff $channel]
    set frame [tie_frame $type 0.0 $row_right $y_diff $y_high $channel]
    if {$type eq "pmos"} {
        lassign $frame x1 y1 x2 y2
        rect nwell [expr {$x1 - $WELL_OVER}] [expr {$y1 - $WELL_OVER}] [expr {$x2 + $WELL_OVER}] [expr {$y2 + $WELL_OVER}]
    }
    set right [expr {max($right, [lindex $frame 2])}]
    set y [expr {[track_y $channel [lindex $CHANNEL_NETS($channel) end]] + 1.0}]
    incr index
}

# TRACKS AND TRUNKS
# A net in more than one channel gets a Metal4 trunk right of the rows; the others stay
# on their track.
set TRUNK_X0 [expr {$right + 2.0}]
set TRUNKS {}
foreach channel [array names CHANNEL_NETS] {
    foreach net $CHANNEL_NETS($channel) {
        lappend reached($net) $channel
    }
}
foreach net [lsort [array names reached]] {
    if {[llength $reached($net)] > 1} { lappend TRUNKS $net }
}

proc trunk_x {net} {
    global TRUNKS TRUNK_X0 TRUNK_PITCH
    return [expr {$TRUNK_X0 + [lsearch -exact $TRUNKS $net] * $TRUNK_PITCH}]
}

foreach channel [array names CHANNEL_NETS] {
    foreach net $CHANNEL_NETS($channel) {
        if {![info exists TRACK_FROM($channel,$net)]} continue
        set y [track_y $channel $net]
        set from [expr {$TRACK_FROM($channel,$net) - 0.15}]
        if {[lsearch -exact $TRUNKS $net] >= 0} {
            set to [trunk_x $net]
            via via3 $to $y
            lappend trunk_y($net) $y
        } else {
            set to $TRACK_TO($channel,$net)
            if {![string match *.* $net]} {
                box $from [expr {$y - $TRACK_W / 2}] [expr {$from + 0.3}] [expr {$y + $TRACK_W / 2}]
                label $net c metal3
                set index [lsearch -exact $PORTS $net]
                if {$index >= 0} { port make [expr {$index + 1}] }
            }
        }
        rect metal3 $from [expr {$y - $TRACK_W / 2}] [expr {$to + 0.15}] [expr {$y + $TRACK_W / 2}]
    }
}

# LABELS AND PORTS
foreach net $TRUNKS {
    set x [trunk_x $net]
    set low [tcl::mathfunc::min {*}$trunk_y($net)]
    set high [tcl::mathfunc::max {*}$trunk_y($net)]
    rect metal4 [expr {$x - $TRUNK_W / 2}] [expr {$low - 0.15}] [expr {$x + $TRUNK_W / 2}] [expr {$high + 0.15}]
    box [expr {$x - $TRUNK_W / 2}] [expr {$high - 0.15}] [expr {$x + $TRUNK_W / 2}] [expr {$high + 0.15}]
    label $net c metal4
    set index [lsearch -exact $PORTS $net]
    if {$index >= 0} { port make [expr {$index + 1}] }
}

# CASCODE LINE DECOUPLING
# CPC1 and CPC2 stand above the rows, left of the trunks. Their bottom plates (vdd) are
# bridged and join the vdd trunk in Metal5, and their top plates (vpc) leave on
# TopMetal1 leads to a bar over both and a Metal5 pad over the vpc trunk. Both trunks
# rise in Metal4 to meet them, past the others' tops.
set trunks_top 0.0
foreach net $TRUNKS { set trunks_top [tcl::mathfunc::max $trunks_top {*}$trunk_y($net)] }
set cap_x1 [expr {$TRUNK_X0 - 2.0 - 2 * ($CPC_W + 1.2) - $CAP_GAP}]
set cap_y [expr {$trunks_top + 3.0}]
set plate_y [expr {$cap_y + 3.0}]
lassign [cap_pair CPC {CPC1 CPC2} $CPC_W $cap_x1 $cap_y $CAP_GAP] cap_x2 cap_size lead_y

foreach net {vdd vpc} y [list $plate_y $lead_y] {
    set x [trunk_x $net]
    rect metal4 [expr {$x - $TRUNK_W / 2}] [expr {[tcl::mathfunc::max {*}$trunk_y($net)] - 0.15}] \
        [expr {$x + $TRUNK_W / 2}] [expr {$y + 0.35}]
    via via4 $x $y 0.3 0.3
}
rect metal5 [expr {$cap_x2 + $cap_size - 0.5}] [expr {$plate_y - 0.5}] [expr {[trunk_x vdd] + 0.5}] [expr {$plate_y + 0.5}]

set half [expr {$PLATE_STRIP / 2}]
set pad_x [expr {$cap_x2 + $cap_size + 1.0}]
rect metal6 [expr {$cap_x1 + $cap_size / 2 - $half}] [expr {$lead_y - 0.9}] [expr {$pad_x + $half}] [expr {$lead_y + 0.9}]
via via5 $pad_x $lead_y 1.0 1.0
rect metal5 [expr {$pad_x - 0.7}] [expr {$lead_y - 0.7}] [expr {[trunk_x vpc] + 0.5}] [expr {$lead_y + 0.7}]

select top cell
save pufica_bias
gds write pufica_bias.gds
quit -noprompt
