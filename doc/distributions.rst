Mismatch distributions of the model
===================================

This record is written by ``python3 -m model.distributions`` from the runs of ``make distributions``. The model draws 200 samples at each corner from the parameters that its command bench took from the block runs of that corner, with the seeds tt 1101, ss_hot 1102, ss_cold 1103, ff_cold 1104. The transistor columns are the mismatch bench's 30 samples of the same corner, with the core extracted. The commands were run on 2026-12-25::

   signoff sim signoff/pufica.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 4 --out build/distributions/model
   signoff sim signoff/pufica.toml mismatch --corner tt,ss_hot,ss_cold,ff_cold --samples 30 -j 8 --out build/distributions/mismatch

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset sigma (mV), model / transistors
     - Gain error at 1.8 V (%), model / transistors
     - Gain error at vdd (%), model / transistors
     - Spread over common mode, mean (%), model / transistors
     - Least CMRR (dB), model / transistors
   * - tt
     - 1.20 / 1.04
     - -1.85 to -0.43 / -1.89 to -0.61
     - 0.74 to 2.19 / 0.79 to 2.11
     - 2.61 / 2.70
     - 85.1 / 87.5
   * - ss_hot
     - 1.41 / 1.19
     - -1.86 to -0.27 / -1.82 to -0.56
     - 0.26 to 1.88 / 0.39 to 1.68
     - 2.14 / 2.22
     - 84.0 / 86.1
   * - ss_cold
     - 1.17 / 0.97
     - -1.87 to -0.30 / -1.89 to -0.58
     - 0.57 to 2.17 / 0.65 to 1.99
     - 2.46 / 2.55
     - 85.8 / 87.0
   * - ff_cold
     - 1.06 / 0.98
     - -1.88 to -0.18 / -1.95 to -0.65
     - 1.28 to 3.03 / 1.32 to 2.65
     - 3.18 / 3.29
     - 85.6 / 88.0

Every corner of both runs was read.
