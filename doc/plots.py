import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FormatStrFormatter  # noqa: E402

# The package lives beside doc/, and the script runs by path from the project root
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from pufica import measure, post, raw  # noqa: E402

LIMITS = ROOT / "signoff" / "pufica.limits.toml"
CONFIG = ROOT / "signoff" / "pufica.toml"
TYPICAL = "tt"
PLOT_COUNTS = {bench: count for bench, (count, _) in post.BENCHES.items()} | {"noise": 1}
FIGURE_INCHES = (6.4, 4.0)
DPI = 100  # 640 by 400 pixels
NOISE_BAND = (1e3, 100e6)  # Hz
NOISE_SPOT = 100e3  # Hz, where en_nv is judged
STEP_WINDOW = (-50e-9, 400e-9)  # s about each edge
STARTUP_CORNER = "ss_cold"  # slowest start-up
STARTUP_AXIS_START = 0.1e-6  # s, left end of the log time axis
MODE_WINDOW = (-0.2e-6, 0.8e-6)  # s about each g20 edge
WAKE_WINDOW = (-0.5e-6, 3e-6)  # s about the en edge
PSRR_SPOT = 1e3  # Hz, where the psrr rows are judged
PLAIN = FormatStrFormatter("%g")  # log-axis labels as plain numbers


class PlotError(Exception):
    """A run folder that cannot give a curve."""


def load(path, bench, files):
    """Return the plots of one raw file, checked against the count its bench writes."""
    files.append(path)
    try:
        return post.read_plots(path, bench, PLOT_COUNTS[bench])
    except (raw.RawError, ValueError) as error:
        raise PlotError(str(error)) from None


def extract(path, function, *args):
    """Call function, naming path in any error it raises."""
    try:
        with np.errstate(divide="raise", over="raise", invalid="raise"):
            return function(*args)
    except (ValueError, FloatingPointError) as error:
        raise PlotError(f"{path}: {error}") from None


def edges(time, signal, expected):
    """Return the times at which a two-level signal crosses its middle, checked against
    expected, a list of True for a rising and False for a falling edge."""
    found = measure.edges(time, signal)
    if [rising for rising, _ in found] != expected:
        names = " then one ".join("rising" if rising else "falling" for rising in expected)
        raise ValueError(f"the input does not have exactly one {names} edge")
    return [edge for _, edge in found]


def window(time, values, edge, span):
    """Return the time after edge and the values within span of it."""
    inside = (time >= edge + span[0]) & (time <= edge + span[1])
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"too few points about the edge at {edge:.4g} s")
    return time[inside] - edge, values[inside]


class Limits:
    """The locked rows and corners, with the project's own rows beside them."""

    def __init__(self, path, config=CONFIG):
        tables = []
        for source in (path, config):
            try:
                with open(source, "rb") as file:
                    tables.append(tomllib.load(file))
            except (OSError, tomllib.TOMLDecodeError) as error:
                raise PlotError(f"{source}: {error}") from None
        locked, own = tables
        try:
            self.corners = [corner["name"] for corner in locked["corner"]]
            self.specs = {spec["name"]: spec for spec in locked["spec"] + own.get("spec", [])}
        except (KeyError, TypeError) as error:
            raise PlotError(f"{path}: {error}") from None
        self.path = path

    def spec(self, name, *keys):
        if name not in self.specs:
            raise PlotError(f"{self.path}: no spec {name}")
        value = self.specs[name]
        try:
            for key in keys:
                value = value[key]
        except (KeyError, TypeError):
            raise PlotError(f"{self.path}: spec {name} has no {'.'.join(keys)}") from None
        return value

    def corners_of(self, name):
        return self.spec(name).get("corners", self.corners)

    def colour(self, corner):
        return f"C{self.corners.index(corner)}"

    def gain(self, name):
        return measure.nominal_gain(int(self.spec(name).get("at", {}).get("g20", 0)))


def figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=FIGURE_INCHES, dpi=DPI, layout="constrained",
                        **options)


# GAIN ERROR OVER COMMON MODE

def gain_errors(plots):
    errors = [value for name, value in post.mismatch(plots) if name == "gain_err_pct"]
    return np.sort(post.vector(plots[0], "vcm")), np.array(errors)


def read_gain_error(run, limits, files):
    samples = limits.spec("gain_error", "samples")
    curves = {}
    for corner in limits.corners_of("gain_error"):
        steps, errors = None, []
        for sample in range(1, samples + 1):
            path = run / "mismatch" / f"{corner}_sample_{sample}" / "mismatch.raw"
            vcm, error = extract(path, gain_errors, load(path, "mismatch", files))
            if steps is not None and (vcm.shape != steps.shape or not np.allclose(vcm, steps)):
                raise PlotError(f"{path}: common-mode steps differ from sample 1")
            steps = vcm
            errors.append(error)
        curves[corner] = steps, np.array(errors)
    return limits, curves


