Architecture
============

PUFICA is a current-feedback instrumentation amplifier that senses the drop
across a shunt in the 3.0 to 3.6 V input rail of a buck converter. It gives
``out = ref + 10 (inp - inn)`` for 0 to 100 mV of sense, or
``out = ref + 20 (inp - inn)`` for 0 to 50 mV with g20 high, with at least
4 MHz of closed-loop bandwidth into 2 pF, from -40 to 125 C. A power-down pin
turns every current off. It is built on IHP SG13G2
with sg13_hv MOS, rppd resistors and cap_cmim only.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Notes
   * - vdd
     - supply
     - 3.0 to 3.6 V
     - the converter's input rail
   * - vss
     - ground
     - 0 V
     - substrate; every NMOS bulk is tied here
   * - inp
     - input
     - 1.8 V to vdd
     - shunt high side, gate only
   * - inn
     - input
     - inp - 0.1 V to inp
     - shunt low side, gate only
   * - ref
     - input
     - 1.5 V
     - output reference; sinks the divider current, 41 uA at full scale with
       typical rppd and 46 uA at bcs, and sources it while the driver holds
       out low on a supply ramp and on wake-up from en
   * - out
     - output
     - 1.5 to 2.5 V
     - drives 2 pF; the divider is inside; rests at ref in power-down
   * - g20
     - input
     - 0 or vdd
     - gate only; low selects 10 V/V, high 20 V/V; may change while the IP runs
   * - en
     - input
     - 0 or vdd
     - gate only; high runs the IP, low powers it down

Signal path
-----------

::

   inp ─┐                                      ┌─────────── out ──┬── 2 pF
   inn ─┤ Gm_in (M1 M2, R_in, two tails) ──┐   │                  │
        │                                  ├── fold ── o1 ── output stage (Cc, Rz out to o1)
   fbg ─┤ Gm_fb (M3 M4, R_fb, two tails) ──┘                      │
   ref ─┘                                                         │
   fbg ── sel ── tap10 = ref + (out - ref) / 9.8 ─┬─ divider ──── out
              └─ tap20 = ref + (out - ref) / 19.6 ┘
                            bias (constant gm, start-up, power-down) feeds every block

The input pair (M1 at inp, M2 at inn) and an identical feedback pair (M3 at the
feedback gate fbg, M4 at ref) are NMOS transconductors with one tail per transistor
and a degeneration resistor between the two sources. M1 and M4 share the
summing node suma of the folded cascode, M2 and M3 share sumb. The fold's NMOS
mirror has its diode on the sumb side and drives o1 from the suma side, which
makes the loop negative, and it delivers ``2 (Gm_in (inp - inn) - Gm_fb (tap - ref))``
into o1, where tap is the divider tap that pufica_sel joins to fbg. The loop
settles where the two currents cancel, so

``out - ref = (Gm_in / Gm_fb) (1 + R_top / R_bot) (inp - inn)``

with ``Gm = 1 / (n R + 2 / gm)`` for each pair. The bulks sit at substrate, so
the input pair's sources ride from about 0.8 to 2.6 V while the feedback pair's
sit near 0.6 V, and the two pairs see different body effect. The gain therefore
rises about 2.7 % from inp = 1.8 V to inp = 3.3 V at tt. The divider ratio is set
by design to centre that spread at tt (Huijsing, Operational Amplifiers,
sections 10.4 and 10.11).

Blocks
------

