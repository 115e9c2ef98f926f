import os
import sys

import numpy as np

from pufica import measure, raw

# The multiplier's 20 uA branch current across RS (2 um x 37.2 um, 260 Ohm/sq) at tt
DESIGN_BIAS = 0.097  # V


def vector(plot, name):
    """Return a vector of plot, also when ngspice wrote it as v(name) or i(name)."""
    for key in (name, f"v({name})", f"i({name})"):
        if key in plot.vectors:
            return plot.vectors[key]
    raise ValueError(f"plot '{plot.name}' has no vector '{name}'")


def single(plot, name):
    values = vector(plot, name)
    if values.size != 1:
        raise ValueError(f"vector '{name}' of plot '{plot.name}' holds {values.size} points")
    return values[0]


def ac(plots):
    top, low = (measure.f3db(vector(plot, "frequency"), vector(plot, "vo")) / 1e6 for plot in plots)
    return [("f3db_top_mhz", top), ("f3db_low_mhz", low), ("f3db_mhz", min(top, low))]


def loop(plots):
    margins = []
    for first, second in (plots[0:2], plots[2:4]):
        freq = vector(first, "frequency").real
        if not np.array_equal(freq, vector(second, "frequency").real):
            raise ValueError("the two Tian runs differ in frequency")
        gain = measure.loop_gain_tian(vector(first, "vx"), vector(first, "ix"),
                                      vector(second, "vx"), vector(second, "ix"))
        margins.append(measure.phase_margin(freq, gain))

    (pm_zero, _), (pm_full, _) = margins
    pm, fc = min(margins)
    return [("pm_zero_deg", pm_zero), ("pm_full_deg", pm_full), ("fc_mhz", fc / 1e6),
            ("pm_deg", pm)]


def settle(plots):
    edges = []
    for plot in plots:
        edges += measure.settling(vector(plot, "time"), vector(plot, "vid"), vector(plot, "vo"))
    rise = [edge.seconds for edge in edges if edge.rising]
    fall = [edge.seconds for edge in edges if not edge.rising]
    if not rise or not fall:
        raise ValueError("settle needs both rising and falling steps")
    return [("t_ns", max(rise + fall) * 1e9), ("t_rise_ns", max(rise) * 1e9),
            ("t_fall_ns", max(fall) * 1e9)]


def mismatch(plots):
    zero, full, differential, common = plots
    vcm, vcm_full = vector(zero, "vcm"), vector(full, "vcm")
    if vcm.shape != vcm_full.shape or not np.allclose(vcm, vcm_full):
        raise ValueError("the two sweeps differ in common mode")
    nominal = np.unique(np.concatenate([vector(zero, "nominal"), vector(full, "nominal")]))
    if nominal.size != 1:
        raise ValueError("the nominal gain differs between the sweeps")
    result = measure.mismatch(vcm, vector(zero, "vid"), vector(zero, "vo"),
                              vector(full, "vid"), vector(full, "vo"), nominal[0])
    cmrr_ac = measure.cmrr_ac_db(single(differential, "vo"), single(common, "vo"))
    spread = np.ptp(result.gain_err_pct)
    return [("gain_err_pct", error) for error in result.gain_err_pct] + [
        ("gain_spread_pct", spread), ("offset_mv", result.offset_mv), ("cmrr_db", result.cmrr_db),
        ("cmrr_1mhz_db", cmrr_ac)]


def startup(plots):
    operating_point, transient = plots
    seconds = measure.startup_time(
        vector(transient, "time"), vector(transient, "vdd"), vector(transient, "bias"),
        vector(transient, "start_gate"), single(operating_point, "bias"), DESIGN_BIAS)
    ref_pin = np.abs(vector(transient, "ipin").real).max()
    return [("t_us", seconds * 1e6), ("iref_pin_ua", ref_pin * 1e6)]


def rejection(plots):
    """Return the frequencies and the supply rejection in dB of the psrr bench's two runs."""
    differential, supply = plots
    freq = vector(differential, "frequency").real
    if not np.array_equal(freq, vector(supply, "frequency").real):
        raise ValueError("the two runs differ in frequency")
    return measure.rejection_db(freq, vector(differential, "vo"), vector(supply, "vo"))


def psrr(plots):
    freq, rejection_db = rejection(plots)
    return [("psrr_dc_db", rejection_db[0]),
            ("psrr_100k_db", measure.at_frequency(freq, rejection_db, 1e5)),
            ("psrr_1mhz_db", measure.at_frequency(freq, rejection_db, 1e6))]


def wakeup(plots):
    operating_point, transient = plots
    en = vector(transient, "en")
    bias, output, excursion = measure.wakeup(
        vector(transient, "time"), en, vector(transient, "vo"), vector(transient, "bias"),
        vector(transient, "start_gate"), single(operating_point, "bias"), DESIGN_BIAS,
        en.max() / 2)
    return [("t_bias_us", bias * 1e6), ("t_out_us", output * 1e6),
            ("excursion_pct", 100 * excursion / measure.OUTPUT_SPAN),
            ("t_us", max(bias, output) * 1e6)]


def mode(plots):
    (plot,) = plots
    time, select, vo = vector(plot, "time"), vector(plot, "mode"), vector(plot, "vo")
    edges = measure.settling(time, select, vo)
    excursions = measure.excursions(time, select, vo)
    up = [edge.seconds for edge in edges if edge.rising]
    down = [edge.seconds for edge in edges if not edge.rising]
    if not up or not down:
        raise ValueError("mode needs a change to 20 V/V and one back")
    return [("t_up_us", max(up) * 1e6), ("t_down_us", max(down) * 1e6),
            ("t_us", max(up + down) * 1e6),
            ("excursion_mv", max(edge.seconds for edge in excursions) * 1e3)]


BENCHES = {"ac": (2, ac), "loop": (4, loop), "settle": (2, settle),
           "mismatch": (4, mismatch), "startup": (2, startup), "wakeup": (2, wakeup), "psrr": (2, psrr),
           "mode": (1, mode)}


def figures(argv):
    if len(argv) not in (1, 2) or argv[0] not in BENCHES:
        raise ValueError(f"usage: python3 -m pufica.post {{{','.join(BENCHES)}}} [RAWFILE]")
    if len(argv) == 2:
        path = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], f"{argv[0]}.raw")
    else:
        raise ValueError("no raw file given and SIGNOFF_DIR is not set")

    return bench_figures(argv[0], read_plots(path, argv[0]))


def run_folder(corner, **at):
    """Return the folder that signoff gives a run at corner with the row's parameters at."""
    return corner + "".join(f"_{key}_{value}" for key, value in at.items())


def read_plots(path, bench, count=None):
    """Return the plots of a raw file, checked against the count that bench writes."""
    count = BENCHES[bench][0] if count is None else count
    plots = raw.read(path)
    if len(plots) != count:
        raise ValueError(f"{path} holds {len(plots)} plots, {bench} needs {count}")
    return plots


def bench_figures(bench, plots):
    """Return the (name, value) figures of a bench's plots, every value finite."""
    with np.errstate(divide="raise", over="raise", invalid="raise"):
        result = BENCHES[bench][1](plots)
    for name, value in result:
        if not np.isfinite(value):
            raise ValueError(f"{name} is not finite")
    return result


def report(compute):
    """Print the (name, value) pairs that compute returns, or one error line, and return the status."""
    try:
        result = compute()
    except Exception as error:  # every failure becomes one line for the sign-off tool
        message = " ".join(str(error).split()) or type(error).__name__
        print(f"error: {message}", file=sys.stderr)
        return 1
    for name, value in result:
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    return report(lambda: figures(argv))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
