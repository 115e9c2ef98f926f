import argparse
import csv
import datetime
import json
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

# The package lives beside doc/, and the script runs by path from the project root
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from pufica import leaves, measure, post  # noqa: E402

TYPICAL = "tt"
SECOND = "_g20"  # suffix of a row's 20 V/V twin
MODES = ("10 V/V", "20 V/V")
MODEL_PAIRS = [  # (label, model figure, transistor figure, unit)
    ("Closed-loop -3 dB, inp at vdd", "model_f3db_top_mhz", "tr_f3db_top_mhz", "MHz"),
    ("Closed-loop -3 dB, inp at 1.8 V", "model_f3db_low_mhz", "tr_f3db_low_mhz", "MHz"),
    ("Loop crossover", "model_fc_mhz", "tr_fc_mhz", "MHz"),
    ("Phase margin", "model_pm_deg", "tr_pm_deg", "deg"),
    ("Gain error, inp at vdd", "model_gain_err_top_pct", "tr_gain_err_top_pct", "%"),
    ("Gain error, inp at 1.8 V", "model_gain_err_low_pct", "tr_gain_err_low_pct", "%"),
    ("Noise at 100 kHz", "model_en_nv", "tr_en_nv", "nV/rtHz"),
]
DYNAMICS = [  # (label, figure of the wakeup or mode bench)
    ("Wake-up, bias (us)", "t_bias_us"),
    ("Wake-up, out (us)", "t_out_us"),
    ("Wake-up, out above its final value (% of span)", "excursion_pct"),
    ("Mode change to 20 V/V (us)", "t_up_us"),
    ("Mode change to 10 V/V (us)", "t_down_us"),
    ("Mode change, peak excursion (mV)", "excursion_mv"),
]
REJECTION = [("1 kHz", "psrr_dc_db"), ("100 kHz", "psrr_100k_db"), ("1 MHz", "psrr_1mhz_db")]
CONDITIONS = {"psrr": "inp at vdd"}  # by bench, beside the name of each row it measures
STARTUP_NOTE = (
    "The startup row times the bias (the voltage across the multiplier resistor RS) from the "
    "moment vdd rises through 3.0 V. On a slow ramp the bias is already within 5 % of its "
    "operating point by then, and the row reads 0. The second figure "
    "of each ramp is timed from the start of the ramp (vdd at 0 V).")
DYNAMICS_NOTE = (
    "The wake-up figures are taken at 10 V/V with full-scale sense and inp at vdd, and the "
    "mode change at 50 mV of sense with inp at vdd. At 20 V/V or with inp at 1.8 V out "
    "overshoots by more on wake-up, up to several percent of the span when fast and hot.")
REJECTION_NOTE = (
    "Supply rejection is taken with inp at vdd. With inp at 1.8 V the rejection at 10 V/V "
    "falls below 60 dB at 1 MHz at ss_hot and ss_cold.")


class Run:
    """One spec folder of signoff: its values.csv, its raw files and the name it is cited by."""

    def __init__(self, folder, name):
        self.folder = Path(folder)
        path = self.folder / "values.csv"
        self.rows = {}
        with open(path, newline="") as file:
            for entry in csv.DictReader(file):
                value = None if entry["value"] == "" else float(entry["value"])
                self.rows.setdefault(entry["row"], []).append(
                    (entry["where"], value, entry.get("netlist", "")))
        if not self.rows:
            raise ValueError(f"{path} holds no value")
        date = datetime.date.fromtimestamp(path.stat().st_mtime).isoformat()
        self.name = name if date in name else f"{name} of {date}"
        self.netlist = leaves.label(leaves.extracted(self.folder.parent / "netlists"))

        # signoff writes no value for a row it could not measure, and gives its status in
        # table.md, by the row's about text
        self.statuses = {}
        table = self.folder / "table.md"
        for line in table.read_text().splitlines()[2:] if table.exists() else []:
            cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line)]
            if len(cells) == 10:
                self.statuses[cells[1]] = cells[8].removesuffix(" (stretch)")

    def source(self, row):
        if row not in self.rows:
            raise ValueError(f"row {row} has no value")
        return f"model against the {self.netlist}" if row.startswith("model_bw") else self.netlist

    def plots(self, bench, folder):
        return post.read_plots(self.folder / bench / folder / f"{bench}.raw", bench)

    def figures(self, bench, folder):
        return dict(post.bench_figures(bench, self.plots(bench, folder)))


