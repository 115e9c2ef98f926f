Mismatch distributions of the model
===================================

This record is written by ``python3 -m model.distributions`` from the runs of ``make distributions``. In each mode the model draws 200 samples at each corner from the parameters that its command bench took from the block runs of that corner and mode, with the seeds at 10 V/V tt 1101, ss_hot 1102, ss_cold 1103, ff_cold 1104; at 20 V/V tt 1201, ss_hot 1202, ss_cold 1203, ff_cold 1204. The transistor columns are the mismatch bench's samples of the same corner and mode (30 at 10 V/V, 30 at 20 V/V), with every leaf extracted from its layout. The commands were run on 2026-12-25::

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
     - 1.31 / 1.33
     - -1.71 to -0.50 / -1.84 to -0.82
     - 0.88 to 2.11 / 0.83 to 1.89
     - 2.60 / 2.70
     - 85.8 / 86.0
   * - ss_hot
     - 1.50 / 1.52
     - -1.68 to -0.58 / -1.75 to -0.78
     - 0.45 to 1.56 / 0.46 to 1.44
     - 2.13 / 2.22
     - 82.6 / 84.2
   * - ss_cold
     - 1.15 / 1.24
     - -1.71 to -0.44 / -1.86 to -0.78
     - 0.74 to 2.03 / 0.66 to 1.80
     - 2.46 / 2.55
     - 84.6 / 85.5
   * - ff_cold
     - 1.18 / 1.25
     - -1.76 to -0.55 / -1.92 to -0.85
     - 1.41 to 2.65 / 1.34 to 2.46
     - 3.18 / 3.29
     - 84.8 / 86.5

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
     - 1.25 / 1.33
     - -1.73 to -0.44 / -1.91 to -0.57
     - 0.84 to 2.16 / 0.69 to 2.06
     - 2.58 / 2.62
     - 85.5 / 86.3
   * - ss_hot
     - 1.33 / 1.52
     - -1.89 to -0.41 / -1.80 to -0.52
     - 0.20 to 1.70 / 0.32 to 1.63
     - 2.10 / 2.14
     - 84.2 / 84.6
   * - ss_cold
     - 1.09 / 1.24
     - -1.74 to -0.33 / -1.92 to -0.54
     - 0.67 to 2.11 / 0.52 to 1.95
     - 2.43 / 2.46
     - 85.2 / 85.7
   * - ff_cold
     - 1.20 / 1.25
     - -1.90 to -0.18 / -1.99 to -0.63
     - 1.23 to 3.00 / 1.16 to 2.58
     - 3.15 / 3.19
     - 86.7 / 86.7

Every corner of both runs was read in both modes.