Leaf cells are xschem schematics under ``xschem/``, netlisted by ``make`` into
``build/netlist/``. The top level ``ip/pufica.spice`` is hand-written SPICE with
port order ``vdd vss inp inn ref out g20 en``. Every leaf is also drawn (see
Layout), and every sign-off row simulates the five extracted netlists in place
of their schematics.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Content
     - Current at tt
   * - pufica_core
     - inp inn ref out suma sumb vbt vss tap10 tap20 fbg
     - M1 to M4 (120/3 um, 8 fingers), four 120/4 um tails (8 fingers of
       15 um, as the pairs), R_in and R_fb (two 7.5 um rppd units each, about
       2 kOhm) with two end dummies, divider of equal 1.26 kOhm units (4 by
       19.2 um): a 0.61-unit centring segment at out, seventeen units to
       tap10, one to tap20 and one to ref, two end dummies
     - 240 uA
   * - pufica_fold
     - vdd vss suma sumb o1 vbp vbpc vbnc
     - 360/2 um PMOS sources (160 uA) over 1.25 kOhm of rppd (4 by 19.2 um),
       40/1 um PMOS cascodes, NMOS cascode mirror (40/4 um over 2.5 kOhm of
       rppd, 4 by 38 um, with 20/1 um cascodes)
     - 80 uA beyond the tails
   * - pufica_out
     - vdd vss o1 out vbpo g20b g20d enb ldy
     - 32/1 um NMOS driver, 400/1 um PMOS load on its own line vbpo (200 uA),
       Cc of 0.40 pF (CC1) plus 0.29 pF (CC2, switched out at 20 V/V) in
       series with Rz (about 1 kOhm) from o1 to out, the mode switch, the
       plate hold and its o1 replica (10 uA), the driver's power-down and
       wake-up switches
     - 210 uA, which also feeds the divider
   * - pufica_bias
     - vdd vss vbt vbp vbpc vbnc vbpo ena enb ldy
     - beta multiplier on rppd (20 uA) with cascoded mirrors, replica branches
       for each line, a DC start-up path that switches off, power-down
       switches, the two detectors rdy and ldy that order the wake-up, and
       2.06 pF of cap_cmim (CPC1 and CPC2) from the cascode line vpc to vdd
     - 110 uA
   * - pufica_sel
     - vdd vss g20 en tap10 tap20 fbg g20b g20d enb ena
     - two 16/0.45 um NMOS pass switches from tap10 and tap20 to fbg, and
       minimum inverters for g20 and en, the g20 pair on vq, a supply
       filtered by RQ (250 kOhm of rppd) and CQ1 and CQ2 (2.06 pF)
     - none

The leaves' schematics carry no wire loads, because their wiring comes from
the extraction of their layouts. The top level carries the wiring between the
leaves as the drawn top cell gives it: each net's capacitance (the flat
extraction less the leaves' own, from 2.4 fF on fbg to 47 fF on out), and the
resistance of the o1, out and ref trunks (21.7, 8.8 and 3.1 Ohm), with half of a
trunk's capacitance at each end. These figures stand once, in the subcircuit
``pufica_wiring`` of ``ip/pufica.spice``, which the top level and the loop bench
(which wires the leaves itself to break the loop) both instance. The MOS wrapper computes junction areas from ``w`` and ``ng``
where a schematic is simulated.

The plan's fold and bias had a line ``vbn`` between them. The fold's NMOS
mirror takes its gate from its own diode node and its cascodes from vbnc, so
vbn had no load and was dropped from both cells.

Gain select and power-down
--------------------------

The divider is one string of equal rppd units, so ``ratio20 = 2 ratio10`` by
unit count, and the body-effect centring holds in both modes because both
pairs carry the same differential voltage in each. Two NMOS pass switches in
pufica_sel join tap10 or tap20 to fbg. No PMOS sits on a tap, because its p+
diffusion would forward-bias into the vdd well while vdd is below ref and pass
about 0.5 mA from ref through the one unit under tap20. The one p+ diffusion
left on a net tied resistively to ref is the output load's drain at out,
which reaches ref through the whole divider, so ref passes at most about
48 uA into the vdd well when the supply is gone. The taps stay below 1.65 V, so a 16/0.45 um NMOS with its
gate at vdd is at most 590 Ohm at ss_hot with vdd = 3.0 V and fbg at 1.6 V (an
operating point of the switch alone). g20 drives S10 through one inverter and
S20 through two, so the switches break before they make on g20 rising and
make before they break on g20 falling, for less than 1 ns either way.

At 20 V/V the feedback factor halves, and so would the crossover. CC2
(0.29 pF) is switched out by an NMOS switch on the Rz side, where the plates
sit near 1 V and the switch has 2 V of gate drive, and its open plate is held
by a second switch at ``rep``, a diode-connected NMOS at the driver's current
density fed from vbpo. The plate therefore comes back at o1's level, and the
mode change moves out by at most 27 mV beyond its two settled values (mode
bench, sign-off run of 2026-12-25, ff_cold).

