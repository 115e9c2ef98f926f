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
and the fold, output stage, bias and pufica_sel as schematics. The target calls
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
     - 10.06
     - 10.06
     - 10.22
   * - function_g20, gain (V/V)
     - 19.2 to 20.8
     - 20.12
     - 20.14
     - 20.45
   * - bw, f3db_mhz (MHz)
     - at least 4
     - 14.88
     - 14.59
     - 9.94
   * - bw_g20, f3db_mhz (MHz)
     - at least 4
     - 11.81
     - 11.58
     - 7.96
   * - pm, pm_deg (deg)
     - at least 55
     - 60.66
     - 61.23
     - 65.84
   * - pm_g20, pm_deg (deg)
     - at least 55
     - 64.13
     - 64.66
     - 68.24
   * - settle, t_ns (ns)
     - at most 250
     - 82.5
     - 82.5
     - 114.9
   * - settle_g20, t_ns (ns)
     - at most 250
     - 96.7
     - 96.0
     - 123.0
   * - startup, t_us over the 1, 10 and 100 us ramps (us)
     - at most 2
     - 0.64
     - 0.67
     - 0.48
   * - gain_error, gain_err_pct (%)
     - -4 to 4
     - -1.80 to 1.09
     - -1.78 to 1.10
     - -1.89 to 2.83
   * - gain_error_g20, gain_err_pct (%)
     - -4 to 4
     - -1.73 to 1.12
     - -1.70 to 1.11
     - -1.82 to 2.78
   * - offset, sigma of offset_mv (mV)
     - at most 3
     - 1.56
     - 1.64
     - 1.15
   * - offset_g20, sigma of offset_mv (mV)
     - at most 3
     - 1.56
     - 1.64
     - 1.15
   * - cmrr, cmrr_db (dB)
     - at least 60
     - 86.6
     - 86.1
     - 86.0
   * - cmrr_g20, cmrr_db (dB)
     - at least 60
     - 86.9
     - 86.5
     - 86.3
   * - cmrr_1mhz, cmrr_1mhz_db (dB, stretch)
     - at least 40
     - 72.4
     - 74.1
     - 72.5
   * - pd_idd, idd_ua (nA here)
     - at most 1000 nA
     - 20.1
     - 6.0
     - 0.8
   * - ref_ramp, iref_pin_ua over the 1 and 100 us ramps (uA)
     - at most 100
     - 67.3
     - 82.1
     - 61.6
   * - wakeup, t_us (us)
     - at most 2
     - 0.88
     - 0.96
     - 1.15
   * - wakeup, excursion_pct above the final value (% of span)
     - printed
     - 0.60
     - 4.72
     - 0.70
   * - mode_change, t_us (us)
     - at most 1
     - 0.096
     - 0.096
     - 0.120
   * - mode change, excursion_mv (mV)
     - printed
     - 28.9
     - 26.4
     - 10.7

Every row is met at every crossing, in both modes, and so is the bw_stretch row
(at least 8 MHz at 10 V/V). The tightest case is still ff_cold_wcs, where sample
11 reaches 2.83 % of gain error at 10 V/V and 2.78 % at 20 V/V against the limit
of 4 %, and the 20 V/V bandwidth is lowest (7.96 MHz). The phase margin is
lowest at ff_hot_low (60.7 deg). The wake-up overshoot of ss_hot_bcs, 4.7 % of
the span, is the largest of any corner or crossing and stays under the 5 %
target of the plan. On the 10 and 100 us ramps the bias is already within 5 %
of its final current when the supply passes 3.0 V, so those ramps read 0.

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
     - 921
     - 972
     - 470
   * - fold_drop (V)
     - 0.706
     - 0.741
     - 0.410
   * - o1 (V)
     - 0.968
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
     - 0.090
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
- The supply current reaches 0.97 mA at ss_hot_bcs. The idd row is not judged
  at the crossings, and this is still below its limit of 1.2 mA.
- The output driver, the fold cascode and the output load keep more than
  0.85 V of margin at every crossing.

In that run five runs at ss_hot_bcs (function and settle in both modes, and
mode) found their first operating point only by ngspice's transient fallback,
while the benches drove g20 and en from behavioural sources (Design failures,
operating point by the transient fallback). With the pins on plain voltage
sources, as the benches are now, a rerun of the function, settle, mode and
supply benches at the three crossings (``signoff sim crossings/crossings.toml``
of the same day) converged without the fallback and gave the same figures.
