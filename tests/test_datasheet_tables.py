import datetime
import json
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from pufica import leaves
from pufica.raw import Plot
from tests.conftest import ROOT

SCRIPT = ROOT / "doc" / "datasheet_tables.py"
HEADER = "row,where,value,unit,netlist\n"

sys.path.insert(0, str(ROOT / "doc"))
import datasheet_tables  # noqa: E402


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def folder(run, text, day=datetime.datetime(2026, 12, 25, 12), core="pufica_core.spice"):
    """Write a run folder as signoff lays it out and return its spec folder."""
    path = run / "spec"
    path.mkdir(parents=True)
    (path / "values.csv").write_text(HEADER + text)
    os.utime(path / "values.csv", (day.timestamp(), day.timestamp()))
    (run / "netlists").mkdir()
    (run / "netlists" / core).write_text("* netlist\n")
    for cell in leaves.LEAVES[1:]:
        (run / "netlists" / f"{cell}.schematic.spice").write_text("* netlist\n")
    return path


def cells(lines, label):
    start = lines.index(f"   * - {label}")
    return [line.removeprefix("     - ") for line in lines[start + 1:start + 10]]


def test_missing_run_fails(tmp_path):
    result = run(tmp_path / "run", tmp_path / "schematic", tmp_path / "tables.rst",
                 "--run-name", "run", "--schematic-name", "schematic")
    assert result.returncode == 1
    assert "values.csv" in result.stderr
    assert not (tmp_path / "tables.rst").exists()


def test_row_without_a_value_fails(tmp_path):
    for name in ("run", "schematic"):
        folder(tmp_path / name, "function_tt,tt,10.13,V/V,schematic\n")
    result = run(tmp_path / "run" / "spec", tmp_path / "schematic" / "spec", tmp_path / "tables.rst",
                 "--run-name", "run", "--schematic-name", "schematic")
    assert result.returncode == 1
    assert "has no value" in result.stderr
    assert not (tmp_path / "tables.rst").exists()


def test_unmeasured_row_is_printed_so(tmp_path):
    signoff = datasheet_tables.Run(folder(tmp_path / "run", "model_bw,tt,,%,\n"), "run")
    spec = {"name": "model_bw", "max": 15, "unit": "%"}
    lines = datasheet_tables.spec_table({"model_bw": spec}, ["model_bw"], [(signoff, None)])
    assert cells(lines, "model_bw")[2:8] == ["not measured"] * 3 + ["no row"] * 3


@pytest.mark.parametrize("order", [1, -1])
def test_twin_rows_stand_side_by_side(tmp_path, order):
    tt, hot = [("tt", 9.5, 7.5), ("ss_hot", 8.5, 7.0)][::order]
    text = "".join(f"bw,{corner} cload=2p,{ten},MHz,configured\n"
                   f"bw_g20,{corner} cload=2p g20=1,{twenty},MHz,configured\n"
                   for corner, ten, twenty in (tt, hot))
    signoff = datasheet_tables.Run(folder(tmp_path / "run", text), "signoff run")
    specs = {"bw": {"name": "bw", "min": 4, "unit": "MHz"},
             "bw_g20": {"name": "bw_g20", "min": 4, "unit": "MHz"}}
    lines = datasheet_tables.spec_table(specs, ["bw"], [(signoff, None)])
    assert cells(lines, "bw") == ["at least 4", "MHz", "8.5", "9.5", "9.5", "7", "7.5", "7.5",
                                  "extracted core, signoff run of 2026-12-25"]


def test_partial_run_prints_missing_rows_so(tmp_path):
    signoff = datasheet_tables.Run(folder(tmp_path / "run", "idd,tt,0.64,mA,schematic\n"),
                                   "schematic run of 2026-12-25")
    specs = {"offset": {"name": "offset", "max": 3, "unit": "mV"}}
    lines = datasheet_tables.spec_table(specs, ["offset"], [(signoff, None)], partial=True)
    assert cells(lines, "offset")[2:] == ["not in this run"] * 3 + ["no row"] * 3 + [
        "schematic run of 2026-12-25"]
    with pytest.raises(ValueError, match="offset has no value"):
        datasheet_tables.spec_table(specs, ["offset"], [(signoff, None)])


def test_row_that_signoff_could_not_measure_is_printed_so(tmp_path):
    path = folder(tmp_path / "run", "pd_idd,tt,0.005,uA,schematic\n")
    (path / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
        "|---|---|---|---|---|---|---|---|\n"
        "| Supply current in power-down \\| en low | at most 1 | 0.005 | uA | tt | 0.005 | 0.005 "
        "| met on the schematic |\n"
        "| Current out of the ref pin in power-down | at most 100 |  | uA |  |  |  | not measured |\n")
    signoff = datasheet_tables.Run(path, "run")
    assert signoff.statuses["Supply current in power-down | en low"] == "met on the schematic"
    specs = {"ref_powerdown": {"name": "ref_powerdown", "max": 100, "unit": "uA",
                               "about": "Current out of the ref pin in power-down"}}
    lines = datasheet_tables.spec_table(specs, ["ref_powerdown"], [(signoff, None)])
    assert cells(lines, "ref_powerdown")[2:5] == ["not measured"] * 3


def startup_plots(tail_start):
    """A bias rising to 0.1 V from tail_start with a 5 us time constant."""
    time = np.linspace(0, 100e-6, 20001)
    bias = np.where(time < tail_start, 0, 0.1 * (1 - np.exp(-(time - tail_start) / 5e-6)))
    return [Plot("", "Operating Point", {"bias": np.array([0.1])}),
            Plot("", "Transient Analysis", {"time": time, "bias": bias})]