en low turns every current off. The multiplier's gates (vpg), vbp and vbpo go
to vdd, vbt, vbnc and the two wake-up detectors to vss, and the driver's gate
o1 to vss, so out rests at ref through the divider. The start-up pull-up is
opened by enb while sx is held low, so Mstart cannot fire and no path from
vdd to vss remains. The power-down current is at most 6 nA at the
four sign-off corners (powerdown bench, sign-off run of 2026-12-25). Leakage
of the wide PMOS (the output load and the fold sources) sets it, and it is
highest fast and hot, at about 10 nA.

On en rising the start-up fires as on a supply ramp, and vbt comes up before
the 7.6 pF of vbp. The tails then pull suma and sumb to ground until the fold
sources carry three quarters of their current, and a load turned on before
that drives out to its ceiling. Two detectors order the wake-up:

- rdy compares a 1/16 copy of a fold source (MPX, with its degeneration) with
  a copy of the tails it feeds plus a tenth (MNXS, 8.5 uA). It rises once the
  fold can hold the summing nodes, and only then does MPD3 release vbpo.
- ldy compares a 1/20 copy of the load (MPL on vbpo) with the same 8.5 uA.
  Until it rises, two series PMOS in pufica_out hold o1 at vdd, so the driver
  holds out low while the load comes on. The loop then brings out up from
  below under its own control. At 10 V/V with full-scale sense and inp at
  vdd the overshoot is at most 1.7 % of the span (wakeup bench, sign-off run
  of 2026-12-25). At 20 V/V or with inp at 1.8 V out overshoots by more, up
  to several percent of the span when fast and hot.

The same order applies on a supply ramp. While the driver is held on, out sits
near 0 V and ref sources the divider current, about 61 uA at tt, which the
ref_ramp row bounds at 100 uA.

Supply rejection
----------------

A buck converter puts its switching ripple on the rail that feeds the IP, so
supply rejection near 1 MHz matters as much as at DC. Two paths carry vdd into
the loop there.

- The closed tap switch's gate sits at the output of a mode inverter, so its
  channel charge and overlap couple the inverter's supply into fbg, which the
  loop takes as sense. The two g20 inverters (MPG1, MPG2) therefore run from
  vq, which RQ (250 kOhm) and CQ1 and CQ2 (2.06 pF together) filter with a
  0.5 us time constant. They switch only on a mode change and draw no static
  current, so vq sits at vdd. The en inverters stay on vdd, because the
  power-down must not wait on a filter.
- In the bias, the multiplier's cascode line vpc reaches the PMOS gate line
  only through RC (23 kOhm), and its own capacitance to ground kept it from
  following vdd at 1 MHz. Every bias line then moved 2.7 times as much as on
  the schematic. CPC1 and CPC2 (2.06 pF together) tie vpc to vdd, so the cascodes
  follow the supply as their sources do. The same capacitors on vpg gave
  3 dB less.

The own stretch rows psrr_1mhz and psrr_1mhz_g20 ask for 60 dB at 1 MHz,
input-referred, and the psrr bench takes them with inp at vdd. With every
leaf extracted with capacitance only the psrr bench gave 60.2 dB at tt
(61.7 dB at 20 V/V) and 59.2 to 62.4 dB over the four corners (signoff sim of
the psrr bench, 2026-12-25). The sign-off run, with
the core and the fold extracted with wire resistance, the fold's vdd fed
through its Metal4 strap and the wiring between the leaves from the top
cell, gives 60.72 to 61.75 dB (62.64 to 64.21 dB at 20 V/V), worst at
ss_cold (sign-off run of 2026-12-25 on commit 0cb29c8). With inp at 1.8 V the
rejection at 10 V/V falls below 60 dB at 1 MHz at ss_hot and ss_cold.
The cost is in the start-up, because the multiplier's own small current now
pulls 2 pF on vpc: the start-up bench at ss_hot on a 1 us ramp takes 1.32 us
and the worst wake-up 1.58 us, against 2 us. More filtering would buy
rejection only at the start-up's expense, and the budget of 0.65 mA gives no
current to speed the multiplier.

Layout
------

