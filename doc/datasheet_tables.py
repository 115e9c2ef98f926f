import argparse
import csv
import json
import sys
import tomllib
from pathlib import Path

import numpy as np

TYPICAL = "tt"
MODEL_PAIRS = [  # (label, model figure, transistor figure, unit)
    ("Closed-loop -3 dB, inp at vdd", "model_f3db_top_mhz", "tr_f3db_top_mhz", "MHz"),
    ("Closed-loop -3 dB, inp at 1.8 V", "model_f3db_low_mhz", "tr_f3db_low_mhz", "MHz"),
    ("Loop crossover", "model_fc_mhz", "tr_fc_mhz", "MHz"),
    ("Phase margin", "model_pm_deg", "tr_pm_deg", "deg"),
    ("Gain error, inp at vdd", "model_gain_err_top_pct", "tr_gain_err_top_pct", "%"),
    ("Gain error, inp at 1.8 V", "model_gain_err_low_pct", "tr_gain_err_low_pct", "%"),
    ("Noise at 100 kHz", "model_en_nv", "tr_en_nv", "nV/rtHz"),
]


def values(run):
    """Return {row: [(where, value)]} from a run's values.csv, failing on an unreadable value.

    A row that signoff did not measure has an empty value, which comes back as None.
    """
    path = Path(run) / "values.csv"
    rows = {}
    with open(path, newline="") as file:
        for entry in csv.DictReader(file):
            value = None if entry["value"] == "" else float(entry["value"])
            rows.setdefault(entry["row"], []).append((entry["where"], value))
    if not rows:
        raise ValueError(f"{path} holds no value")
    return rows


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


def spec_table(limits, signoff, schematic, run_name, schematic_name):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - Min", "     - Typ (tt)", "     - Max",
             "     - Unit", "     - From"]
    for spec in limits["spec"]:
        name = spec["name"]
        sources = [(signoff, "model against the extracted core" if name == "model_bw"
                    else "extracted core", run_name)]
        if name == "noise":
            sources.append((schematic, "schematic", schematic_name))
        for table, source, run in sources:
            if name not in table:
                raise ValueError(f"row {name} has no value in the {source} run")
            entries = table[name]
            label = name + (" (stretch)" if spec.get("stretch") else "")
            if all(value is None for _, value in entries):
                lines += [f"   * - {label}", f"     - {limit_text(spec)}"] + [
                    "     - not measured"] * 3 + [f"     - {spec.get('unit', '')}",
                                                  f"     - {source}, {run}"]
                continue
            if any(value is None for _, value in entries):
                raise ValueError(f"row {name} is measured at some places and not at others")
            numbers = np.array([value for _, value in entries])
            at_typical = [(where, value) for where, value in entries
                          if where.split()[0].rstrip(",") == TYPICAL]
            if not at_typical:
                raise ValueError(f"row {name} has no value at {TYPICAL}")
            typical = typical_value(spec, at_typical)
            lines += [f"   * - {label}", f"     - {limit_text(spec)}",
                      f"     - {numbers.min():.4g}", f"     - {typical:.4g}",
                      f"     - {numbers.max():.4g}", f"     - {spec.get('unit', '')}",
                      f"     - {source}, {run}"]
    return lines


def model_table(run, corners):
    figures = {}
    for corner in corners:
        path = Path(run) / "model" / corner / "model.json"
        figures[corner] = json.loads(path.read_text())["figures"]
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Figure, model / transistors"] + [f"     - {corner}" for corner in corners]
    for label, model, transistors, unit in MODEL_PAIRS:
        lines.append(f"   * - {label} ({unit})")
        for corner in corners:
            lines.append(f"     - {figures[corner][model]:.3g} / {figures[corner][transistors]:.3g}")
    lines.append("   * - Difference of the -3 dB bandwidths, worst of both (%)")
    lines += [f"     - {figures[corner]['bw_err_pct']:.2f}" for corner in corners]
    return lines


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 doc/datasheet_tables.py")
    parser.add_argument("run", help="spec folder of the sign-off run, core extracted")
    parser.add_argument("schematic", help="spec folder of the schematic run")
    parser.add_argument("output")
    parser.add_argument("--run-name", required=True)
    parser.add_argument("--schematic-name", required=True)
    parser.add_argument("--limits", default="signoff/pufica.limits.toml")
    arguments = parser.parse_args(argv)
    try:
        limits = tomllib.loads(Path(arguments.limits).read_text())
        lines = [f".. Written by doc/datasheet_tables.py from {arguments.run} and "
                 f"{arguments.schematic}.", "", "Specification", "-------------", ""]
        lines += spec_table(limits, values(arguments.run), values(arguments.schematic),
                            arguments.run_name, arguments.schematic_name)
        lines += ["", "Model against transistors", "-------------------------", ""]
        model_row = next(spec for spec in limits["spec"] if spec["name"] == "model_bw")
        corners = model_row.get("corners", [corner["name"] for corner in limits["corner"]])
        lines += model_table(arguments.run, corners) + [""]
    except Exception as error:  # one line for make
        print(f"error: {type(error).__name__}: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
