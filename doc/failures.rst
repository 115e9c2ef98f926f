Design failures
===============

Each entry is a failure met while the first cut was built or the core was
drawn, with its cause and the fix. A figure before a fix comes from the operating point at tt of the
netlist as it then stood, which is not kept. A figure after a fix comes from the
``op`` bench at tt (``make sim BENCH=op``) unless another run is named.

Circuit
-------

Fold source in triode
   The first fold had 240/2 um PMOS sources with the cascode gate 1.4 V below
   vdd. The fold node then sat 0.38 V below vdd, which left the source 0.18 V of
   Vds against a Vdsat of 0.24 V, and its output conductance rose to 270 uS.
   The sources were widened to 360/2 um and the cascode line lowered, so the fold
   node sits 0.53 V below vdd and the source keeps 0.12 V of margin.

Fold mirror bottom at the edge of saturation
   The 20/4 um mirror bottoms needed 0.31 V of Vdsat at 35 uA and kept only 18 mV
   of margin. They were doubled to 40/4 um and vbnc was raised, which gives
   0.10 V of margin and still leaves o1 room above the mirror's floor.

Output driver too close to the mirror floor
   A 60/1 um driver settled with o1 at 0.87 V, less than 0.3 V above the fold
   mirror's floor. The driver was cut to 32/1 um, which puts o1 near 0.96 V at tt
   at the cost of some output-pole frequency (phase margin stays above 60 deg).

Cascode line locked at ss_cold
   An early bias fed the vbpc branch from a vbt mirror. At ss_cold that branch
   and the multiplier's cascodes held each other off, and the start-up could not
   free them. The vbpc branch now copies the vbnc stack.

Weak start-up sense
   With a 4 um sense device the start-up switch-off margin was only about six
   at ss_cold, and a stronger pull-up let Mstart leak. The sense device was
   widened to 10 um.

No DC operating point at ss_cold
   With the multiplier's cascodes on vbpc and vbnc, lines that the multiplier
   makes itself, a second loop closed around the multiplier. At ss_cold every
   bench needed ngspice's transient fallback to find the operating point (gmin
   and source stepping both failed), and a vdd sweep showed two states between
   0.3 and 1.08 V. The multiplier now biases its own cascodes, through RC above
   MNC2 and the diode MNC1 stacked on Mref, and RS was trimmed to 37.2 um to keep
   60 uA in the tails. Over 808 operating points (seeds 0 to 100, four corners,
   two input points) no fallback and no stepping beyond dynamic gmin remained,
   and the sign-off run (``make check``) prints no fallback note.

Own cascode bias too weak or too close
   The first self-biased cascode line had RC at 60 um, which put MP1 and MP2
   in triode, so MP3's copy ran high and shifted vbnc, the fold current and the
   fold drop. With RC at 190 um and MNC1 equal to MNC2, MNC2 kept only 58 mV of
   margin at ss with bcs rppd, 125 C and 3.0 V. RC is 180 um and MNC1 is twice
   MNC2's width.

Offset led by small fold resistors
   With 2 by 9.6 um fold degeneration the offset sigma was 2.4 mV at ss_hot
   (mismatch bench, 30 samples), most of it from the fold sources. The fold
   resistors are now 4 by 19.2 um and the mirror's 4 by 38 um, and the sigma is
   1.5 mV there.

Layout and extraction
---------------------

Operating point lost with the core extracted
   The first sign-off run on the extracted core (``signoff run
   signoff/pufica.toml``) noted that the function, ac, loop, mismatch and noise
   benches found their operating point only by ngspice's transient fallback,
   at ss_cold and in the ac bench at tt. Magic extracts each rppd body as a net
   of its own that only capacitors touch, 18 of them in the core, and they leave
   the DC matrix singular. The same ss_cold deck converged with no fallback
   once those capacitors were removed from a copy of its netlist, and also with
   ``rshunt=1e12``, both at a gain of 10.1214. Both configurations now set
   ``rshunt=1e12``, which draws 3 pA at the supply, and the next sign-off run
   printed no fallback note. A shunt of 1 GOhm moved the gain by 2e-4, so the
   shunt is kept at 1 TOhm. With the renamed nets of the labelled layout, the
   first operating point at tt and ss_cold is now found by source stepping
   after gmin stepping fails, with no fallback.

Phase margin under 60 deg with the core extracted
   With 0.6 pF of Miller capacitance the extracted core gave 59.9 deg at ff_cold
   and 59.8 deg at the ff_hot_low crossing, against 60.6 and 60.5 deg on the
   schematic, because the drawn buses add capacitance at suma and sumb and lower
   the fold's pole. We tried three changes with ``signoff sim
   crossings/crossings.toml loop ac`` at tt, ss_hot, ff_cold, ff_hot_low and
   ff_cold_wcs. Rz from 8 to 12 um gave 60.7 deg at ff_cold. Cc of 0.69 pF
   (20 by 23 um) gave 63.2 deg at ff_cold, 63.1 deg at ff_hot_low and 8.8 MHz
   at ss_hot. Both together gave 64.0 deg and 8.6 MHz. Cc is now 0.69 pF alone,
   which keeps the bandwidth above 8 MHz at every corner.