Each leaf is drawn by one Magic script, ``layout/pufica_<leaf>.tcl``, run in
batch with the kit's magicrc and device generators (``make layout``, each in a
folder of its own under ``build/layout``). A script gives its sizes at the top,
its placement as patterns of unit names, and its wiring as Metal2 buses over
the fingers and in the channels, ending on Metal3 (or, in the bias, Metal4)
trunks beside the arrays. Every net of the schematic is labelled in the top
cell, so that benches can read it in the extracted netlist.

The core is one common centroid in three parts, every MOS unit a two-finger
generator cell of 15 um fingers.

- The pairs are two rows of ten units, ``D M1 M4 M2 M3 M3 M2 M4 M1 D`` over
  ``D M3 M2 M4 M1 M1 M4 M2 M3 D``. Each of M1 to M4 has two units in each row,
  placed symmetrically about the array's centre, so a linear gradient cancels.
  The two devices on each summing node (M1 and M4 on suma, M2 and M3 on sumb)
  also add up to the same second moment about the centre (42 pitch squared), so
  a bowed threshold profile gives no offset either. D is an end dummy with its
  gate, drain and source tied to vss. LVS drops these shorted dummies, so the
  schematic has no MOS dummies.
- The tails are a second two-row array with the same pattern (T1 to T4), below
  the pairs.
- R_in and R_fb are one row ``RD3 RI1 RF1 RF2 RI2 RD4``, so each resistor's two
  units share a centroid. The divider is one row of 4 um units, ``RD1 RT8 RT7
  RT6 RT5 RT4 RT3 RT2 RT1 RTC RB2 RB1 RT9 ... RT17 RD2``, with a dummy at each
  end. RB1 and RB2, the units that set the gain in each mode, sit either side of
  the row's centre with the centring segment beside them, so the whole string's
  centroid falls within 0.03 pitch of theirs. d9, which crosses from RT8 to
  RT9, takes a local track below the row.
- The pair's gate buses run ``inn ref fbg ref inp`` from the bottom up, so fbg
  lies between two ref buses and inp and inn couple to it alike (0.79 and
  0.60 fF extracted) and not at all to the taps or out. The tail rows' source
  and drain buses start at their first unit and their source stripes widen over
  the gates, so that a common-mode input does not couple into vbt.

Sources and drains are joined by Metal2 buses that run over each row's fingers,
and gates by Metal2 buses in the channel between the two rows of an array.
Every bus ends on a Metal3 trunk to the right of the arrays, and the resistor
heads reach the same trunks on Metal4 tracks. A substrate-tie ring round both
MOS arrays, with a bar between them, keeps every N+ area within about 17 um of
a tie. Every port (``inp inn ref out suma sumb vbt vss tap10 tap20 fbg``) is
labelled on its trunk, and the internal nets s1 to s4, d1 to d17, mi and mf are labelled
too, so that benches can probe them in the extracted netlist. The GDS that
Magic writes for rppd has no EXTBlock (111/0) shape, so ``layout/extblock.py``
adds it over each resistor's own pSD, which it finds by its overlap with the
resistor body.

Three currents in the core flow in wires that the gain or the pairs' balance
rests on, and the core is wired as force and sense for them.

- The divider's current enters at out and leaves at ref on wide Metal4 force
  tracks (3.5 and 5.5 um). tap10 and tap20 are sensed on tracks of their own
  at RB2's head and at the joint of RB2 and RB1, and M4's gates take ref from
  RB1's head on a Metal3 line that carries no current. A drop on the force
  track then shifts out by only the divider current times its resistance,
  instead of scaling the gain by ``(G - 1) R_s / R_string``.
- R_in's and R_fb's units reach s1 to s4 on alike Metal4 tracks below their
  row (1.2 um wide, one per unit), so the wiring in series with each resistor
  matches, and s1 to s4 lie in the same order in both MOS arrays.
- The four tails return through the rows' vss buses to one Metal3 strap at
  the array's centre, which meets the vss trunk once and carries nothing else.

With the core extracted with wire resistance against capacitance only, the
gain moved -0.36 % at tt (10.132 to 10.096) and out at zero sense -1.0 mV
before this wiring, and +0.09 % and -0.04 mV after it (both modes at tt and
ss_hot in Design failures). The signed-off configuration extracts the core
and the fold with wire resistance.

