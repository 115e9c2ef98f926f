# PUFICA

PUFICA is a current-feedback instrumentation amplifier IP for high-side current
sensing on IHP SG13G2. It senses the drop across a shunt in the 3.0 to 3.6 V
input rail of a buck converter and gives `out = ref + 10 (inp - inn)` for 0 to
100 mV of sense with g20 low, or `out = ref + 20 (inp - inn)` for 0 to 50 mV
with g20 high, with more than 4 MHz of closed-loop bandwidth into 2 pF, from
-40 to 125 C. en low powers it down. The input pair and an identical feedback
pair are degenerated NMOS transconductors whose currents are summed in a folded
cascode, so their finite gm and curvature largely cancel. It uses sg13_hv MOS,
rppd and cap_cmim only.

```
 inp ─┐                                      ┌─────────── out ──┬── 2 pF
 inn ─┤ Gm_in (M1 M2, R_in, two tails) ──┐   │                  │
      │                                  ├── fold ── o1 ── output stage (Cc split, Rz)
 fbg ─┤ Gm_fb (M3 M4, R_fb, two tails) ──┘                      │
 ref ─┘                                                         │
 fbg ── pufica_sel ─┬─ tap10 ─┬─ divider (19.6 units) ──────── out
 g20, en ────┘      └─ tap20 ─┘
                   bias (constant gm, start-up, power-down) feeds every block
```

![Whole IP layout](doc/layout/pufica.png)

The whole IP is drawn as one cell of 364 x 309 um (`layout/pufica.tcl`), which
places the five leaves and joins them by straight trunks inside a vss and vdd
ring. The inputs, ref, g20, en and the supplies have their pins on the top
edge and out on the right edge, all on Metal4. `make layout` writes its GDS to
`build/layout/pufica.gds` and its LEF abstract to `build/layout/pufica.lef`, a
CLASS BLOCK macro with the size, the eight pins on their metal and every other
shape as an obstruction, for placing the IP in a larger layout.

The five leaf cells are xschem schematics in `xschem/` (`pufica_core`,
`pufica_fold`, `pufica_out`, `pufica_bias`, `pufica_sel`), and the top level
is `ip/pufica.spice`. `xschem/pufica.sym` is the top level's symbol, whose
netlist line instances `pufica` from that file. Each leaf is also drawn by its
own Magic script, the core (both transconductors, their tails, R_in, R_fb and
the gain divider) as one common centroid. The design is described in
`doc/architecture.rst`.

| Pin | Direction | Notes |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | ground | substrate, every NMOS bulk |
| inp, inn | input | shunt high and low side, gates only, inp from 1.8 V to vdd |
| ref | input | 1.5 V from a source that sinks and sources up to 100 uA at low impedance, since a source resistance R adds R / 24.7 kOhm to the gain error. ref sinks the divider current (about 41 uA at full scale), and sources it while the driver holds out low on a supply ramp (up to about 80 uA) and on wake-up from en |
| out | output | ref to ref + 1 V into 2 pF, rests at ref in power-down |
| g20 | input | 0 or vdd: low 10 V/V, high 20 V/V, may change while the IP runs |
| en | input | 0 or vdd: high on, low power-down with every current off |

The pictures of the leaves are in `doc/layout/` and the datasheet. They are
made by `make picture` (`layout/picture.py`) from the GDS that `make layout`
writes, and are committed with their generator.

## Results

The datasheet, `doc/datasheet.rst`, gives every figure from minimum to maximum
over the corners in both modes with the run that made it, the pins and the
main curves. The table below keeps the worst figure of each row and its corner.

