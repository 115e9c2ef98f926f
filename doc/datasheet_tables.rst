.. Written by doc/datasheet_tables.py from build/signoff/pufica/spec and build/schematic/spec.

The figures below come from the sign-off run of 2026-12-25 on commit 0cb29c8,
core and fold extracted with wire resistance, and the second line of the noise
row from the schematic run of 2026-12-25 on commit 0cb29c8.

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
     - 10.15
     - 10.15
     - 10.15
     - no row
     - no row
     - no row
     - extracted leaves, the sign-off run of 2026-12-25 on commit 0cb29c8, core and fold extracted with wire resistance
   * - function
     - 9.6 to 10.4 (19.2 to 20.8 at 20 V/V)
     - V/V
     - 10.1
     - 10.15
     - 10.2
     - 20.22
     - 20.31
     - 20.41
     - extracted leaves, the sign-off run of 2026-12-25 on commit 0cb29c8, core and fold extracted with wire resistance
   * - bw
     - at least 4
     - MHz
     - 9.131
     - 11.82
     - 15.27
     - 7.253
     - 9.398
     - 12.21
     - extracted leaves, the sign-off run of 2026-12-25 on commit 0cb29c8, core and fold extracted with wire resistance
   * - bw_stretch (stretch)
     - at least 8
     - MHz
     - 9.131
     - 11.82
     - 15.27
     - no row
     - no row
     - no row
     - extracted leaves, the sign-off run of 2026-12-25 on commit 0cb29c8, core and fold extracted with wire resistance
   * - settle
     - at most 250
     - ns
     - 76.24
     - 90.94
     - 105.4
     - 83.94
     - 101.7
     - 103
     - extracted leaves, the sign-off run of 2026-12-25 on commit 0cb29c8, core and fold extracted with wire resistance
   * - pm
     - at least 55
     - deg
     - 61.96
     - 64.8
     - 67.07
     - 64.77
     - 67.39
     - 69.36
     - extracted leaves, the sign-off run of 2026-12-25 on commit 0cb29c8, core and fold extracted with wire resistance
   * - startup
     - at most 2
     - us
     - 0
     - 0.9662
     - 1.319
     - no row
     - no row
     - no row
     - extracted leaves, the sign-off run of 2026-12-25 on commit 0cb29c8, core and fold extracted with wire resistance
   * - gain_error
     - -4 to 4
     - %
     - -1.588
     - 0.5183
     - 2.582
     - -1.619
     - 0.5797
     - 2.588
     - extracted leaves, the sign-off run of 2026-12-25 on commit 0cb29c8, core and fold extracted with wire resistance
   * - offset
     - at most 3
     - mV
     - 1.201
     - 1.29
     - 1.473
     - 1.2
     - 1.289
     - 1.471
     - extracted leaves, the sign-off run of 2026-12-25 on commit 0cb29c8, core and fold extracted with wire resistance
   * - cmrr
     - at least 60
     - dB
     - 82.28
     - 100.8
     - 126.5
     - 82.62
     - 101.1
     - 130.4
     - extracted leaves, the sign-off run of 2026-12-25 on commit 0cb29c8, core and fold extracted with wire resistance
   * - cmrr_1mhz (stretch)
     - at least 40
     - dB
     - 73.1
     - 76.42
     - 81.42
     - no row
     - no row
     - no row
     - extracted leaves, the sign-off run of 2026-12-25 on commit 0cb29c8, core and fold extracted with wire resistance
   * - noise
     - at most 40
     - nV/rtHz
     - 18.98
     - 23.04
     - 28.7
     - 18.6
     - 22.6
     - 28.2
     - extracted leaves, the sign-off run of 2026-12-25 on commit 0cb29c8, core and fold extracted with wire resistance
   * - noise
     - at most 40
     - nV/rtHz
     - 18.55
     - 22.99
     - 28.65
     - 18.55
     - 22.99
     - 28.65
     - schematic, the schematic run of 2026-12-25 on commit 0cb29c8
   * - idd
     - at most 1.2
     - mA
     - 0.6328
     - 0.635
     - 0.635
     - 0.6327
     - 0.635
     - 0.635
     - extracted leaves, the sign-off run of 2026-12-25 on commit 0cb29c8, core and fold extracted with wire resistance
   * - model_bw
     - at most 15
     - %
     - 0.2261
     - 0.3285
     - 0.4136
     - 0.2822
     - 0.3844
     - 0.5045
     - model against the extracted leaves, the sign-off run of 2026-12-25 on commit 0cb29c8, core and fold extracted with wire resistance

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
     - 0.002512
     - 0.002812
     - 0.008311
     - no row
     - no row
     - no row
     - extracted leaves, the sign-off run of 2026-12-25 on commit 0cb29c8, core and fold extracted with wire resistance
   * - ref_powerdown
     - at most 100
     - uA
     - 0.0002447
     - 0.0002447
     - 0.002678
     - no row
     - no row
     - no row
     - extracted leaves, the sign-off run of 2026-12-25 on commit 0cb29c8, core and fold extracted with wire resistance
   * - ref_ramp
     - at most 100
     - uA
     - 52.5
     - 69.68
     - 80.6
     - no row
     - no row
     - no row
     - extracted leaves, the sign-off run of 2026-12-25 on commit 0cb29c8, core and fold extracted with wire resistance
   * - wakeup
     - at most 2
     - us
     - 1.161
     - 1.328
     - 1.607
     - no row
     - no row
     - no row
     - extracted leaves, the sign-off run of 2026-12-25 on commit 0cb29c8, core and fold extracted with wire resistance
   * - mode_change
     - at most 1
     - us
     - 0.08618
     - 0.09941
     - 0.1041
     - no row
     - no row
     - no row
     - extracted leaves, the sign-off run of 2026-12-25 on commit 0cb29c8, core and fold extracted with wire resistance
   * - psrr (stretch, inp at vdd)
     - at least 60
     - dB
     - 65.21
     - 72.32
     - 79
     - 70.67
     - 78.05
     - 84.94
     - extracted leaves, the sign-off run of 2026-12-25 on commit 0cb29c8, core and fold extracted with wire resistance
   * - psrr_1mhz (stretch, inp at vdd)
     - at least 60
     - dB
     - 60.72
     - 61.67
     - 61.75
     - 62.64
     - 63.51
     - 64.21
     - extracted leaves, the sign-off run of 2026-12-25 on commit 0cb29c8, core and fold extracted with wire resistance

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
     - 0.966
     - 1.88
     - 0
     - 6.58
     - 0
     - 60.7
   * - ss_hot
     - 1.32
     - 2.32
     - 0
     - 7.49
     - 0
     - 69.7
   * - ss_cold
     - 0.954
     - 1.95
     - 0
     - 7.48
     - 0
     - 69.3
   * - ff_cold
     - 0.733
     - 1.57
     - 0
     - 5.83
     - 0
     - 53.4