The fold keeps the pairs' matching on its own devices.

- MP1 and MP2 (18 fingers of 20/2 um each) are two cross-coupled rows of
  three-finger units, ``D P1 P2 P1 P2 P1 P2 D`` over ``D P2 P1 P2 P1 P2 P1 D``,
  so they share their centroid and second moment. MC1 and MC2, MNC1 and MNC2,
  and the mirror MN1 and MN2 are ABBA rows with end dummies beside them.
- RP1 and RP2 are each two 4 by 9.6 um units in one ABBA row with dummies, and
  RN1 and RN2 two 4 by 19 um units in another.
- The balance at o1 rests on the wiring of the fold's current, where 0.1 Ohm
  more on one side moves o1 by about 6 nA. Each pair's series joint (pm1 and
  pm2 below RP, qm1 and qm2 below RN) therefore falls in a wide stub with a row
  of cuts to a Metal4 track of its own, the outer pair's track nearer the row
  so that its longer track is offset by shorter stubs.
- The source current rests on the wiring in series with RP, which costs about
  0.075 uA per Ohm. vdd leaves its trunk near the port through a Metal3 pad and
  a block of cuts into a Metal4 strap, which crosses the mirror row as a plate
  and falls onto the heads of RP1A and RP2A in one Metal3 riser centred between
  them. RP2B and RP1B rise in Metal3 risers of their own straight to the source
  rows, with rows of cuts onto the heads and onto each row's sp bus. sp2's
  riser is 0.34 um wider than sp1's, on its outer edge, to offset its higher
  buses and its place beside the vdd riser. The wiring now adds about 6 Ohm
  (vdd, counted twice since it carries both sources), 8.6 Ohm (pm) and 6.9 Ohm
  (sp) to each source's 1.25 kOhm, against 97, 8.6 and 56 Ohm before.
- suma runs beside sumb and o1 beside nd, so each pair's wiring is alike. The
  PMOS sit in one n-well with a tie ring and two tie bars across it.

The output stage draws ML as ten units of two 20/1 um fingers with a dummy at
each end, and MD as two units of two 8/1 um fingers in the NMOS row with MSW,
MHOLD, MNR and MOFF. CC2 and CC1 lie side by side with their bottom plates (out)
joined in Metal5, Rz beside CC1, and each top plate leaves on its own trunk.

The bias is a stack of rows, each with its own channel of Metal3 tracks.

- The multiplier's NMOS are one row of 20/4 um units, ``DN MN2 MN2 MN8 MN2 MN2
  Mref MN10 Mref MN2 MN2 MN8 MN2 MN2 DN``, so MN2 (eight units), Mref (two) and
  their copies share one centroid. MP1, MP2 and MP3 are ``DP MP1 MP2 MP3 MP2 MP1
  DP``, the cascodes likewise, and MP6 and MPX ``MP6 MPX MP6``.
- R3 and RX are four units each interleaved about one centre, R2 and R4 ``R2 R4
  R4 R2``, both groups with end dummies. RS is two units between dummies and
  RC five. Each split unit is 0.27 um shorter for each added pair of heads, so
  each string keeps the schematic's resistance (Design failures note).
- The start-up path and the power-down switches share the rows of their
  polarity, with a p+ tie frame round every NMOS row and an n-well with n+ ties
  round every PMOS row.

pufica_sel places MS10 and MS20 side by side, mirrored about the fbg trunk on
the centre line. fbg takes each switch's middle diffusion, and tap10 and tap20
the outer ones with their trunks at mirrored places, so the two switches give
fbg the same junction, overlap and channel charge. The four inverters are one
NMOS and one PMOS row with the gate and output risers between them, over a
substrate tie bar and under an n-well tie bar.