def draw_gain_error(data):
    limits, curves = data
    fig, axes = figure()
    for corner, (vcm, errors) in curves.items():
        colour = limits.colour(corner)
        axes.fill_between(vcm, errors.min(axis=0), errors.max(axis=0), color=colour, alpha=0.2,
                          linewidth=0)
        axes.plot(vcm, np.median(errors, axis=0), color=colour, marker=".", label=corner)
    for bound in ("min", "max"):
        axes.axhline(limits.spec("gain_error", bound), color="black", linestyle="--",
                     linewidth=1, label="limit" if bound == "min" else None)
    samples = limits.spec("gain_error", "samples")
    axes.set(xlabel="inp (V)", ylabel="Gain error (%)",
             title=f"Gain error at 10 V/V, median and range of {samples} samples")
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right", bbox_to_anchor=(1, 0.08), fontsize="small")
    return fig


# CLOSED-LOOP RESPONSE

def responses(plots):
    bandwidth = dict(post.ac(plots))
    curves = []
    for plot, name in zip(plots, ("f3db_top_mhz", "f3db_low_mhz")):
        freq = post.vector(plot, "frequency").real
        gain = np.abs(post.vector(plot, "vo"))
        marker_db = 20 * np.log10(gain[np.argmin(freq)] * measure.HALF_POWER)
        curves.append((freq, 20 * np.log10(gain), bandwidth[name] * 1e6, marker_db))
    return curves


def read_loaded(run, limits, files, row, bench, reader):
    """Return the curves of a bench that runs at the row's load, one per corner of the row."""
    _, curves = read_each_corner(run, limits, files, row, bench, reader)
    return limits, limits.spec(row, "at", "cload"), curves


def read_closed_loop(run, limits, files):
    """Return the curves at tt and at the corner of least bandwidth, for each gain."""
    modes = {}
    for row in ("bw", "bw_g20"):
        _, cload, curves = read_loaded(run, limits, files, row, "ac", responses)
        bandwidth = {corner: min(f3db for _, _, f3db, _ in pair) for corner, pair in curves.items()}
        if TYPICAL not in bandwidth:
            raise PlotError(f"row {row} does not run at {TYPICAL}")
        shown = dict.fromkeys([TYPICAL, min(bandwidth, key=bandwidth.get)])
        modes[limits.gain(row)] = {corner: (curves[corner], bandwidth[corner]) for corner in shown}
    return limits, cload, modes


def draw_closed_loop(data):
    limits, cload, modes = data
    fig, axes = figure()
    for gain, curves in modes.items():
        for corner, (pair, bandwidth) in curves.items():
            colour = limits.colour(corner)
            for (freq, gain_db, f3db, marker_db), style in zip(pair, ("-", "--")):
                label = f"{gain:g} V/V, {corner}, {bandwidth / 1e6:.1f} MHz"
                axes.semilogx(freq, gain_db, color=colour, linestyle=style,
                              label=label if style == "-" else None)
                axes.plot(f3db, marker_db, color=colour, marker="o", markersize=5)
    axes.plot([], [], color="gray", label="inp = vdd")
    axes.plot([], [], color="gray", linestyle="--", label="inp = 1.8 V")
    axes.set(xlabel="Frequency (Hz)", ylabel="(out - ref) / (inp - inn) (dB)",
             title=f"Closed-loop gain, tt and slowest corner, cload = {cload}")
    axes.set_ylim(bottom=-30)
    axes.grid(alpha=0.3, which="both")
    axes.legend(loc="lower left", fontsize="small")
    return fig


# STEP RESPONSE

def step(plots):
    first = plots[0]
    time, vid, vo = (post.vector(first, name) for name in ("time", "vid", "vo"))
    return [window(time, vo, edge, STEP_WINDOW) for edge in edges(time, vid, [True, False])]


def read_step(run, limits, files):
    return read_loaded(run, limits, files, "settle", "settle", step)


def draw_step(data):
    limits, cload, curves = data
    fig, panels = figure(1, 2, sharey=True)
    for corner, windows in curves.items():
        for axes, (time, vo) in zip(panels, windows):
            axes.plot(time * 1e9, vo, color=limits.colour(corner), label=corner)
    for axes, edge in zip(panels, ("Rising", "Falling")):
        axes.set(xlabel="Time after the edge (ns)", title=f"{edge} 100 mV step")
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("out - ref (V)")
    panels[1].legend(fontsize="small")
    fig.suptitle(f"Step response at 10 V/V, cload = {cload}, inp at vdd")
    return fig