@pytest.mark.parametrize("tail_start", [0, 20e-6])
def test_start_up_is_timed_from_the_ramp_start(tail_start):
    expected = (tail_start + 5e-6 * np.log(20)) * 1e6
    settled = datasheet_tables.settled_from_start(startup_plots(tail_start))
    assert settled == pytest.approx(expected, rel=1e-3)


def test_start_up_that_never_settles_fails():
    plots = startup_plots(0)
    plots[0].vectors["bias"] = np.array([0.2])
    with pytest.raises(ValueError, match="never settles"):
        datasheet_tables.settled_from_start(plots)


@pytest.fixture
def complete_run(tmp_path, write_raw):
    """A spec folder with a value for every row at every corner, and the raw files and model
    figures that the tables by corner read."""
    import tomllib

    from tests.test_plots import mode_plots, psrr_plots, startup_plots, wakeup_plots

    limits = tomllib.loads((ROOT / "signoff" / "pufica.limits.toml").read_text())
    config = tomllib.loads((ROOT / "signoff" / "pufica.toml").read_text())
    corners = [corner["name"] for corner in limits["corner"]]
    text = ""
    for spec in limits["spec"] + config["spec"]:
        at = dict(spec.get("at", {}))
        ramps = at.pop("tramp", [None])
        for corner in spec.get("corners", corners):
            for tramp in ramps:
                where = " ".join([corner] + [f"{key}={value}" for key, value in at.items()]
                                 + ([f"tramp={tramp}"] if tramp else []))
                text += f"{spec['name']},{where},1.5,{spec.get('unit', '')},configured\n"
    spec = folder(tmp_path / "run", text)

    figures = {name: 1.0 for _, model, transistors, _ in datasheet_tables.MODEL_PAIRS
               for name in (model, transistors)} | {"bw_err_pct": 0.5}
    raws = []
    for corner in corners:
        for bench, name, make in [("startup", f"{corner}_tramp_{tramp}", startup_plots)
                                  for tramp in ("1u", "10u", "100u")] + [
                ("wakeup", corner, wakeup_plots), ("mode", corner, mode_plots),
                ("psrr", corner, psrr_plots), ("psrr", f"{corner}_g20_1", psrr_plots)]:
            (spec / bench / name).mkdir(parents=True, exist_ok=True)
            raws.append(write_raw(spec / bench / name / f"{bench}.raw", make()))
        for name in (corner, f"{corner}_g20_1"):
            (spec / "model" / name).mkdir(parents=True)
            (spec / "model" / name / "model.json").write_text(json.dumps({"figures": figures}))
    return spec, raws


def test_complete_run_writes_every_table(complete_run, tmp_path):
    spec, _ = complete_run
    result = run(spec, spec, tmp_path / "tables.rst", "--run-name", "the sign-off run",
                 "--schematic-name", "the schematic run")
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "tables.rst").read_text().splitlines()
    assert cells(lines, "bw")[2:] == ["1.5"] * 6 + [
        "extracted core, the sign-off run of 2026-12-25"]
    assert cells(lines, "pd_idd")[2:] == ["1.5"] * 3 + ["no row"] * 3 + [
        "extracted core, the sign-off run of 2026-12-25"]
    assert cells(lines, "tt")[:2] == ["1.5", "9.01"]  # Mref steps up between 9.00 and 9.01 us
    assert lines.count("Model against transistors, 20 V/V") == 1


def test_committed_tables_are_the_generators_apart_from_figures(complete_run, tmp_path):
    # the committed tables come from a sign-off run that is not kept, so their titles, notes
    # and row labels are compared with what the generator writes from the test run
    spec, _ = complete_run
    shutil.copytree(spec.parent, tmp_path / "schematic")
    result = run(spec, tmp_path / "schematic" / "spec", tmp_path / "tables.rst",
                 "--run-name", "the sign-off run", "--schematic-name", "the schematic run")
    assert result.returncode == 0, result.stderr

    def frame(text):
        lines = text.splitlines()
        return [line for line in lines[lines.index("Specification"):]
                if not line.startswith("     -")]

    committed = (ROOT / "doc" / "datasheet_tables.rst").read_text()
    assert frame(committed) == frame((tmp_path / "tables.rst").read_text())


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_broken_raw_file_fails(complete_run, tmp_path, damage):
    spec, raws = complete_run
    path = next(path for path in raws if path.parent.parent.name == "wakeup")
    if damage == "missing":
        path.unlink()
    else:
        path.write_bytes(path.read_bytes().replace(b"No. Points:", b"No. P\xf8ints", 1))
    result = run(spec, spec, tmp_path / "tables.rst", "--run-name", "the sign-off run",
                 "--schematic-name", "the schematic run")
    assert result.returncode == 1
    assert str(path) in result.stderr
    assert not (tmp_path / "tables.rst").exists()


def test_source_follows_the_netlists_that_signoff_wrote(tmp_path):
    extracted = datasheet_tables.Run(folder(tmp_path / "run", "gain,tt,10.1,V/V,schematic\n"),
                                     "sign-off run")
    assert extracted.source("gain") == "extracted core"
    schematic = datasheet_tables.Run(
        folder(tmp_path / "other", "gain,tt,10.1,V/V,schematic\n", core="pufica_core.schematic.spice"),
        "schematic run")
    assert schematic.source("gain") == "schematic"
    (tmp_path / "other" / "netlists" / "pufica_core.spice").write_text("* netlist\n")
    with pytest.raises(ValueError):
        datasheet_tables.Run(tmp_path / "other" / "spec", "both")

