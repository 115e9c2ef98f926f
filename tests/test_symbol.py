import os
import shutil
import subprocess

import pytest

from tests.conftest import CASES, ROOT

CASE = CASES / "pufica_top.sch"
PORTS = "vdd vss inp inn ref out g20 en"


def netlist(schematic, tmp_path):
    """Netlist schematic as the Makefile does, with the project's symbols on the library path."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    rcfile = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "xschem", "xschemrc")
    commands = (f"set top_is_subckt 0; set undo_type memory; "
                f"append XSCHEM_LIBRARY_PATH :{ROOT / 'xschem'}")
    result = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", rcfile, "--tcl", commands,
         "-o", str(tmp_path), "-N", "top.spice", str(schematic)],
        cwd=tmp_path, capture_output=True, text=True, timeout=30,
        env=os.environ | {"HOME": str(home)})

    # xschem exits 10 on a dangling pin and still writes a netlist
    if result.returncode != 0:
        pytest.fail(f"xschem exited {result.returncode}: {result.stdout}{result.stderr}")
    return (tmp_path / "top.spice").read_text().splitlines()


def test_instance_line_follows_the_port_order(tmp_path):
    lines = netlist(CASE, tmp_path)
    instances = [line.split() for line in lines if line[:1].lower() == "x"]
    assert instances == [["x1", *PORTS.split(), "pufica"]]
    assert not any(line.lower().startswith(".subckt pufica") for line in lines)


def test_dangling_pin_fails(tmp_path):
    broken = tmp_path / "broken.sch"
    broken.write_text("".join(line for line in CASE.read_text().splitlines(keepends=True)
                              if "lab=en}" not in line))
    with pytest.raises(pytest.fail.Exception, match="exited 10"):
        netlist(broken, tmp_path)
