Design failures
===============

Each entry is a failure met while the first cut was built or the leaves were
drawn, with its cause and the fix. A figure before a fix comes from the
operating point at tt of the netlist as it then stood, which is not kept. A figure after a fix comes from the
``op`` bench at tt (``make sim BENCH=op``) unless another run is named.

Circuit
-------

Fold source in triode
   The first fold had 240/2 um PMOS sources with the cascode gate 1.4 V below
   vdd. The fold node then sat 0.38 V below vdd, which left the source 0.18 V of
   Vds against a Vdsat of 0.24 V, and its output conductance rose to 270 uS.
   The sources were widened to 360/2 um and the cascode line lowered, so the fold
   node sits 0.53 V below vdd and the source keeps 0.12 V of margin.

Fold mirror bottom at the edge of saturation
   The 20/4 um mirror bottoms needed 0.31 V of Vdsat at 35 uA and kept only 18 mV
   of margin. They were doubled to 40/4 um and vbnc was raised, which gives
   0.10 V of margin and still leaves o1 room above the mirror's floor.

Output driver too close to the mirror floor
   A 60/1 um driver settled with o1 at 0.87 V, less than 0.3 V above the fold
   mirror's floor. The driver was cut to 32/1 um, which puts o1 near 0.96 V at tt
   at the cost of some output-pole frequency (phase margin stays above 60 deg).

Cascode line locked at ss_cold
   An early bias fed the vbpc branch from a vbt mirror. At ss_cold that branch
   and the multiplier's cascodes held each other off, and the start-up could not
   free them. The vbpc branch now copies the vbnc stack.

Weak start-up sense
   With a 4 um sense device the start-up switch-off margin was only about six
   at ss_cold, and a stronger pull-up let Mstart leak. The sense device was
   widened to 10 um.

No DC operating point at ss_cold
   With the multiplier's cascodes on vbpc and vbnc, lines that the multiplier
   makes itself, a second loop closed around the multiplier. At ss_cold every
   bench needed ngspice's transient fallback to find the operating point (gmin
   and source stepping both failed), and a vdd sweep showed two states between
   0.3 and 1.08 V. The multiplier now biases its own cascodes, through RC above
   MNC2 and the diode MNC1 stacked on Mref, and RS was trimmed to 37.2 um to keep
   60 uA in the tails. Over 808 operating points (seeds 0 to 100, four corners,
   two input points) no fallback and no stepping beyond dynamic gmin remained,
   and the sign-off run (``make check``) prints no fallback note.

Own cascode bias too weak or too close
   The first self-biased cascode line had RC at 60 um, which put MP1 and MP2
   in triode, so MP3's copy ran high and shifted vbnc, the fold current and the
   fold drop. With RC at 190 um and MNC1 equal to MNC2, MNC2 kept only 58 mV of
   margin at ss with bcs rppd, 125 C and 3.0 V. RC is 180 um and MNC1 is twice
   MNC2's width.

Offset led by small fold resistors
   With 2 by 9.6 um fold degeneration the offset sigma was 2.4 mV at ss_hot
   (mismatch bench, 30 samples), most of it from the fold sources. The fold
   resistors are now 4 by 19.2 um and the mirror's 4 by 38 um, and the sigma is
   1.5 mV there.

Wake-up overshoot with vbpo released after vbp
   The first power-down drew the output load's sink current from a 1/16 copy
   of a fold source (gate on vbp), so vbpo could only come up after vbp. On en
   rising at tt with 50 mV of sense, out still ran from 1.5 V to 2.68 V against
   a final 2.01 V (a transient of the whole amplifier on the schematic). vbt
   comes up before vbp, the tails pulled suma and sumb to ground until the
   fold sources carried three quarters of their current, and the load came on
   in proportion to the fold long before that.

Wake-up overshoot with the load released by a ready detector
   The detector rdy (a copy of a fold source against a copy of its tails plus a
   tenth) then held vbpo at vdd until the fold could hold the summing nodes.
   out still peaked at 2.57 V, because the loop had driven o1 to its floor
   while out sat below its target, and the load, once on, carried out up at
   about 75 mV/ns before o1 caught up.

Wake-up overshoot with o1 held only until rdy
   Holding o1 at vdd until rdy turned the driver on while the load was off, but
   rdy released o1 before vbpo had fallen, so o1 was back at its floor when the
   load came on, and out peaked at 2.54 V. The fix is a second detector, ldy (a
   1/20 copy of the load against the same 8.5 uA), which holds o1 at vdd until
   the load carries its current. out now peaks 1.2 % of the span above its
   final value at tt, and at most 1.35 % at the corners (wakeup bench,
   schematic run of 2026-12-25). The cost is the ref current on a supply ramp,
   about 61 uA at tt while the driver holds out low.