The figures are from the sign-off run `signoff run signoff/pufica.toml` of
2026-12-25 on commit 0cb29c8, as `make check` runs it in CI, with 30 mismatch
samples a corner. Every leaf is its extracted layout: the core and the fold
with wire resistance (`parasitics = "rc"`), the other three with capacitance
only, and the wiring between the leaves is the top cell's extraction (`make
wiring`). The last two columns repeat the worst figures of the sign-off run
recorded at commit c4c518b, with every leaf extracted with capacitance only and
the wiring between leaves estimated. That run came before the core was wired
as force and sense and before the supply-rejection change (vpc tied to vdd by
2 pF, the mode inverters on a filtered supply), which is what moved startup
from 0.73 to 1.32 us and wakeup from 1.37 to 1.61 us.
The 20 V/V columns hold the row of the same name with `_g20` appended.
pd_idd and the rows below it, and model_bw_g20, are the project's own rows in
`signoff/pufica.toml`.

| Row | Limit | 10 V/V, sign-off run on 0cb29c8, core and fold with wire resistance | At | 20 V/V, same run | At | 10 V/V, sign-off run recorded at c4c518b, capacitance only | 20 V/V, same run | Status |
|---|---|---|---|---|---|---|---|---|
| function_tt, gain at tt | 9.6 to 10.4 V/V | 10.15 | tt | no row |  | 10.13 | no row | met |
| function, gain at every corner | 9.6 to 10.4 V/V (19.2 to 20.8) | 10.20 | ff_cold | 20.41 | ff_cold | 10.19 | 20.38 | met |
| bw, -3 dB into 2 pF | at least 4 MHz | 9.13 | ss_hot | 7.25 | ss_hot | 9.51 | 7.53 | met |
| bw_stretch | at least 8 MHz | 9.13 | ss_hot | no row |  | 9.51 | no row | met (stretch) |
| settle, 1 % after a full-scale step | at most 250 ns | 105.4 | ss_hot | 103.0 | ss_cold | 104.9 | 106.7 | met |
| pm, into 2 pF | at least 55 deg | 62.0 | ff_cold | 64.8 | ff_cold | 60.9 | 64.0 | met |
| startup, ramps 1 to 100 us | at most 2 us | 1.32 | ss_hot, 1 us ramp | no row |  | 0.73 | no row | met |
| gain_error, every sample | -4 to 4 % | 2.58 | ff_cold sample 11 | 2.59 | ff_cold sample 11 | 2.46 | 2.58 | met |
| offset, sigma | at most 3 mV | 1.47 | ss_hot | 1.47 | ss_hot | 1.52 | 1.52 | met |
| cmrr, DC, every sample | at least 60 dB | 82.3 | ss_hot sample 15 | 82.6 | ss_hot sample 15 | 84.2 | 84.6 | met |
| cmrr_1mhz, every sample | at least 40 dB | 73.1 | ss_hot sample 21 | no row |  | 71.1 | no row | met (stretch) |
| noise at 100 kHz | at most 40 nV/rtHz | 28.7 | ss_hot | 28.2 | ss_hot | 28.4 | 27.9 | met |
| idd, idle and full scale | at most 1.2 mA | 0.635 | tt | 0.635 | tt | 0.638 | 0.638 | met |
| model_bw, model against transistors | at most 15 % | 0.414 | ss_cold | 0.504 | ff_cold | 0.33 | 0.23 | met |
| pd_idd, power-down | at most 1 uA | 0.0083 | ss_hot | no row |  | 0.0074 | no row | met |
| ref_powerdown, ref current in power-down | at most 100 uA | 0.0027 | ss_hot | no row |  | 0.0028 | no row | met |
| ref_ramp, ref current on a supply ramp | at most 100 uA | 80.6 | ff_cold, 1 us ramp | no row |  | 76.5 | no row | met |
| wakeup, bias and out after en rises | at most 2 us | 1.61 | ss_hot | no row |  | 1.37 | no row | met |
| mode_change, 1 % after g20 changes either way | at most 1 us | 0.104 | ss_hot | no row |  | 0.103 | no row | met |
| psrr, at 1 kHz, inp at vdd | at least 60 dB | 65.2 | ss_hot | 70.7 | ss_hot | 65.2 | 70.7 | met (stretch) |
| psrr_1mhz, at 1 MHz, inp at vdd | at least 60 dB | 60.7 | ss_cold | 62.6 | ss_cold | no row | no row | met (stretch) |

The psrr bench holds inp at vdd. With inp at 1.8 V the rejection at 10 V/V
falls below 60 dB at 1 MHz at ss_hot and ss_cold.

The startup row reads 0 on the 10 and 100 us ramps, because the bias has
settled before vdd reaches 3.0 V, and the datasheet gives the time from the
ramp's start as well. The power-down currents are nanoamps, printed in uA
against the uA limits. signoff labels every row "met", since every leaf is
simulated from its layout. At ss_cold, gmin and source stepping sometimes
both fail on the first operating point and ngspice's transient fallback finds
it, which signoff notes. Which benches need it changes between runs of the
same netlists and seeds: in the sign-off run on 0cb29c8 the ac, mode, noise
and psrr benches at 10 V/V and mismatch samples 2, 20, 21 and 29 at 20 V/V; in
the CI run on a clean clone of c32a26a the function bench, the settle bench at
20 V/V and mismatch samples 2 and 20 at 20 V/V and 18 at 10 V/V. Each of
those benches reads 81.941 mV across the multiplier resistor RS, as the
benches that converged by source stepping do, and each of those samples reads
the bias of the same seed in the other mode within 0.3 uV and its offset
within 1.3 uV, as the other samples do. The fallback found the running
operating point (Design failures).

Each drawn block has its own configuration of kind analog: zero DRC errors in
the kit's deck, an LVS match, its rows on the block alone at tt, ss_hot and
ff_cold, and a planted layout slip that its LVS catches. The fold and the bias
carry a second slip, which their balance and ratio rows catch. The fold's
configuration extracts it with wire resistance, since its balance rests on the
wiring of its current. The figures come from
the sign-off run of each configuration (`signoff run signoff/<block>.toml`, as
`make check` runs it) of 2026-12-25 on commit 2195c9f.

| Configuration | Row | Limit | Figures over the corners, sign-off run on 2195c9f |
|---|---|---|---|
| `signoff/core.toml` | core_gain, core_gain_g20, gain over common mode | 9.6 to 10.4 V/V (19.2 to 20.8) | 9.87 to 10.18 (19.75 to 20.38) |
| `signoff/fold.toml` | fold_current_gain, o1 current over the summing-current difference | 0.97 to 1.00 | 0.983 to 0.989 |
| | fold_balance, DC current into o1 held at 0.96 V | -0.09 to 0.09 uA | -0.0022 to 0.0015 uA |
| `signoff/out.toml` | out_top_gain, gain at ref + 1 V over gain at ref + 0.5 V, vdd = 3.0 V | at least 0.5 | 0.873 to 0.893 |
| `signoff/bias.toml` | tail_supply, tail current change from 3.0 to 3.6 V | at most 2 % | 0.34 to 0.52 % |
| | tail_current, one tail at the corner's supply | 46 to 87 uA | 60.7 to 66.7 uA |
| | fold_tail_ratio, fold sources' current over the tails' | 1.20 to 1.40 | 1.305 to 1.332 |
| `signoff/sel.toml` | sel_ron, closed tap switch at fbg = 1.6 V | at most 1 kOhm | 111 to 588 Ohm |
| `signoff/top.toml` | top_gain_error, gain against the selected gain, whole IP flat, both modes at the four corners of the locked file | -4 to 4 % | 0.88 to 1.92 % |

`make rules` measures LU.b and the wide-line spacings on each GDS, the top cell's
too, and found no violation in the CI run on a clean clone of c32a26a. The three crossings of the specification's ranges are recorded in
`doc/crossings.rst`. `signoff/pending` lists what is still open.

## Using it

Build the netlists and the GDS of every block, and run the main bench (the gain
at the typical corner):

    make sim BENCH=function CORNER=tt

Run the tests, the project's own layout rules and the whole sign-off of every
configuration in `signoff/`, then print the open items:

    make check

`make plots` redraws the datasheet's curves and tables from a finished
sign-off run (`RUN=...`) and a schematic run (`SCHEMATIC_RUN=...`), each named
in the tables by `RUN_NAME` and `SCHEMATIC_NAME`. `make distributions` runs
the behavioural model's 200 mismatch samples a corner beside the transistors'
30 in both modes and rewrites `doc/distributions.rst` and its histogram.

`make sim` takes any bench of `benches/` and any corner of
`signoff/pufica.limits.toml`. `make spread` runs the core bench, which prints
the gain spread over common mode, at every corner. `make crossings` runs the
function, ac, loop, settle, startup, op, powerdown, wakeup, mode and mismatch
benches at the crossings (`crossings/crossings.toml`, outside CI).
`make layout` draws the five blocks and the top cell, with its LEF abstract
`build/layout/pufica.lef`, into `build/layout/`, `make rules` checks each and
`make picture` redraws their pictures. `make wiring` prints the wiring between the leaves that
`ip/pufica.spice` carries in its subcircuit `pufica_wiring`, from the top cell's extraction.

## Tools

The project needs ngspice 45, xschem, Magic and netgen, the IHP SG13G2 PDK
under `$PDK_ROOT`, a Python with the KLayout module as `$PYTHON_EXE`, Python 3
with numpy, scipy, matplotlib and pytest (`requirements.txt`), and the sign-off command `signoff`.
`signoff run signoff/pufica.toml` holds every figure to the specification at
every corner with the five leaves extracted, and `signoff/core.toml`,
`fold.toml`, `out.toml`, `bias.toml` and `sel.toml` sign off each drawn block
with its own row. `signoff/top.toml` signs off the whole IP as one flat cell
(DRC, LVS, extraction, the LEF abstract and the gain error on pins alone).
Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`.

## Records

- `doc/datasheet.rst`: the datasheet, with pins, every figure from minimum to maximum over the corners in both modes, and the main curves.
- `doc/model.rst`: the behavioural model, its block runs and its equations.
- `doc/distributions.rst`: the model's mismatch distributions beside the transistors'.
- `doc/design_review.rst`: faults found in the plan, with the bench that covers each.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `doc/crossings.rst`: the crossing corners, with every figure and the run that made it.
- `signoff/pending`: every row not met and every part not built yet.
