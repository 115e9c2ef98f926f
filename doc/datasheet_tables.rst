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
     - extracted core, the sign-off run of 2026-12-25
   * - function
     - 9.6 to 10.4 (19.2 to 20.8 at 20 V/V)
     - V/V
     - 10.09
     - 10.13
     - 10.19
     - 20.2
     - 20.28
     - 20.38
     - extracted core, the sign-off run of 2026-12-25
   * - bw
     - at least 4
     - MHz
     - 9.285
     - 12.02
     - 15.57
     - 7.39
     - 9.568
     - 12.44
     - extracted core, the sign-off run of 2026-12-25
   * - bw_stretch (stretch)
     - at least 8
     - MHz
     - 9.285
     - 12.02
     - 15.57
     - no row
     - no row
     - no row
     - extracted core, the sign-off run of 2026-12-25
   * - settle
     - at most 250
     - ns
     - 82.04
     - 95.99
     - 113.5
     - 84.64
     - 109.1
     - 123.1
     - extracted core, the sign-off run of 2026-12-25
   * - pm
     - at least 55
     - deg
     - 61.14
     - 64
     - 66.23
     - 64.25
     - 66.88
     - 68.87
     - extracted core, the sign-off run of 2026-12-25
   * - startup
     - at most 2
     - us
     - 0
     - 0.5489
     - 0.7047
     - no row
     - no row
     - no row
     - extracted core, the sign-off run of 2026-12-25
   * - gain_error
     - -4 to 4
     - %
     - -1.901
     - 0.3784
     - 2.446
     - -1.84
     - 0.4396
     - 2.42
     - extracted core, the sign-off run of 2026-12-25
   * - offset
     - at most 3
     - mV
     - 1.198
     - 1.303
     - 1.508
     - 1.198
     - 1.302
     - 1.507
     - extracted core, the sign-off run of 2026-12-25
   * - cmrr
     - at least 60
     - dB
     - 85.31
     - 96.55
     - 122.7
     - 85.58
     - 96.66
     - 123.5
     - extracted core, the sign-off run of 2026-12-25
   * - cmrr_1mhz (stretch)
     - at least 40
     - dB
     - 71.14
     - 75.51
     - 81.62
     - no row
     - no row
     - no row
     - extracted core, the sign-off run of 2026-12-25
   * - noise
     - at most 40
     - nV/rtHz
     - 18.85
     - 22.9
     - 28.55
     - 18.47
     - 22.46
     - 28.05
     - extracted core, the sign-off run of 2026-12-25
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
     - 0.6388
     - 0.6411
     - 0.6411
     - 0.6388
     - 0.6411
     - 0.6411
     - extracted core, the sign-off run of 2026-12-25
   * - model_bw
     - at most 15
     - %
     - 0.05069
     - 0.05069
     - 0.3628
     - 0.1122
     - 0.1681
     - 0.3979
     - model against the extracted core, the sign-off run of 2026-12-25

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
     - 0.0005045
     - 0.0005994
     - 0.005954
     - no row
     - no row
     - no row
     - extracted core, the sign-off run of 2026-12-25
   * - ref_powerdown
     - at most 100
     - uA
     - 0.0001095
     - 0.0001141
     - 0.002809
     - no row
     - no row
     - no row
     - extracted core, the sign-off run of 2026-12-25
   * - ref_ramp
     - at most 100
     - uA
     - 52.63
     - 70.61
     - 73.49
     - no row
     - no row
     - no row
     - extracted core, the sign-off run of 2026-12-25
   * - wakeup
     - at most 2
     - us
     - 0.9576
     - 1.033
     - 1.174
     - no row
     - no row
     - no row
     - extracted core, the sign-off run of 2026-12-25
   * - mode_change
     - at most 1
     - us
     - 0.09057
     - 0.1062
     - 0.1189
     - no row
     - no row
     - no row
     - extracted core, the sign-off run of 2026-12-25
   * - psrr (stretch)
     - at least 60
     - dB
     - 65.44
     - 72.44
     - 79.33
     - 70.9
     - 78.18
     - 85.27
     - extracted core, the sign-off run of 2026-12-25

Start-up on supply ramps
~~~~~~~~~~~~~~~~~~~~~~~~