Each leaf has a configuration of kind analog in ``signoff/``: the kit's DRC
deck, LVS against the schematic, extraction (capacitance only, and wire
resistance as well for the fold), rows on the block alone with its next stage
as load, at tt, ss_hot and ff_cold, and a planted layout slip that its LVS
must catch. The fold's and the bias's rows
are tight enough to fail on a single unit out of place, and each of the two
configurations plants a second slip that one of its rows must catch.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Row
     - Planted slip
   * - core.toml
     - core_gain and core_gain_g20, the core's gain over common mode
     - open_unit, an R_fb unit left unconnected
   * - fold.toml
     - - fold_current_gain, the o1 current against the summing-node current
         difference with o1 held, 0.97 to 1.00
       - fold_balance, the DC current into o1 held at 0.96 V, within 0.09 uA
         either way
     - - fold_slip, one MC1 unit on MC2's nets
       - fold_source_slip, one MP1 unit drawn as MP2 (fold_balance)
   * - out.toml
     - out_top_gain, the stage's gain at out = ref + 1 V against ref + 0.5 V at
       vdd = 3.0 V into the divider and 2 pF, at least 0.5
     - out_slip, MHOLD's source on out instead of rep
   * - bias.toml
     - - tail_supply, the core tails' current change from vdd = 3.0 to
         3.6 V, at most 2 %
       - tail_current, one tail at the corner's supply, 46 to 87 uA
       - fold_tail_ratio, the fold sources' current against the tails', 1.20
         to 1.40
     - - bias_slip, one MN2 unit drawn as an Mref unit
       - bias_source_slip, one MP6 unit drawn as MPX (fold_tail_ratio)
   * - sel.toml
     - sel_ron, the closed tap switch at fbg = 1.6 V in each mode, at most
       1 kOhm
     - sel_slip, the second mode inverter fed from g20

Top cell
~~~~~~~~

``layout/pufica.tcl`` places the five leaves from their own GDS and joins them
by straight trunks between fixed positions, 364 x 309 um in all. The core, with
its ports facing right, pufica_sel (mirrored in y, so fbg is 22 um long) and the
fold (mirrored in x, with suma and sumb running above pufica_sel, 94.4 um each) form
the upper row. The bias, turned so that its port lines run along its top edge,
and the output stage with the room for pufica_cmp below it form the lower row.
The bias's lines carry on along their own tracks and rise on Metal5, and every
line that crosses out or o1 in the channel between the rows does so over a
grounded Metal4 shield. inp and inn rise side by side to the top edge, of equal
length on each metal and each between two grounded lines. out is taken from the
foot of the output stage's trunk to the right edge, below o1's trunk, so out and
o1 never cross. vdd and vss are rings (Metal5 along the top and bottom,
TopMetal1 up the sides) with TopMetal1 straps into each leaf, and a substrate tie
ring surrounds the core and another the output stage and the pufica_cmp room.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - x (um)
     - y (um)
     - Metal
   * - vdd
     - top
     - 40.0
     - 309
     - Metal4, 2 um
   * - vss
     - top
     - 30.0
     - 309
     - Metal4, 2 um
   * - inp
     - top
     - 173.6
     - 309
     - Metal4
   * - inn
     - top
     - 181.0
     - 309
     - Metal4
   * - ref
     - top
     - 187.4
     - 309
     - Metal4, 2 um
   * - out
     - right
     - 364
     - 84.0
     - Metal4, 1 um
   * - g20
     - top
     - 216.34
     - 309
     - Metal4
   * - en
     - top
     - 217.84
     - 309
     - Metal4

``signoff/top.toml`` signs the whole IP off as one flat cell: the kit's DRC,
LVS against ``build/netlist/pufica.spice`` (the top level without its wiring
figures), extraction (capacitance only), the LEF abstract that Magic writes,
and one row on pins alone, the gain's error against the selected gain
(top_gain_error, within 4 % in both modes at the four corners of the locked
file). Its planted slip, top_slip, exchanges suma and sumb at the fold.

``make rules`` runs the project's own measurement of LU.b and of the wide-line
spacings of Metal1 to Metal5 and TopMetal2 (``layout/rules.py``) on every drawn
leaf and the top cell, and ``signoff/pufica.toml`` gives every leaf its layout key.

Magic extracts each rppd body as a net that only capacitors touch. Such nets
leave the DC matrix singular, so every configuration sets ``rshunt=1e12``
(3 pA at the supply).

Headroom
--------

