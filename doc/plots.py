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
PLOT_COUNTS = {bench: count for bench, (count, _) in post.BENCHES.items()} | {"noise": 1}
FIGURE_INCHES = (6.4, 4.0)
DPI = 100  # 640 by 400 pixels
NOISE_BAND = (1e3, 100e6)  # Hz
NOISE_SPOT = 100e3  # Hz, where en_nv is judged
STEP_WINDOW = (-50e-9, 400e-9)  # s about each edge
STARTUP_CORNER = "ss_cold"  # slowest start-up
STARTUP_AXIS_START = 0.1e-6  # s, left end of the log time axis
PLAIN = FormatStrFormatter("%g")  # log-axis labels as plain numbers


class PlotError(Exception):
    """A run folder that cannot give a curve."""


def load(path, bench, files):
    """Return the plots of one raw file, checked against the count its bench writes."""
    files.append(path)
    try:
        plots = raw.read(path)
    except raw.RawError as error:
        raise PlotError(str(error)) from None
    if len(plots) != PLOT_COUNTS[bench]:
        raise PlotError(f"{path}: {len(plots)} plots, {bench} writes {PLOT_COUNTS[bench]}")
    return plots


def extract(path, function, *args):
    """Call function, naming path in any error it raises."""
    try:
        with np.errstate(divide="raise", over="raise", invalid="raise"):
            return function(*args)
    except (ValueError, FloatingPointError) as error:
        raise PlotError(f"{path}: {error}") from None


def run_folder(corner, **at):
    return corner + "".join(f"_{key}_{value}" for key, value in at.items())


def crossing(level, x, y):
    """Return x where y first rises through level, interpolated linearly."""
    rising = np.flatnonzero((y[:-1] < level) & (y[1:] >= level))
    if not rising.size:
        raise ValueError(f"never rises through {level:.4g}")
    i = rising[0]
    return x[i] + (level - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i])


class Limits:
    def __init__(self, path):
        try:
            with open(path, "rb") as file:
                table = tomllib.load(file)
            self.corners = [corner["name"] for corner in table["corner"]]
            self.specs = {spec["name"]: spec for spec in table["spec"]}
        except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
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
             title=f"Gain error over common mode, median and range of {samples} samples")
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
    curves = {}
    for corner in limits.corners_of(row):
        path = run / bench / run_folder(corner, **limits.spec(row, "at")) / f"{bench}.raw"
        curves[corner] = extract(path, reader, load(path, bench, files))
    return limits, limits.spec(row, "at", "cload"), curves


def read_closed_loop(run, limits, files):
    return read_loaded(run, limits, files, "bw", "ac", responses)


def draw_closed_loop(data):
    limits, cload, curves = data
    fig, axes = figure()
    for corner, pair in curves.items():
        colour = limits.colour(corner)
        bandwidth = min(f3db for _, _, f3db, _ in pair)
        for (freq, gain_db, f3db, marker_db), style in zip(pair, ("-", "--")):
            axes.semilogx(freq, gain_db, color=colour, linestyle=style,
                          label=f"{corner}, {bandwidth / 1e6:.1f} MHz" if style == "-" else None)
            axes.plot(f3db, marker_db, color=colour, marker="o", markersize=5)
    axes.plot([], [], color="gray", label="inp = vdd")
    axes.plot([], [], color="gray", linestyle="--", label="inp = 1.8 V")
    axes.set(xlabel="Frequency (Hz)", ylabel="(out - ref) / (inp - inn) (dB)",
             title=f"Closed-loop gain, cload = {cload}, -3 dB points marked")
    axes.set_ylim(bottom=-30)
    axes.grid(alpha=0.3, which="both")
    axes.legend(loc="lower left", fontsize="small")
    return fig


# STEP RESPONSE

def step(plots):
    first = plots[0]
    time, vid, vo = (post.vector(first, name) for name in ("time", "vid", "vo"))
    middle = (vid.min() + vid.max()) / 2
    high = vid > middle
    starts = np.flatnonzero(high[1:] != high[:-1])
    if [bool(high[i + 1]) for i in starts] != [True, False]:
        raise ValueError("vid has no single rising step followed by a falling one")
    edges = [crossing(middle, time[i:i + 2], vid[i:i + 2]) if high[i + 1]
             else crossing(-middle, time[i:i + 2], -vid[i:i + 2]) for i in starts]
    windows = []
    for edge in edges:
        inside = (time >= edge + STEP_WINDOW[0]) & (time <= edge + STEP_WINDOW[1])
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"too few points about the edge at {edge:.4g} s")
        windows.append((time[inside] - edge, vo[inside]))
    return windows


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
    fig.suptitle(f"Step response, cload = {cload}, inp at vdd")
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


def read_noise(run, limits, files):
    curves = {}
    for corner in limits.corners_of("noise"):
        path = run / "noise" / corner / "noise.raw"
        curves[corner] = extract(path, spectrum, load(path, "noise", files))
    return limits, curves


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
             title="Input-referred noise, inp at vdd")
    axes.yaxis.set_major_formatter(PLAIN)
    axes.yaxis.set_minor_formatter(PLAIN)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize="small")
    return fig


# START-UP

def supply_ramp(plots):
    transient = plots[1]
    time, vdd = post.vector(transient, "time"), post.vector(transient, "vdd")
    iref = post.vector(transient, "iref")
    if time[-1] <= STARTUP_AXIS_START:
        raise ValueError(f"transient ends at {time[-1]:.4g} s")
    start = crossing(measure.SUPPLY_THRESHOLD - measure.SUPPLY_TOLERANCE, time, vdd)
    return time, vdd, iref * 1e6, start


def read_startup(run, limits, files):
    ramps = limits.spec("startup", "at", "tramp")
    curves = {}
    for tramp in ramps:
        path = run / "startup" / run_folder(STARTUP_CORNER, tramp=tramp) / "startup.raw"
        curves[tramp] = extract(path, supply_ramp, load(path, "startup", files))
    return curves


def draw_startup(curves):
    fig, (supply, current) = figure(2, 1, sharex=True)
    for index, (tramp, (time, vdd, iref, start)) in enumerate(curves.items()):
        colour = f"C{index}"
        shown = time >= STARTUP_AXIS_START
        supply.plot(time[shown] * 1e6, vdd[shown], color=colour, label=f"tramp = {tramp}")
        current.plot(time[shown] * 1e6, iref[shown], color=colour)
        for axes in (supply, current):
            axes.axvline(start * 1e6, color=colour, linestyle=":", linewidth=1)
    supply.plot([], [], color="gray", linestyle=":",
                label=f"vdd at {measure.SUPPLY_THRESHOLD:.1f} V")
    supply.set(xscale="log", ylabel="vdd (V)", title=f"Start-up at {STARTUP_CORNER}")
    current.xaxis.set_major_formatter(PLAIN)
    current.set(xlabel="Time (us)", ylabel="Mref current (uA)")
    for axes in (supply, current):
        axes.grid(alpha=0.3, which="both")
    supply.legend(fontsize="small", loc="upper left")
    return fig


CHARTS = [
    ("gain_error_cm.png", read_gain_error, draw_gain_error),
    ("closed_loop.png", read_closed_loop, draw_closed_loop),
    ("step.png", read_step, draw_step),
    ("noise.png", read_noise, draw_noise),
    ("startup.png", read_startup, draw_startup),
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
