import os

import numpy as np
import pytest


def figures(result):
    """Return {name: [values]} from the stdout of a successful post run."""
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    values = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        values.setdefault(name, []).append(float(value))
    return values


# AC AND LOOP FROM NGSPICE

def test_ac_bench_in_both_orders(spice, post):
    folder = spice("rc_ac.cir")
    fast, slow = 1 / (2 * np.pi * 1e-6) / 1e6, 1 / (4 * np.pi * 1e-6) / 1e6
    plain = figures(post("ac", folder / "ac.raw"))
    swapped = figures(post("ac", folder / "ac_swapped.raw"))

    assert plain["f3db_top_mhz"] == swapped["f3db_low_mhz"] == [pytest.approx(fast, rel=0.01)]
    assert plain["f3db_low_mhz"] == swapped["f3db_top_mhz"] == [pytest.approx(slow, rel=0.01)]
    assert plain["f3db_mhz"] == swapped["f3db_mhz"] == plain["f3db_low_mhz"]


def test_loop_bench_in_both_orders(spice, post):
    folder = spice("tian_loop.cir")
    plain = figures(post("loop", folder / "loop.raw"))
    swapped = figures(post("loop", folder / "loop_swapped.raw"))

    assert plain["pm_zero_deg"] == swapped["pm_full_deg"] == [pytest.approx(90.57, abs=0.05)]
    assert plain["pm_full_deg"] == swapped["pm_zero_deg"] == [pytest.approx(44.71, abs=0.05)]
    assert plain["pm_deg"] == swapped["pm_deg"] == plain["pm_full_deg"]
    assert plain["fc_mhz"] == swapped["fc_mhz"] == [pytest.approx(11.03, rel=0.005)]


# SETTLE

def test_settle_bench_of_rc(spice, post):
    result = figures(post("settle", spice("rc_step.cir") / "settle.raw"))
    assert result == {name: [pytest.approx(2e3 * np.log(100), rel=0.02)]
                      for name in ("t_ns", "t_rise_ns", "t_fall_ns")}


def step_plot(rise_tau, fall_tau):
    """0.1 V input pulse from 1 us to 31 us, 1 V output with one time constant per edge."""
    time = np.linspace(0, 61e-6, 6101)
    vid = np.where((time >= 1e-6) & (time < 31e-6), 0.1, 0)
    high = 1 - np.exp(-np.clip(time - 1e-6, 0, None) / rise_tau)
    vo = np.where(time < 31e-6, high, high * np.exp(-np.clip(time - 31e-6, 0, None) / fall_tau))
    return "Transient Analysis", {"time": time, "vid": vid, "vo": vo}


def test_settle_bench_picks_worst_edges(tmp_path, write_raw, post):
    plots = [step_plot(1e-6, 3e-6), step_plot(2e-6, 0.5e-6)]
    plain = write_raw(tmp_path / "plain.raw", plots)
    swapped = write_raw(tmp_path / "swapped.raw", plots[::-1])

    for path in (plain, swapped):
        result = figures(post("settle", path))
        assert result["t_rise_ns"] == [pytest.approx(2e3 * np.log(100), rel=0.01)]
        assert result["t_fall_ns"] == [pytest.approx(3e3 * np.log(100), rel=0.01)]
        assert result["t_ns"] == result["t_fall_ns"]


# MISMATCH

def test_mismatch_bench(tmp_path, write_raw, post):
    vcm = np.linspace(1.8, 3.3, 9)
    offset = 0.40e-3 + 0.1e-3 * (vcm - 1.8)
    gain = 10 * (1 + np.linspace(-0.004, 0.004, 9))
    plots = [
        ("DC transfer characteristic",
         {"vcm": vcm, "vid": np.zeros(9), "vo": gain * offset, "nominal": np.full(9, 10.0)}),
        ("DC transfer characteristic",
         {"vcm": vcm, "vid": np.full(9, 0.1), "vo": gain * (0.1 + offset), "nominal": np.full(9, 10.0)}),
        ("AC Analysis", {"frequency": np.array([1e6 + 0j]), "vo": np.array([10 - 0.1j])}),
        ("AC Analysis", {"frequency": np.array([1e6 + 0j]), "vo": np.array([1e-3j])}),
    ]
    result = figures(post("mismatch", write_raw(tmp_path / "mismatch.raw", plots)))

    assert list(result) == ["gain_err_pct", "gain_spread_pct", "offset_mv", "cmrr_db", "cmrr_1mhz_db"]
    assert result["gain_err_pct"] == pytest.approx(np.linspace(-0.4, 0.4, 9), abs=1e-5)
    assert result["gain_spread_pct"] == [pytest.approx(0.8, abs=1e-5)]
    assert result["offset_mv"] == [pytest.approx(0.55)]
    assert result["cmrr_db"] == [pytest.approx(80)]
    assert result["cmrr_1mhz_db"] == [pytest.approx(20 * np.log10(abs(10 - 0.1j) / 1e-3))]


def test_mismatch_bench_without_nominal_gain_fails(tmp_path, write_raw, post):
    vcm = np.linspace(1.8, 3.3, 9)
    plots = [
        ("DC transfer characteristic", {"vcm": vcm, "vid": np.zeros(9), "vo": 1e-3 * vcm}),
        ("DC transfer characteristic", {"vcm": vcm, "vid": np.full(9, 0.1), "vo": 1 + 1e-3 * vcm}),
        ("AC Analysis", {"frequency": np.array([1e6 + 0j]), "vo": np.array([10 - 0.1j])}),
        ("AC Analysis", {"frequency": np.array([1e6 + 0j]), "vo": np.array([1e-3j])}),
    ]
    result = post("mismatch", write_raw(tmp_path / "mismatch.raw", plots))
    assert result.returncode != 0
    assert "nominal" in result.stderr


