Mismatch distributions of the model
===================================

This record is written by ``python3 -m model.distributions`` from the runs of ``make distributions``. In each mode the model draws 200 samples at each corner from the parameters that its command bench took from the block runs of that corner and mode, with the seeds at 10 V/V tt 1101, ss_hot 1102, ss_cold 1103, ff_cold 1104; at 20 V/V tt 1201, ss_hot 1202, ss_cold 1203, ff_cold 1204. The transistor columns are the mismatch bench's samples of the same corner and mode (30 at 10 V/V, 30 at 20 V/V), with the core extracted and the other cells as their schematics. The commands were run on 2026-12-25::

   signoff sim signoff/pufica.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 8  --out build/distributions/model
   signoff sim signoff/pufica.toml mismatch --corner tt,ss_hot,ss_cold,ff_cold --samples 30 -j 8  --out build/distributions/mismatch

10 V/V (g20 low)
----------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset sigma (mV), model / transistors
     - Gain error at 1.8 V (%), model / transistors
     - Gain error at vdd (%), model / transistors
     - Spread over common mode, mean (%), model / transistors
     - Least CMRR (dB), model / transistors
   * - tt
     - 1.32 / 1.30
     - -1.71 to -0.50 / -1.84 to -0.84
     - 0.88 to 2.11 / 0.84 to 1.87
     - 2.61 / 2.70
     - 85.7 / 86.4
   * - ss_hot
     - 1.50 / 1.51
     - -1.68 to -0.58 / -1.77 to -0.81
     - 0.45 to 1.56 / 0.43 to 1.41
     - 2.14 / 2.22
     - 82.5 / 85.7
   * - ss_cold
     - 1.15 / 1.20
     - -1.71 to -0.44 / -1.84 to -0.78
     - 0.74 to 2.03 / 0.70 to 1.79
     - 2.46 / 2.56
     - 84.6 / 85.3
   * - ff_cold
     - 1.19 / 1.22
     - -1.76 to -0.55 / -1.90 to -0.86
     - 1.41 to 2.65 / 1.35 to 2.45
     - 3.18 / 3.29
     - 84.8 / 86.6

20 V/V (g20 high)
-----------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset sigma (mV), model / transistors
     - Gain error at 1.8 V (%), model / transistors
     - Gain error at vdd (%), model / transistors
     - Spread over common mode, mean (%), model / transistors
     - Least CMRR (dB), model / transistors
   * - tt
     - 1.26 / 1.30
     - -1.73 to -0.44 / -1.77 to -0.74
     - 0.84 to 2.16 / 0.85 to 1.88
     - 2.58 / 2.62
     - 85.5 / 86.6
   * - ss_hot
     - 1.34 / 1.51
     - -1.88 to -0.41 / -1.69 to -0.71
     - 0.21 to 1.71 / 0.46 to 1.45
     - 2.11 / 2.15
     - 84.1 / 86.1
   * - ss_cold
     - 1.09 / 1.20
     - -1.74 to -0.33 / -1.76 to -0.69
     - 0.67 to 2.12 / 0.71 to 1.79
     - 2.43 / 2.46
     - 85.1 / 85.6
   * - ff_cold
     - 1.20 / 1.22
     - -1.90 to -0.18 / -1.84 to -0.78
     - 1.23 to 3.00 / 1.35 to 2.42
     - 3.15 / 3.19
     - 86.6 / 86.8

Every corner of both runs was read in both modes.
