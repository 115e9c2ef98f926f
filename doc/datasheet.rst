PUFICA datasheet
================

PUFICA is a current-feedback instrumentation amplifier for high-side current
sensing on IHP SG13G2. It amplifies the drop across a shunt in the input rail
of a buck converter and adds it to a reference, with at least 4 MHz of
closed-loop bandwidth into 2 pF, from 3.0 to 3.6 V and -40 to 125 C. The gain
is selected by the g20 pin:

- g20 low: ``out = ref + 10 (inp - inn)``, 0 to 100 mV of sense.
- g20 high: ``out = ref + 20 (inp - inn)``, 0 to 50 mV of sense.

Full scale is 1 V above ref in both modes, and g20 may change while the
amplifier runs. Two identical degenerated NMOS pairs, one at the inputs and one
at a tap of an internal divider, feed a folded cascode and a Miller-compensated
class-A output stage. NMOS pass switches choose the tap, and part of the Miller
capacitor is switched out at 20 V/V. The en pin powers the IP down. Offset and
gain are untrimmed. The IP uses sg13_hv MOS, rppd and cap_cmim only. Every
block is drawn, the core (both pairs, their tails and degeneration, and the
divider) as one common centroid.

The symbol ``xschem/pufica.sym`` places the IP in an xschem schematic. Its
netlist line instances the subcircuit ``pufica`` of ``ip/pufica.spice``, which
the testbench includes.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Notes
   * - vdd
     - supply
     - 3.0 to 3.6 V
     - the converter's input rail
   * - vss
     - ground
     - 0 V
     - substrate, every NMOS bulk
   * - inp
     - input
     - 1.8 V to vdd
     - shunt high side, a gate only
   * - inn
     - input
     - up to full scale below inp
     - shunt low side, a gate only
   * - ref
     - input
     - 1.5 V
     - sinks the divider current ``(out - ref) / 24.7 kOhm``, about 41 uA at
       full scale. While the driver holds out low on a supply ramp and on
       wake-up from en, ref sources that current, up to about 80 uA on a
       supply ramp (row ref_ramp). Only leakage flows in power-down.
   * - out
     - output
     - ref to ref + 1 V
     - drives 2 pF, with the gain divider inside. In power-down it rests at
       ref through the divider.
   * - g20
     - input
     - 0 or vdd
     - a gate only. Low selects 10 V/V, high selects 20 V/V.
   * - en
     - input
     - 0 or vdd
     - a gate only. High runs the IP. Low powers it down and turns every
       current off.

g20 and en must be driven to 0 or vdd, because each drives CMOS inverters
inside the IP.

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
     - 0 to 100 mV at 10 V/V, 0 to 50 mV at 20 V/V
   * - Reference (ref)
     - 1.5 V, held before vdd rises, from a low-impedance source that sinks
       and sources up to 100 uA. Its resistance R adds R / 24.7 kOhm to the
       gain error.
   * - Load on out
     - 2 pF
   * - g20, en
     - 0 or vdd

Figures
-------

The tables below are written by ``doc/datasheet_tables.py`` (``make plots``)
from a finished sign-off run (``signoff run signoff/pufica.toml``), in which
every leaf is its extracted layout, the core and the fold with wire
resistance and the other three with capacitance only, and from a schematic run
of the noise bench (``signoff sim signoff/pufica.toml noise --schematic``),
which gives the noise row a second line because the specification takes noise
on the schematic. The first line of the tables names
the runs and their dates, and the From column gives the run and the netlist of
every row.

The 20 V/V columns hold the row of the same name with ``_g20`` appended. Min
and max are over the corners tt, ss_hot, ss_cold and ff_cold, and over the
30 mismatch samples of each where the row has samples. Typ is the median of
the samples at tt for a row with samples, and otherwise the worst value at tt
(of both sense levels for supply current, of the three supply ramps for
start-up). The rows model_bw and model_bw_g20 compare the behavioural model
with the transistors of the same corner, both run by the model's own bench.
The tables by corner after the first two come from the first run.

.. include:: datasheet_tables.rst

Curves
------

The curves are drawn by ``doc/plots.py`` (``make plots``) from the raw files
of the sign-off run named in the tables.

.. image:: plots/closed_loop.png

Closed-loop response at 10 and 20 V/V, at tt and at the corner with the least
bandwidth in each mode, with inp at vdd (solid) and at 1.8 V (dashed).

.. image:: plots/gain_error_cm.png

Gain error at 10 V/V against input common mode, median and range of the 30
mismatch samples at each corner. The gain rises with the common mode, because
the input pair's sources ride up with inp and its body effect falls, while the
feedback pair's sources stay near 0.6 V. The divider centres this spread at tt,
and it is the same at 20 V/V because both pairs carry the same differential
voltage in either mode.

.. image:: plots/step.png

Output after a 0 to 100 mV step and back at 10 V/V, inp at vdd, into 2 pF.

.. image:: plots/noise.png

Input-referred noise density from ``.noise`` at 10 V/V, inp at vdd.

.. image:: plots/psrr.png

Supply rejection referred to the input, at 10 V/V (solid) and 20 V/V (dashed),
with inp at vdd. The psrr rows are judged at 1 kHz, the left end of the sweep,
and the psrr_1mhz rows at 1 MHz, near the converter's switching frequency.