# INPUT-REFERRED NOISE

def spectrum(plots):
    freq = post.vector(plots[0], "frequency").real
    density = post.vector(plots[0], "inoise_spectrum").real
    low, high = NOISE_BAND
    if freq.min() > low * 1.001 or freq.max() < high * 0.999:
        raise ValueError(f"spectrum spans {freq.min():.3g} to {freq.max():.3g} Hz, "
                         f"not {low:.3g} to {high:.3g} Hz")
    if np.any(density <= 0):
        raise ValueError("noise density is not positive")
    return freq, density * 1e9


def read_each_corner(run, limits, files, row, bench, reader):
    """Return limits and {corner: reader's curves} from bench's raw file at every corner of row,
    in the run folder of the row's parameters."""
    curves = {}
    at = limits.spec(row).get("at", {})
    for corner in limits.corners_of(row):
        path = run / bench / post.run_folder(corner, **at) / f"{bench}.raw"
        curves[corner] = extract(path, reader, load(path, bench, files))
    return limits, curves


def read_noise(run, limits, files):
    return read_each_corner(run, limits, files, "noise", "noise", spectrum)


def draw_noise(data):
    limits, curves = data
    fig, axes = figure()
    for corner, (freq, density) in curves.items():
        axes.loglog(freq, density, color=limits.colour(corner), label=corner)
    limit = limits.spec("noise", "max")
    axes.axvline(NOISE_SPOT, color="gray", linestyle=":", linewidth=1)
    axes.plot(NOISE_SPOT, limit, color="black", marker="v", linestyle="none",
              label=f"limit, {limit:g} nV/rtHz at 100 kHz")
    axes.set(xlim=NOISE_BAND, xlabel="Frequency (Hz)", ylabel="Noise density (nV/rtHz)",
             title="Input-referred noise at 10 V/V, inp at vdd")
    axes.yaxis.set_major_formatter(PLAIN)
    axes.yaxis.set_minor_formatter(PLAIN)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize="small")
    return fig


# START-UP

def supply_ramp(plots):
    transient = plots[1]
    time, vdd = post.vector(transient, "time"), post.vector(transient, "vdd")
    bias = post.vector(transient, "bias")
    if time[-1] <= STARTUP_AXIS_START:
        raise ValueError(f"transient ends at {time[-1]:.4g} s")
    _, start = measure.first_rise(time, vdd, measure.SUPPLY_THRESHOLD - measure.SUPPLY_TOLERANCE,
                                  "supply")
    return time, vdd, bias * 1e3, start


def read_startup(run, limits, files):
    ramps = limits.spec("startup", "at", "tramp")
    curves = {}
    for tramp in ramps:
        path = run / "startup" / post.run_folder(STARTUP_CORNER, tramp=tramp) / "startup.raw"
        curves[tramp] = extract(path, supply_ramp, load(path, "startup", files))
    return curves


def draw_startup(curves):
    fig, (supply, current) = figure(2, 1, sharex=True)
    for index, (tramp, (time, vdd, bias, start)) in enumerate(curves.items()):
        colour = f"C{index}"
        shown = time >= STARTUP_AXIS_START
        supply.plot(time[shown] * 1e6, vdd[shown], color=colour, label=f"tramp = {tramp}")
        current.plot(time[shown] * 1e6, bias[shown], color=colour)
        for axes in (supply, current):
            axes.axvline(start * 1e6, color=colour, linestyle=":", linewidth=1)
    supply.plot([], [], color="gray", linestyle=":",
                label=f"vdd at {measure.SUPPLY_THRESHOLD:.1f} V")
    supply.set(xscale="log", ylabel="vdd (V)", title=f"Start-up at {STARTUP_CORNER}")
    current.xaxis.set_major_formatter(PLAIN)
    current.set(xlabel="Time (us)", ylabel="Across RS (mV)")
    for axes in (supply, current):
        axes.grid(alpha=0.3, which="both")
    supply.legend(fontsize="small", loc="upper left")
    return fig


# MODE CHANGE

def mode_change(plots):
    time, select, vo = (post.vector(plots[0], name) for name in ("time", "mode", "vo"))
    return [(window(time, select, edge, MODE_WINDOW), window(time, vo, edge, MODE_WINDOW))
            for edge in edges(time, select, [True, False])]


