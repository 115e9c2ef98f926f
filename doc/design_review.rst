Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only the
specification and the plan and who worked concrete cases through it. Each fault
below was shown with a failing case. The table keeps the case, its severity, what
was done about it, and the bench or run that now covers it. Identifiers DR1 to DR9
come from the first review of the plan, SR1 from a second one, and AR1 to AR7
from the review of the changed plan (the Architecture note, with vbn dropped and new
first-cut sizes, divider and headroom figures), which was read with the
specification alone and worked by arithmetic and single-device ngspice runs.
AR8 to AR13 come from the same kind of review of the plan as changed for the
drawn core (layout, tails of 15 um fingers, the core's wire loads left to
extraction, Cc of 0.69 pF, start-up judged on Mref, and ``rshunt``). That
review also found the headroom table, the tails' saturation, the gain spread,
the LU.b reach, the start-up on Mref and the shunt sound, each by its own
single-block ngspice runs or arithmetic.

RV1 to RV5 come from the review of the plan for the 20 V/V mode and power-down,
before they were drawn. AR15 to AR20 come from a review of the Architecture
note as changed for them (two-tap divider, pufica_sel, split Miller capacitor,
power-down with the rdy and ldy detectors), read with the specification alone
and worked by arithmetic and single-device ngspice runs of its own.
That review found the switch on-resistance (589 Ohm at ss_hot), the tap ceiling,
one unit's gain mismatch at 20 V/V (3 sigma 0.53 %), the noise of the switch,
the detectors' thresholds under mismatch (about 1.3 % sigma against a 15 %
margin), the supply current and the power-down paths sound. R3-S1 and R3-S2 come from a review of the
Architecture note as changed for supply rejection (the g20 inverters on a
filtered supply in pufica_sel, the cascode line tied to vdd in the bias), read
with the specification alone and worked by hand and by the reviewer's own
ngspice decks. That review also found the supply ramps, the mode change
(break before make holds, vq dips 42 to 67 mV an edge), power-down, a fast
supply step, the spread of RQ and CQ, rejection at 100 kHz and 10 MHz and RQ's
noise sound, and left start-up at ss_cold open, which the sign-off run
settles (0.95 us on a 1 us ramp). Figures in the last
column come from the sign-off run of 2026-12-25 (``signoff run
signoff/pufica.toml``, core extracted, 30 samples a corner) unless another run
is named.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - The mirror-loaded fold gives 2 Gm into o1, not Gm. With 0.35 pF of Miller
       capacitance the crossover lands near 18 to 22 MHz and the phase margin
       falls below 55 deg at ff_cold. A model written with Gm / (2 pi 10 Cc) reads
       50 % low, and fold noise and offset were referred through half the real
       transconductance.
     - Every loop figure uses 2 Gm_fb / (2 pi 10 Cc). Cc is 0.69 pF (0.6 pF
       until the core was drawn, see AR8 onwards). The tap pole
       is in the phase-margin list, and fold and mirror terms are referred
       through 2 Gm.
     - ``loop`` bench (row pm) and ``ac`` bench (row bw) at every corner; the
       model bench (row model_bw) and the model's test of the integrator
       crossover.
   * - DR2
     - high
     - The constant-gm bias raises currents 1.34 times at ss_hot and 1.85 times
       fast and hot at 3.0 V. With 0.5 V of fold degeneration the fold node falls
       below M1's saturation limit at inp = vdd and Gm_in drops about 20 %.
     - Headroom is judged hot. The fold drop (0.2 V across rppd plus the source's
       Vds) is 0.53 V at tt, and M1 keeps 0.5 V of Vds margin at inp = vdd, tt
       (``op`` bench).
     - ``function`` and ``mismatch`` benches at ss_hot; the fast-hot 3.0 V
       crossing ff_hot_low of ``make crossings`` (Corner crossings note).
   * - DR3
     - high
     - The output load shared the fold's degenerated line, so out stopped near
       2.1 to 2.3 V at vdd = 3.0 V and the gain read about 7.5 at ss_hot.
     - The load PMOS (400/1 um) has its own undegenerated line vbpo.
     - ``function`` at ss_hot and ss_cold; ``settle`` (rising edge to 2.5 V).
   * - DR4
     - high
     - A start-up figure taken against the tail's own final value passes a bias
       that never starts, and one held at a false point by the start-up path.
     - The reference is the tail current at a DC operating point of the same
       corner, at least half the design value. A run that never settles within
       5 %, or whose start-up device still carries more than 1 % of the bias
       current at the end, scores its full length.
     - ``startup`` bench; fault dead_startup; tests of the start-up measurement.
   * - DR5
     - medium
     - A settling band of 1 % of the final value is 25 mV on the rising edge, so a
       slow tail of 2 % of the step passed.
     - The band is 1 % of the step (10 mV) around each plateau's own final value.
     - ``settle`` bench; the single-pole settling test at 4.6 tau.
   * - DR6
     - medium
     - A common-mode sweep in 0.2 V steps stopped at 3.2 V at tt, and CMRR divided
       the offset change of a 1.4 V span by 1.5 V.
     - Eight equal steps with both ends included. CMRR uses the largest minus the
       smallest offset and the true span.
     - ``mismatch`` bench; tests of the mismatch figures with unequal values in
       both orders.
   * - DR7
     - medium
     - At full scale the divider takes 40 uA from the class-A load and the output
       pole falls; a loop gain taken at zero sense alone misses it.
     - Loop gain at zero and full-scale sense; the smaller margin is the figure.
     - ``loop`` bench (row pm).
   * - DR8
     - medium
     - With the kit's body-effect coefficient the gain spreads 3.5 to 3.8 % over
       common mode, leaving little room under 4 % once mismatch is added.
     - R n near 2/gm, with the pairs at gm/Id 9.6 (moderate inversion, not the
       strong inversion that the plan first named), and the divider centred at
       tt with a short segment. The spread is printed at every corner.
     - ``mismatch`` bench (row gain_error, one figure per common-mode step).
   * - DR9
     - medium
     - On a 100 us ramp at ff_cold the supply is still 0.5 V short of its final
       value 2 us after it crosses 3.0 V, so the figure also measures the bias's
       supply sensitivity, and an input tail follows inp.
     - The figure was taken on a feedback-pair tail (MT3), then on Mref, the
       bias's tail reference, and, since the bias is drawn, on the voltage
       across the multiplier resistor RS, whose current Mref copies. None of
       them follows inp. The bias mirrors are cascoded.
     - ``startup`` bench at ff_cold with tramp = 100 us; row tail_supply of
       ``signoff/bias.toml``, the tails' change from 3.0 to 3.6 V on the
       extracted bias (0.52 % at ff_cold, at most 2 %).
   * - SR1
     - medium
     - The plan drops the project's own measurement of LU.b and of the wide-line
       spacings, trusting the kit deck because a test layout drew LU.b and M1.e
       markers. That shows nothing for the 0.24 um rule on Metal2 to Metal5, the
       0.6 um rule past 10 um, or the 5 um rule on TopMetal2. A 0.5 um Metal2
       line 0.22 um from its neighbour over 5 um breaks the 0.24 um rule, and a
       deck that miscodes it reports zero errors.
     - A short project script (``layout/rules.py``) measures LU.b and every
       listed wide-line spacing on the drawn core, with a passing and a failing
       shape per rule and layer in its tests, and runs in CI beside the kit
       deck (``make rules``).
     - ``tests/test_rules.py``; ``make rules`` in ``make check``.
   * - AR1
     - medium
     - The offset rests on the fold's 1.25 kOhm degeneration resistors, whose
       size the plan did not give. Drawn 1 um wide and 4.7 um long, their
       mismatch alone gives 3.1 mV of offset sigma, and the total reaches
       3.2 mV at tt and 3.7 mV at ss_hot.
     - The fold resistors are 4 by 19.2 um and the mirror's 4 by 38 um. Offset
       sigma fell from 2.4 to 1.6 mV at ss_hot (mismatch bench, 30 samples).
     - ``mismatch`` bench (row offset) at every corner.
   * - AR2
     - medium
     - DC CMRR was not tied to a sense level. Taken from the 100 mV sweep, the
       body-effect gain spread alone gives 55 to 59 dB.
     - Already so in the measurement: offsets come from the zero-sense sweep
       only, divided by each step's gain. The plan now says it.
     - ``mismatch`` bench (row cmrr); tests of the mismatch figures.
   * - AR3
     - medium
     - A Tian probe "at out" that also opens the Miller loop reads about 89 deg
       at a 50 to 60 MHz crossover and hides the main loop's margin.
     - Already so in the bench: the probe sits between the output stage's
       drain node, which keeps Cc and Rz, and out, which keeps the divider and
       the load. The crossover reads 7.6 MHz at tt. The plan now says it.
     - ``loop`` bench (row pm).
   * - AR4
     - low
     - The headroom table left out fast and hot at 3.0 V, the tightest case for
       M1 (about 0.22 V of margin by arithmetic), and gave no supply per row.
     - The table gives vdd, and a fast-hot row at 3.0 V from the ``op`` bench
       (M1 margin 0.17 V, o1-side cascode 0.09 V).
     - ``op`` bench at ff_cold with ``--at vdd=3.0 --at temp=125``, run once
       outside CI; ``make crossings`` (Corner crossings note).
   * - AR5
     - low
     - The ref pin takes 41 uA at full scale with typical rppd and 46 uA at
       bcs, not at most 40 uA, and lifts ref 2.3 mV through 50 Ohm.
     - The pin table gives the real figures. Every bench takes out against
       the ref pin.
     - ``function``, ``mismatch`` and ``settle`` benches.
   * - AR6
     - low
     - The plan had no error budget, and its 2.7 % spread did not reproduce from
       the small-signal Gm formula (1.9 %).
     - A budget table was added. The spread (2.6 % at tt and 3.2 % at ff_cold
       from ``make spread``, 2.7 % at tt in the whole amplifier) is the
       large-signal gain between 0 and 100 mV at each step, which is what the
       gain-error row measures.
     - ``core`` bench (``make spread``); ``mismatch`` bench (gain_spread_pct).
   * - AR7
     - low
     - The core bench holds the fold nodes with ideal sources and nulls with an
       ideal loop, which the bench rules do not allow for a sign-off figure, and
       the start-up band was not stated.
     - The core bench no longer closes a loop. It forces out at ref and 1 V
       above it and interpolates the null of the summing currents. No
       specification row judges it. Since the core was drawn, the project's own
       row core_gain in ``signoff/core.toml`` holds its gain to 9.6 to
       10.4 V/V, as a check of the core alone. The start-up band is 5 % of the DC
       current of the reference (MT3 first, then Mref, now the voltage across
       RS at a DC operating point).
     - ``startup`` bench; tests of the start-up measurement.
   * - AR8
     - medium
     - The plan gave the loop's unity-gain frequency as 6.7 MHz at tt from
       ``2 Gm_fb / (2 pi 9.8 Cc)``, but the feedback pair's Gm from a
       single-block run (167 uS) puts the formula at 7.8 MHz, 17 % higher.
       A model built on the formula would miss the 15 % agreement row.
     - The plan now gives the measured crossover (fc_mhz of the loop bench) and
       says that the formula reads about 17 % high and must be reconciled in
       the model.
     - ``loop`` bench (fc_mhz at every corner and crossing); the model bench,
       which prints the formula's crossover (model_fc_first_mhz) beside the
       model's and the transistors' (row model_bw).
   * - AR9
     - low
     - The core's schematic lost its wire loads, and the plan still said that
       its budget figures came from the schematic, while every row now runs on
       the extracted core. The specification takes the noise row on the
       schematic.
     - The wire loads stay off the drawn core's schematic, because its wiring
       now comes from extraction. The budget's sentence was corrected, and the
       README gives every row, noise included, on the schematic and on the
       extracted core (28.5 and 28.4 nV/rtHz at ss_hot).
     - ``signoff run signoff/pufica.toml`` (extracted) and the schematic run
       named in the README.
   * - AR10
     - low
     - The first pair pattern cancelled linear gradients, but the devices on
       suma (M1, M4) summed to 50 pitch squared of second moment about the
       centre and those on sumb (M2, M3) to 34, so a bowed threshold profile of
       q per pitch squared gave an offset of about 4q. The tails had the same
       pattern.
     - M3 and M4 (and T3 and T4) swapped places. Each summing node now sums to
       42 pitch squared, and each pair still does too.
     - ``layout/pufica_core.tcl`` patterns; ``signoff/core.toml`` (LVS). No
       sign-off run sees a gradient, because the kit's mismatch is random.
   * - AR11
     - low
     - The divider's top string is not centred on RB1. With RTC (0.8 unit) at
       position 10 its centroid is 5.45 pitch against RB1 at 5, so a linear
       gradient of g per pitch moves the gain by 0.41 g.
     - None. A pitch is 3 um, so a gradient of 1 % a millimetre moves the gain
       by about 0.001 %. Splitting RTC would add two contact resistances and
       move the centring itself. The plan states the residue.
     - ``function`` rows (gain at every corner); the Architecture note, Layout.
   * - AR12
     - low
     - The review read the kit's Magic output rules as writing EXTBlock over
       rppd, which would make ``layout/extblock.py`` redundant, and warned that
       a script keyed on pSD could also cover the tie ring's pSD.
     - None needed. The GDS that Magic writes for the core holds no 111/0
       shape (its layer list, read before the script runs), and the script
       takes only the pSD that overlaps a resistor body.
     - ``tests/test_extblock.py`` (a tie's pSD gets no EXTBlock);
       ``signoff/core.toml`` (DRC).
   * - AR13
     - low
     - The layout has eight MOS end dummies that the cell description did not
       mention, so a schematic that followed the description might not match.
     - The dummies have every terminal on vss, and LVS drops such shorted
       devices. The plan now says so. The R_in and R_fb dummies are in the
       schematic, as the divider's were.
     - ``signoff/core.toml`` (LVS match).
   * - AR14
     - low
     - The plan said that a probe inside the core would not survive extraction,
       while the op bench reads the labelled nets s1 and s3.
     - The note now says that net voltages survive through their labels and
       device currents do not.
     - ``op`` and ``startup`` benches in ``make crossings``.
   * - RV1
     - high
     - CMOS transmission gates put a p+ diffusion on tap20, one unit above ref,
       in a vdd well. On every supply ramp and brown-out it would pass about
       0.5 mA from ref into vdd, which no row read.
     - NMOS-only pass switches (16/0.45 um) from the taps to fbg; the taps stay
       below 1.65 V. The one p+ diffusion left on a net tied to ref is the
       output load's drain at out, through the whole divider.
     - Rows ref_ramp (at most 73.5 uA, ff_cold, 1 us ramp) and ref_powerdown
       (at most 3 nA, ss_hot), every corner.
   * - RV2
     - medium
     - Half-length divider units would give one unit 0.39 % of mismatch, and at
       20 V/V the gain rests on that unit alone (budget 3.5 % against 3 %).
     - Units of 4 by 19.2 um (1.26 kOhm), sigma about 0.18 %.
     - Row gain_error_g20: at most 2.42 % (ff_cold, sample 11), against 2.45 %
       at 10 V/V.
   * - RV3
     - medium
     - With half of Cc switched out, the held half loads out and lowers the
       output pole, and a 3 kOhm transmission gate with fbg's 0.44 pF puts the
       tap pole 12.6 times above the crossover only. About 59 deg was left at
       ff_cold.
     - CC2 of 0.29 pF switched out, CC1 of 0.40 pF held; switches at most
       590 Ohm at ss_hot.
     - Rows pm and pm_g20: 61.1 and 64.3 deg at ff_cold; bw and bw_g20: 9.28 and
       7.39 MHz at ss_hot; row model_bw_g20 (at most 0.40 %).
   * - RV4
     - medium
     - Released together with vbp on en rising, vbpo settles first, the load
       turns on while the fold is dead, and out runs to its ceiling.
     - vbpo released once rdy reports that the fold can hold the summing
       nodes, and o1 held at vdd until ldy reports the load on. Holding
       the load alone was not enough (Design failures, wake-up overshoot).
     - Row wakeup: at most 1.17 us (ss_cold); out's excursion above its final
       value at most 1.74 % of the span (ss_hot), printed by the wakeup bench.
   * - RV5
     - medium
     - An open Cc plate held at vss or out stores up to 0.5 pC, which moves out
       by 0.5 to 0.75 V when CC2 reconnects.
     - The open plate is held at rep, a diode-connected NMOS at the driver's
       current density.
     - Row mode_change: at most 0.119 us (ss_hot); excursion beyond the two
       settled values at most 27 mV (ff_cold), printed by the mode bench.
   * - AR15
     - high
     - The Architecture note still described the release-1 core layout (eight
       top units, one tap), which LVS against the new schematic must fail.
     - The core was redrawn (divider row with RB1 and RB2 at the centre, fbg
       between ref buses) and the note follows it.
     - ``signoff/core.toml``: DRC, LVS, core_gain 9.86 to 10.18 V/V and
       core_gain_g20 19.75 to 20.38 V/V at tt, ss_hot and ff_cold.
   * - AR16
     - high
     - The note named no case with g20 high, power-down or wake-up on the
       extracted core, and a 100 mV step at 20 V/V would ask for 3.5 V at out.
     - Every bench takes g20 and scales its sense to fs = 0.1 / (1 + g20), and
       the nine locked g20 rows and the own rows run on the extracted core.
     - The sign-off run (every row above at every corner); ``make crossings``
       runs powerdown, wakeup and mode as well.
   * - AR17
     - medium
     - The loop budget was stale. The tap source is now 2.26 kOhm plus the
       switch, which the review put at a 46 to 52 MHz pole, and the held CC2
       lowers the output pole at 20 V/V to about 28 MHz. fbg had no wire load.
     - fbg carries 5 fF at the top level. The phase margin is measured in both
       modes rather than budgeted, with the tap and output poles in the model.
     - Rows pm and pm_g20 (61.1 and 64.3 deg); the model bench's tap pole
       (95 MHz at tt, 10 V/V).
   * - AR18
     - low
     - The note claimed less than 6 nA of power-down current at every corner,
       while the 400/1 um load alone leaks 9.5 nA fast and hot at 3.0 V.
     - The note gives the four corners and names the fast and hot case.
     - Row pd_idd (at most 6.0 nA, ss_hot); the powerdown bench at the
       crossing ff_hot_low (Corner crossings note).
   * - AR19
     - low
     - With the supply gone and ref held at 1.5 V, the load's drain at out
       passes 43 to 48 uA from ref into the vdd well through the divider,
       which the note's wording excluded.
     - The note names that diffusion and its current.
     - Row ref_ramp, whose ramps start from vdd = 0 with ref held (a falling
       supply is not run).
   * - AR20
     - low
     - The switches' charge injection was estimated at 26 mV at out at tt and
       45 mV at ff_cold, against 23 mV in the note, and make-before-break may
       not hold on g20 falling.
     - None. The measured excursion stays within the 50 mV target.
     - mode bench: excursion 16 mV at tt and 27 mV at ff_cold.
   * - B2-1
     - medium
     - No row saw wire resistance, while the precision paths carry DC current
       in their wires. With the core extracted with wire resistance the gain
       moved -0.36 % at tt (-0.40 % at 20 V/V) and out at zero sense -1.0 mV
       (-2.1 mV at 20 V/V).
     - The core is wired as force and sense: ref and out on wide force
       tracks, the taps and M4's gates sensed at the string, alike tracks in
       series with R_in and R_fb, and the tails returned to one strap. The
       core and the fold are extracted with wire resistance in
       ``signoff/pufica.toml``.
     - Run: the function bench with the core extracted with capacitance only
       and with wire resistance, tt and ss_hot, both modes, before and after
       (Design failures, the core's wire resistance). After the fix the two
       agree within 0.09 % and 0.12 mV.
   * - B2-2
     - medium
     - Block rows could not fail on a slip. fold_current_gain had a window of
       0.77 to 1.10, no row read the fold's o1 balance, and no block row read
       the tail or fold current against its design range.
     - fold_current_gain 0.97 to 1.00 and fold_balance within 0.09 uA in
       ``signoff/fold.toml``; tail_current 46 to 87 uA and fold_tail_ratio
       1.20 to 1.40 in ``signoff/bias.toml``, at tt, ss_hot and ff_cold.
     - Each row failed on a one-unit slip in a copy of commit d07df66 (the
       fold then extracted with capacitance only, ``signoff run --only
       spec``): one mirror unit of the fold drawn on the other side,
       current gain 1.20 to 1.23 and balance -25 to -31 uA; one MC1 unit on
       MC2's nets, balance -0.59 to -0.68 uA; one MN2 unit of the bias drawn
       as Mref, tail current 17.7 to 19.7 uA; one MP6 unit drawn as MPX,
       fold-to-tail ratio 1.62 to 1.66. Planted faults fold_source_slip and
       bias_source_slip keep two of these in the sign-off.
   * - R3-2
     - high
     - Listing the flat ``pufica`` in ``signoff/pufica.toml`` in place of the
       leaves breaks the loop bench (its break sits between the output
       stage's drain and out, which a flat cell does not have), the model
       (characterised leaf by leaf), every bench that probes inside the bias,
       and the datasheet records; and ``parasitics`` is a key of a whole
       cell, so wire resistance on the core alone cannot be set on a flat top.
     - ``signoff/top.toml`` signs off the flat IP: DRC, LVS, extraction, the
       LEF and one row, top_gain_error, whose bench probes pins and nets
       labelled in the top cell only. ``signoff/pufica.toml`` keeps the
       leaves, extracts the core and the fold with wire resistance, and
       takes the wiring between the leaves from the top cell's extraction
       (``make wiring``).
     - ``signoff/top.toml``: top_gain_error 0.88 to 1.92 % in both modes at
       the four corners, and the planted top_slip caught by its LVS.
       ``signoff/pufica.toml`` with the leaves and the extracted wiring:
       every row met (README, Results).
   * - R3-4
     - medium
     - The wiring fix's first acceptance (0.3 mV at out) could not be met by
       the rules given, because at zero sense only the tails' current flows
       in the wires, and the two-mode split put the shared ref return near
       2 Ohm and about 13 Ohm of imbalance in series with R_in and R_fb.
     - The tails return to one strap at the array's centre, R_in's and
       R_fb's units reach their sources on alike tracks, ref is forced and
       sensed, and the acceptance is 0.1 % of gain and 0.5 mV at zero sense
       with s1 to s4 printed by the function bench.
     - The same run as B2-1, with s1 - s2 and s3 - s4 at zero sense: -6.3 and
       -7.6 uV before, -5.6 and -6.5 uV after, at tt.
   * - R3-S1
     - low
     - One n-well held the PMOS of all four inverters in pufica_sel while the
       g20 inverters' sources moved to vq. With the well on vdd, a droop from
       3.6 to 3.0 V in 100 ns left vq 0.55 V above the well (0.75 uA at ff and
       125 C, 5.1 uA on supply removal in 1 us).
     - The g20 inverters' PMOS sit in an n-well of their own tied to vq, with
       their bulks on vq in the schematic.
     - lvs in ``signoff/sel.toml``, which fails if the two wells merge
       (vq would short to vdd); the reviewer's droop deck with the split well
       gave 0.77 nA.
   * - R3-S2
     - low
     - psrr_1mhz was quoted at 59.2 to 62.4 dB over the corners without
       saying that it misses 60 dB at ss_cold, and more filtering of vq gains
       at most 0.6 dB.
     - The row was printed as unmet with its figure (59.5 dB at ss_cold with
       wire resistance) and stood in ``signoff/pending`` through three
       recorded attempts (Design failures). The fold's vdd feed, redrawn
       through a Metal4 strap for its balance, brought it to 60.5 dB, and
       the extracted wiring between the leaves to 60.7 dB.
     - Rows psrr_1mhz and psrr_1mhz_g20 at the four corners of the sign-off
       run (stretch): 60.72 and 62.64 dB at ss_cold, the worst corner, on
       commit 0cb29c8.
