.. Written by doc/datasheet_tables.py from build/signoff/pufica/spec and build/schematic/spec.

Specification
-------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Min
     - Typ (tt)
     - Max
     - Unit
     - From
   * - function_tt
     - 9.6 to 10.4
     - 10.13
     - 10.13
     - 10.13
     - V/V
     - extracted core, signoff run signoff/pufica.toml of 2026-12-25
   * - function
     - 9.6 to 10.4
     - 10.09
     - 10.13
     - 10.19
     - V/V
     - extracted core, signoff run signoff/pufica.toml of 2026-12-25
   * - bw
     - at least 4
     - 8.818
     - 11.48
     - 14.95
     - MHz
     - extracted core, signoff run signoff/pufica.toml of 2026-12-25
   * - bw_stretch (stretch)
     - at least 8
     - 8.818
     - 11.48
     - 14.95
     - MHz
     - extracted core, signoff run signoff/pufica.toml of 2026-12-25
   * - settle
     - at most 250
     - 79.24
     - 94.23
     - 108.1
     - ns
     - extracted core, signoff run signoff/pufica.toml of 2026-12-25
   * - pm
     - at least 55
     - 63.21
     - 66
     - 68.25
     - deg
     - extracted core, signoff run signoff/pufica.toml of 2026-12-25
   * - startup
     - at most 2
     - 0
     - 0.7246
     - 0.791
     - us
     - extracted core, signoff run signoff/pufica.toml of 2026-12-25
   * - gain_error
     - -4 to 4
     - -1.952
     - 0.364
     - 2.646
     - %
     - extracted core, signoff run signoff/pufica.toml of 2026-12-25
   * - offset
     - at most 3
     - 0.9701
     - 1.041
     - 1.19
     - mV
     - extracted core, signoff run signoff/pufica.toml of 2026-12-25
   * - cmrr
     - at least 60
     - 86.06
     - 97.33
     - 127.1
     - dB
     - extracted core, signoff run signoff/pufica.toml of 2026-12-25
   * - cmrr_1mhz (stretch)
     - at least 40
     - 68.77
     - 73.12
     - 79.03
     - dB
     - extracted core, signoff run signoff/pufica.toml of 2026-12-25
   * - noise
     - at most 40
     - 18.82
     - 22.83
     - 28.36
     - nV/rtHz
     - extracted core, signoff run signoff/pufica.toml of 2026-12-25
   * - noise
     - at most 40
     - 18.9
     - 22.92
     - 28.46
     - nV/rtHz
     - schematic, schematic run of 2026-12-25
   * - idd
     - at most 1.2
     - 0.6109
     - 0.6131
     - 0.6131
     - mA
     - extracted core, signoff run signoff/pufica.toml of 2026-12-25
   * - model_bw
     - at most 15
     - 0.07121
     - 0.07121
     - 0.4045
     - %
     - model against the extracted core, signoff run signoff/pufica.toml of 2026-12-25

Model against transistors
-------------------------

.. list-table::
   :header-rows: 1

   * - Figure, model / transistors
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Closed-loop -3 dB, inp at vdd (MHz)
     - 11.5 / 11.5
     - 8.84 / 8.82
     - 9.28 / 9.26
     - 14.9 / 14.9
   * - Closed-loop -3 dB, inp at 1.8 V (MHz)
     - 11.5 / 11.5
     - 8.86 / 8.84
     - 9.28 / 9.26
     - 14.9 / 15
   * - Loop crossover (MHz)
     - 6.84 / 6.83
     - 5.49 / 5.48
     - 5.77 / 5.76
     - 8.48 / 8.48
   * - Phase margin (deg)
     - 66.2 / 66.1
     - 68.4 / 68.3
     - 68.4 / 68.3
     - 63.4 / 63.3
   * - Gain error, inp at vdd (%)
     - 1.46 / 1.36
     - 1.04 / 0.927
     - 1.35 / 1.25
     - 2.01 / 1.9
   * - Gain error, inp at 1.8 V (%)
     - -1.14 / -1.34
     - -1.09 / -1.29
     - -1.1 / -1.31
     - -1.17 / -1.38
   * - Noise at 100 kHz (nV/rtHz)
     - 19.9 / 22.8
     - 24.6 / 28.4
     - 18.4 / 21
     - 16.4 / 18.8
   * - Difference of the -3 dB bandwidths, worst of both (%)
     - 0.07
     - 0.27
     - 0.25
     - 0.40