.. image:: plots/startup.png

Start-up of the bias on supply ramps of 1, 10 and 100 us at ss_cold, on the
voltage across RS, the multiplier resistor whose current Mref and every tail
copy. The dotted lines mark vdd crossing 3.0 V, from which the startup row is
timed. On the 10 and 100 us ramps the bias has settled before that line, which
is why the row reads 0 there.

Power-down and wake-up
----------------------

With en low the bias, fold and output stage carry no current, and the driver
is held off. out then rests at ref through the divider, and the ref pin
carries only leakage. The power-down current is the pd_idd row, taken with inp at
vdd and full-scale sense.

On en rising the bias starts as on a supply ramp. The output stage's load is
released only once the fold carries the tails, and the driver is held on until
the load carries its current, so out comes up from below instead of running to
its ceiling. The wakeup row times both the bias and out from the en edge, and
the table of wake-up by corner also gives how far out overshoots.

.. image:: plots/wakeup.png

Wake-up from en rising at each corner, at 10 V/V with full-scale sense and inp
at vdd. out drops to vss while the driver is held on, and then settles from
below.

Mode change
-----------

g20 may change while the IP runs. The switched part of the Miller capacitor
keeps its open plate at a replica of o1's level, so it returns with little
stored charge. The mode_change row times out to 1 % of the step in both
directions at 50 mV of sense, and the table above also gives the peak
excursion beyond the two settled values.

.. image:: plots/mode_change.png

Mode change at tt with 50 mV of sense, from 10 to 20 V/V and back.

Mismatch distributions
----------------------

.. image:: plots/distributions.png

The model's 200 mismatch samples of offset and gain error at each corner,
beside the transistors' 30 (``make distributions``, Mismatch distributions
note).

Layout
------

The IP is one drawn cell of 364 x 309 um (0.112 mm2), ``pufica`` in
``build/layout/pufica.gds``, with its LEF abstract in
``build/layout/pufica.lef``. The pins lie on the boundary on Metal4, one a
net. The origin is the cell's lower left corner, and each position is the
pin's centre on its edge.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - x (um)
     - y (um)
     - Width (um)
   * - vss
     - top
     - 30.0
     - 309
     - 2.0
   * - vdd
     - top
     - 40.0
     - 309
     - 2.0
   * - inp
     - top
     - 173.6
     - 309
     - 0.6
   * - inn
     - top
     - 181.0
     - 309
     - 0.6
   * - ref
     - top
     - 187.4
     - 309
     - 2.0
   * - g20
     - top
     - 216.34
     - 309
     - 0.6
   * - en
     - top
     - 217.84
     - 309
     - 0.6
   * - out
     - right
     - 364
     - 84.0
     - 1.0

inp and inn run side by side to the core with equal lengths between grounded
Metal4 lines. The output stage sits in the far corner from the inputs, inside
its own substrate-tie ring, with room for a comparator beside it. The bias
lines cross o1 and out over a grounded Metal4 shield. vdd and vss form a ring
of 3 um lines with straps into each leaf.

.. image:: layout/pufica.png

Every figure of this datasheet from the sign-off run simulates the five
leaves' extracted layouts, the core and the fold with wire resistance and the
others with capacitance only, joined by the wiring that the top cell's
extraction gives (``make wiring``).

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Matching
   * - pufica_core
     - 153 x 116
     - pairs and tails as two-row common centroids of two-finger units with
       end dummies, R_in and R_fb interleaved, the divider as one row of
       equal units with dummies
   * - pufica_fold
     - 93 x 134
     - PMOS sources as two cross-coupled rows, cascodes, mirror and
       degeneration as ABBA rows with dummies
   * - pufica_out
     - 79 x 55
     - load and driver as unit fingers with dummies, CC1 and CC2 side by side
       with the mode switch, hold and replica beside them
   * - pufica_bias
     - 127 x 250
     - multiplier NMOS as one common centroid of unit devices, PMOS mirrors
       interleaved, resistor copies interleaved with dummies
   * - pufica_sel
     - 63 x 63
     - tap switches mirrored about fbg, inverters between tie bars with the
       g20 pair in an n-well of its own, RQ as one meander, CQ1 and CQ2 side
       by side

.. image:: layout/pufica_core.png

.. image:: layout/pufica_fold.png

.. image:: layout/pufica_out.png

.. image:: layout/pufica_bias.png

.. image:: layout/pufica_sel.png

Each block passes the kit's DRC deck and LVS against its schematic in its own
configuration (``signoff run signoff/core.toml``, ``fold.toml``, ``out.toml``,
``bias.toml`` and ``sel.toml``), and the whole IP passes DRC, LVS of the flat
cell against the top-level netlist, and the LEF check in
``signoff/top.toml``. ``make rules`` measures LU.b and the wide-line spacings
on each block and on the whole IP. The pictures are made by ``make picture``.

Limitations
-----------

- The ref source must sink and source up to 100 uA, the ref_ramp row's
  limit, and must hold 1.5 V from before vdd rises. It sources the divider
  current while the driver holds out low on a supply ramp and on wake-up from
  en.
- Offset and gain are untrimmed.