The startup row times Mref from the moment vdd rises through 3.0 V. On a slow
ramp Mref is already within 5 % of its operating point by then, and the row
reads 0. The second figure of each ramp is timed from the start of the ramp
(vdd at 0 V).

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
     - 6.24
     - 0
     - 61.8
   * - ss_hot
     - 0.705
     - 1.7
     - 0
     - 7.22
     - 0
     - 71.2
   * - ss_cold
     - 0.496
     - 1.5
     - 0
     - 7.06
     - 0
     - 70.2
   * - ff_cold
     - 0.46
     - 1.29
     - 0
     - 5.46
     - 0
     - 54.2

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
     - 0.471
     - 0.718
     - 0.704
     - 0.374
   * - Wake-up, out (us)
     - 1.03
     - 1.13
     - 1.17
     - 0.958
   * - Wake-up, out above its final value (% of span)
     - 1.38
     - 1.74
     - 0.761
     - 1.2
   * - Mode change to 20 V/V (us)
     - 0.106
     - 0.119
     - 0.116
     - 0.0906
   * - Mode change to 10 V/V (us)
     - 0.0928
     - 0.11
     - 0.104
     - 0.0769
   * - Mode change, peak excursion (mV)
     - 16
     - 9.7
     - 9.08
     - 27.1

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
     - 72.4
     - 71.5
     - 57.3
     - 78.2
     - 77.2
     - 61.9
   * - ss_hot
     - 65.4
     - 65.2
     - 56.4
     - 70.9
     - 70.6
     - 60.5
   * - ss_cold
     - 75.6
     - 73.5
     - 56.4
     - 81.4
     - 79.3
     - 60.8
   * - ff_cold
     - 79.3
     - 76.3
     - 58.2
     - 85.3
     - 82.4
     - 63.2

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
     - 12 / 12
     - 9.31 / 9.28
     - 9.75 / 9.72
     - 15.5 / 15.6
   * - Closed-loop -3 dB, inp at 1.8 V (MHz)
     - 12 / 12
     - 9.33 / 9.31
     - 9.75 / 9.73
     - 15.5 / 15.6
   * - Loop crossover (MHz)
     - 6.79 / 6.78
     - 5.46 / 5.44
     - 5.73 / 5.72
     - 8.42 / 8.41
   * - Phase margin (deg)
     - 64.1 / 64.1
     - 66.2 / 66.2
     - 66.4 / 66.3
     - 61.3 / 61.2
   * - Gain error, inp at vdd (%)
     - 1.46 / 1.36
     - 1.04 / 0.927
     - 1.36 / 1.25
     - 2.01 / 1.9
   * - Gain error, inp at 1.8 V (%)
     - -1.14 / -1.34
     - -1.09 / -1.29
     - -1.1 / -1.31
     - -1.17 / -1.38
   * - Noise at 100 kHz (nV/rtHz)
     - 19.9 / 22.9
     - 24.8 / 28.6
     - 18.5 / 21.1
     - 16.4 / 18.8
   * - Difference of the -3 dB bandwidths, worst of both (%)
     - 0.05
     - 0.28
     - 0.29
     - 0.36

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
     - 9.58 / 9.57
     - 7.42 / 7.39
     - 7.81 / 7.78
     - 12.4 / 12.4
   * - Closed-loop -3 dB, inp at 1.8 V (MHz)
     - 9.59 / 9.58
     - 7.43 / 7.41
     - 7.81 / 7.78
     - 12.4 / 12.4
   * - Loop crossover (MHz)
     - 5.86 / 5.84
     - 4.7 / 4.68
     - 4.96 / 4.94
     - 7.27 / 7.26
   * - Phase margin (deg)
     - 67.4 / 67.3
     - 69.2 / 69.2
     - 69.3 / 69.3
     - 64.9 / 64.8
   * - Gain error, inp at vdd (%)
     - 1.49 / 1.42
     - 1.09 / 1.01
     - 1.37 / 1.3
     - 2.03 / 1.94
   * - Gain error, inp at 1.8 V (%)
     - -1.09 / -1.19
     - -1.02 / -1.13
     - -1.06 / -1.16
     - -1.12 / -1.25
   * - Noise at 100 kHz (nV/rtHz)
     - 19.5 / 22.5
     - 24.3 / 28
     - 18.1 / 20.7
     - 16.1 / 18.5
   * - Difference of the -3 dB bandwidths, worst of both (%)
     - 0.17
     - 0.40
     - 0.34
     - 0.11
