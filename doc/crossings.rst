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

Every figure below comes from one run of ``make crossings`` on 2026-12-25, on
the schematic of every leaf (pufica_core, pufica_fold, pufica_out and
pufica_bias), because no layout is drawn yet. The target calls ``signoff sim``
twice. The function, ac, loop, settle, startup and op benches run once at each
crossing, and the mismatch bench runs 30 fixed-seed samples at each crossing.
The noise, supply and core benches were not run, and the idd row, which the
specification bounds at tt alone, is not judged here. The log is kept in
``build/crossings/crossings.log``.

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
     - 10.055
     - 10.059
     - 10.223
   * - bw, f3db_mhz (MHz)
     - at least 4
     - 16.53
     - 16.17
     - 11.24
   * - pm, pm_deg (deg)
     - at least 55
     - 60.53
     - 61.37
     - 65.24
   * - settle, t_ns (ns)
     - at most 250
     - 74.8
     - 75.0
     - 101.8
   * - startup, t_us over the 1, 10 and 100 us ramps (us)
     - at most 2
     - 0.53
     - 0.58
     - 0.82
   * - gain_error, gain_err_pct (%)
     - -4 to 4
     - -2.08 to 1.11
     - -2.07 to 1.11
     - -2.10 to 2.82
   * - offset, sigma of offset_mv (mV)
     - at most 3
     - 1.52
     - 1.58
     - 1.18
   * - cmrr, cmrr_db (dB)
     - at least 60
     - 85.5
     - 84.5
     - 87.6
   * - cmrr_1mhz, cmrr_1mhz_db (dB, stretch)
     - at least 40
     - 71.5
     - 73.2
     - 72.5

Every row is met at every crossing. The smallest margin is the gain error at
ff_cold_wcs, where sample 18 reaches 2.82 % against the limit of 4 %. The
worst start-up is always on the 1 us ramp. On the 10 and 100 us ramps the
bias is already within 5 % of its final current when the supply passes 3.0 V,
so those ramps read 0. The bw_stretch row (at least 8 MHz) is met as well.

Operating point
---------------

The op bench and the bias check of the function bench give the headroom
figures below, at inp = vdd and zero sense. A margin is Vds - Vdsat.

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
     - 0.707
     - 0.743
     - 0.411
   * - o1 (V)
     - 0.970
     - 1.099
     - 0.875
   * - margin of xcore.xm1, input device (V)
     - 0.172
     - 0.239
     - 0.654
   * - margin of xcore.xmt3, tail (V)
     - 0.371
     - 0.266
     - 0.464
   * - margin of xfold.xmp1, fold source (V)
     - 0.160
     - 0.170
     - 0.097
   * - margin of xfold.xmnc1, mirror cascode (V)
     - 0.092
     - 0.161
     - 0.374
   * - margin of xfold.xmn1, mirror bottom (V)
     - 0.141
     - 0.160
     - 0.077

Note the following points:

- At the two hot crossings the bias runs 1.44 and 1.52 times its design
  current, because bcs rppd lowers the resistor of the constant-gm loop. The
  fold drop rises to 0.74 V, and the input device keeps 0.17 V of margin at
  ff_hot_low against 0.5 V at tt (Design review, DR2). The gain still reads
  10.055 there.
- At ff_cold_wcs the bias runs 0.74 times its design current. The fold source
  and the mirror bottom keep 97 mV and 77 mV of margin, close to the 0.12 V and
  0.10 V that they keep at tt (Design failures, Circuit).
- The supply current reaches 0.93 mA at ss_hot_bcs. The idd row is not judged
  at the crossings, and this is still below its limit of 1.2 mA.
- The output driver, the fold cascode and the output load keep more than
  0.85 V of margin at every crossing.

Every operating point at the full supply was found by dynamic gmin stepping. No run fell back to
a transient operating point or needed source stepping, and no run was void.
Some runs print singular-matrix warnings and rppd warnings that a terminal
voltage exceeds vmax. Every such warning comes from the first Newton attempt,
before gmin stepping starts, and none follows a converged point.
