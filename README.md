# PUFICA

PUFICA is a current-feedback instrumentation amplifier IP for high-side current
sensing on IHP SG13G2. It senses the drop across a shunt in the 3.0 to 3.6 V
input rail of a buck converter, 0 to 100 mV full scale, and gives
`out = ref + 10 (inp - inn)` with more than 4 MHz of closed-loop bandwidth into
2 pF, from -40 to 125 C. The input pair and an identical feedback pair are
degenerated NMOS transconductors whose currents are summed in a folded cascode,
so their finite gm and curvature largely cancel. It uses sg13_hv MOS, rppd and
cap_cmim only.

```
 inp ─┐                                      ┌─────────── out ──┬── 2 pF
 inn ─┤ Gm_in (M1 M2, R_in, two tails) ──┐   │                  │
      │                                  ├── fold ── o1 ── output stage (Miller Cc, Rz)
 tap ─┤ Gm_fb (M3 M4, R_fb, two tails) ──┘                      │
 ref ─┘                                 tap ── divider (8.8:1) ── out
                            bias (constant gm, start-up) feeds every block
```

The four leaf cells are xschem schematics in `xschem/` (`pufica_core`,
`pufica_fold`, `pufica_out`, `pufica_bias`), and the top level is
`ip/pufica.spice`. The core (both transconductors, their tails, R_in, R_fb and
the gain divider) is also drawn, by the Magic script `layout/pufica_core.tcl`,
as one common centroid. The design is described in `doc/architecture.rst`.

![Core layout](doc/layout.png)

The picture is made by `make picture` (`layout/picture.py`) from the GDS that
`make layout` writes, and is committed with its generator.

## Results

The datasheet, `doc/datasheet.rst`, gives every figure from minimum to maximum
over the corners with the run that made it, the pins and the main curves. The
table below keeps the worst figure of each row.

The extracted column is the sign-off run `signoff run signoff/pufica.toml`
that `make check` makes in CI, in which the core is its extracted layout and
the fold, output stage and bias are schematics. The schematic column is
`signoff sim signoff/pufica.toml function ac loop settle startup mismatch noise
supply --schematic -j 8 --out build/schematic`, with the core's schematic
(which carries no wire loads now that its wiring comes from extraction). Both
use 30 mismatch samples a corner for the mismatch rows, and both were run on
2026-12-25 with the 0.69 pF Miller capacitor. The worst is over tt, ss_hot,
ss_cold and ff_cold, and it falls at the same corner on both sides. The
schematic run does not include the model's bench.

| Row | Limit | tt, extracted | Worst, schematic | Worst, extracted | At | Status |
|---|---|---|---|---|---|---|
| function_tt, gain 20 to 100 mV | 9.6 to 10.4 V/V | 10.13 | 10.13 | 10.13 | tt | met |
| function, gain at every corner | 9.6 to 10.4 V/V | 10.13 | 10.19 | 10.19 | ff_cold | met |
| bw, -3 dB into 2 pF | at least 4 MHz | 11.48 | 8.67 | 8.82 | ss_hot | met |
| bw_stretch | at least 8 MHz | 11.48 | 8.67 | 8.82 | ss_hot | met (stretch) |
| settle, 1 % after 100 mV | at most 250 ns | 94.2 | 106.3 | 108.1 | ss_hot | met |
| pm, into 2 pF | at least 55 deg | 66.0 | 63.9 | 63.2 | ff_cold | met |
| startup, ramps 1 to 100 us | at most 2 us | 0.72 | 0.76 | 0.79 | ss_cold, 1 us ramp | met |
| gain_error, every sample | -4 to 4 % | -1.89 to 2.11 | 2.43 | 2.65 | ff_cold | met |
| offset, sigma | at most 3 mV | 1.04 | 1.33 | 1.19 | ss_hot | met |
| cmrr, DC, every sample | at least 60 dB | 87.5 | 84.3 | 86.1 | ss_hot | met |
| cmrr_1mhz, every sample | at least 40 dB | 71.8 | 71.6 | 68.8 | ss_hot | met (stretch) |
| noise at 100 kHz | at most 40 nV/rtHz | 22.8 | 28.5 | 28.4 | ss_hot | met |
| idd, idle and full scale | at most 1.2 mA | 0.613 | 0.613 | 0.613 | tt | met |
| model_bw, model against transistors | at most 15 % | 0.07 | not run | 0.40 | ff_cold | met |

The drawn core passes its own configuration, `signoff run signoff/core.toml`:
zero DRC errors in the kit's deck, an LVS match, and the row core_gain (the core
bench's gain at each of the nine common-mode steps, 9.6 to 10.4 V/V) at tt,
ss_hot and ff_cold, from 9.87 to 10.19 V/V. `make rules` measures LU.b and the
wide-line spacings on the same GDS, and finds no violation. The three crossings
of the specification's ranges are recorded in `doc/crossings.rst`, every row
met there with the core extracted. `signoff/pending` lists what is still open.

## Using it

Build the netlists and the core's GDS, and run the main bench (the gain at the
typical corner):

    make sim BENCH=function CORNER=tt

Run the tests, the project's own layout rules and the whole sign-off of every
configuration in `signoff/`, then print the open items:

    make check

`make distributions` runs the behavioural model's 200 mismatch samples a
corner beside the transistors' 30 and rewrites `doc/distributions.rst` and
its histogram. `make plots` redraws the datasheet's curves and tables from a
finished sign-off run (`RUN=...`).

`make sim` takes any bench of `benches/` and any corner of
`signoff/pufica.limits.toml`. `make spread` runs the core bench, which prints
the gain spread over common mode, at every corner. `make crossings` runs the
function, ac, loop, settle, startup, op and mismatch benches at the crossings
(`crossings/crossings.toml`, outside CI). `make layout` draws the core into
`build/layout/`, and `make rules` checks it.

## Tools

The project needs ngspice 45, xschem, Magic and netgen, the IHP SG13G2 PDK
under `$PDK_ROOT`, a Python with the KLayout module as `$PYTHON_EXE`, Python 3
with numpy, scipy, matplotlib and pytest (`requirements.txt`), and the sign-off command `signoff`.
`signoff run signoff/pufica.toml` holds every figure to the specification at
every corner, and `signoff run signoff/core.toml` signs off the drawn core.
Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`.

## Records

- `doc/datasheet.rst`: the datasheet, with pins, every figure from minimum to maximum over the corners, and the main curves.
- `doc/model.rst`: the behavioural model, its block runs and its equations.
- `doc/distributions.rst`: the model's mismatch distributions beside the transistors'.
- `doc/design_review.rst`: faults found in the plan, with the bench that covers each.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `doc/crossings.rst`: the crossing corners, with every figure and the run that made it.
- `signoff/pending`: every row not met and every part not built yet.
