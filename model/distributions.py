import argparse
import datetime
import json
import sys
import tomllib
from pathlib import Path

import numpy as np

from model import amplifier
from model.bench import PARAMETERS
from model.characterise import CM_LOW
from model.mismatch import Mismatch
from pufica import leaves, post

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "pufica.limits.toml"
SAMPLES = 200
MODES = (0, 1)  # g20
SEEDS = {0: {"tt": 1101, "ss_hot": 1102, "ss_cold": 1103, "ff_cold": 1104},
         1: {"tt": 1201, "ss_hot": 1202, "ss_cold": 1203, "ff_cold": 1204}}
OFFSET_ROWS = {0: "offset", 1: "offset_g20"}


def mode_name(g20):
    return f"{amplifier.nominal_gain(g20):.0f} V/V"


def run_folder(corner, g20):
    """Return the folder name that signoff gives a run of a row with at = {g20 = 1}, or none."""
    return post.run_folder(corner, g20=1) if g20 else corner


def offset_row(g20, path=LIMITS):
    """Return the corners and the transistor sample count of the mode's offset row."""
    table = tomllib.loads(Path(path).read_text())
    row = next(spec for spec in table["spec"] if spec["name"] == OFFSET_ROWS[g20])
    if row.get("at", {}).get("g20", 0) != g20:
        raise ValueError(f"the row {row['name']} is not run at g20 = {g20}")
    corners = row.get("corners", [corner["name"] for corner in table["corner"]])
    missing = [corner for corner in corners if corner not in SEEDS[g20]]
    if missing:
        raise ValueError(f"no model seed for {', '.join(missing)} at {mode_name(g20)}")
    return corners, row["samples"]


def model_figures(record, g20):
    """Return 200 samples of offset at the top step, gain error at each step and CMRR."""
    if record.get("g20") != g20:
        raise ValueError(f"{PARAMETERS} was written at g20 = {record.get('g20')}, not {g20}")
    model = Mismatch.from_json(record["mismatch"])
    offsets, gains = model.sample(SAMPLES, SEEDS[g20][record["corner"]])
    span = model.cm_steps[-1] - model.cm_steps[0]
    return {"offset_mv": offsets[:, -1] * 1e3,
            "gain_err_pct": amplifier.gain_error_pct(gains, g20),
            "cmrr_db": 20 * np.log10(span / np.ptp(offsets, axis=1))}


def transistor_figures(folder, corner, g20, samples):
    """Return the same figures from the transistor run's samples of the mismatch bench."""
    offsets, errors, cmrr = [], [], []
    for sample in range(1, samples + 1):
        path = Path(folder) / f"{run_folder(corner, g20)}_sample_{sample}" / "mismatch.raw"
        plots = post.read_plots(path, "mismatch")
        nominal = post.vector(plots[0], "nominal")[0]
        if nominal != amplifier.nominal_gain(g20):
            raise ValueError(f"{path} was run at a nominal gain of {nominal:g}")
        figures = {}
        values = post.mismatch(plots)
        errors.append([value for name, value in values if name == "gain_err_pct"])
        figures.update((name, value) for name, value in values if name != "gain_err_pct")
        offsets.append(figures["offset_mv"])
        cmrr.append(figures["cmrr_db"])
    return {"offset_mv": np.array(offsets), "gain_err_pct": np.array(errors),
            "cmrr_db": np.array(cmrr)}


def netlists(*runs):
    """Return the words for the netlists of the runs, which must all have simulated the same."""
    kinds = {leaves.extracted(Path(run).parent / "netlists") for run in runs}
    if len(kinds) != 1:
        raise ValueError("the runs simulated different netlists")
    return leaves.describe(kinds.pop())


def summary(figures):
    errors = figures["gain_err_pct"]
    return {"offset_sigma_mv": float(np.std(figures["offset_mv"], ddof=1)),
            "gain_err_low": (float(errors[:, 0].min()), float(errors[:, 0].max())),
            "gain_err_top": (float(errors[:, -1].min()), float(errors[:, -1].max())),
            "spread_mean_pct": float(np.mean(np.ptp(errors, axis=1))),
            "cmrr_min_db": float(np.min(figures["cmrr_db"]))}


