import os
import subprocess
from pathlib import Path

import klayout.db as db

SCRIPT = Path(__file__).parents[1] / "layout" / "extblock.py"
PSD, POLYRES, EXTBLOCK = (14, 0), (128, 0), (111, 0)

# an rppd body inside its implant, and a substrate tie
BODY = (0, 0.43, 2, 7.93)
IMPLANT = (-0.18, -0.18, 2.18, 8.54)
TIE = (10, 0, 11, 1)


def write_gds(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pufica_core")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path):
    return subprocess.run([os.environ["PYTHON_EXE"], str(SCRIPT), str(path)],
                          capture_output=True, text=True, timeout=60)


def extblock(path):
    layout = db.Layout()
    layout.read(str(path))
    region = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*EXTBLOCK)))
    return [box.to_dtype(layout.dbu) for box in region.merged().each()]


def test_block_covers_resistor_implant_only(tmp_path):
    path = write_gds(tmp_path / "core.gds", [(POLYRES, BODY), (PSD, IMPLANT), (PSD, TIE)])
    result = run(path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert [str(box) for box in extblock(path)] == [str(db.DPolygon(db.DBox(*IMPLANT)))]


def test_layout_without_resistor_fails(tmp_path):
    path = write_gds(tmp_path / "core.gds", [(PSD, TIE)])
    assert run(path).returncode != 0


def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "absent.gds").returncode != 0
