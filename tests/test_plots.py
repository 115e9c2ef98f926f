import struct
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parents[1]
CHARTS = ["gain_error_cm.png", "closed_loop.png", "step.png", "noise.png", "startup.png",
          "mode_change.png", "psrr.png", "wakeup.png"]
LIMITS = tomllib.loads((ROOT / "signoff" / "pufica.limits.toml").read_text())
CORNERS = [corner["name"] for corner in LIMITS["corner"]]
SPECS = {spec["name"]: spec for spec in LIMITS["spec"]}


def plots(run, out):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), str(run), str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def mismatch_plots():
    vcm = np.linspace(1.8, 3.3, 9)
    offset = 0.4e-3 + 0.1e-3 * (vcm - 1.8)
    gain = 10 * (1 + np.linspace(-0.01, 0.01, 9))
    return [
        ("DC transfer characteristic",
         {"vcm": vcm, "vid": np.zeros(9), "vo": gain * offset, "nominal": np.full(9, 10.0)}),
        ("DC transfer characteristic",
         {"vcm": vcm, "vid": np.full(9, 0.1), "vo": gain * (0.1 + offset),
          "nominal": np.full(9, 10.0)}),
        ("AC Analysis", {"frequency": np.array([1e6 + 0j]), "vo": np.array([10 - 0.1j])}),
        ("AC Analysis", {"frequency": np.array([1e6 + 0j]), "vo": np.array([1e-3j])}),
    ]


def ac_plots(gain=10, poles=(12e6, 10e6)):
    freq = np.logspace(4, 9, 201) + 0j
    return [("AC Analysis", {"frequency": freq, "vo": gain / (1 + 1j * freq / pole)})
            for pole in poles]


def settle_plots():
    time = np.linspace(0, 3e-6, 3001)
    vid = np.where((time > 1e-6) & (time <= 2e-6), 0.1, 0)
    return [("Transient Analysis", {"time": time, "vid": vid, "vo": 10 * vid})] * 2


def noise_plots():
    freq = np.logspace(3, 8, 101)
    return [("Noise Spectral Density Curves",
             {"frequency": freq, "inoise_spectrum": 20e-9 * (1 + 1e4 / freq)})]


def startup_plots():
    time = np.linspace(0, 20e-6, 2001)
    vdd = 3.0 * np.minimum(time / 10e-6, 1)
    bias = np.where(time > 9e-6, 0.1, 0)
    return [("Operating Point", {"bias": np.array([0.1])}),
            ("Transient Analysis", {"time": time, "vdd": vdd, "bias": bias, "start_gate": 0 * time})]


def mode_plots():
    time = np.linspace(0, 6e-6, 6001)
    select = np.where((time > 2e-6) & (time <= 4e-6), 3.3, 0)
    return [("Transient Analysis",
             {"time": time, "mode": select, "vo": np.where(select > 0, 1.0, 0.5)})]


def psrr_plots():
    freq = np.logspace(3, 8, 101) + 0j
    return [("AC Analysis", {"frequency": freq, "vo": 10 / (1 + 1j * freq / 10e6)}),
            ("AC Analysis", {"frequency": freq, "vo": 1e-2 * (1 + 1j * freq / 1e5)})]


def wakeup_plots():
    time = np.linspace(0, 7e-6, 3501)
    return [("Operating Point", {"bias": np.array([0.1])}),
            ("Transient Analysis", {"time": time, "en": np.where(time > 2e-6, 3.3, 0),
                                    "vo": np.where(time > 3e-6, 1.0, -1.5),
                                    "bias": np.where(time > 2.5e-6, 0.1, 0),
                                    "start_gate": 0 * time})]


