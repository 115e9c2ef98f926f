PUFICA datasheet
================

PUFICA is a current-feedback instrumentation amplifier for high-side current
sensing on IHP SG13G2. It amplifies the drop across a shunt in the input rail
of a buck converter, 0 to 100 mV, by 10 and adds it to a reference
(``out = ref + 10 (inp - inn)``), with at least 4 MHz of closed-loop bandwidth
into 2 pF, from 3.0 to 3.6 V and -40 to 125 C. Two identical degenerated NMOS
pairs, one at the inputs and one at the tap of an internal divider, feed a
folded cascode and a Miller-compensated class-A output stage. Offset and gain
are untrimmed. The IP uses sg13_hv MOS, rppd and cap_cmim only, and its core
(both pairs, their tails and degeneration, and the divider) is drawn as one
common centroid.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply vdd
     - 3.0 to 3.6 V
   * - Junction temperature
     - -40 to 125 C
   * - Input common mode (inp)
     - 1.8 V to vdd
   * - Sense (inp - inn)
     - 0 to 100 mV
   * - Reference (ref)
     - 1.5 V, from a source that sinks the divider current
   * - Load on out
     - 2 pF

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Notes
   * - vdd
     - supply
     - about 0.61 mA at tt, idle and full scale
   * - vss
     - ground
     - substrate, every NMOS bulk
   * - inp
     - input
     - shunt high side, a gate only
   * - inn
     - input
     - shunt low side, a gate only
   * - ref
     - input
     - sinks the divider current, ``(out - ref) / 24.7 kOhm``: 41 uA at full
       scale with typical rppd and 46 uA with bcs rppd
   * - out
     - output
     - 1.5 to 2.5 V over the sense range; the gain divider is inside

Figures
-------

The tables below are written by ``doc/datasheet_tables.py`` (``make plots``)
from the sign-off run ``signoff run signoff/pufica.toml`` of 2026-12-25, in
which the core is its extracted layout (capacitance only) and the fold, output
stage and bias are schematics, and from the schematic run
``signoff sim signoff/pufica.toml function ac loop settle startup mismatch
noise supply --schematic -j 8 --out build/schematic`` of the same day for the
noise row, which the specification takes on the schematic. Min and max are
over the corners tt, ss_hot, ss_cold and ff_cold (and over the 30 mismatch
samples of each where the row has samples). Typ is the median of the samples
at tt for a row with samples, and otherwise the worst value at tt (of both
sense levels for supply current, of the three supply ramps for start-up). The
row model_bw compares the behavioural model with the transistors of the same
corner, both run by the model's own bench in the sign-off run.

.. include:: datasheet_tables.rst

Gain error and bandwidth are met with room at every corner. The tightest rows
are the gain error at ff_cold (2.65 % against 4 %), the phase margin at
ff_cold (63.2 deg against 55) and the bandwidth at ss_hot (8.82 MHz, which
also meets the 8 MHz stretch row). The model is described in the Behavioural
model note, and its 200-sample distributions of offset and gain error are in
the Mismatch distributions note.

Curves
------

The curves are drawn by ``doc/plots.py`` (``make plots``) from the raw files
of the same sign-off run, with the core extracted.

.. image:: plots/gain_error_cm.png

Gain error against input common mode, median and range of the 30 mismatch
samples at each corner. The gain rises with the common mode, because the
input pair's sources ride up with inp and its body effect falls, while the
feedback pair's sources stay near 0.6 V. The divider centres this spread at tt.

.. image:: plots/closed_loop.png

Closed-loop response with inp at vdd (solid) and at 1.8 V (dashed).

.. image:: plots/step.png

Output after a 0 to 100 mV step and back, inp at vdd, into 2 pF.

.. image:: plots/noise.png

Input-referred noise density from ``.noise``, inp at vdd.

.. image:: plots/startup.png

Start-up of the bias on supply ramps of 1, 10 and 100 us at ss_cold, on Mref,
the reference of the core's tails.

.. image:: plots/distributions.png

The model's 200 mismatch samples of offset and of gain error at inp = vdd at
each corner, with the transistors' 30 samples as ticks below
(``make distributions``).

Layout
------

.. image:: layout.png

The core's bounding box is 120.4 by 113.0 um (13607 um2, read from the GDS
that ``make layout`` writes). It holds M1 to M4 as two-row common centroids of
two-finger units with end dummies, the four tails in the same pattern, R_in
and R_fb as one interleaved rppd row with dummies, and the divider as one row
of unit resistors with dummies, all inside a substrate-tie ring. It is clean in
the kit's DRC deck and matches its schematic in LVS (``signoff run
signoff/core.toml``). The fold, output stage and bias are not drawn yet.

Limitations
-----------

- The ref pin sinks up to 46 uA (bcs rppd at full scale), so its source must
  hold 1.5 V at that current.
- Offset and gain are untrimmed. The offset sigma is about 1.2 mV at the worst
  corner.
- The noise row is met on the schematic (28.5 nV/rtHz at ss_hot) and on the
  extracted core (28.4 nV/rtHz).