def read_mode_change(run, limits, files):
    if TYPICAL not in limits.corners_of("mode_change"):
        raise PlotError(f"row mode_change does not run at {TYPICAL}")
    path = run / "mode" / TYPICAL / "mode.raw"
    return limits, extract(path, mode_change, load(path, "mode", files))


def draw_mode_change(data):
    limits, windows = data
    fig, panels = figure(2, 2, sharex="col", sharey="row", height_ratios=[1, 3])
    for column, ((time, select), (_, vo)) in enumerate(windows):
        panels[0, column].plot(time * 1e6, select, color="gray")
        panels[1, column].plot(time * 1e6, vo, color=limits.colour(TYPICAL))
        panels[1, column].set_xlabel("Time after the g20 edge (us)")
    panels[0, 0].set(ylabel="g20 (V)", title="10 to 20 V/V")
    panels[0, 1].set_title("20 to 10 V/V")
    panels[1, 0].set_ylabel("out - ref (V)")
    for axes in panels.flat:
        axes.grid(alpha=0.3)
    fig.suptitle(f"Mode change at 50 mV of sense, {TYPICAL}")
    return fig


# SUPPLY REJECTION

def read_psrr(run, limits, files):
    modes = {}
    for row in ("psrr", "psrr_g20"):
        _, modes[limits.gain(row)] = read_each_corner(run, limits, files, row, "psrr",
                                                      post.rejection)
    return limits, limits.spec("psrr", "min"), modes


def draw_psrr(data):
    limits, limit, modes = data
    fig, axes = figure()
    for (gain, curves), style in zip(modes.items(), ("-", "--")):
        for corner, (freq, rejection_db) in curves.items():
            axes.semilogx(freq, rejection_db, color=limits.colour(corner), linestyle=style,
                          label=corner if style == "-" else None)
    for (gain, _), style in zip(modes.items(), ("-", "--")):
        axes.plot([], [], color="gray", linestyle=style, label=f"{gain:g} V/V")
    axes.plot(PSRR_SPOT, limit, color="black", marker="^", linestyle="none",
              label=f"stretch, {limit:g} dB at 1 kHz")
    axes.set(xlabel="Frequency (Hz)", ylabel="Supply rejection, input-referred (dB)",
             title="Supply rejection, inp at vdd")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize="small", loc="lower left", ncols=2)
    return fig


# WAKE-UP

def wake(plots):
    transient = plots[1]
    time, en, vo, bias = (post.vector(transient, name) for name in ("time", "en", "vo", "bias"))
    (edge,) = edges(time, en, [True])
    return [window(time, values, edge, WAKE_WINDOW) for values in (en, vo, bias * 1e3)]


def read_wakeup(run, limits, files):
    return read_each_corner(run, limits, files, "wakeup", "wakeup", wake)


def draw_wakeup(data):
    limits, curves = data
    fig, panels = figure(3, 1, sharex=True, height_ratios=[1, 2, 2])
    for corner, signals in curves.items():
        for axes, (time, values) in zip(panels, signals):
            axes.plot(time * 1e6, values, color=limits.colour(corner), label=corner)
    panels[0].set(ylabel="en (V)", title="Wake-up from en rising, 100 mV of sense at 10 V/V")
    panels[1].set_ylabel("out - ref (V)")
    panels[2].set(xlabel="Time after the en edge (us)", ylabel="Across RS (mV)")
    for axes in panels:
        axes.grid(alpha=0.3)
    panels[1].legend(fontsize="small", loc="lower right")
    return fig


CHARTS = [
    ("gain_error_cm.png", read_gain_error, draw_gain_error),
    ("closed_loop.png", read_closed_loop, draw_closed_loop),
    ("step.png", read_step, draw_step),
    ("noise.png", read_noise, draw_noise),
    ("startup.png", read_startup, draw_startup),
    ("mode_change.png", read_mode_change, draw_mode_change),
    ("psrr.png", read_psrr, draw_psrr),
    ("wakeup.png", read_wakeup, draw_wakeup),
]


def main(argv):
    if len(argv) != 2:
        print("usage: python3 doc/plots.py RUN_SPEC_DIR OUT_DIR", file=sys.stderr)
        return 2
    run, out = map(Path, argv)

    # Every file is read before any picture is written, so a broken run leaves none behind
    try:
        limits = Limits(LIMITS)
        loaded = []
        for name, read, draw in CHARTS:
            files = []
            loaded.append((name, files, draw, read(run, limits, files)))
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    for name, files, draw, data in loaded:
        fig = draw(data)
        fig.savefig(out / name, dpi=DPI)
        plt.close(fig)
        print(f"{out / name} from {len(files)} files:")
        for path in files:
            print(f"  {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
