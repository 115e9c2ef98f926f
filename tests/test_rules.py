import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).parents[1] / "layout" / "rules.py"
TOP = "pufica_core"
STEP = 0.01  # how far a test shape is drawn past or short of a limit, um

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "IND": (27, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}

# A pSD-PWell tie and a lone Metal1 square, so that every test layout is a drawn core
TIE = (0, 0, 1, 1)
BASE = [("Activ", TIE), ("pSD", TIE), ("Metal1", (-50, -50, -49.5, -49.5))]

# rule, layer, space, wider than, run above, narrow line width (um)
WIDE_RULES = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0, 0.16),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0, 0.16),
    *[(f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0, 0.2) for number in range(2, 6)],
    *[(f"M{number}.f", f"Metal{number}", 0.6, 10.0, 10.0, 0.2) for number in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0, 2.0),
]
LU_B = 20.0  # LU.b reach from a tie, um


def write_gds(path, shapes, cell=TOP):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(*args):
    return subprocess.run([os.environ["PYTHON_EXE"], str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, timeout=120)


def check(tmp_path, shapes, rule, layer, status):
    result = run(write_gds(tmp_path / "core.gds", BASE + shapes), "--cell", TOP)
    output = result.stdout + result.stderr
    lines = [line for line in result.stdout.splitlines() if line.split()[:2] == [rule, layer]]
    assert len(lines) == 1, output
    assert status in lines[0].split(), output
    if status == "PASS":
        assert result.returncode == 0, output
    else:
        assert result.returncode == 1, output
        assert lines[0].split()[lines[0].split().index("FAIL") + 1] == "1", output
        assert result.stdout.splitlines()[-1].endswith(" 1 failed"), output
    return lines[0]


# LATCH-UP

def nplus(far_edge):
    """N+ Activ beside TIE that starts close to it and ends at far_edge."""
    return ("Activ", (2, 0, far_edge, 1))


def test_nplus_within_reach_passes(tmp_path):
    check(tmp_path, [nplus(TIE[2] + LU_B - STEP)], "LU.b", "Activ", "PASS")


def test_nplus_partly_beyond_reach_fails(tmp_path):
    line = check(tmp_path, [nplus(TIE[2] + LU_B + STEP)], "LU.b", "Activ", "FAIL")

    assert "(21.005, 0.500)" in line


def test_nplus_in_nwell_is_exempt(tmp_path):
    shapes = [nplus(TIE[2] + LU_B + 5), ("NWell", (1.5, -1, 30, 2))]

    check(tmp_path, shapes, "LU.b", "Activ", "PASS")


def test_tie_in_nwell_does_not_count(tmp_path):
    shapes = [nplus(TIE[2] + LU_B - STEP), ("NWell", (-1, -1, 1.5, 2))]

    check(tmp_path, shapes, "LU.b", "Activ", "FAIL")


# WIDE-LINE SPACING

def line_pair(layer, width, space, run_length, narrow):
    """A wide line and a narrow one beside it that face each other over run_length."""
    wide = (100, 0, 100 + width, run_length + 2)
    left = 100 + width + space
    return [(layer, wide), (layer, (left, 1, left + narrow, 1 + run_length))]


@pytest.mark.parametrize("rule, layer, space, width, run_length, narrow", WIDE_RULES)
def test_wide_line_too_close_fails(tmp_path, rule, layer, space, width, run_length, narrow):
    shapes = line_pair(layer, width + STEP, space - STEP, run_length + STEP, narrow)

    check(tmp_path, shapes, rule, layer, "FAIL")


@pytest.mark.parametrize("rule, layer, space, width, run_length, narrow", WIDE_RULES)
def test_wide_line_far_enough_passes(tmp_path, rule, layer, space, width, run_length, narrow):
    shapes = line_pair(layer, width + STEP, space + STEP, run_length + STEP, narrow)

    check(tmp_path, shapes, rule, layer, "PASS")


# A line exactly at the width or run limit is not wider or longer, so it passes.
@pytest.mark.parametrize("rule, layer, space, width, run_length, narrow", WIDE_RULES)
def test_line_at_width_limit_passes(tmp_path, rule, layer, space, width, run_length, narrow):
    shapes = line_pair(layer, width, space - STEP, run_length + STEP, narrow)

    check(tmp_path, shapes, rule, layer, "PASS")


@pytest.mark.parametrize("rule, layer, space, width, run_length, narrow", WIDE_RULES)
def test_run_at_limit_passes(tmp_path, rule, layer, space, width, run_length, narrow):
    shapes = line_pair(layer, width + STEP, space - STEP, run_length, narrow)

    check(tmp_path, shapes, rule, layer, "PASS")


def test_inductor_is_not_a_wide_line(tmp_path):
    shapes = line_pair("TopMetal2", 5 + STEP, 5 - STEP, 50 + STEP, 2.0)
    shapes.append(("IND", (90, -10, 120, 70)))

    check(tmp_path, shapes, "TM2.bR", "TopMetal2", "PASS")


def test_metal_not_drawn_is_reported(tmp_path):
    result = run(write_gds(tmp_path / "core.gds", BASE), "--cell", TOP)

    assert result.returncode == 0, result.stdout + result.stderr
    for rule, layer, *_ in WIDE_RULES:
        if layer != "Metal1":
            assert f"{rule:<7} {layer:<10} not drawn, nothing to measure" in result.stdout
    assert result.stdout.splitlines()[-1] == "rules: 3 passed, 0 failed"


# UNMEASURABLE INPUT

def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "absent.gds", "--cell", TOP)

    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_unreadable_gds_fails(tmp_path):
    path = tmp_path / "core.gds"
    path.write_bytes(b"not a layout\n")

    assert run(path, "--cell", TOP).returncode != 0


def test_missing_top_cell_fails(tmp_path):
    result = run(write_gds(tmp_path / "core.gds", BASE), "--cell", "pufica_top")

    assert result.returncode != 0
    assert "no cell pufica_top" in result.stderr


@pytest.mark.parametrize("layer, rule", [("Activ", "LU.b"), ("Metal1", "M1.e")])
def test_required_layer_missing_fails(tmp_path, layer, rule):
    shapes = [shape for shape in BASE if shape[0] != layer]
    result = run(write_gds(tmp_path / "core.gds", shapes), "--cell", TOP)

    assert result.returncode != 0
    assert any(line.startswith(rule) and f"FAIL no {layer}" in line
               for line in result.stdout.splitlines()), result.stdout
