.. Written by doc/datasheet_tables.py from build/signoff/pufica/spec and build/schematic/spec.

The figures below come from the sign-off run of 2026-12-25, and the second line
of the noise row from the schematic run of 2026-12-25.

Specification
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 2

   * -
     -
     -
     - 10 V/V
     -
     -
     - 20 V/V
     -
     -
     -
   * - Row
     - Limit
     - Unit
     - Min
     - Typ (tt)
     - Max
     - Min
     - Typ (tt)
     - Max
     - From
   * - function_tt
     - 9.6 to 10.4
     - V/V
     - 10.13
     - 10.13
     - 10.13
     - no row
     - no row
     - no row
     - extracted leaves, the sign-off run of 2026-12-25
   * - function
     - 9.6 to 10.4 (19.2 to 20.8 at 20 V/V)
     - V/V
     - 10.09
     - 10.13
     - 10.19
     - 20.2
     - 20.28
     - 20.38
     - extracted leaves, the sign-off run of 2026-12-25
   * - bw
     - at least 4
     - MHz
     - 9.508
     - 12.33
     - 15.95
     - 7.528
     - 9.779
     - 12.75
     - extracted leaves, the sign-off run of 2026-12-25
   * - bw_stretch (stretch)
     - at least 8
     - MHz
     - 9.508
     - 12.33
     - 15.95
     - no row
     - no row
     - no row
     - extracted leaves, the sign-off run of 2026-12-25
   * - settle
     - at most 250
     - ns
     - 74.27
     - 89.29
     - 104.9
     - 79.92
     - 100.3
     - 106.7
     - extracted leaves, the sign-off run of 2026-12-25
   * - pm
     - at least 55
     - deg
     - 60.92
     - 63.9
     - 66.27
     - 63.96
     - 66.69
     - 68.76
     - extracted leaves, the sign-off run of 2026-12-25
   * - startup
     - at most 2
     - us
     - 0
     - 0.5489
     - 0.7296
     - no row
     - no row
     - no row
     - extracted leaves, the sign-off run of 2026-12-25
   * - gain_error
     - -4 to 4
     - %
     - -1.915
     - 0.3458
     - 2.459
     - -1.987
     - 0.4686
     - 2.584
     - extracted leaves, the sign-off run of 2026-12-25
   * - offset
     - at most 3
     - mV
     - 1.239
     - 1.333
     - 1.521
     - 1.238
     - 1.332
     - 1.52
     - extracted leaves, the sign-off run of 2026-12-25
   * - cmrr
     - at least 60
     - dB
     - 84.24
     - 95.05
     - 119.8
     - 84.55
     - 95.19
     - 121.4
     - extracted leaves, the sign-off run of 2026-12-25
   * - cmrr_1mhz (stretch)
     - at least 40
     - dB
     - 71.06
     - 74.92
     - 81.78
     - no row
     - no row
     - no row
     - extracted leaves, the sign-off run of 2026-12-25
   * - noise
     - at most 40
     - nV/rtHz
     - 18.76
     - 22.8
     - 28.44
     - 18.38
     - 22.36
     - 27.93
     - extracted leaves, the sign-off run of 2026-12-25
   * - noise
     - at most 40
     - nV/rtHz
     - 18.93
     - 22.99
     - 28.65
     - 18.55
     - 22.55
     - 28.15
     - schematic, the schematic run of 2026-12-25
   * - idd
     - at most 1.2
     - mA
     - 0.6356
     - 0.6379
     - 0.6379
     - 0.6356
     - 0.6379
     - 0.6379
     - extracted leaves, the sign-off run of 2026-12-25
   * - model_bw
     - at most 15
     - %
     - 0.0433
     - 0.1821
     - 0.3317
     - 0.2035
     - 0.2286
     - 0.2297
     - model against the extracted leaves, the sign-off run of 2026-12-25

Power-down, wake-up, mode change and the ref pin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 2

   * -
     -
     -
     - 10 V/V
     -
     -
     - 20 V/V
     -
     -
     -
   * - Row
     - Limit
     - Unit
     - Min
     - Typ (tt)
     - Max
     - Min
     - Typ (tt)
     - Max
     - From
   * - pd_idd
     - at most 1
     - uA
     - 0.001941
     - 0.002164
     - 0.007426
     - no row
     - no row
     - no row
     - extracted leaves, the sign-off run of 2026-12-25
   * - ref_powerdown
     - at most 100
     - uA
     - 0.0001141
     - 0.0001141
     - 0.002809
     - no row
     - no row
     - no row
     - extracted leaves, the sign-off run of 2026-12-25
   * - ref_ramp
     - at most 100
     - uA
     - 52.65
     - 74.49
     - 76.55
     - no row
     - no row
     - no row
     - extracted leaves, the sign-off run of 2026-12-25
   * - wakeup
     - at most 2
     - us
     - 1.11
     - 1.194
     - 1.368
     - no row
     - no row
     - no row
     - extracted leaves, the sign-off run of 2026-12-25
   * - mode_change
     - at most 1
     - us
     - 0.08505
     - 0.09923
     - 0.1027
     - no row
     - no row
     - no row
     - extracted leaves, the sign-off run of 2026-12-25
   * - psrr (stretch)
     - at least 60
     - dB
     - 65.21
     - 72.33
     - 79.08
     - 70.67
     - 78.07
     - 85.01
     - extracted leaves, the sign-off run of 2026-12-25

Start-up on supply ramps
~~~~~~~~~~~~~~~~~~~~~~~~