A constant-gm bias raises every current about 1.1 times at ss_hot over tt and
lowers it 0.77 times at ss_cold (tail current 66 and 46 uA), and fast and hot at
3.0 V raises it 1.44 times, so headroom is judged hot. The table gives the
operating point at inp = vdd and zero sense. The fold drop, M1's Vds and o1
come from the ``op`` bench with every leaf extracted, ``signoff sim
signoff/pufica.toml op --corner tt,ss_hot,ss_cold,ff_cold --out build/op``,
which reads them from nets labelled in the layouts (s1 and s3 in the core, sp1,
n1 and r1 in the fold). The margins (Vds - Vdsat) need device names, which the
extraction renumbers, so they come from the ``headroom`` bench on the
schematics, ``signoff sim signoff/pufica.toml headroom --corner
tt,ss_hot,ss_cold,ff_cold --schematic --out build/headroom``. The fast-hot row
is the ff_hot_low crossing (bcs passives) of ``make crossings`` for the first
three columns, and of the same headroom run at that crossing (``--out
build/crossings/headroom``) for the margins. M1's Vdsat is about 0.2 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - vdd (V)
     - Fold drop (V)
     - M1 Vds (V)
     - Fold source margin (V)
     - Mirror bottom margin (V)
     - o1 (V)
   * - tt
     - 3.3
     - 0.53
     - 0.71
     - 0.12
     - 0.10
     - 0.96
   * - ss_hot
     - 3.0
     - 0.65
     - 0.56
     - 0.14
     - 0.12
     - 1.02
   * - ss_cold
     - 3.0
     - 0.43
     - 0.81
     - 0.10
     - 0.08
     - 0.99
   * - ff_cold
     - 3.6
     - 0.47
     - 0.77
     - 0.11
     - 0.09
     - 0.92
   * - ff, 125 C
     - 3.0
     - 0.71
     - 0.43
     - 0.16
     - 0.14
     - 0.97

Fast and hot at 3.0 V is the tightest case for M1, and also for the o1-side
NMOS cascode (0.09 V of margin). The crossings (fast and hot at 3.0 V, and
passives against transistors) are recorded with every bench's figures in the
Corner crossings note.

Loop
----

To first order the loop's unity-gain frequency is ``2 Gm_fb / (2 pi 9.8 Cc)``.
With Cc = 0.69 pF the loop bench of the sign-off run measures 6.7 MHz at tt
(fc_mhz) and 8.2 MHz at ff_cold. With the feedback pair's Gm from a single-block run at
tt the formula gives about 17 % more (Design review, AR8). The output stage's own
gain at the crossover is only about 7, so the Miller stage passes about 0.85 of
``1 / (s Cc)``, and the behavioural model, which solves o1 and out as two
nodes, puts the crossover at 6.84 MHz (Behavioural model note). At tt the model's
fits put the split output pole at 39 MHz (driver gm of 1.08 mS), the fold
mirror's first pole at 36 MHz, the fold's cascode pole at 130 MHz and the tap
(the divider line into M3's gate) at 113 MHz, all above the crossover. Rz moves the
Miller zero out. Phase margin is taken at zero and full-scale sense, because
the divider takes 40 uA from the class-A load at full scale. The loop bench
breaks the loop between the output stage's drain node, which keeps Cc and Rz,
and out, which keeps the divider and the 2 pF load, so the Miller loop stays
closed and the probe sees the main loop alone.

Error budget
------------

Figures are from the sign-off run (``make check``) with the core extracted, 30
mismatch samples a corner, unless a bench is named. The noise row, which the
specification takes on the schematic, is run on the extracted core as well, and
the README gives both figures.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Limit
     - Contributions
   * - Gain error over common mode
     - +-4 %
     - body-effect spread of the core 2.6 % at tt and 3.2 % at ff_cold
       (``make spread``, 0 to 100 mV), centred at tt by the divider's 0.61-unit
       segment (the same centring in both modes); mismatch of R_in against R_fb, tails and divider units
   * - Offset sigma
     - 3 mV
     - fold sources dominate (each over 4 by 19.2 um of rppd), then the two
       pairs, the tails and the fold mirror, all referred through 2 Gm_in
   * - DC CMRR
     - 60 dB
     - offset at zero sense over the nine common-mode steps, largest minus
       smallest, against the true span
   * - Noise at 100 kHz
     - 40 nV/rtHz
     - fold sources, the pairs and their degeneration, the divider tap, the
       tails and the fold mirror
   * - Supply current at tt
     - 1.2 mA
     - bias 0.11, core 0.24, fold 0.08 beyond the tails, output stage 0.21
       (0.64 mA in all at tt, both modes)

The body-effect spread is taken large-signal, as the gain between 0 and
100 mV of sense at each step, which is what the gain-error row measures. A
small-signal Gm formula with the kit's figures gives a smaller spread (about
1.9 %).

