Behavioural model
=================

The model in ``model/`` describes PUFICA by its small-signal equations, with
every parameter taken from block runs at the corner and gain mode being
judged. It is the command bench ``model`` of ``signoff/pufica.toml``, so
signoff runs it at every corner with the header and netlists of that corner,
the core as its extracted layout. The bench prints the model's figures beside
those of the whole amplifier on transistors, run in the same bench. Two rows
hold the difference of the two closed-loop bandwidths to 15 %, model_bw at
10 V/V and model_bw_g20 at 20 V/V.

Gain mode
---------

The bench reads the mode from ``SIGNOFF_G20``, which signoff sets from a row's
``at = {g20 = 1}`` or from ``--at g20=1``. A run with no such value is taken
at 10 V/V, and any value other than 0 or 1 fails the bench. Every block deck
drives g20 to 0 or vdd and en to vdd, and the mode sets the following:

.. list-table::
   :header-rows: 1

   * - Quantity
     - g20 low
     - g20 high
   * - Nominal gain
     - 10 V/V
     - 20 V/V
   * - Full scale (1 V at out above ref)
     - 100 mV
     - 50 mV
   * - Tap at fbg, through pufica_sel
     - tap10, two units above ref
     - tap20, one unit above ref
   * - Miller branch in the loop
     - CC1 and CC2
     - CC1
   * - CC2
     - in the Miller branch through MSW
     - on out, its other plate held at the replica through MHOLD

Gain error is taken against the mode's nominal gain, and the bench's
``model.json`` records the mode beside the corner.

Block runs
----------

The decks are in ``model/decks/``. Each is a plain ngspice deck with
placeholders that ``model/blocks.py`` fills with the paths that signoff gives
and with operating-point values from the first run. Every deck carries
pufica_sel and the top level's wire loads, so that the switches are in the
state of the mode. The netlist must hold all five leaves, or the bench fails
before any run.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Taken from it
   * - amp
     - whole amplifier, inputs through 50 Ohm, 2 pF load
     - operating point at half of full scale, inp at vdd and 1.8 V (summing
       nodes, o1, out); closed-loop AC; DC gain at zero and full scale at both
       ends of the common mode; noise at 100 kHz
   * - loop
     - the leaves wired as the top level, Tian probe at out
     - transistors' crossover and phase margin
   * - core
     - bias, core and pufica_sel, suma and sumb held at their operating values,
       out forced to ref plus the nominal gain times (inp - inn)
     - gm, gmb, gds and current of each pair device and tail at nine
       common-mode steps and zero, half and full scale; R_in, R_fb, the
       divider and beta at fbg from node voltages and currents; the selected
       tap switch's on-resistance; the pairs' transconductance and fbg over
       frequency
   * - fold
     - bias, core, pufica_sel and fold, o1 held
     - o1 current per current injected at suma and at sumb; the admittance at
       o1; the fold devices' operating points
   * - out
     - bias, pufica_sel, output stage and the core as its divider load, 2 pF,
       o1 and out held
     - the stage's admittance parameters; the driver's gm

The core's units are found in the extracted netlist by their nets (gate at
inp, inn, fbg or ref, tails by their source net), because extraction names
every finger as a device of its own and may swap drain and source. The
divider's units fall in three groups: the string above tap10, the unit between
tap10 and tap20, and the unit under tap20. A unit that ends at tap20 or ref
without lying between two of the taps fails the bench. The same code reads the
schematic netlist, where each device is one instance.

Equations
---------

Each transistor of a degenerated pair, with its drain held by the fold, gives
``i = gm (v_g - n v_s)`` with ``n = (gm + gmb + gds) / gm``. With one tail per
transistor and R between the sources, the pair's transconductance is

