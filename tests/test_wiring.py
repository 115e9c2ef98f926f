import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "layout"))
import wiring  # noqa: E402

TOP_LEVEL = """\
.subckt pufica vdd vss a b
xleft vdd vss a o1 pufica_fold
xright vdd vss o1_w b pufica_out
xwiring vss o1 o1_w pufica_wiring
.ends pufica

.subckt pufica_wiring vss o1 o1_w
xwo1 o1 vss cparasitic C=5f
rwo1 o1 o1_w 10
.ends pufica_wiring
"""

# A 10 fF wire on o1 between the leaves; each leaf adds 3 fF of its own, and the top
# cell's 2 + 3 Ohm pieces run from the fold's cascode to the stage's gate, parallel to
# nothing
FLAT_C = """\
.subckt pufica vdd vss a b
C0 o1 vss 16f
C1 a vss 1f
.ends pufica
"""
LEFT_C = """\
.subckt pufica_fold vdd vss a o1
C0 o1 vss 3f
.ends pufica_fold
"""
RIGHT_C = """\
.subckt pufica_out vdd vss o1 b
C0 o1 vss 3f
.ends pufica_out
"""
FLAT_RC = """\
.subckt pufica vdd vss a b
X0 o1__t0 vbpc a vdd sg13_hv_pmos w=1u l=1u
X1 b o1__t1 vss vss sg13_hv_nmos w=1u l=1u
R0 o1__t0 o1__n0 1
R1 o1__n0 o1 2
R2 o1 o1__n1 3
R3 o1__n1 o1__t1 4
.ends pufica
"""
LEFT_RC = """\
.subckt pufica_fold vdd vss a o1
X0 o1__t0 vbpc a vdd sg13_hv_pmos w=1u l=1u
R0 o1__t0 o1 1
.ends pufica_fold
"""
RIGHT_RC = """\
.subckt pufica_out vdd vss o1 b
X0 b o1__t1 vss vss sg13_hv_nmos w=1u l=1u
R0 o1 o1__t1 4
.ends pufica_out
"""


@pytest.fixture
def folder(tmp_path, monkeypatch):
    for name, text in {"c/pufica.spice": FLAT_C, "c/pufica_fold.spice": LEFT_C,
                       "c/pufica_out.spice": RIGHT_C, "rc/pufica.spice": FLAT_RC,
                       "rc/pufica_fold.spice": LEFT_RC, "rc/pufica_out.spice": RIGHT_RC}.items():
        path = tmp_path / name
        path.parent.mkdir(exist_ok=True)
        path.write_text(text)
    (tmp_path / "top.spice").write_text(TOP_LEVEL)
    monkeypatch.setattr(wiring, "TRUNKS", [("o1", ("pufica_fold", wiring.cascode),
                                            ("pufica_out", wiring.anything))])
    return tmp_path


def test_values_with_units():
    assert wiring.value("16f") == pytest.approx(16e-15)
    assert wiring.value("1.5e-15") == pytest.approx(1.5e-15)
    assert wiring.value("2.2k") == pytest.approx(2200)


def test_instances_drop_the_trunk_suffix_and_the_estimates(folder):
    placed = wiring.instances(folder / "top.spice")
    assert placed == [("pufica_fold", ["vdd", "vss", "a", "o1"]),
                      ("pufica_out", ["vdd", "vss", "o1", "b"])]


def test_top_level_places_the_five_leaves():
    placed = wiring.instances(Path(__file__).parents[1] / "ip" / "pufica.spice")
    assert sorted(cell for cell, _ in placed) == [
        "pufica_bias", "pufica_core", "pufica_fold", "pufica_out", "pufica_sel"]


def test_wiring_capacitance_is_the_flat_total_less_the_leaves(folder):
    flat = wiring.Netlist(folder / "c" / "pufica.spice")
    leaves = {cell: wiring.Netlist(folder / "c" / f"{cell}.spice")
              for cell in ("pufica_fold", "pufica_out")}
    result = wiring.capacitances(flat, leaves, wiring.instances(folder / "top.spice"))
    assert set(result) == {"o1"}
    assert result["o1"] == pytest.approx(10e-15)


def test_pieces_of_a_net_add_up(tmp_path):
    path = tmp_path / "leaf.spice"
    path.write_text(".subckt leaf o1\nC0 o1__n0 vss 1f\nC1 o1__n1 vss 2f\nC2 o1__n0 o1__n1 5f\n.ends leaf\n")
    assert wiring.Netlist(path).capacitance["o1"] == pytest.approx(3e-15)


def test_trunk_is_the_flat_path_less_the_leaves(folder):
    flat = wiring.Netlist(folder / "rc" / "pufica.spice")
    leaves = {cell: wiring.Netlist(folder / "rc" / f"{cell}.spice")
              for cell in ("pufica_fold", "pufica_out")}
    whole, own, trunk = wiring.trunks(flat, leaves)["o1"]
    assert whole == pytest.approx(10.0)
    assert own == pytest.approx(5.0)
    assert trunk == pytest.approx(5.0)


def test_parallel_pieces_combine():
    resistors = [("n__a", "n__b", 10.0), ("n__a", "n__b", 10.0), ("n__b", "n__c", 5.0)]
    assert wiring.effective_resistance(resistors, "n", {"n__a"}, {"n__c"}) == pytest.approx(10.0)


def test_open_trunk_fails(folder):
    (folder / "rc" / "pufica.spice").write_text(FLAT_RC.replace("R2 o1 o1__n1 3\n", ""))
    with pytest.raises(SystemExit) as failure:
        wiring.main([str(folder), "--top-level", str(folder / "top.spice")])
    assert "wiring:" in str(failure.value)


def test_figures_printed(folder, capsys):
    wiring.main([str(folder), "--top-level", str(folder / "top.spice")])
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split() == ["o1", "16.00", "10.00"]
    assert lines[3].split() == ["o1", "10.00", "5.00", "5.00"]
