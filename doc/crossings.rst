Corner crossings
================

The constant-gm bias sets every current in PUFICA from an rppd resistor, and
the closed-loop gain rests on the match of R_in and R_fb. The four sign-off
corners pair slow MOS with wcs passives and fast MOS with bcs passives, and
none sets fast transistors against slow resistors or the reverse. Such a
crossing moves the bias current away from its design value of 20 uA, and with
it the fold drop, the input headroom and the loop. We run three crossings
beside the sign-off corners. Slow and cold is the sign-off corner ss_cold
already, so it is not repeated.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Temperature
     - vdd
     - res, cap, hbt
     - Case
   * - ff_hot_low
     - ff
     - 125 C
     - 3.0 V
     - bcs
     - fast and hot at the lowest supply, where the input pair and the fold
       have the least headroom (Design review, DR2)
   * - ss_hot_bcs
     - ss
     - 125 C
     - 3.0 V
     - bcs
     - slow MOS against fast passives, the highest bias current and the
       largest fold drop
   * - ff_cold_wcs
     - ff
     - -40 C
     - 3.6 V
     - wcs
     - fast MOS against slow passives, the lowest bias current and a nominal
       gain spread of 3.6 % over common mode, so gain error under mismatch is
       the figure to watch

Every crossing sets ref at 1.5 V. The corners are kept in their own
configuration, ``crossings/crossings.toml``, which includes the sign-off
configuration and adds the three corners. It is kept outside ``signoff/``
because CI runs every configuration there.

Run
---

Every figure below comes from one run of ``make crossings`` on 2026-12-25,
with the core extracted from its drawn layout (``build/layout/pufica_core.gds``)
and the fold, output stage and bias as schematics, with the 0.69 pF Miller
capacitor and with the pair and tail patterns of the Architecture note. The target calls ``signoff sim`` twice. The function, ac, loop,
settle, startup and op benches run once at each crossing, and the mismatch
bench runs 30 fixed-seed samples (seeds 1 to 30) at each crossing. The noise,
supply and core benches were not run, and the idd row, which the
specification bounds at tt alone, is not judged here. The log is kept in
``build/crossings/crossings.log``. An earlier run of the same target on the
schematic of every leaf, with the 0.6 pF capacitor, met every row as well, with
a phase margin of 60.5 deg at ff_hot_low.

Results
-------

Each entry is the worst value of its row at that crossing. Gain error is given
as its least and greatest value over 30 samples and nine common-mode steps.

.. list-table::
   :header-rows: 1

   * - Row, figure
     - Limit
     - ff_hot_low
     - ss_hot_bcs
     - ff_cold_wcs
   * - function, gain (V/V)
     - 9.6 to 10.4
     - 10.056
     - 10.060
     - 10.225
   * - bw, f3db_mhz (MHz)
     - at least 4
     - 14.19
     - 13.85
     - 9.52
   * - pm, pm_deg (deg)
     - at least 55
     - 63.11
     - 63.88
     - 67.60
   * - settle, t_ns (ns)
     - at most 250
     - 82.7
     - 82.5
     - 109.3
   * - startup, t_us over the 1, 10 and 100 us ramps (us)
     - at most 2
     - 0.54
     - 0.59
     - 0.85
   * - gain_error, gain_err_pct (%)
     - -4 to 4
     - -1.85 to 1.36
     - -1.83 to 1.37
     - -1.94 to 3.01
   * - offset, sigma of offset_mv (mV)
     - at most 3
     - 1.23
     - 1.29
     - 0.94
   * - cmrr, cmrr_db (dB)
     - at least 60
     - 86.8
     - 86.3
     - 87.9
   * - cmrr_1mhz, cmrr_1mhz_db (dB, stretch)
     - at least 40
     - 68.9
     - 70.8
     - 70.2

Every row is met at every crossing, and so is the bw_stretch row (at least
8 MHz). The smallest margin is the gain error at ff_cold_wcs, where sample 10
reaches 3.01 % against the limit of 4 %. The worst start-up is always on the
1 us ramp. On the 10 and 100 us ramps the bias is already within 5 % of its
final current when the supply passes 3.0 V, so those ramps read 0.

Operating point
---------------

The op bench and the bias check of the function bench give the headroom
figures below, at inp = vdd and zero sense. A margin is Vds - Vdsat. The core's
devices are renamed by extraction, so M1 and MT3 give their Vds alone, from
the nets s1 and s3 that are labelled in the core's layout. Their Vdsat is
about 0.2 V.

.. list-table::
   :header-rows: 1

   * - Print
     - ff_hot_low
     - ss_hot_bcs
     - ff_cold_wcs
   * - iref_ua, Mref (uA)
     - 28.86
     - 30.44
     - 14.77
   * - idd_ua (uA)
     - 884
     - 931
     - 449
   * - fold_drop (V)
     - 0.706
     - 0.741
     - 0.410
   * - o1 (V)
     - 0.970
     - 1.099
     - 0.875
   * - m1_vds, input device (V)
     - 0.431
     - 0.509
     - 0.810
   * - mt3_vds, feedback tail (V)
     - 0.638
     - 0.545
     - 0.628
   * - margin of xfold.xmp1, fold source (V)
     - 0.159
     - 0.168
     - 0.096
   * - margin of xfold.xmnc1, mirror cascode (V)
     - 0.092
     - 0.162
     - 0.374
   * - margin of xfold.xmn1, mirror bottom (V)
     - 0.137
     - 0.156
     - 0.074

Note the following points:

- At the two hot crossings the bias runs 1.44 and 1.52 times its design
  current, because bcs rppd lowers the resistor of the constant-gm loop. The
  fold drop rises to 0.74 V, and the input device keeps 0.43 V of Vds at
  ff_hot_low, about 0.2 V above its Vdsat (Design review, DR2). The gain still
  reads 10.056 there.
- At ff_cold_wcs the bias runs 0.74 times its design current. The fold source
  and the mirror bottom keep 96 mV and 74 mV of margin, close to the 0.12 V and
  0.10 V that they keep at tt (Design failures, Circuit).
- The supply current reaches 0.93 mA at ss_hot_bcs. The idd row is not judged
  at the crossings, and this is still below its limit of 1.2 mA.
- The output driver, the fold cascode and the output load keep more than
  0.85 V of margin at every crossing.

No run fell back to a transient operating point, and no run was void. At
ss_hot_bcs, 25 of the 38 runs found their first operating point only by source
stepping, after dynamic and true gmin stepping failed. Every other run converged
with dynamic gmin stepping. A converged point from source stepping is a true DC
solution, and the bias current and gain of those runs agree with the others.