Supply rejection at 1 MHz lost to the mode inverters and the cascode line
   The psrr bench gave 55.0 dB at 1 MHz at tt (57.7 dB at 20 V/V) with every
   leaf extracted, where the first release, rerun from its commit 94c8312 with
   its core extracted, gave 64.5 dB. The schematic of the second release gave
   57.9 dB. The supply of each block was split in throwaway decks (ideal
   sources and capacitors, not kept). With the supply of pufica_sel held quiet
   the schematic came back to 65.5 dB, so the closed tap switch, whose gate
   sits at the mode inverter's supply, was coupling the ripple into fbg, and
   the loop took it as sense. With that supply quiet and one leaf extracted at
   a time, the extracted bias alone cost 4.5 dB (61.0 dB). vpc, the
   multiplier's cascode line, reaches vpg only through RC (23 kOhm), and its
   drawn capacitance to ground kept it from following vdd at 1 MHz, so every
   bias line moved 2.7 times more than on the schematic. An ideal 2 pF from
   vpc to vdd gave 64.6 dB, against 62.5 to 63.4 dB for the same on vpg, vbt
   or vnc. The mode inverters now run from vq, filtered by RQ (250 kOhm) and
   CQ1 and CQ2 (2.06 pF), and CPC1 and CPC2 (2.06 pF) tie vpc to vdd. The
   psrr bench then gave 60.2 dB (61.7 dB at 20 V/V) at tt, and 59.2 to
   62.4 dB over the four corners, with every leaf extracted (capacitance only).
   The cost is in the start-up, because vpc now has 2 pF to pull down with the
   multiplier's own small current: the start-up bench at ss_hot on a 1 us ramp
   went from 0.73 to 1.32 us, and the worst wake-up from 1.37 us (ss_cold) to
   1.58 us (ss_hot), both against 2 us. Tying the capacitors to vpg instead kept the wake-up at
   1.19 us at tt but gave only 57.3 dB, so vdd was kept.

   With the core and the fold extracted with wire resistance the psrr bench
   gave 60.6 dB at tt and 59.5 dB at ss_cold (61.2 dB at 20 V/V) on commit
   c7f78f3, so the stretch row psrr_1mhz missed at ss_cold. A third attempt in
   a copy added an ideal 2 pF to vq and, separately, to vpc at ss_cold: 2 pF
   more on vq gained 0.6 dB and 2 pF more on vpc lost 0.2 dB. The review of
   this change worked the path through the switch gate to -75.6 dB with the
   filter, so removing it entirely would gain at most 1.2 dB. The rest comes
   by other paths, which were not split further.

   What closed it was the fold's vdd feed. The fold's second rewiring, drawn
   for its o1 balance (a Metal4 strap and a wide riser for vdd, sp rising
   straight to the source rows' buses), lowered the resistance that both
   source branches share with the supply, and the psrr bench at ss_cold went
   from 59.49 to 60.50 dB (``signoff sim signoff/pufica.toml psrr --corner
   ss_cold`` on commits c7f78f3 and a36e5be). The wiring between the leaves
   from the top cell's extraction gave 60.71 dB (commit 074ac8f), and the
   sign-off run on commit 0cb29c8 gives 60.72 dB at ss_cold, its worst corner
   (62.64 dB at 20 V/V), so both stretch rows are met, with 0.7 dB to spare.
   Commit a36e5be still listed the row as pending with 59.5 dB, the figure of
   the run before the fold's second rewiring.

Mode inverters' sources above their n-well
   Moving the g20 inverters' sources to the filtered supply vq left their
   PMOS in the one n-well of pufica_sel, tied to vdd. The review of that
   change ran a droop of vdd from 3.6 to 3.0 V in 100 ns in its own deck: vq,
   held by CQ1 and CQ2 through RQ, stayed 0.55 V above the well, and the
   source junctions conducted 0.75 uA at ff and 125 C (5.1 uA when the supply
   is removed in 1 us). The g20 inverters' PMOS now sit in an n-well of their
   own tied to vq, with their bulks on vq in the schematic; the same deck
   then gave 0.77 nA. LVS in signoff/sel.toml fails if the two wells merge,
   since vq would then short to vdd.

Layout and extraction
---------------------

Operating point lost with the core extracted
   The first sign-off run on the extracted core (``signoff run
   signoff/pufica.toml``) noted that the function, ac, loop, mismatch and noise
   benches found their operating point only by ngspice's transient fallback,
   at ss_cold and in the ac bench at tt. Magic extracts each rppd body as a net
   of its own that only capacitors touch, 18 of them in the core, and they leave
   the DC matrix singular. The same ss_cold deck converged with no fallback
   once those capacitors were removed from a copy of its netlist, and also with
   ``rshunt=1e12``, both at a gain of 10.1214. Both configurations now set
   ``rshunt=1e12``, which draws 3 pA at the supply, and the next sign-off run
   printed no fallback note. A shunt of 1 GOhm moved the gain by 2e-4, so the
   shunt is kept at 1 TOhm. With the renamed nets of the labelled layout, the
   first operating point at tt and ss_cold is now found by source stepping
   after gmin stepping fails, with no fallback.

Gain and zero-sense output moved by the core's wire resistance
   With the core extracted with wire resistance (``parasitics = "rc"``) against
   capacitance only, the function bench (``signoff sim`` on a copy of
   signoff/pufica.toml with only the core's key changed, tt and ss_hot, both
   modes, the other leaves extracted with capacitance) gave:

   .. list-table::
      :header-rows: 1

      * - Corner, mode
        - Gain, c to rc, before
        - Out at zero sense, c to rc, before
        - Gain, c to rc, after
        - Out at zero sense, c to rc, after
      * - tt, 10 V/V
        - 10.132 to 10.096 (-0.36 %)
        - -0.02 to -1.04 mV
        - 10.132 to 10.141 (+0.09 %)
        - -0.02 to -0.06 mV
      * - tt, 20 V/V
        - 20.280 to 20.198 (-0.40 %)
        - -0.04 to -2.08 mV
        - 20.280 to 20.298 (+0.09 %)
        - -0.04 to -0.13 mV
      * - ss_hot, 10 V/V
        - 10.088 to 10.056 (-0.32 %)
        - -0.05 to -1.21 mV
        - 10.088 to 10.096 (+0.08 %)
        - -0.05 to -0.11 mV
      * - ss_hot, 20 V/V
        - 20.198 to 20.125 (-0.36 %)
        - -0.10 to -2.43 mV
        - 20.198 to 20.214 (+0.08 %)
        - -0.10 to -0.22 mV

   The source nodes at zero sense read s1 - s2 = -0.05 uV and s3 - s4 =
   -0.63 uV with capacitance only, and -6.34 and -7.63 uV with wire
   resistance at tt before the fix (-5.58 and -6.47 uV after it, where both
   pieces of each net now carry the same tail current). The gain error common
   to both modes was the wiring in series with R_in against R_fb, the part
   that doubled at 20 V/V was the divider's return shared with M4's gate bus,
   and the zero-sense shift was tail current in the vss wiring. The core is
   now wired as force and sense (Architecture, Layout), and the two
   extractions agree within 0.09 % of gain and 0.12 mV at zero sense, the
   first attempt. The before figures come from commit d21faa0, the after
   figures from the commit that drew the force and sense tracks.

Fold balance with wire resistance
   With the fold extracted with wire resistance, o1 read -2.78 to -3.08 uA out
   of balance against 0.09 uA allowed (fold_block bench at tt, ss_hot and
   ff_cold), and out at zero sense sat 83 mV above ref at tt, 189 mV at ss_hot
   and 20 V/V. The capacitance-only extraction, which keeps only the
   connectivity at DC, had shown nothing. The outer pair of each resistor's
   units (RP1A and RP1B, RN1A and RN1B) was joined through a Metal4 track with
   a single cut at each via, 47.8 Ohm for pm1, while the inner pair was joined
   by a short Metal2 strip of 6.2 Ohm, so MP1's source carried 41.6 Ohm more
   than MP2's. Every joint now falls in a wide stub with a row of cuts to a
   track of its own, the outer pair's track nearer the row to even the two
   paths, vdd comes down once midway between RP1A and RP2A, and the sp tracks
   are equally long. That left +0.021 uA (0.7 mV at out). sp2's stub and trunk
   are longer than sp1's, and moving a stub along a head was a weak knob in the
   extraction, so sp2's track is drawn 25 nm wider than sp1's. o1 now reads
   -0.0018 to -0.0001 uA, and out at zero sense is within 0.08 mV of the
   capacitance-only run at tt and ss_hot in both modes. The width is set from
   this extraction and must be set again if those tracks move.

Fold source current lost in its feed
   With the fold's balance mended, each fold source still carried 146.5 uA at
   tt against 158.6 uA with capacitance only (-7.6 %, and -6.9 % at ss_hot
   and -8.5 % at ff_cold, fold_block bench), and the branch into o1 fell from
   about 35 to 23 uA. The design puts the sources at about 1.3 times the
   tails, and the bias's replica of the fold, which sets rdy, does not see the
   fold's wiring. About 160 Ohm of wiring sat in series with each source's
   1.25 kOhm. The vdd feed (trunk, track and three single cuts) was 49 Ohm and
   carried both sources, and each sp path (single cuts at the head, the track
   and the trunk, and 0.6 um track and trunk) was 56 Ohm. vdd now leaves its
   trunk at the port through a block of cuts into a Metal4 strap and plate and
   falls onto RP1A and RP2A in one wide Metal3 riser, and RP1B and RP2B rise in
   wide Metal3 straight to the source rows' sp buses, with rows of cuts at
   both ends. A Metal4 strap laid over a Metal3 trunk did not lower the
   extracted resistance, so each path is one wide run. The wiring now adds
   21.5 Ohm, the source current is within 1.0 % of the capacitance-only figure
   at every corner (fourth attempt, the third already within 2 %), and
   fold_balance reads -0.0022 to 0.0015 uA with sp2's riser 0.34 um wider than
   sp1's in place of the track trim above.

Top cell drawn from a stale floorplan
   The first cut of the top cell was laid out before the bias grew to 127 x
   250 um and pufica_sel to 63 x 63 um for supply rejection, and before the
   core's force and sense tracks moved where ref and out meet their trunks. It
   placed the fold over pufica_sel and took ports at coordinates that no longer
   held. The kit's DRC failed 35 rule checks at the overlaps, and LVS found vdd
   shorted to vss through the substrate net and ref shorted to out. The
   floorplan was redrawn from the leaves' present extents and from the port
   shapes read out of their GDS, and each port is met where its leaf's script
   says the top cell meets it. After the fold's feed was widened, the top
   cell's vdd landing put its own Via3 beside the fold's new block of cuts
   (V3.b, 0.22 um), so the strap now lands on the fold's Metal4.

Resistance of the ref trunk's joints
   The first extraction of the top cell gave 4.0 Ohm from the ref pin to RB1's
   head, 1.2 Ohm of it in two Metal4 to Metal5 joints of 1.2 um via arrays.
   The pin's current, up to about 80 uA on a supply ramp, flows there and
   moves the core's ref against the pin. Both joints are now 1.8 um arrays,
   which gives 3.1 Ohm (about 0.3 Ohm in the joints), 0.13 mV at the 41 uA of
   full scale.

Phase margin under 60 deg with the core extracted
   With 0.6 pF of Miller capacitance the extracted core gave 59.9 deg at ff_cold
   and 59.8 deg at the ff_hot_low crossing, against 60.6 and 60.5 deg on the
   schematic, because the drawn buses add capacitance at suma and sumb and lower
   the fold's pole. Three changes were tried with ``signoff sim
   crossings/crossings.toml loop ac`` at tt, ss_hot, ff_cold, ff_hot_low and
   ff_cold_wcs. Rz from 8 to 12 um gave 60.7 deg at ff_cold. Cc of 0.69 pF
   (20 by 23 um) gave 63.2 deg at ff_cold, 63.1 deg at ff_hot_low and 8.8 MHz
   at ss_hot. Both together gave 64.0 deg and 8.6 MHz. Cc is now 0.69 pF alone,
   which keeps the bandwidth above 8 MHz at every corner.

Probes inside the core
   The start-up bench, the bias checks and the op bench read devices of the
   core by their schematic names (``@n.x1.xcore.xmt3``), which the extracted
   netlist renumbers, and ``make crossings`` stopped on the op bench with "no
   such device". The start-up figure and the bias checks now read Mref in the
   bias, and the op bench takes the Vds of M1 and MT3 from the nets s1 and s3,
   which are labelled in the core's layout.

Planted fault lost behind the layout key
   Once pufica_core had its layout key, the first sign-off run reported that
   divider_short no longer failed spec:function_tt. The patch shortened the
   divider in the schematic only, and every row now simulates the extracted
   layout, which the patch left whole. The patch now takes RT8 out of the drawn
   divider row as well, and its build remakes the layout, so the gain reads
   9.10 V/V on the extracted core and the fault is caught again.

Core bench gain as a table
   The first run of ``signoff/core.toml`` gave no value for the row core_gain,
   because the core bench printed its gain vector as a table and signoff reads
   only ``gain = number`` lines. The bench now echoes one line per common-mode
   step.

Common-mode input into the tails' bias
   In the first release's core the gate bus of inn ran beside that of tap, and
   the extraction gave 8.6 fF from inn to tap against 0.8 fF from inp. The
   sign-off run read 68.8 dB of cmrr_1mhz with the core extracted. The redrawn
   core runs fbg between two ref buses with inn and inp outside them, and keeps
   tap10, tap20 and out below the ring. That left 0.60 fF from inn and 0.79 fF
   from inp to fbg and nothing to the taps or out, yet at ss_hot without
   mismatch the extracted core still gave 70.2 dB against 72.5 dB on the
   schematic. Groups of capacitors were then taken out of copies of the extracted
   netlist. Without any coupling of inp or inn it gave 70.0 dB, and without
   the capacitance of s1 to s4 to vss and vbt it gave 74.4 dB. The drain buses
   of the tail rows crossed every tail gate, so s1 and s2 each had 12 fF to vbt,
   and a common-mode input drove that charge into the bias that all four tails
   share. The buses now start at their first unit and are 0.6 um wide, and a
   tail's source stripes widen over its gates under the buses, 0.3 um from the
   drain stripe. s1 and s2 keep 3 fF each to vbt, about what the generator's
   own drain stripes beside the gates give, and vbt gains 0.09 pF to vss
   beside about 6 pF of tail gates. The extracted core now gives 72.5 dB at
   ss_hot without mismatch, as the schematic does. Over 30 samples (``signoff sim
   signoff/pufica.toml mismatch --corner ss_hot --samples 30``) the lowest is
   71.1 dB, against 71.2 dB on the schematic, and 72.2 dB at 20 V/V.

rppd bodies left floating in the extraction
   Magic extracts each rppd body as a node of its own, 28 of them in the
   redrawn core, and puts 7.9 fF between the body of a 4 by 19.2 um divider
   unit and the substrate (87 aF/um2 of area and 45 aF/um of edge in the kit's
   Magic rules). The bodies are left floating rather than joined to vss,
   because the kit's rppd model already carries that capacitance between each
   end and its body terminal (ca of 90 aF/um2 and cp of 25 aF/um, 8.4 fF for
   the same unit in an AC run). Joined bodies would count it twice. What a
   floating body does drop is the coupling of the heads and tracks into it,
   which reaches the substrate only in series with the body's own 7.9 fF. That
   coupling is at most 1.3 fF on out, 1.2 fF on d9, 1.0 fF on tap20 and
   0.6 fF on tap10 and on each node between two units. Against the 8.4 fF that
   the model puts on every such node and the wire loads of 15 fF on out and
   20 fF on tap10 it is negligible. The 1 TOhm shunt stays for the DC matrix.

Tail dummies left floating
   The first redraw for the two-tap divider left the right-hand dummy of each
   tail row on a net of its own, which the model bench refused ("core device
   x54 has an unknown gate net"). The tail shield's ``lassign`` reused the name
   ``right``, the ring's edge that the dummy's strap runs to, so the strap
   stopped at the last stripe. The shield now names its stripes ``first middle
   last``, and every gate of the extracted core is on vss, vbt or a pair input.

Operating point by ngspice's transient fallback
   With the redrawn core extracted, the DC operating point of some transient
   benches (function, settle, supply, mode and one mismatch sample, at tt,
   ss_cold or ff_cold, a different set on each change) no longer converged by
   Newton, gmin or source stepping, and ngspice fell back to a transient
   operating point. The same benches converged with the core's schematic and
   with the release-1 design. Changing itl1, itl2, gmin, gminsteps, srcsteps,
   pivtol, pivrel or rshunt only moved the failure between benches. The benches
   then drove g20 and en from behavioural sources that followed v(vdd). With
   plain voltage sources in their place source stepping succeeds; why has
   not been traced. Voltage sources at ``{g20*vdd}`` and ``{vdd}`` now
   drive the two pins wherever the supply is constant
   (every bench but startup and psrr, where en must follow vdd), and the
   function, settle, supply, mode, ac, loop, noise, op, wakeup and powerdown
   benches converge at the four corners in both modes. Dynamic and true gmin
   stepping still fail there, and source stepping finds the point. One mismatch
   sample (tt, sample 18) still falls back on one of its operating points. With
   the rdy detector taken out of the loop the function bench converged by gmin
   stepping alone, so the detectors' high-gain nodes are the likely cause; they
   have not been changed. The supply bench now also reads the tail reference
   Mref on its transient, as every other bench reads it on its own analysis.

   With the core and the fold extracted with wire resistance, source stepping
   sometimes fails too at ss_cold, and the transient fallback finds the point
   again; the kit's rppd model warns that V(i1,c) passes its vmax in four core
   resistors during the stepping. Which benches need it changes between runs
   of the same netlists and seeds: the ac, mode, noise and psrr benches at
   10 V/V and four mismatch samples at 20 V/V in the sign-off run of
   2026-12-25 on commit 0cb29c8, and the function bench, the settle bench at
   20 V/V and three mismatch samples in the CI run on a clean clone of
   c32a26a. Each of those benches reads 81.941 mV across RS, as the benches
   that converged by source stepping do, and each of those samples reads the
   bias of the same seed in the other mode within 0.3 uV and its offset within
   1.3 uV, as the other samples do. The fallback stays a note of the run;
   neither the stepping nor why it changes between runs has been traced
   further.

pufica_sel: Metal2 area and notch
   The first GDS of pufica_sel failed the kit's DRC in 11 places. Ten were
   M2.d (0.144 um2 of Metal2 at least), where a via1 and a via2 stacked on a
   finger stripe left only the vias' own Metal2. One was M2.b (0.21 um): the
   tap10 and tap20 buses ran 0.3 um past their outer stripes and came within
   0.2 um of each other on the centre line. Each stack now has a 0.4 um square
   Metal2 landing, and each tap bus ends 0.2 um past its stripe, which leaves
   0.4 um across the centre line.

pufica_fold: P+ fingers too far from a well tie (LU.a)
   The fold's first GDS failed LU.a in eight places along the middle of the
   lower PMOS source row. The well had only its tie ring, which the cascode row
   and the two 20 um source rows made about 64 um tall. An n+ tie bar above the
   cascode row and another between the source rows, each joining the ring at
   both ends, cleared it.

pufica_out: NMOS units off their straps (LVS)
   The first extraction of the output stage found 8 NMOS against 5, with vss,
   o1 and out each short of terminals. The script placed each NMOS cell by the
   0.27 um thick-oxide margin, but Magic's box of a generated NMOS is its
   active area in x and its gate ends in y, since the marker is made only when
   the GDS is written, so the Metal1 straps missed the stripes. The margins now
   follow the generator (0 and 0.18 um for NMOS, the 0.62 um well for PMOS).

pufica_out: load array too far from a well tie (LU.a)
   The kit's deck flagged four places in the 400 um load more than 20 um from an
   n-well tie, with ties only above the bus channel and at the row's ends.
   ``layout/rules.py`` measures LU.b on the NMOS side only, so this one is the
   deck's alone. A tie bar below the PMOS row, its contacts between the gate
   jogs, cleared it. Its first version left a 0.1 um Metal1 notch (M1.b) where
   it met an end bar, so it now runs the well's whole width.

Series rppd units and their heads
   The fold draws RP1, RP2, RN1 and RN2, and the bias RS, RC and the copies R2
   to R5 and RX, as series units so that they can be interleaved. LVS merges the
   units, but each added pair of heads is about 35 Ohm at 2 um and 17 Ohm at
   4 um in the kit's model. Split as drawn, RS alone would have lowered the
   multiplier's current 1.4 % (it goes as 1 / RS squared). The bias's units are
   shortened 0.27 um for each added pair of heads, which keeps each string's
   resistance and leaves the drawn lengths 0.34 to 0.73 % short of the
   schematic's, inside LVS's 1 %. The voltage across RS then moved by -0.10 to
   +0.06 % against the schematic at tt, ss_hot and ff_cold
   (``signoff sim signoff/bias.toml bias_block``). The fold's units were left
   at the schematic's lengths, because both sides carry the same heads: RP
   comes out 1.4 % and RN 0.7 % high, the fold drop moved 4 mV (0.534 to
   0.538 V at tt) and the fold's current gain by less than 0.01 %.

Wire loads under the drawn output stage's own
   The schematic's estimates for the output stage were below what its layout
   gives: out 52.8 fF against 20 fF, CC2's open plate 12.0 fF against 5 fF, the
   Rz node 10.9 fF against 5 fF, the replica line 13.9 fF against 5 fF, and o1
   20.1 fF where the schematic had none (a 46 um trunk from the driver's gate to
   MPO2's drain, 2.4 fF of it straight to out). The extraction replaces the
   estimates in every row of ``signoff/pufica.toml``; the figures it moved are
   in the Corner crossings note and the datasheet.

Rows that moved with every leaf extracted
   Against the sign-off run with the fold, output stage, bias and pufica_sel as
   schematics, four rows moved by more than a tenth of their margin. wakeup
   went from 1.17 to 1.37 us (ss_cold), the output's part of it from 0.47 to
   0.76 us after the bias. The drawn bias puts 65 fF on rdy, 52 fF on ldy and
   81 fF on vbpo (75 fF more in the output stage) where the schematics estimated
   5 to 20 fF, and these nodes are moved by the detectors' few microamps, which
   is the likely cause; no run isolated it. ref_ramp rose from 73.5 to 76.6 uA
   (ff_cold, 1 us ramp). gain_error_g20 went from 2.42 to 2.58 % and its worst
   sample from 11 to 27: the drawn leaves have more unit devices, each with its
   own mismatch draw, so a seed no longer gives a sample the same mismatch.
   settle_g20 improved from 123.1 to 106.7 ns. Every row stays met, and nothing
   was changed for them.

Benches and measurement
-----------------------

A sign-off run folder that would not rerun by hand
   A deck copied out of a run folder (``build/signoff/.../run.sp``) and run
   with ngspice alone stopped with an error on the kit's devices, because signoff loads
   the compiled models through the ``.spiceinit`` in the run's ``spice``
   folder. Rerunning a deck there needs ``SPICE_USERINIT_DIR`` set to that
   folder, which gives the run's own figures again.

Output stage row that read the rail
   The first row of ``signoff/out.toml`` swept o1 from rail to rail and took the
   margin of out beyond ref and ref + 1 V. Its top figure, 2.977 V at vdd =
   3.0 V, was the load pulling out to the rail with the driver off, so it said
   nothing about the load staying in saturation at ref + 1 V. The row now takes
   the stage's gain at out = ref + 1 V against its gain at ref + 0.5 V
   (0.87 at ss_hot, at least 0.5 asked).

Fold and selector benches: a vector lost between operating points, and the step counted once
   The fold and selector benches first stopped with "RHS ... invalid", because
   a vector made with ``let`` after one ``op`` belongs to that op's plot and is
   not seen after the next. The fold bench now reads the first plot by name, and
   the selector bench keeps the level run's current in a variable. The fold
   bench's first figures then read
   1.98 where a working fold gives about 1: each summing current moved by half
   the step in each direction, so their difference moved by twice the step. The
   step is now named per node and the difference taken as four times it.

Wake-up bench reference taken in power-down
   The first wake-up bench gave its en source ``dc 0`` beside its PWL, so the
   DC operating point meant as the reference with en high was taken in
   power-down (Mref 3e-20 A) and every run read the whole 7 us. The source now
   has the PWL alone, which the reference op holds flat at vdd.

Power-down currents read as the wrong unit
   ref_powerdown printed 0.003 uA against a 100 uA limit, and signoff took the
   figure for one printed without its prefix and did not judge it. The
   powerdown bench lists idd_ua and iref_ua in ``as_printed``, since nanoamps
   in uA are the right figures.

Model bench without pufica_sel
   The model bench's ``cell`` list did not name pufica_sel, so signoff left it
   out of the netlist that the bench reads, and the model stopped with no
   complete subcircuit pufica_sel. The list now names all five leaves.

Records that called the extracted core a schematic
   values.csv gives "schematic" as the netlist of every row, also where the
   core's layout was extracted, and the distributions record and the datasheet
   tables took it from there ("every cell as its schematic"). Both now name the
   core's netlist from the netlists folder that signoff writes beside the run.

Figures quoted without their benches' conditions
   The psrr and wakeup benches hold inp at vdd, and the wakeup bench runs at
   10 V/V with full-scale sense. Their figures were quoted as holding
   throughout, although with inp at 1.8 V the rejection at 1 MHz falls below
   60 dB at ss_hot and ss_cold, and at 20 V/V or inp at 1.8 V the wake-up
   overshoot is larger. The ref pin was described as sinking only, although it
   sources the divider current while the driver holds out low. The datasheet,
   README, architecture and crossings notes now give each figure with its
   conditions, the ref source as sinking and sourcing, and its resistance's
   share of the gain error.

divider_short nearly lost with half-size units
   With the divider's units halved, one unit short moves the gain only from
   10.13 to about 9.62 V/V, 0.02 inside the function_tt row's limit. The fault
   now leaves out two units, one unit of the first release (9.10 V/V).

Circuit faults that reached only the schematics
   dead_startup, startup_in_powerdown, swapped_select and half_miller patched
   only the schematics of the bias, pufica_sel and the output stage. Once those
   leaves have layout keys in ``signoff/pufica.toml`` every row simulates their
   extractions, so such a patch no longer reaches the netlist it should break.
   Each fault now makes the same slip in the block's layout script as well, and
   builds with ``make netlist layout``. LVS of each patched block still matches
   its patched schematic, so the fault is a consistent slip of the designer and
   not a layout mismatch.

swapped_select after a comment change
   The patch carries a comment line of pufica_sel as context, and a change to
   that comment stopped it applying. It was regenerated, and every fault patch
   was checked with ``patch --dry-run`` on a copy.

Core bench on a false null
   The first core bench closed an ideal loop around the core with a gain of
   1e8. At ff_cold it settled at a gain of 1e4, because the loop found a state
   with the divider's node d5 singular. The bench now forces out at two levels
   and interpolates the null of the summing currents, with no loop.

Start-up reference at zero supply
   At ss_cold the DC operating point of the whole amplifier is found only by
   ngspice's transient fallback, which starts from each source's first value.
   With the supply ramp in place that value is 0 V, so the reference tail
   current came out as zero. The ramp is now held flat at the corner's vdd for
   the reference op and restored for the transient.

Supply never crossing 3.0 V
   At the ss corners vdd is exactly 3.0 V, and the ramp ends a few pV short of
   it, so the start-up measurement found no crossing. A crossing now counts
   1 mV below the threshold.

Noise spectrum written from the wrong plot
   The noise bench's spectrum sweep for the datasheet first wrote from plot
   ``noise3`` and ngspice found no vector to write. The single-point analysis
   that gives en_nv makes no integrated-noise plot, so the sweep's spectrum is
   ``noise2``.

Noise bench with no data
   A ``.noise`` card followed by ``.meas noise`` stopped with "no data saved",
   and a ``save`` line before the analysis dropped the noise vectors. The bench
   now runs ``noise`` at the single frequency 100 kHz from a control block
   without ``save``.

Sweep limits lost after an operating point
   The mismatch bench computed its sweep limits after a bias-check ``op``, so they
   lived in that plot and the second ``dc`` read an empty limit. They are now
   computed before any analysis.

Differential vectors in measures
   ``.meas`` could not read ``v(out,ref)`` when only ``v(out)`` and ``v(ref)``
   were saved. The function bench measures ``par('v(out)-v(ref)')`` instead.

Typed vector names in raw files
   ngspice writes a ``let`` vector as ``v(vx)`` or ``i(ix)``. The benches now
   clear the type with ``settype notype`` before ``write``.

xschem netlists with commented subcircuit lines
   With two ``--tcl`` options only the last one takes effect, so
   ``top_is_subckt`` was lost. The Makefile passes both settings in one option.

Tap switch noise
   A pass switch that is fully on can read negative thermal noise in some
   kits. The noise bench was run with MS10 as it is, with an rppd of its
   on-resistance (2 by 2.5 um, about 360 Ohm) in its place, and with a noiseless
   1 mOhm resistor, at tt and ss_hot (a patched copy, schematic). The switch
   adds 1.8 nV/rtHz in RSS at tt against 2.3 for the rppd, and more at ss_hot
   where its on-resistance is higher, so its noise is positive and the row
   needs no correction.

Model
-----

Noise spectrum missing in the model's amplifier deck
   The first amplifier deck ran its noise analysis after a ``save`` line that
   listed the operating-point nodes, and ngspice then wrote no
   ``inoise_spectrum``. It also selected the plot ``noise1``, which did not
   exist, because ngspice numbers the plots of every analysis in one count. The
   noise analysis now runs first, before the save list, and its figure is read
   from the plot that the analysis leaves current.

First loop model 13 % low on bandwidth
   The first model read each block at one frequency, with the out node as
   ``G2 + s C2`` and single poles for the tap and the fold mirror. At tt it gave
   10.0 MHz of closed-loop bandwidth against 11.5 MHz on the transistors. The
   out node's conductance rises from 51 uS at 100 kHz to 124 uS at 20 MHz,
   because the divider is a resistive line with its own capacitance, and the
   fold mirror's path does not follow one pole (0.76 of its low-frequency gain
   with 49 deg of lag at 30 MHz). Each block is now fitted over 100 kHz to
   50 MHz to its own form: the out node as a load plus one RC section for the
   line, two poles for the tap and for the mirror, and a pole with a
   right-half-plane zero for each pair, which the gate-drain feedforward
   gives. The model then agrees with the transistors within 0.5 % at every
   corner (``signoff sim signoff/pufica.toml model``).

Pair response fitted with a left-half-plane zero
   The pole-zero fit of the pairs first took the zero in log form, so it could
   only lie in the left half plane, and it missed the input pair's response by
   16 %. The pair's Gm keeps its magnitude to 100 MHz while its phase lags
   32 deg, which needs the zero in the right half plane. The fit now takes the
   zero's time constant with its sign.

o1 no longer a plain RC with the fold drawn
   With every leaf extracted the model bench stopped at every corner with "o1
   to ground: misfit 0.0647 over the band" (0.0696 at 20 V/V). With the fold's
   schematic, the fold's output conductance on o1 turned negative above
   10 MHz (-1.1 uS at 50 MHz at tt) and cancelled the output stage's rising
   one, so ``G1 + s C1`` fitted within 2.4 %. The drawn fold adds capacitance
   on its cascode nodes, its conductance on o1 now rises as well (+1.1 uS at
   50 MHz), and the sum reaches 5.5 % of o1's susceptance at the top of the
   band. o1 now takes one series RC section beside ``G1 + s C1``, the form of
   the out load, which fits the extracted stage within 1.4 % (222 kOhm and
   18 fF at tt) and the schematic one within 2.5 % with the section vanishing.