def histogram(results, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    modes = sorted({g20 for g20, _ in results})
    figure, axes = pyplot.subplots(len(modes), 2, figsize=(6.4, 3.0 * len(modes)), dpi=100,
                                   squeeze=False)
    for (offset_axis, error_axis), g20 in zip(axes, modes):
        corners = [corner for mode, corner in results if mode == g20]
        for index, corner in enumerate(corners):
            model, transistors = results[(g20, corner)]
            colour = f"C{index}"
            offset_axis.hist(model["offset_mv"], bins=24, histtype="step", color=colour,
                             label=corner)
            offset_axis.plot(transistors["offset_mv"],
                             np.full(transistors["offset_mv"].size, -1 - index), "|", color=colour)
            error_axis.hist(model["gain_err_pct"][:, -1], bins=24, histtype="step", color=colour)
            error_axis.plot(transistors["gain_err_pct"][:, -1],
                            np.full(transistors["gain_err_pct"].shape[0], -1 - index), "|",
                            color=colour)
        offset_axis.set_xlabel(f"Offset at inp = vdd (mV), {mode_name(g20)}", fontsize=8)
        error_axis.set_xlabel(f"Gain error at inp = vdd (%), {mode_name(g20)}", fontsize=8)
        offset_axis.set_ylabel(f"Model samples of {SAMPLES}", fontsize=8)
        offset_axis.legend(fontsize=7, loc="upper left")
        for axis in (offset_axis, error_axis):
            axis.grid(alpha=0.3)
            axis.tick_params(labelsize=8)
    figure.suptitle(f"Model ({SAMPLES} samples, histograms) and transistors (ticks below)",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def table_lines(results, g20):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Offset sigma (mV), model / transistors",
             f"     - Gain error at {CM_LOW} V (%), model / transistors",
             "     - Gain error at vdd (%), model / transistors",
             "     - Spread over common mode, mean (%), model / transistors",
             "     - Least CMRR (dB), model / transistors"]
    for (mode, corner), (model, transistors) in results.items():
        if mode != g20:
            continue
        m, t = summary(model), summary(transistors)
        lines += [f"   * - {corner}",
                  f"     - {m['offset_sigma_mv']:.2f} / {t['offset_sigma_mv']:.2f}",
                  f"     - {m['gain_err_low'][0]:.2f} to {m['gain_err_low'][1]:.2f} / "
                  f"{t['gain_err_low'][0]:.2f} to {t['gain_err_low'][1]:.2f}",
                  f"     - {m['gain_err_top'][0]:.2f} to {m['gain_err_top'][1]:.2f} / "
                  f"{t['gain_err_top'][0]:.2f} to {t['gain_err_top'][1]:.2f}",
                  f"     - {m['spread_mean_pct']:.2f} / {t['spread_mean_pct']:.2f}",
                  f"     - {m['cmrr_min_db']:.1f} / {t['cmrr_min_db']:.1f}"]
    return lines + [""]


def record_text(commands, results, samples, netlist, failures):
    seeds = "; ".join(f"at {mode_name(g20)} " + ", ".join(f"{corner} {seed}"
                                                         for corner, seed in SEEDS[g20].items())
                      for g20 in MODES)
    lines = ["Mismatch distributions of the model",
             "===================================", "",
             f"This record is written by ``python3 -m model.distributions`` from the runs of "
             f"``make distributions``. In each mode the model draws {SAMPLES} samples at each "
             f"corner from the parameters that its command bench took from the block runs of "
             f"that corner and mode, with the seeds {seeds}. The transistor columns are the "
             f"mismatch bench's samples of the same corner and mode "
             f"({', '.join(f'{count} at {mode_name(g20)}' for g20, count in samples.items())}), "
             f"with {netlist}. The commands were run on {datetime.date.today().isoformat()}::",
             ""]
    lines += [f"   {command}" for command in commands] + [""]
    for g20 in MODES:
        if any(mode == g20 for mode, _ in results):
            title = f"{mode_name(g20)} (g20 {'high' if g20 else 'low'})"
            lines += [title, "-" * len(title), ""] + table_lines(results, g20)
    if failures:
        lines += ["Failures of this run:", ""] + [f"- {failure}" for failure in failures] + [""]
    else:
        lines += ["Every corner of both runs was read in both modes.", ""]
    return "\n".join(lines)


def one_line(error):
    return f"{type(error).__name__}: {' '.join(str(error).split())}"


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.distributions")
    parser.add_argument("model_run", help="spec folder of the model bench's signoff sim run")
    parser.add_argument("mismatch_run", help="spec folder of the mismatch bench's run with samples")
    parser.add_argument("record")
    parser.add_argument("picture")
    parser.add_argument("--command", action="append", default=[], help="a command of the run")
    arguments = parser.parse_args(argv)

    results, samples, failures = {}, {}, []
    try:
        netlist = netlists(arguments.model_run, arguments.mismatch_run)
    except Exception as error:  # recorded like a corner that failed
        netlist = "netlists that could not be read"
        failures.append(f"netlists: {one_line(error)}")
    for g20 in MODES:
        try:
            corners, samples[g20] = offset_row(g20)
        except Exception as error:
            corners, samples[g20] = [], 0
            failures.append(f"limits at {mode_name(g20)}: {one_line(error)}")
        for corner in corners:
            try:
                folder = Path(arguments.model_run) / "model" / run_folder(corner, g20)
                record = json.loads((folder / PARAMETERS).read_text())
                if record.get("corner") != corner:
                    raise ValueError(f"{PARAMETERS} of {corner} names the corner "
                                     f"'{record.get('corner')}'")
                model = model_figures(record, g20)
                transistors = transistor_figures(Path(arguments.mismatch_run) / "mismatch", corner,
                                                 g20, samples[g20])
                results[(g20, corner)] = (model, transistors)
            except Exception as error:  # each corner is recorded, failed or not
                failures.append(f"{corner} at {mode_name(g20)}: {one_line(error)}")

    Path(arguments.record).write_text(record_text(arguments.command, results, samples, netlist,
                                                  failures))
    if results:
        histogram(results, arguments.picture)
    else:
        failures.append("no corner was read, so no histogram was drawn")
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
