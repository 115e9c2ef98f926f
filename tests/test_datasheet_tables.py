import subprocess
import sys

from tests.conftest import ROOT

SCRIPT = ROOT / "doc" / "datasheet_tables.py"


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_missing_run_fails(tmp_path):
    result = run(tmp_path / "run", tmp_path / "schematic", tmp_path / "tables.rst",
                 "--run-name", "run", "--schematic-name", "schematic")
    assert result.returncode == 1
    assert "values.csv" in result.stderr
    assert not (tmp_path / "tables.rst").exists()


def test_row_without_a_value_fails(tmp_path):
    for folder in ("run", "schematic"):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / "values.csv").write_text(
            "row,where,value,unit,netlist\nfunction_tt,tt,10.13,V/V,schematic\n")
    result = run(tmp_path / "run", tmp_path / "schematic", tmp_path / "tables.rst",
                 "--run-name", "run", "--schematic-name", "schematic")
    assert result.returncode == 1
    assert "has no value" in result.stderr


def test_unmeasured_row_is_printed_so(tmp_path):
    import sys as system
    system.path.insert(0, str(ROOT / "doc"))
    import datasheet_tables

    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nmodel_bw,tt,,%,\n")
    rows = datasheet_tables.values(tmp_path)
    spec = {"name": "model_bw", "max": 15, "unit": "%"}
    lines = datasheet_tables.spec_table({"spec": [spec]}, rows, rows, "run", "schematic")
    assert lines.count("     - not measured") == 3
