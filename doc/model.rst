Behavioural model
=================

The model in ``model/`` describes PUFICA by its small-signal equations, with
every parameter taken from block runs at the corner being judged. It is the
command bench ``model`` of ``signoff/pufica.toml``, so signoff runs it at every
corner with the header and netlists of that corner, the core as its extracted
layout. The bench prints the model's figures beside those of the whole
amplifier on transistors, run in the same bench, and the row model_bw holds the
difference of the two closed-loop bandwidths to 15 %.

Block runs
----------

The decks are in ``model/decks/``. Each is a plain ngspice deck with
placeholders that ``model/blocks.py`` fills with the paths that signoff gives
and with operating-point values from the first run.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Taken from it
   * - amp
     - whole amplifier, inputs through 50 Ohm, 2 pF load
     - operating point at 50 mV of sense, inp at vdd and 1.8 V (summing nodes,
       o1, out); closed-loop AC; DC gain at 0 and 100 mV at both ends of the
       common mode; noise at 100 kHz
   * - loop
     - the leaves wired as the top level, Tian probe at out
     - transistors' crossover and phase margin
   * - core
     - bias and core, suma and sumb held at their operating values, out forced
       to ref + 10 (inp - inn)
     - gm, gmb, gds and current of each pair device and tail at nine
       common-mode steps and 0, 50 and 100 mV of sense; R_in, R_fb and the
       divider from node voltages and currents; the pairs' transconductance and
       the tap over frequency
   * - fold
     - bias, core and fold, o1 held
     - o1 current per current injected at suma and at sumb; the admittance at
       o1; the fold devices' operating points
   * - out
     - bias, output stage and the core as its divider load, 2 pF, o1 and out
       held
     - the stage's admittance parameters; the driver's gm

The core's units are found in the extracted netlist by their nets (gate at
inp, inn, tap or ref, tails by their source net), because extraction names
every finger as a device of its own and may swap drain and source. The same
code reads the schematic netlist, where each device is one instance.

Equations
---------

Each transistor of a degenerated pair, with its drain held by the fold, gives
``i = gm (v_g - n v_s)`` with ``n = (gm + gmb + gds) / gm``. With one tail per
transistor and R between the sources, the pair's transconductance is

``Gm = (1 / 2 n_a + 1 / 2 n_b) / (R' + 1 / n_a gm_a + 1 / n_b gm_b)``

which is ``1 / (n R + 2 / gm)`` for equal halves. R' is R in parallel with the
two tails' output conductance. The gain is ``Gm_in / (Gm_fb beta)`` with
``beta = R_bot / (R_top + R_bot)`` (Huijsing, Operational Amplifiers, sections
9.3, 10.4 and 10.11). Because n of the input pair falls as its sources rise
with the common mode while the feedback pair's stays put, the gain rises with
the common mode. Gain error is taken large-signal, from the mean of Gm over 0,
50 and 100 mV of sense (Simpson's rule), which is what the gain-error row
measures.

The loop is the fold's current gain, the two-stage Miller stage and the
feedback path in series (Huijsing, sections 6.2 and 7.1):

- each pair's Gm with a pole and a right-half-plane zero, fitted on its own
  AC run, which the gate-drain feedforward gives
- the tap with two poles, fitted on the divider line into M3's gate
- the fold as ``(a - b) / 2``, where ``a`` (from suma) has one pole and the
  mirror path ``b`` has two more
- o1 and out solved as two nodes, with ``Y1 = G1 + s C1``, the Miller branch
  ``s Cc / (1 + s Cc Rz)``, the driver's gm, and the out node as
  ``G2 + s C2`` plus one RC section ``1 / (R_line + 1 / s C_line)`` for the
  divider line

Each form is fitted by least squares over 100 kHz to 50 MHz (``model/fit.py``),
and a fit that misses its block's response by more than 5 % anywhere in that
band fails the bench. The loop gain is
``T = -2 H_fold Z Gm_fb beta H_tap``, and the closed loop is
``-2 H_fold Z Gm_in / (1 + T)``.

The first-order crossover ``2 Gm_fb beta / (2 pi Cc)`` reads 7.7 MHz at tt,
13 % above the transistors' 6.83 MHz. The output stage's own gain at the
crossover is only about 7 (the driver's 1.08 mS over the out node's 156 uS),
so the Miller stage passes about 0.85 of ``1 / (s Cc)``. The two-node solution
accounts for it, and the model's crossover is 6.84 MHz.

Noise at 100 kHz is the sum of thermal sources, each referred to the input
through its own transfer (Huijsing, section 4.2): the pairs' channels
(``4 k T (2/3) / gm``), R_in and R_fb (times n), the tails (times ``n R / 2``),
the divider's tap resistance, the 100 Ohm of the benches' input leads, and the
fold's degenerated sources and mirror referred through ``2 Gm_in``. Flicker
noise is left out, and the model reads 13 % below ngspice's ``.noise``.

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

The gain changes with the degeneration and divider units and with each pair
device's gm, which follows its tail's current with the exponent that the core
run gives between zero and full sense. ``make distributions`` draws 200 samples
a corner and compares them with the transistors' 30 in the Mismatch
distributions note. There the model's offset sigma reads 8 to 21 % above the
transistors' (1.20 against 1.04 mV at tt). A sigma from 30 samples is itself
uncertain by about 13 %, so at three of the four corners the model reads high
by more than that. The model takes no mismatch of the cascodes, of the
transistors' output conductance or of the bias lines.

Agreement
---------

The sign-off run's figures of the model beside the transistors are in the
datasheet. The bandwidths agree within 0.5 % at every corner, the crossover
within 0.3 %, the phase margin within 0.2 deg, and the gain error within 0.21
points, the model reading high at both ends of the common mode.
With the planted fault half_miller (Cc at half) the model follows the
transistors to 23.5 MHz of bandwidth at tt, within 1.5 % at every corner.