Probes inside the core
   The start-up bench, the bias checks and the op bench read devices of the
   core by their schematic names (``@n.x1.xcore.xmt3``), which the extracted
   netlist renumbers, and ``make crossings`` stopped on the op bench with "no
   such device". The start-up figure and the bias checks now read Mref in the
   bias, and the op bench takes the Vds of M1 and MT3 from the nets s1 and s3,
   which are labelled in the core's layout.

Planted fault lost behind the layout key
   Once pufica_core had its layout key, the first sign-off run reported that
   divider_short no longer failed spec:function_tt. The patch shortened the
   divider in the schematic only, and every row now simulates the extracted
   layout, which the patch left whole. The patch now takes RT8 out of the drawn
   divider row as well, and its build remakes the layout, so the gain reads
   9.10 V/V on the extracted core and the fault is caught again.

Core bench gain as a table
   The first run of ``signoff/core.toml`` gave no value for the row core_gain,
   because the core bench printed its gain vector as a table and signoff reads
   only ``gain = number`` lines. The bench now echoes one line per common-mode
   step.

Benches and measurement
-----------------------

Core bench on a false null
   The first core bench closed an ideal loop around the core with a gain of
   1e8. At ff_cold it settled at a gain of 1e4, because the loop found a state
   with the divider's node d5 singular. The bench now forces out at two levels
   and interpolates the null of the summing currents, with no loop.

Start-up reference at zero supply
   At ss_cold the DC operating point of the whole amplifier is found only by
   ngspice's transient fallback, which starts from each source's first value.
   With the supply ramp in place that value is 0 V, so the reference tail
   current came out as zero. The ramp is now held flat at the corner's vdd for
   the reference op and restored for the transient.

Supply never crossing 3.0 V
   At the ss corners vdd is exactly 3.0 V, and the ramp ends a few pV short of
   it, so the start-up measurement found no crossing. A crossing now counts
   1 mV below the threshold.

Noise spectrum written from the wrong plot
   The noise bench's spectrum sweep for the datasheet first wrote from plot
   ``noise3`` and ngspice found no vector to write. The single-point analysis
   that gives en_nv makes no integrated-noise plot, so the sweep's spectrum is
   ``noise2``.

Noise bench with no data
   A ``.noise`` card followed by ``.meas noise`` stopped with "no data saved",
   and a ``save`` line before the analysis dropped the noise vectors. The bench
   now runs ``noise`` at the single frequency 100 kHz from a control block
   without ``save``.

Sweep limits lost after an operating point
   The mismatch bench computed its sweep limits after a bias-check ``op``, so they
   lived in that plot and the second ``dc`` read an empty limit. They are now
   computed before any analysis.

Differential vectors in measures
   ``.meas`` could not read ``v(out,ref)`` when only ``v(out)`` and ``v(ref)``
   were saved. The function bench measures ``par('v(out)-v(ref)')`` instead.

Typed vector names in raw files
   ngspice writes a ``let`` vector as ``v(vx)`` or ``i(ix)``. The benches now
   clear the type with ``settype notype`` before ``write``.

xschem netlists with commented subcircuit lines
   With two ``--tcl`` options only the last one takes effect, so
   ``top_is_subckt`` was lost. The Makefile passes both settings in one option.

Model
-----

Noise spectrum missing in the model's amplifier deck
   The first amplifier deck ran its noise analysis after a ``save`` line that
   listed the operating-point nodes, and ngspice then wrote no
   ``inoise_spectrum``. It also selected the plot ``noise1``, which did not
   exist, because ngspice numbers the plots of every analysis in one count. The
   noise analysis now runs first, before the save list, and its figure is read
   from the plot that the analysis leaves current.

First loop model 13 % low on bandwidth
   The first model read each block at one frequency, with the out node as
   ``G2 + s C2`` and single poles for the tap and the fold mirror. At tt it gave
   10.0 MHz of closed-loop bandwidth against 11.5 MHz on the transistors. The
   out node's conductance rises from 51 uS at 100 kHz to 124 uS at 20 MHz,
   because the divider is a resistive line with its own capacitance, and the
   fold mirror's path does not follow one pole (0.76 of its low-frequency gain
   with 49 deg of lag at 30 MHz). Each block is now fitted over 100 kHz to
   50 MHz to its own form: the out node as a load plus one RC section for the
   line, two poles for the tap and for the mirror, and a pole with a
   right-half-plane zero for each pair, which the gate-drain feedforward
   gives. The model then agrees with the transistors within 0.5 % at every
   corner (``signoff sim signoff/pufica.toml model``).

Pair response fitted with a left-half-plane zero
   The pole-zero fit of the pairs first took the zero in log form, so it could
   only lie in the left half plane, and it missed the input pair's response by
   16 %. The pair's Gm keeps its magnitude to 100 MHz while its phase lags
   32 deg, which needs the zero in the right half plane. The fit now takes the
   zero's time constant with its sign.
