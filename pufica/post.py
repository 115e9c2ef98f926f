import os
import sys

import numpy as np

from pufica import measure, raw

DESIGN_REFERENCE_CURRENT = 20e-6  # A, Mref, a third of each core tail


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
    result = measure.mismatch(vcm, vector(zero, "vid"), vector(zero, "vo"),
                              vector(full, "vid"), vector(full, "vo"))
    cmrr_ac = measure.cmrr_ac_db(single(differential, "vo"), single(common, "vo"))
    spread = np.ptp(result.gain_err_pct)
    return [("gain_err_pct", error) for error in result.gain_err_pct] + [
        ("gain_spread_pct", spread), ("offset_mv", result.offset_mv), ("cmrr_db", result.cmrr_db),
        ("cmrr_1mhz_db", cmrr_ac)]


def startup(plots):
    operating_point, transient = plots
    reference = vector(transient, "iref")
    seconds = measure.startup_time(
        vector(transient, "time"), vector(transient, "vdd"), reference,
        vector(transient, "istart"), reference,
        single(operating_point, "iref"), DESIGN_REFERENCE_CURRENT)
    return [("t_us", seconds * 1e6)]


BENCHES = {"ac": (2, ac), "loop": (4, loop), "settle": (2, settle),
           "mismatch": (4, mismatch), "startup": (2, startup)}


def figures(argv):
    if len(argv) not in (1, 2) or argv[0] not in BENCHES:
        raise ValueError(f"usage: python3 -m pufica.post {{{','.join(BENCHES)}}} [RAWFILE]")
    if len(argv) == 2:
        path = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], f"{argv[0]}.raw")
    else:
        raise ValueError("no raw file given and SIGNOFF_DIR is not set")

    count, bench = BENCHES[argv[0]]
    plots = raw.read(path)
    if len(plots) != count:
        raise ValueError(f"{path} holds {len(plots)} plots, {argv[0]} needs {count}")
    with np.errstate(divide="raise", over="raise", invalid="raise"):
        result = bench(plots)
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
