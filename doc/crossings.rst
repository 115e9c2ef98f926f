Corner crossings
================

The constant-gm bias sets every current in PUFICA from an rppd resistor, and
the closed-loop gain rests on the match of R_in and R_fb. The four sign-off
corners pair slow MOS with wcs passives and fast MOS with bcs passives, and
none sets fast transistors against slow resistors or the reverse. Such a
crossing moves the bias current away from its design value of 20 uA, and with
it the fold drop, the input headroom and the loop. Three crossings are run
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
recorded in commit c4c518b, with all five leaves extracted from their drawn layouts
(``build/layout/``) with capacitance only. It was not rerun after the core and
the fold were rewired for wire resistance, the bias and pufica_sel gained
their supply-rejection parts and the wiring between the leaves came from the
top cell, so these figures are of that earlier layout. The target calls
``signoff sim`` twice. The function, ac, loop, settle, startup, op, powerdown,
wakeup and mode benches run once at each crossing, and the mismatch bench runs
30 fixed-seed samples (seeds 1 to 30) at each crossing. Every row that the
locked limits take at 20 V/V (``at = {g20 = 1}``) runs in that mode as well.
The noise, supply, psrr, core and model benches were not run, and the idd rows,
which the specification bounds at tt alone, are not judged here. The log is
kept in ``build/crossings/crossings.log``.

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
     - 10.05
     - 10.06
     - 10.22
   * - function_g20, gain (V/V)
     - 19.2 to 20.8
     - 20.12
     - 20.13
     - 20.45
   * - bw, f3db_mhz (MHz)
     - at least 4
     - 15.23
     - 14.94
     - 10.17
   * - bw_g20, f3db_mhz (MHz)
     - at least 4
     - 12.09
     - 11.85
     - 8.11
   * - pm, pm_deg (deg)
     - at least 55
     - 60.40
     - 60.92
     - 65.96
   * - pm_g20, pm_deg (deg)
     - at least 55
     - 63.82
     - 64.28
     - 68.27
   * - settle, t_ns (ns)
     - at most 250
     - 77.8
     - 78.4
     - 101.9
   * - settle_g20, t_ns (ns)
     - at most 250
     - 91.1
     - 91.3
     - 109.7
   * - startup, t_us over the 1, 10 and 100 us ramps (us)
     - at most 2
     - 0.65
     - 0.71
     - 0.43
   * - gain_error, gain_err_pct (%)
     - -4 to 4
     - -1.78 to 1.12
     - -1.75 to 1.13
     - -1.92 to 2.83
   * - gain_error_g20, gain_err_pct (%)
     - -4 to 4
     - -1.85 to 1.31
     - -1.82 to 1.30
     - -1.98 to 2.93
   * - offset, sigma of offset_mv (mV)
     - at most 3
     - 1.56
     - 1.64
     - 1.19
   * - offset_g20, sigma of offset_mv (mV)
     - at most 3
     - 1.56
     - 1.63
     - 1.19
   * - cmrr, cmrr_db (dB)
     - at least 60
     - 85.1
     - 84.6
     - 86.3
   * - cmrr_g20, cmrr_db (dB)
     - at least 60
     - 85.4
     - 85.0
     - 86.6
   * - cmrr_1mhz, cmrr_1mhz_db (dB, stretch)
     - at least 40
     - 72.9
     - 74.5
     - 71.7
   * - pd_idd, idd_ua (nA here)
     - at most 1000 nA
     - 20.7
     - 7.4
     - 2.4
   * - ref_ramp, iref_pin_ua over the 1 and 100 us ramps (uA)
     - at most 100
     - 72.8
     - 84.7
     - 64.4
   * - wakeup, t_us (us)
     - at most 2
     - 1.13
     - 1.19
     - 1.35
   * - wakeup, excursion_pct above the final value (% of span)
     - printed
     - 1.45
     - 1.37
     - 0.28
   * - mode_change, t_us (us)
     - at most 1
     - 0.091
     - 0.092
     - 0.105
   * - mode change, excursion_mv (mV)
     - printed
     - 30.3
     - 27.8
     - 9.7

Every row is met at every crossing, in both modes, and so is the bw_stretch row
(at least 8 MHz at 10 V/V). The tightest case is still ff_cold_wcs, where the
worst sample reaches 2.83 % of gain error at 10 V/V and 2.93 % at 20 V/V against
the limit of 4 %, and the 20 V/V bandwidth is lowest (8.11 MHz). The phase
margin is lowest at ff_hot_low (60.4 deg). At 10 V/V with full-scale sense
and inp at vdd, the largest wake-up overshoot is 1.45 % of the span at
ff_hot_low. At 20 V/V or with inp at 1.8 V out overshoots by more, up to
several percent of the span when fast and hot. With the leaves as schematics
ss_hot_bcs overshot by 4.7 %, and with the drawn bias and output stage the
release of the output load most likely comes later (Design failures, rows that
moved with every leaf extracted), and out overshoots by 1.37 % there. On the
10 and 100 us ramps the bias is already within 5 % of its final value when the
supply passes 3.0 V, so those ramps read 0.

Operating point
---------------

The op bench and the bias check of the function bench give the figures below,
at inp = vdd and zero sense, with every leaf extracted. The extraction renames
the devices, so Vds comes from nets labelled in the layouts (s1 and s3 in the
core), and the margins (Vds - Vdsat) come from the headroom bench on the
schematics at the same crossings, ``signoff sim crossings/crossings.toml
headroom --corner ff_hot_low,ss_hot_bcs,ff_cold_wcs --schematic --out
build/crossings/headroom``. M1's and MT3's Vdsat is about 0.2 V.

.. list-table::
   :header-rows: 1

   * - Print
     - ff_hot_low
     - ss_hot_bcs
     - ff_cold_wcs
   * - bias_mv, across RS (mV)
     - 128.3
     - 135.4
     - 77.9
   * - idd_ua (uA)
     - 917
     - 968
     - 468
   * - fold_drop (V)
     - 0.710
     - 0.746
     - 0.413
   * - o1 (V)
     - 0.968
     - 1.099
     - 0.875
   * - m1_vds, input device (V)
     - 0.426
     - 0.504
     - 0.807
   * - mt3_vds, feedback tail (V)
     - 0.638
     - 0.545
     - 0.628
   * - margin of xfold.xmp1, fold source (V)
     - 0.159
     - 0.168
     - 0.096
   * - margin of xfold.xmnc1, mirror cascode (V)
     - 0.090
     - 0.162
     - 0.374
   * - margin of xfold.xmn1, mirror bottom (V)
     - 0.137
     - 0.156
     - 0.074

Note the following points:

- At the two hot crossings the supply current is 1.44 and 1.52 times its
  638 uA at tt, because bcs rppd lowers the resistor of the constant-gm loop.
  The fold drop rises to 0.75 V, and the input device keeps 0.43 V of Vds at
  ff_hot_low, about 0.2 V above its Vdsat (Design review, DR2). The gain still
  reads 10.05 there.
- At ff_cold_wcs the bias runs at about three quarters of its design current.
  The fold source and the mirror bottom keep 96 mV and 74 mV of margin, close
  to the 0.12 V and 0.10 V that they keep at tt (Design failures, Circuit).
- The supply current reaches 0.97 mA at ss_hot_bcs. The idd row is not judged
  at the crossings, and this is still below its limit of 1.2 mA.
- The output driver, the fold cascode and the output load keep more than
  0.85 V of margin at every crossing.

No bench of this run needed ngspice's transient fallback for its first
operating point.
