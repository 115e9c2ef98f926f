import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]


def pytest_sessionstart(session):
    """Stop the run once, before any test, when the layout scripts' Python is missing."""
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.exit("PYTHON_EXE is not set. It must name a Python with the klayout module "
                    "(here /opt/eda/bin/python3), which runs the layout scripts and their tests.",
                    returncode=1)
    check = subprocess.run([python, "-c", "import klayout.db"], capture_output=True, text=True)
    if check.returncode != 0:
        pytest.exit(f"PYTHON_EXE={python} cannot import klayout.db: {check.stderr.strip()}",
                    returncode=1)


@pytest.fixture
def spice(tmp_path):
    """Return a function that runs a deck of tests/cases in tmp_path and returns that folder."""
    def run(deck):
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not on PATH")
        shutil.copy(CASES / deck, tmp_path)
        (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
        result = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True,
                                text=True, timeout=60)
        assert result.returncode == 0, result.stdout + result.stderr
        return tmp_path

    return run


@pytest.fixture
def write_raw():
    """Return a function that appends (plot name, {vector: values}) pairs to a binary raw file."""
    def write(path, plots):
        with open(path, "ab") as file:
            for name, vectors in plots:
                table = np.column_stack(list(vectors.values()))
                flag = "complex" if np.iscomplexobj(table) else "real"
                lines = ["Title: synthetic", f"Plotname: {name}", f"Flags: {flag}",
                         f"No. Variables: {table.shape[1]}", f"No. Points: {table.shape[0]}",
                         "Variables:"]
                lines += [f"\t{index}\t{vector}\tnotype" for index, vector in enumerate(vectors)]
                file.write(("\n".join(lines) + "\nBinary:\n").encode())
                dtype = np.complex128 if flag == "complex" else np.float64
                file.write(table.astype(dtype).tobytes())
        return path

    return write


@pytest.fixture
def post():
    """Return a function that runs the post CLI and returns the finished process."""
    def run(*args, env=None):
        return subprocess.run([sys.executable, "-m", "pufica.post", *map(str, args)], cwd=ROOT,
                              capture_output=True, text=True, timeout=60, env=env)

    return run


@pytest.fixture(params=["missing", "empty", "truncated", "garbled"])
def broken_raw(request, spice):
    path = spice("rc_ac.cir") / "ac.raw"
    data = path.read_bytes()
    if request.param == "missing":
        path.unlink()
    elif request.param == "empty":
        path.write_bytes(b"")
    elif request.param == "truncated":
        path.write_bytes(data[:-100])
    else:
        path.write_bytes(data.replace(b"No. Points:", b"No. P\xf8ints", 1))
    return path


@pytest.fixture
def startup_run():
    """Supply ramp to 3.3 V in 10 us, bias rising to 0.1 V from 20 us with a 5 us time constant."""
    time = np.linspace(0, 100e-6, 20001)
    reference = 0.1
    tail = np.where(time < 20e-6, 0, reference * (1 - np.exp(-(time - 20e-6) / 5e-6)))
    run = {
        "time": time,
        "vdd": 3.3 * np.minimum(time / 10e-6, 1),
        "bias": tail,
        "start_gate": 3.3 * np.exp(-time / 5e-6),
        "bias_ref": reference,
    }
    expected = 20e-6 + 5e-6 * np.log(20) - 10e-6 * 3.0 / 3.3
    return run, expected