Benches
-------

Start-up is judged on the voltage across RS, the beta multiplier's resistor,
from the net s2 that is labelled in the bias's layout. RS carries the
multiplier's branch current, which Mref and every tail copy. Net voltages
survive extraction through their labels, but device currents do not, because
the extracted devices are renumbered. The reference is the same voltage at a
DC operating point of the same corner, which must be at least half of its
design value (20 uA across RS, 0.097 V at tt). The start-up path must also be
off at the end of the run: Mstart's gate, the labelled net sx, at most 0.2 V,
far below its source on vbt. Every other bench prints the voltage across RS as
its bias check (``bias_mv``).

Benches are plain ngspice decks in ``benches/``. They feed inp, inn, ref, g20
and en through 50 Ohm with 1 ns edges (``benches/drive.spice``), load out with
``{cload}`` and keep inp at vdd unless the bench sweeps common mode. Each takes
``.param g20=0`` and scales its sense to the mode's full scale,
``fs = 0.1 / (1 + g20)``, so the output span is the same 1 V in both modes. The
rows of the 20 V/V mode run the same benches with ``g20 = 1``. Benches
that need more than a ``.meas`` write a raw file, and ``pufica.post`` turns it
into figures.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Figures
   * - function
     - tran, sense 0, fs / 5 and fs plateaus at inp = vdd
     - gain
   * - ac
     - closed loop at inp = vdd and 1.8 V
     - f3db_mhz (the smaller)
   * - loop
     - Tian probe at out, leaves wired as the top level, zero and full-scale sense
     - pm_deg (the smaller)
   * - settle
     - tran, 0 to fs and back, inp = vdd and 1.8 V, band 1 % of the step
     - t_ns (worst edge)
   * - startup
     - vdd ramps in {tramp}, inp follows; reference from a DC op at a flat supply
     - t_us, on the voltage across RS in the bias; iref_pin_ua, the largest
       ref pin current on the ramp
   * - mismatch
     - DC sweep of inp from 1.8 V to vdd in eight equal steps at 0 and fs;
       1 MHz AC, differential and common mode
     - gain_err_pct (each step), gain_spread_pct, offset_mv, cmrr_db, cmrr_1mhz_db
   * - noise
     - .noise at 100 kHz, input-referred, default solver
     - en_nv
   * - supply
     - tran, 1 us averages at idle and full scale
     - idd_ma (both)
   * - core
     - the core alone with the fold nodes held, out forced at ref and 1 V above
       it, and the null of the summing currents interpolated
     - gain (each step, row core_gain of ``signoff/core.toml``), spread_pct
   * - op
     - operating point at inp = vdd
     - fold drop, o1, Vds of M1, MT3 and the fold and output devices from
       labelled nets
   * - headroom
     - operating point at inp = vdd, with ``--schematic`` only
     - current and Vds - Vdsat of the fold and output devices by name
   * - powerdown
     - tran with en low from the start, inp at vdd, full-scale sense, 1 us
       averages
     - idd_ua, iref_ua, iinp_ua, iinn_ua, out_ref_mv
   * - wakeup
     - tran, en rises at 2 us; reference from a DC op with en high
     - t_us (the later of the bias and out), t_bias_us, t_out_us (band 1 % of
       the span), excursion_pct above the final value
   * - mode
     - tran at 50 mV of sense, g20 toggled at 2 and 4 us
     - t_us (band 1 % of the step, worst direction), excursion_mv beyond the two
       settled values
   * - psrr
     - .ac of vdd against the differential input, en tied to vdd
     - psrr_dc_db, psrr_100k_db, psrr_1mhz_db