``Gm = (1 / 2 n_a + 1 / 2 n_b) / (R' + 1 / n_a gm_a + 1 / n_b gm_b)``

which is ``1 / (n R + 2 / gm)`` for equal halves. R' is R in parallel with the
two tails' output conductance. The gain is ``Gm_in / (Gm_fb beta)`` with
``beta = R_bot / (R_top + R_bot)`` (Huijsing, Operational Amplifiers, sections
9.3, 10.4 and 10.11), where R_bot is the part of the string under the selected
tap. Because n of the input pair falls as its sources rise with the common
mode while the feedback pair's stays put, the gain rises with the common mode.
In both modes the two pairs carry the same differential voltage, so the spread
over common mode is nearly the same at 20 V/V. Gain error is taken
large-signal, from the mean of Gm over zero, half and full scale (Simpson's
rule), which is what the gain-error rows measure.

The loop is the fold's current gain, the two-stage Miller stage and the
feedback path in series (Huijsing, sections 6.2 and 7.1):

- each pair's Gm with a pole and a right-half-plane zero, fitted on its own
  AC run, which the gate-drain feedforward gives
- the tap with two poles, fitted on the divider line into fbg, the switch's
  on-resistance and fbg's capacitance included
- the fold as ``(a - b) / 2``, where ``a`` (from suma) has one pole and the
  mirror path ``b`` has two more
- o1 and out solved as two nodes, with ``Y1 = G1 + s C1`` plus one RC section
  ``1 / (R1 + 1 / s C1b)`` for the loss that the drawn fold's cascodes give o1
  at high frequency, the Miller branch
  ``s Cc / (1 + s Cc Rz)``, the driver's gm, and the out node as
  ``G2 + s C2`` plus one RC section ``1 / (R_line + 1 / s C_line)`` for the
  divider line
- at 20 V/V a second RC section on out for CC2, ``1 / (R_hold + 1 / s C_hold)``,
  where R_hold is MHOLD's on-resistance and the replica's diode

Each form is fitted by least squares over 100 kHz to 50 MHz (``model/fit.py``),
and a fit that misses its block's response by more than 5 % anywhere in that
band fails the bench. The Miller capacitance is the fitted one, so it follows
the mode switch: 703 fF at 10 V/V and 410 fF at 20 V/V at tt. The out load at
20 V/V is fitted with both sections, and the one with the smaller capacitor is
taken as CC2 (267 fF behind 17 kOhm at tt), since the two enter the form alike.
With the line alone the fit spreads CC2 over C2 and the line and misses by
1.9 %. The loop gain is ``T = -2 H_fold Z Gm_fb beta H_tap``, and the closed
loop is ``-2 H_fold Z Gm_in / (1 + T)``.

In the sign-off run of 2026-12-25 (core extracted), the first-order crossover
``2 Gm_fb beta / (2 pi Cc)`` reads 7.69 MHz at tt and 10 V/V, 13 % above the
transistors' 6.78 MHz. At 20 V/V beta halves and Cc
falls to 0.58 of its value, so the first-order crossover is 6.63 MHz against
the transistors' 5.84 MHz. The output stage's own gain at the crossover is only
about 7 (the driver's 1.08 mS over the out node's admittance), so the Miller
stage passes about 0.88 of ``1 / (s Cc)``. The two-node solution accounts for
it, and the model's crossover is 6.79 MHz at 10 V/V and 5.86 MHz at 20 V/V.

Noise at 100 kHz is the sum of thermal sources, each referred to the input
through its own transfer (Huijsing, section 4.2): the pairs' channels
(``4 k T (2/3) / gm``), R_in and R_fb (times n), the tails (times ``n R / 2``),
the Thevenin resistance of the selected tap with the switch's on-resistance in
series, the 100 Ohm of the benches' input leads, and the fold's degenerated
sources and mirror referred through ``2 Gm_in``. Flicker noise is left out,
and the model reads about 13 % below ngspice's ``.noise`` in both modes.

Offset and gain under mismatch
------------------------------

``model/mismatch.py`` reads the Pelgrom coefficients from the kit's mismatch
models (threshold and mobility of sg13_hv MOS, sheet, width and length terms of
rppd) and scales them to each device's area. The offset at each common-mode
step is the sum of each draw times its sensitivity (Huijsing, section 4.1):

- pair thresholds 1:1 for the input pair and ``Gm_fb / Gm_in`` for the
  feedback pair, and their mobility as ``-x I / gm``
- tail currents through ``n R / 2``
- fold sources and mirror as degenerated sources at a fixed gate,
  ``dI = (-gm dVt + x I - n gm I R dR/R) / (1 + n gm R)``, referred through
  ``2 Gm_in``

The offset does not depend on the mode. The gain changes with the
degeneration and divider units and with each pair device's gm, which follows
its tail's current with the exponent that the core run gives between zero and
full sense. A divider unit moves the gain by ``(1 - beta)`` times its share of
the resistance above or below the selected tap, with opposite signs. At
20 V/V the gain rests on the one unit under tap20, at 10 V/V on the two under
tap10.

``make distributions`` draws 200 samples a corner in each mode and compares
them with the transistors' 30 in the Mismatch distributions note. In its run of
2026-12-25 (every leaf extracted) the model's offset sigma reads 1 to 13 %
below the transistors', within the 13 % by which a sigma from 30 samples is
itself uncertain. The model takes no mismatch of the cascodes, of the
transistors' output conductance, of the tap switches or of the bias lines.

Agreement
---------

The sign-off run's figures of the model beside the transistors are in the
datasheet. In that run (2026-12-25, every leaf extracted, four corners) the
bandwidths agree within 0.33 % at 10 V/V and 0.23 % at 20 V/V, the crossover
within 0.29 %, the phase margin within 0.32 deg, and the gain error within 0.20
points at 10 V/V and 0.13 points at 20 V/V, the model reading high at both ends
of the common mode. With the planted fault half_miller (both Cc parts at half
width, in the schematic and the layout) the model's Miller capacitance falls
from 708 to 361 fF at tt and 10 V/V, and it follows the transistors' 23.7 MHz
of bandwidth within 0.7 % and their phase margin of 42.8 deg within 0.6 deg
(``signoff sim signoff/pufica.toml model loop --corner tt`` on a patched copy).