def typical_value(spec, entries):
    """Return the median of the samples at tt, or else the worst of its values there."""
    numbers = [value for _, value in entries]
    if any("sample" in where for where, _ in entries):
        return float(np.median(numbers))
    return max(numbers) if "max" in spec else min(numbers)


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def statistics(spec, run, partial):
    """Return the min, typ and max cells of one row in one run."""
    name = spec["name"]
    if name not in run.rows:
        status = run.statuses.get(spec.get("about", name))
        if status == "not measured" or partial:
            return [status or "not in this run"] * 3
        raise ValueError(f"row {name} has no value in {run.folder}")
    entries = [(where, value) for where, value, _ in run.rows[name]]
    if all(value is None for _, value in entries):
        return ["not measured"] * 3
    if any(value is None for _, value in entries):
        raise ValueError(f"row {name} is measured at some places and not at others")
    at_typical = [(where, value) for where, value in entries
                  if where.split()[0].rstrip(",") == TYPICAL]
    if not at_typical:
        raise ValueError(f"row {name} has no value at {TYPICAL}")
    numbers = np.array([value for _, value in entries])
    return [f"{numbers.min():.4g}", f"{typical_value(spec, at_typical):.4g}",
            f"{numbers.max():.4g}"]


def list_table(header, rows, header_rows=1):
    lines = [".. list-table::", f"   :header-rows: {header_rows}", ""]
    for row in header + rows:
        lines += [f"{'   * -' if index == 0 else '     -'} {cell}".rstrip()
                  for index, cell in enumerate(row)]
    return lines


def spec_table(specs, names, runs, partial=False):
    """Return a table of the rows names, each beside its 20 V/V twin.

    specs holds every row by name. runs is [(run, rows taken from it)], where None takes every
    row. A row taken from two runs gets a line for each.
    """
    header = [["", "", "", MODES[0], "", "", MODES[1], "", "", ""],
              ["Row", "Limit", "Unit", "Min", "Typ (tt)", "Max", "Min", "Typ (tt)", "Max", "From"]]
    lines = []
    for name in names:
        spec, twin = specs[name], specs.get(name + SECOND)
        limit = limit_text(spec)
        if twin is not None and limit_text(twin) != limit:
            limit += f" ({limit_text(twin)} at {MODES[1]})"
        notes = ["stretch"] if spec.get("stretch") else []
        bench = spec.get("figure", "").split(".")[0]
        if bench in CONDITIONS:
            notes.append(CONDITIONS[bench])
        label = name + (f" ({', '.join(notes)})" if notes else "")
        for run, taken in runs:
            if taken is not None and name not in taken:
                continue
            cells = statistics(spec, run, partial)
            cells += statistics(twin, run, partial) if twin is not None else ["no row"] * 3
            measured = [row for row in (name, name + SECOND) if row in run.rows]
            sources = dict.fromkeys(run.source(row) for row in measured)
            where = f"{', '.join(sources)}, {run.name}" if sources else run.name
            lines.append([label, limit, spec.get("unit", ""), *cells, where])
    return list_table(header, lines, header_rows=2)


def startup_table(specs, corners, run):
    """Start-up from the 3.0 V crossing, as the row judges it, and from the ramp's start."""
    spec = specs["startup"]
    ramps = spec["at"]["tramp"]
    figures = {where: value for where, value, _ in run.rows.get("startup", [])}
    rows = []
    for corner in spec.get("corners", corners):
        cells = [corner]
        for tramp in ramps:
            judged = figures.get(f"{corner} tramp={tramp}")
            if judged is None:
                raise ValueError(f"row startup has no value at {corner} tramp={tramp}")
            plots = run.plots("startup", post.run_folder(corner, tramp=tramp))
            cells += [f"{judged:.3g}", f"{settled_from_start(plots):.3g}"]
        rows.append(cells)
    header = [["", *[f"{seconds(tramp)} ramp" if index == 0 else "" for tramp in ramps
                     for index in range(2)]],
              ["Corner", *["from 3.0 V (us)", "from 0 V (us)"] * len(ramps)]]
    return [textwrap.fill(STARTUP_NOTE, 79), ""] + list_table(header, rows, header_rows=2)


def seconds(value):
    """Return a SPICE time such as 10u as 10 us."""
    prefixes = {"m": "ms", "u": "us", "n": "ns", "p": "ps"}
    return f"{value[:-1]} {prefixes[value[-1]]}" if value[-1:] in prefixes else f"{value} s"


def settled_from_start(plots):
    """Return the time from the ramp's start to the bias's last entry into its 5 % window."""
    operating_point, transient = plots
    time = post.vector(transient, "time").real
    bias = post.vector(transient, "bias").real
    reference = abs(post.single(operating_point, "bias").real)
    band = measure.STARTUP_WINDOW * reference
    error = np.abs(bias - reference)
    if error[-1] > band:
        raise ValueError("the bias never settles within its window")
    return measure.last_entry(time, error, band, time[0], time[-1]) * 1e6