# START-UP

def test_startup_bench(tmp_path, write_raw, post, startup_run):
    run, expected = startup_run
    plots = [
        ("Operating Point", {"bias": np.array([run["bias_ref"]])}),
        ("Transient Analysis",
         {"time": run["time"], "vdd": run["vdd"], "bias": run["bias"], "start_gate": run["start_gate"],
          "ipin": -40e-6 * np.sin(np.pi * run["time"] / run["time"][-1])}),
    ]
    path = write_raw(tmp_path / "startup.raw", plots)

    assert figures(post("startup", path)) == {"t_us": [pytest.approx(expected * 1e6, rel=0.005)],
                                              "iref_pin_ua": [pytest.approx(40, rel=1e-6)]}


# WAKE-UP, MODE CHANGE AND SUPPLY REJECTION

def test_wakeup_bench(tmp_path, write_raw, post, startup_run):
    run, expected = startup_run
    time = run["time"]
    settled = 1.0 + 0.1 * np.exp(-np.maximum(time - 30e-6, 0) / 2e-6) * (time > 30e-6)
    plots = [
        ("Operating Point", {"bias": np.array([run["bias_ref"]])}),
        ("Transient Analysis", {"time": time, "en": run["vdd"], "vo": settled, "bias": run["bias"],
                                "start_gate": run["start_gate"]}),
    ]
    result = figures(post("wakeup", write_raw(tmp_path / "wakeup.raw", plots)))

    bias = (expected + 10e-6 * 3.0 / 3.3 - 10e-6 * 1.65 / 3.3) * 1e6
    out = (30e-6 + 2e-6 * np.log(10) - 10e-6 * 1.65 / 3.3) * 1e6
    assert result["t_bias_us"] == [pytest.approx(bias, rel=0.005)]
    assert result["t_out_us"] == [pytest.approx(out, rel=0.005)]
    assert result["excursion_pct"] == [pytest.approx(10, rel=0.01)]
    assert result["t_us"] == [pytest.approx(max(bias, out), rel=0.005)]


def test_mode_bench_picks_worst_edges(tmp_path, write_raw, post):
    time = np.linspace(0, 6e-6, 60001)
    mode = np.where((time > 2e-6) & (time < 4e-6), 3.3, 0.0)
    glitch = 0.025 * ((time > 2.3e-6) & (time < 2.31e-6))
    up = 0.5 + 0.5 * (1 - np.exp(-(time - 2e-6) / 20e-9)) + glitch
    down = 1.0 - 0.5 * (1 - np.exp(-(time - 4e-6) / 40e-9))
    vo = np.where(time <= 2e-6, 0.5, np.where(time <= 4e-6, up, down))
    plots = [("Transient Analysis", {"time": time, "mode": mode, "vo": vo})]
    result = figures(post("mode", write_raw(tmp_path / "mode.raw", plots)))

    assert result["t_up_us"] == [pytest.approx(0.31, rel=0.01)]
    assert result["t_down_us"] == [pytest.approx(40e-3 * np.log(100), rel=0.01)]
    assert result["t_us"] == result["t_up_us"]
    assert result["excursion_mv"] == [pytest.approx(25, rel=0.01)]


def test_psrr_bench(tmp_path, write_raw, post):
    freq = np.logspace(3, 8, 101) + 0j
    plots = [("AC Analysis", {"frequency": freq, "vo": 10 / (1 + 1j * freq.real / 1e7)}),
             ("AC Analysis", {"frequency": freq, "vo": 1e-3 * (1 + 1j * freq.real / 1e5)})]
    result = figures(post("psrr", write_raw(tmp_path / "psrr.raw", plots)))

    assert result["psrr_dc_db"] == [pytest.approx(80, abs=0.01)]
    assert result["psrr_100k_db"] == [pytest.approx(80 - 3.01, abs=0.05)]
    assert result["psrr_1mhz_db"] == [pytest.approx(80 - 20 * np.log10(np.hypot(1, 10)), abs=0.05)]


# FAILURES

def test_broken_raw_exits_nonzero(broken_raw, post):
    result = post("ac", broken_raw)

    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("error:") and result.stderr.count("\n") == 1


def test_default_raw_file_and_plot_count(spice, post):
    folder = spice("rc_ac.cir")
    env = os.environ | {"SIGNOFF_DIR": str(folder)}

    assert set(figures(post("ac", env=env))) == {"f3db_top_mhz", "f3db_low_mhz", "f3db_mhz"}
    for args in (["loop"], ["unknown"], []):
        result = post(*args, env=env)
        assert result.returncode != 0 and result.stdout == ""
        assert result.stderr.startswith("error:")


# NETLISTS OF A RUN

def test_leaves_read_from_the_netlists_folder(tmp_path):
    from pufica import leaves

    for cell in leaves.LEAVES:
        name = f"{cell}.spice" if cell in ("pufica_core", "pufica_sel") else f"{cell}.schematic.spice"
        (tmp_path / name).write_text("* netlist\n")
    drawn = leaves.extracted(tmp_path)
    assert drawn == ("pufica_core", "pufica_sel")
    assert leaves.label(drawn) == "extracted core and sel"
    assert leaves.label(leaves.LEAVES) == "extracted leaves"
    assert leaves.label(()) == "schematic"
    (tmp_path / "pufica_bias.schematic.spice").unlink()
    with pytest.raises(ValueError, match="pufica_bias"):
        leaves.extracted(tmp_path)
