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
from pufica import post, raw

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "pufica.limits.toml"
SAMPLES = 200
SEEDS = {"tt": 1101, "ss_hot": 1102, "ss_cold": 1103, "ff_cold": 1104}  # one per corner


def offset_row(path=LIMITS):
    """Return the corners and the transistor sample count of the specification's offset row."""
    table = tomllib.loads(Path(path).read_text())
    row = next(spec for spec in table["spec"] if spec["name"] == "offset")
    corners = row.get("corners", [corner["name"] for corner in table["corner"]])
    missing = [corner for corner in corners if corner not in SEEDS]
    if missing:
        raise ValueError("no model seed for " + ", ".join(missing))
    return corners, row["samples"]


def model_figures(record):
    """Return 200 samples of offset at the top step, gain error at each step and CMRR."""
    model = Mismatch.from_json(record["mismatch"])
    offsets, gains = model.sample(SAMPLES, SEEDS[record["corner"]])
    span = model.cm_steps[-1] - model.cm_steps[0]
    return {"offset_mv": offsets[:, -1] * 1e3,
            "gain_err_pct": amplifier.gain_error_pct(gains),
            "cmrr_db": 20 * np.log10(span / np.ptp(offsets, axis=1))}


def transistor_figures(folder, corner, samples):
    """Return the same figures from the transistor run's samples of the mismatch bench."""
    offsets, errors, cmrr = [], [], []
    for sample in range(1, samples + 1):
        path = Path(folder) / f"{corner}_sample_{sample}" / "mismatch.raw"
        figures = {}
        values = post.mismatch(raw.read(path))
        errors.append([value for name, value in values if name == "gain_err_pct"])
        figures.update((name, value) for name, value in values if name != "gain_err_pct")
        offsets.append(figures["offset_mv"])
        cmrr.append(figures["cmrr_db"])
    return {"offset_mv": np.array(offsets), "gain_err_pct": np.array(errors),
            "cmrr_db": np.array(cmrr)}


def summary(figures):
    errors = figures["gain_err_pct"]
    return {"offset_sigma_mv": float(np.std(figures["offset_mv"], ddof=1)),
            "gain_err_low": (float(errors[:, 0].min()), float(errors[:, 0].max())),
            "gain_err_top": (float(errors[:, -1].min()), float(errors[:, -1].max())),
            "spread_mean_pct": float(np.mean(np.ptp(errors, axis=1))),
            "cmrr_min_db": float(np.min(figures["cmrr_db"]))}


def histogram(results, samples, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (offset_axis, error_axis) = pyplot.subplots(1, 2, figsize=(6.4, 3.2), dpi=100)
    for index, (corner, (model, transistors)) in enumerate(results.items()):
        colour = f"C{index}"
        offset_axis.hist(model["offset_mv"], bins=24, histtype="step", color=colour, label=corner)
        offset_axis.plot(transistors["offset_mv"], np.full(transistors["offset_mv"].size, -1 - index),
                         "|", color=colour)
        error_axis.hist(model["gain_err_pct"][:, -1], bins=24, histtype="step", color=colour)
        error_axis.plot(transistors["gain_err_pct"][:, -1],
                        np.full(transistors["gain_err_pct"].shape[0], -1 - index), "|", color=colour)
    offset_axis.set_xlabel("Offset at inp = vdd (mV)")
    error_axis.set_xlabel("Gain error at inp = vdd (%)")
    offset_axis.set_ylabel(f"Model samples of {SAMPLES}")
    offset_axis.legend(fontsize=7, loc="upper left")
    for axis in (offset_axis, error_axis):
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=8)
    figure.suptitle(f"Model ({SAMPLES} samples, histograms) and transistors ({samples}, ticks below)",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def record_text(commands, results, samples, failures):
    lines = ["Mismatch distributions of the model",
             "===================================", "",
             f"This record is written by ``python3 -m model.distributions`` from the runs of "
             f"``make distributions``. The model draws {SAMPLES} samples at each corner from the "
             f"parameters that its command bench took from the block runs of that corner, with "
             f"the seeds {', '.join(f'{corner} {seed}' for corner, seed in SEEDS.items())}. "
             f"The transistor columns are the mismatch bench's {samples} samples of the "
             f"same corner, with the core extracted. The commands were run on "
             f"{datetime.date.today().isoformat()}::", ""]
    lines += [f"   {command}" for command in commands] + [""]
    if results:
        lines += [".. list-table::", "   :header-rows: 1", "",
                  "   * - Corner", "     - Offset sigma (mV), model / transistors",
                  f"     - Gain error at {CM_LOW} V (%), model / transistors",
                  "     - Gain error at vdd (%), model / transistors",
                  "     - Spread over common mode, mean (%), model / transistors",
                  "     - Least CMRR (dB), model / transistors"]
        for corner, (model, transistors) in results.items():
            m, t = summary(model), summary(transistors)
            lines += [f"   * - {corner}",
                      f"     - {m['offset_sigma_mv']:.2f} / {t['offset_sigma_mv']:.2f}",
                      f"     - {m['gain_err_low'][0]:.2f} to {m['gain_err_low'][1]:.2f} / "
                      f"{t['gain_err_low'][0]:.2f} to {t['gain_err_low'][1]:.2f}",
                      f"     - {m['gain_err_top'][0]:.2f} to {m['gain_err_top'][1]:.2f} / "
                      f"{t['gain_err_top'][0]:.2f} to {t['gain_err_top'][1]:.2f}",
                      f"     - {m['spread_mean_pct']:.2f} / {t['spread_mean_pct']:.2f}",
                      f"     - {m['cmrr_min_db']:.1f} / {t['cmrr_min_db']:.1f}"]
        lines += [""]
    if failures:
        lines += ["Failures of this run:", ""] + [f"- {failure}" for failure in failures] + [""]
    else:
        lines += ["Every corner of both runs was read.", ""]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.distributions")
    parser.add_argument("model_run", help="spec folder of the model bench's signoff sim run")
    parser.add_argument("mismatch_run", help="spec folder of the mismatch bench's run with samples")
    parser.add_argument("record")
    parser.add_argument("picture")
    parser.add_argument("--command", action="append", default=[], help="a command of the run")
    arguments = parser.parse_args(argv)

    results, failures = {}, []
    try:
        corners, samples = offset_row()
    except Exception as error:  # recorded like a corner that failed
        corners, samples = [], 0
        failures.append(f"limits: {type(error).__name__}: {' '.join(str(error).split())}")
    for corner in corners:
        try:
            record = json.loads((Path(arguments.model_run) / "model" / corner / PARAMETERS).read_text())
            if record.get("corner") != corner:
                raise ValueError(f"{PARAMETERS} of {corner} names the corner '{record.get('corner')}'")
            model = model_figures(record)
            transistors = transistor_figures(Path(arguments.mismatch_run) / "mismatch", corner, samples)
            results[corner] = (model, transistors)
        except Exception as error:  # each corner is recorded, failed or not
            failures.append(f"{corner}: {type(error).__name__}: {' '.join(str(error).split())}")

    Path(arguments.record).write_text(record_text(arguments.command, results, samples, failures))
    if results:
        histogram(results, samples, arguments.picture)
    else:
        failures.append("no corner was read, so no histogram was drawn")
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