def dynamics_table(specs, corners, run):
    corners = [corner for corner in corners
               if all(corner in specs[row].get("corners", corners)
                      for row in ("wakeup", "mode_change"))]
    figures = {corner: run.figures("wakeup", corner) | run.figures("mode", corner)
               for corner in corners}
    rows = [[label] + [f"{figures[corner][figure]:.3g}" for corner in corners]
            for label, figure in DYNAMICS]
    return [textwrap.fill(DYNAMICS_NOTE, 79), ""] + list_table([["Figure"] + corners], rows)


def rejection_table(specs, corners, run):
    rows = []
    for corner in specs["psrr"].get("corners", corners):
        cells = [corner]
        for name in ("psrr", "psrr" + SECOND):
            figures = run.figures("psrr", post.run_folder(corner, **specs[name].get("at", {})))
            cells += [f"{figures[figure]:.3g}" for _, figure in REJECTION]
        rows.append(cells)
    header = [["Corner"] + [f"{frequency}, {mode} (dB)" for mode in MODES
                            for frequency, _ in REJECTION]]
    return [textwrap.fill(REJECTION_NOTE, 79), ""] + list_table(header, rows)


def model_table(run, corners, suffix):
    figures = {}
    for corner in corners:
        path = run.folder / "model" / (corner + suffix) / "model.json"
        figures[corner] = json.loads(path.read_text())["figures"]
    rows = []
    for label, model, transistors, unit in MODEL_PAIRS:
        rows.append([f"{label} ({unit})"] + [
            f"{figures[corner][model]:.3g} / {figures[corner][transistors]:.3g}"
            for corner in corners])
    rows.append(["Difference of the -3 dB bandwidths, worst of both (%)"] + [
        f"{figures[corner]['bw_err_pct']:.2f}" for corner in corners])
    return list_table([["Figure, model / transistors"] + corners], rows)


def section(title, lines):
    return ["", title, "~" * len(title), ""] + lines


def tables(limits, config, run, schematic, partial):
    locked = [spec["name"] for spec in limits["spec"]]
    own = [spec["name"] for spec in config.get("spec", [])]
    specs = {spec["name"]: spec for spec in limits["spec"] + config.get("spec", [])}
    corners = [corner["name"] for corner in limits["corner"]]
    both = [(run, None)]
    if schematic.folder.resolve() != run.folder.resolve():
        both.append((schematic, {"noise"}))
        origin = (f"The figures below come from {run.name}, and the second line of the noise "
                  f"row from {schematic.name}.")
    else:
        origin = f"Every figure below comes from {run.name}, so the noise row has one line."
    twins = {name + SECOND for name in specs}
    shown = [name for name in locked if name not in twins]
    lines = ["", textwrap.fill(origin, 79)]
    lines += section("Specification", spec_table(specs, shown, both, partial))
    extra = [name for name in own if name not in twins and name not in shown]
    lines += section("Power-down, wake-up, mode change and the ref pin",
                     spec_table(specs, extra, [(run, None)], partial))
    lines += section("Start-up on supply ramps", startup_table(specs, corners, run))
    lines += section("Wake-up and mode change by corner", dynamics_table(specs, corners, run))
    lines += section("Supply rejection by corner", rejection_table(specs, corners, run))
    for suffix, mode in (("", MODES[0]), ("_g20_1", MODES[1])):
        row = "model_bw" + ("" if not suffix else SECOND)
        title = f"Model against transistors, {mode}"

        # spec_table has already failed on a model row that is missing without reason
        if row not in run.rows:
            lines += section(title, [f"The model's bench gave no figures in {run.name}."])
        else:
            lines += section(title, model_table(run, specs[row].get("corners", corners), suffix))
    return lines


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 doc/datasheet_tables.py")
    parser.add_argument("run", help="spec folder of the sign-off run, core extracted")
    parser.add_argument("schematic", help="spec folder of the schematic run")
    parser.add_argument("output")
    parser.add_argument("--run-name", required=True)
    parser.add_argument("--schematic-name", required=True)
    parser.add_argument("--limits", default="signoff/pufica.limits.toml")
    parser.add_argument("--config", default="signoff/pufica.toml")
    parser.add_argument("--partial", action="store_true",
                        help="print a row that the run lacks as not in this run, in place of failing")
    arguments = parser.parse_args(argv)
    try:
        limits = tomllib.loads(Path(arguments.limits).read_text())
        config = tomllib.loads(Path(arguments.config).read_text())
        run = Run(arguments.run, arguments.run_name)
        schematic = Run(arguments.schematic, arguments.schematic_name)
        lines = [f".. Written by doc/datasheet_tables.py from {arguments.run} and "
                 f"{arguments.schematic}."]
        lines += tables(limits, config, run, schematic, arguments.partial) + [""]
    except Exception as error:  # one line for make
        print(f"error: {type(error).__name__}: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