@pytest.fixture
def run(tmp_path, write_raw):
    """A spec folder with every raw file that the charts read, made of synthetic curves."""
    spec = tmp_path / "spec"
    files = []
    for corner in CORNERS:
        cload = SPECS["bw"]["at"]["cload"]
        folders = [(f"mismatch/{corner}_sample_{sample}", "mismatch", mismatch_plots)
                   for sample in range(1, SPECS["gain_error"]["samples"] + 1)]
        folders += [(f"ac/{corner}_cload_{cload}", "ac", ac_plots),
                    (f"ac/{corner}_cload_{cload}_g20_1", "ac", lambda: ac_plots(20)),
                    (f"settle/{corner}_cload_{cload}", "settle", settle_plots),
                    (f"noise/{corner}", "noise", noise_plots),
                    (f"psrr/{corner}", "psrr", psrr_plots),
                    (f"psrr/{corner}_g20_1", "psrr", psrr_plots),
                    (f"wakeup/{corner}", "wakeup", wakeup_plots)]
        if corner == "tt":
            folders.append((f"mode/{corner}", "mode", mode_plots))
        if corner == "ss_cold":
            folders += [(f"startup/{corner}_tramp_{tramp}", "startup", startup_plots)
                        for tramp in SPECS["startup"]["at"]["tramp"]]
        for folder, bench, make in folders:
            (spec / folder).mkdir(parents=True)
            files.append(write_raw(spec / folder / f"{bench}.raw", make()))
    return spec, files


def test_complete_run_draws_every_chart(run, tmp_path):
    spec, files = run
    result = plots(spec, tmp_path / "out")

    assert result.returncode == 0, result.stderr
    for chart in CHARTS:
        header = (tmp_path / "out" / chart).read_bytes()[:24]
        assert struct.unpack(">II", header[16:24]) == (640, 400)
    listed = [line.strip() for line in result.stdout.splitlines() if line.startswith("  ")]
    assert sorted(listed) == sorted(map(str, files))


@pytest.mark.parametrize("missing", [
    "mismatch/ff_cold_sample_30/mismatch.raw",
    "ac/tt_cload_2p/ac.raw",
    "settle/ss_hot_cload_2p/settle.raw",
    "noise/ss_cold/noise.raw",
    "startup/ss_cold_tramp_100u/startup.raw",
    "ac/ss_cold_cload_2p_g20_1/ac.raw",
    "mode/tt/mode.raw",
    "psrr/ff_cold_g20_1/psrr.raw",
    "wakeup/ss_hot/wakeup.raw",
])
def test_missing_raw_file_fails(run, tmp_path, missing):
    spec, _ = run
    (spec / missing).unlink()
    result = plots(spec, tmp_path / "out")

    assert result.returncode != 0
    assert str(spec / missing) in result.stderr
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("garbled", [
    "ac/tt_cload_2p_g20_1/ac.raw",
    "mode/tt/mode.raw",
    "psrr/ss_hot/psrr.raw",
    "wakeup/ff_cold/wakeup.raw",
])
def test_garbled_raw_file_fails(run, tmp_path, garbled):
    spec, _ = run
    path = spec / garbled
    path.write_bytes(path.read_bytes().replace(b"No. Points:", b"No. P\xf8ints", 1))
    result = plots(spec, tmp_path / "out")

    assert result.returncode != 0
    assert str(path) in result.stderr
    assert not (tmp_path / "out").exists()


def test_mode_change_without_a_return_edge_fails(run, tmp_path, write_raw):
    spec, _ = run
    path = spec / "mode" / "tt" / "mode.raw"
    path.unlink()
    (_, vectors), = mode_plots()
    vectors["mode"] = np.where(vectors["time"] > 2e-6, 3.3, 0)
    write_raw(path, [("Transient Analysis", vectors)])
    result = plots(spec, tmp_path / "out")

    assert result.returncode != 0
    assert "one rising then one falling edge" in result.stderr


@pytest.mark.parametrize("slowest", ["ss_hot", "ff_cold"])
def test_closed_loop_shows_tt_and_the_slowest_corner(run, write_raw, slowest):
    spec, _ = run
    for folder in (f"ac/{slowest}_cload_2p", f"ac/{slowest}_cload_2p_g20_1"):
        path = spec / folder / "ac.raw"
        path.unlink()
        write_raw(path, ac_plots(poles=(12e6, 5e6)))
    sys.path.insert(0, str(ROOT / "doc"))
    import plots as charts

    limits = charts.Limits(charts.LIMITS)
    _, _, modes = charts.read_closed_loop(spec, limits, [])
    assert {gain: list(curves) for gain, curves in modes.items()} == {
        10: ["tt", slowest], 20: ["tt", slowest]}
    assert modes[10][slowest][1] == pytest.approx(5e6, rel=0.02)