Wake-up and mode change by corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The wake-up figures are taken at 10 V/V with full-scale sense and inp at vdd,
and the mode change at 50 mV of sense with inp at vdd. At 20 V/V or with inp at
1.8 V out overshoots by more on wake-up, up to several percent of the span when
fast and hot.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Wake-up, bias (us)
     - 0.889
     - 1.43
     - 1
     - 0.558
   * - Wake-up, out (us)
     - 1.33
     - 1.61
     - 1.56
     - 1.16
   * - Wake-up, out above its final value (% of span)
     - 0.794
     - 0.421
     - 0.19
     - 0.87
   * - Mode change to 20 V/V (us)
     - 0.0994
     - 0.0818
     - 0.0766
     - 0.0862
   * - Mode change to 10 V/V (us)
     - 0.0902
     - 0.104
     - 0.0979
     - 0.0762
   * - Mode change, peak excursion (mV)
     - 13.6
     - 7.47
     - 6.9
     - 25.1

Supply rejection by corner
~~~~~~~~~~~~~~~~~~~~~~~~~~

Supply rejection is taken with inp at vdd. With inp at 1.8 V the rejection at
10 V/V falls below 60 dB at 1 MHz at ss_hot and ss_cold.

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
     - 72
     - 61.7
     - 78.1
     - 77.4
     - 63.5
   * - ss_hot
     - 65.2
     - 65.4
     - 61.7
     - 70.7
     - 70.6
     - 62.8
   * - ss_cold
     - 75.5
     - 74.4
     - 60.7
     - 81.3
     - 79.7
     - 62.6
   * - ff_cold
     - 79
     - 76.8
     - 61.7
     - 84.9
     - 82.4
     - 64.2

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
     - 11.9 / 11.8
     - 9.17 / 9.13
     - 9.58 / 9.54
     - 15.3 / 15.3
   * - Closed-loop -3 dB, inp at 1.8 V (MHz)
     - 11.9 / 11.8
     - 9.19 / 9.16
     - 9.58 / 9.55
     - 15.3 / 15.3
   * - Loop crossover (MHz)
     - 6.74 / 6.7
     - 5.42 / 5.38
     - 5.68 / 5.65
     - 8.34 / 8.3
   * - Phase margin (deg)
     - 65.2 / 65.1
     - 67.3 / 67.3
     - 67.5 / 67.4
     - 62.4 / 62.2
   * - Gain error, inp at vdd (%)
     - 1.36 / 1.49
     - 0.946 / 1.04
     - 1.25 / 1.36
     - 1.89 / 2.06
   * - Gain error, inp at 1.8 V (%)
     - -1.26 / -1.22
     - -1.2 / -1.19
     - -1.21 / -1.2
     - -1.3 / -1.25
   * - Noise at 100 kHz (nV/rtHz)
     - 20.1 / 23
     - 25 / 28.7
     - 18.6 / 21.2
     - 16.5 / 19
   * - Difference of the -3 dB bandwidths, worst of both (%)
     - 0.33
     - 0.40
     - 0.41
     - 0.23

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
     - 9.43 / 9.4
     - 7.27 / 7.25
     - 7.65 / 7.63
     - 12.3 / 12.2
   * - Closed-loop -3 dB, inp at 1.8 V (MHz)
     - 9.44 / 9.41
     - 7.29 / 7.27
     - 7.65 / 7.63
     - 12.3 / 12.2
   * - Loop crossover (MHz)
     - 5.8 / 5.75
     - 4.65 / 4.61
     - 4.9 / 4.87
     - 7.19 / 7.14
   * - Phase margin (deg)
     - 68.3 / 68.1
     - 70.1 / 70
     - 70.2 / 70.1
     - 65.8 / 65.6
   * - Gain error, inp at vdd (%)
     - 1.21 / 1.56
     - 0.834 / 1.13
     - 1.11 / 1.42
     - 1.72 / 2.09
   * - Gain error, inp at 1.8 V (%)
     - -1.37 / -1.08
     - -1.28 / -1.03
     - -1.32 / -1.05
     - -1.44 / -1.12
   * - Noise at 100 kHz (nV/rtHz)
     - 19.7 / 22.6
     - 24.5 / 28.2
     - 18.2 / 20.8
     - 16.2 / 18.6
   * - Difference of the -3 dB bandwidths, worst of both (%)
     - 0.38
     - 0.28
     - 0.28
     - 0.50