The startup row times the bias (the voltage across the multiplier resistor RS)
from the moment vdd rises through 3.0 V. On a slow ramp the bias is already
within 5 % of its operating point by then, and the row reads 0. The second
figure of each ramp is timed from the start of the ramp (vdd at 0 V).

.. list-table::
   :header-rows: 2

   * -
     - 1 us ramp
     -
     - 10 us ramp
     -
     - 100 us ramp
     -
   * - Corner
     - from 3.0 V (us)
     - from 0 V (us)
     - from 3.0 V (us)
     - from 0 V (us)
     - from 3.0 V (us)
     - from 0 V (us)
   * - tt
     - 0.549
     - 1.46
     - 0
     - 6.15
     - 0
     - 60.7
   * - ss_hot
     - 0.73
     - 1.73
     - 0
     - 7.02
     - 0
     - 69.7
   * - ss_cold
     - 0.525
     - 1.52
     - 0
     - 6.98
     - 0
     - 69.2
   * - ff_cold
     - 0.436
     - 1.27
     - 0
     - 5.44
     - 0
     - 53.3

Wake-up and mode change by corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Wake-up, bias (us)
     - 0.538
     - 0.842
     - 0.604
     - 0.421
   * - Wake-up, out (us)
     - 1.19
     - 1.34
     - 1.37
     - 1.11
   * - Wake-up, out above its final value (% of span)
     - 1.13
     - 0.5
     - 0.364
     - 1.53
   * - Mode change to 20 V/V (us)
     - 0.0992
     - 0.0783
     - 0.0733
     - 0.0851
   * - Mode change to 10 V/V (us)
     - 0.0879
     - 0.103
     - 0.0972
     - 0.0735
   * - Mode change, peak excursion (mV)
     - 15.9
     - 8.61
     - 8.14
     - 28.7

Supply rejection by corner
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 kHz, 10 V/V (dB)
     - 100 kHz, 10 V/V (dB)
     - 1 MHz, 10 V/V (dB)
     - 1 kHz, 20 V/V (dB)
     - 100 kHz, 20 V/V (dB)
     - 1 MHz, 20 V/V (dB)
   * - tt
     - 72.3
     - 71.1
     - 55
     - 78.1
     - 76.4
     - 57.7
   * - ss_hot
     - 65.2
     - 64.9
     - 54.3
     - 70.7
     - 70.1
     - 56.4
   * - ss_cold
     - 75.6
     - 72.9
     - 54.1
     - 81.3
     - 78
     - 56.7
   * - ff_cold
     - 79.1
     - 75.4
     - 55.9
     - 85
     - 80.7
     - 59

Model against transistors, 10 V/V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure, model / transistors
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Closed-loop -3 dB, inp at vdd (MHz)
     - 12.3 / 12.3
     - 9.51 / 9.51
     - 9.95 / 9.94
     - 15.9 / 15.9
   * - Closed-loop -3 dB, inp at 1.8 V (MHz)
     - 12.3 / 12.3
     - 9.53 / 9.53
     - 9.95 / 9.95
     - 15.9 / 16
   * - Loop crossover (MHz)
     - 6.83 / 6.81
     - 5.48 / 5.46
     - 5.75 / 5.74
     - 8.47 / 8.45
   * - Phase margin (deg)
     - 64.2 / 63.9
     - 66.4 / 66.2
     - 66.5 / 66.3
     - 61.2 / 60.9
   * - Gain error, inp at vdd (%)
     - 1.46 / 1.36
     - 1.04 / 0.923
     - 1.35 / 1.24
     - 2.01 / 1.91
   * - Gain error, inp at 1.8 V (%)
     - -1.14 / -1.34
     - -1.09 / -1.29
     - -1.1 / -1.31
     - -1.17 / -1.38
   * - Noise at 100 kHz (nV/rtHz)
     - 19.9 / 22.8
     - 24.8 / 28.4
     - 18.4 / 21
     - 16.4 / 18.8
   * - Difference of the -3 dB bandwidths, worst of both (%)
     - 0.18
     - 0.04
     - 0.06
     - 0.33

Model against transistors, 20 V/V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure, model / transistors
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Closed-loop -3 dB, inp at vdd (MHz)
     - 9.76 / 9.78
     - 7.52 / 7.53
     - 7.91 / 7.92
     - 12.7 / 12.7
   * - Closed-loop -3 dB, inp at 1.8 V (MHz)
     - 9.77 / 9.79
     - 7.53 / 7.55
     - 7.91 / 7.92
     - 12.7 / 12.8
   * - Loop crossover (MHz)
     - 5.86 / 5.85
     - 4.69 / 4.68
     - 4.95 / 4.94
     - 7.28 / 7.27
   * - Phase margin (deg)
     - 67.4 / 67.1
     - 69.3 / 69
     - 69.4 / 69.1
     - 64.8 / 64.4
   * - Gain error, inp at vdd (%)
     - 1.49 / 1.42
     - 1.08 / 1.01
     - 1.37 / 1.3
     - 2.03 / 1.94
   * - Gain error, inp at 1.8 V (%)
     - -1.09 / -1.19
     - -1.02 / -1.13
     - -1.06 / -1.16
     - -1.12 / -1.25
   * - Noise at 100 kHz (nV/rtHz)
     - 19.5 / 22.4
     - 24.3 / 27.9
     - 18.1 / 20.6
     - 16 / 18.4
   * - Difference of the -3 dB bandwidths, worst of both (%)
     - 0.23
     - 0.22
     - 0.20
     - 0.23
