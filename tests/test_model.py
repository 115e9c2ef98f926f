from pathlib import Path

import numpy as np
import pytest

from model import amplifier, blocks, fit, mismatch
from model.blocks import BlockError
from model.characterise import dc_gain, mode
from model.fit import FitError
from pufica import leaves
from pufica.raw import RawError, read

CASES = Path(__file__).parent / "cases"
FAST_POLE = 1 / (2 * np.pi * 1e3 * 1e-9)  # Hz, r1 c1 of rc_ac.cir
SLOW_POLE = 1 / (2 * np.pi * 2e3 * 1e-9)  # Hz, r2 c2
RC_BAND = (1e3, 10e6)  # Hz
SEED = 7
FREQ = np.logspace(4, 9, 201)
CORE_UNITS = (CASES / "core_units.spice").read_text()


def s_of(freq=FREQ):
    return 2j * np.pi * freq


# FITS ON KNOWN RESPONSES

def test_single_pole_of_rc_in_both_orders(spice):
    folder = spice("rc_ac.cir")
    fast, slow = read(folder / "ac.raw")
    slow_first, fast_second = read(folder / "ac_swapped.raw")
    for plot, pole in ((fast, FAST_POLE), (slow, SLOW_POLE), (slow_first, SLOW_POLE),
                       (fast_second, FAST_POLE)):
        h0, found, worst = fit.single_pole(plot.vectors["frequency"], plot.vectors["v(vo)"], RC_BAND)
        assert found == pytest.approx(pole, rel=0.01)
        assert h0 == pytest.approx(1, rel=0.01)
        assert worst < 0.01


def test_single_pole_keeps_the_sign():
    h = -0.99 / (1 + s_of() / (2 * np.pi * 130e6))
    h0, pole, _ = fit.single_pole(FREQ, h)
    assert h0 == pytest.approx(-0.99, rel=1e-3)
    assert pole == pytest.approx(130e6, rel=1e-3)


@pytest.mark.parametrize("first, second", [(36e6, 170e6), (170e6, 36e6)])
def test_two_poles_in_both_orders(first, second):
    h = 1 / ((1 + s_of() / (2 * np.pi * first)) * (1 + s_of() / (2 * np.pi * second)))
    _, low, high, _ = fit.two_poles(FREQ, h, band=(1e5, 1e9))
    assert (low, high) == pytest.approx((36e6, 170e6), rel=1e-3)


@pytest.mark.parametrize("zero", [-250e6, 250e6])
def test_pole_and_zero_keeps_the_half_plane(zero):
    h = 2e-4 * (1 + s_of() / (2 * np.pi * zero)) / (1 + s_of() / (2 * np.pi * 500e6))
    h0, found_zero, pole, _ = fit.pole_zero(FREQ, h, band=(1e5, 1e9))
    assert found_zero == pytest.approx(zero, rel=1e-3)
    assert pole == pytest.approx(500e6, rel=1e-3)
    assert h0 == pytest.approx(2e-4, rel=1e-3)


def test_admittance_forms():
    s = s_of()
    assert fit.series_rc(FREQ, s * 0.7e-12 / (1 + s * 0.7e-12 * 1050))[:2] == pytest.approx(
        (0.7e-12, 1050), rel=1e-3)
    lossy = 28.6e-9 + s * 0.179e-12 + 1 / (222e3 + 1 / (s * 17.9e-15))
    assert fit.line_load(FREQ, lossy)[:4] == pytest.approx((28.6e-9, 0.179e-12, 222e3, 17.9e-15),
                                                           rel=1e-3)
    load = 51e-6 + s * 2.17e-12 + 1 / (10.3e3 + 1 / (s * 1.36e-12))
    assert fit.line_load(FREQ, load)[:4] == pytest.approx((51e-6, 2.17e-12, 10.3e3, 1.36e-12),
                                                          rel=1e-3)


def test_out_load_with_the_held_capacitor():
    s = s_of()
    load = (51e-6 + s * 2.2e-12 + 1 / (11.5e3 + 1 / (s * 1.37e-12))
            + 1 / (17e3 + 1 / (s * 0.27e-12)))
    assert fit.held_line_load(FREQ, load)[:6] == pytest.approx(
        (51e-6, 2.2e-12, 11.5e3, 1.37e-12, 17e3, 0.27e-12), rel=1e-3)


def test_misfit_fails():
    two = 1 / ((1 + s_of() / (2 * np.pi * 1e6)) * (1 + s_of() / (2 * np.pi * 3e6)))
    with pytest.raises(FitError, match="misfit"):
        fit.single_pole(FREQ, two)


@pytest.mark.parametrize("broken", ["nan", "short", "zero"])
def test_broken_response_fails(broken):
    h = 1 / (1 + s_of() / (2 * np.pi * 10e6))
    freq = FREQ
    if broken == "nan":
        h[50] = np.nan
    elif broken == "short":
        freq, h = FREQ[:5], h[:5]
    else:
        h = np.zeros_like(h)
    with pytest.raises(FitError):
        fit.pole_zero(freq, h)


# PRINTED FIGURES AND RAW FILES

def test_printed_figures_in_order():
    log = "Doing analysis\nvo = -2.8e-05\nOSDI(debug) warning\nvo = 1.0136e+00\ngm_m1 = 5.8e-04\n"
    figures = blocks.printed(log)
    assert blocks.take(figures, "vo", 2) == pytest.approx([-2.8e-5, 1.0136])
    assert blocks.take(figures, "gm_m1", 1) == pytest.approx([5.8e-4])


@pytest.mark.parametrize("log", ["vo = 1.0\n", "vo = 1.0\nvo = 2.0.1\n", "vo = nan\nvo = 1\n",
                                 "v o = 1.0\nv o = 2.0\n"])
def test_missing_or_garbled_figure_fails(log):
    with pytest.raises(BlockError):
        blocks.take(blocks.printed(log), "vo", 2)


@pytest.mark.parametrize("g20", [0, 1])
def test_gain_between_plateaus_ignores_a_known_offset(g20):
    full_scale = amplifier.full_scale(g20)
    gain, offset = 10.136 * (1 + g20), 1.2e-3
    low = 9.866 * (1 + g20)
    outputs = [gain * offset, gain * (full_scale + offset), low * -0.5e-3,
               low * (full_scale - 0.5e-3)]
    assert dc_gain(outputs, full_scale) == pytest.approx([gain, low], rel=1e-9)
    with pytest.raises(BlockError):
        dc_gain(outputs[:3], full_scale)


def test_broken_block_raw_fails(broken_raw):
    with pytest.raises((RawError, OSError)):
        blocks.plots(broken_raw.parent, "ac", 2)


def test_block_raw_plot_count_fails(spice):
    folder = spice("rc_ac.cir")
    with pytest.raises(BlockError, match="holds 2 plots"):
        blocks.plots(folder, "ac", 4)


# CORE NETLIST

def test_core_units_by_role():
    groups, resistors = blocks.core_devices(CORE_UNITS)
    assert [unit[0] for unit in groups["m1"]] == ["x0", "x1"]
    assert [unit[0] for unit in groups["m3"]] == ["x4"]
    assert [unit[0] for unit in groups["m4"]] == ["x5"]
    assert [unit[0] for unit in groups["mt2"]] == ["x7"]
    assert groups["mt3"][0][1:] == pytest.approx((15e-6, 4e-6))
    assert [unit[0] for unit in resistors["rin"]] == ["x11", "x12"]
    assert [unit[0] for unit in resistors["rfb"]] == ["x13", "x14"]
    assert [unit[0] for unit in resistors["upper"]] == ["x15", "x16"]
    assert [unit[0] for unit in resistors["middle"]] == ["x17"]
    assert [unit[0] for unit in resistors["lower"]] == ["x18"]


@pytest.mark.parametrize("g20, top, bottom", [(0, ["x15", "x16"], ["x17", "x18"]),
                                               (1, ["x15", "x16", "x17"], ["x18"])])
def test_divider_splits_at_the_selected_tap(g20, top, bottom):
    _, resistors = blocks.core_devices(CORE_UNITS)
    above, below = blocks.divider(resistors, g20)
    assert [unit[0] for unit in above] == top
    assert [unit[0] for unit in below] == bottom


def test_core_netlist_faults():
    with pytest.raises(BlockError, match="no device of m3"):
        blocks.core_devices(CORE_UNITS.replace("X4 sumb fbg s3", "X4 sumb vss s3"))
    with pytest.raises(BlockError, match="unknown gate"):
        blocks.core_devices(CORE_UNITS.replace("X0 suma inp s1", "X0 suma o1 s1"))
    with pytest.raises(BlockError, match="no complete"):
        blocks.core_devices(CORE_UNITS.replace(".ends", ""))
    with pytest.raises(BlockError, match="x18 ends at"):
        blocks.core_devices(CORE_UNITS.replace("X18 ref tap20", "X18 ref net_4"))
    with pytest.raises(BlockError, match="no middle divider unit"):
        blocks.core_devices(CORE_UNITS.replace("X17 tap20 tap10", "X17 tap10 tap10"))


def test_placeholder_without_value_fails():
    with pytest.raises(BlockError, match="@SUMA@"):
        blocks.fill("vsa suma 0 @SUMA@", {})


# EQUATIONS

def test_pair_transconductance():
    assert amplifier.pair_transconductance(1e9, 1.0, 1e9, 1.0, 2e3) == pytest.approx(1 / 2e3)
    assert amplifier.pair_transconductance(0.58e-3, 1.2, 0.58e-3, 1.2, 2e3) == pytest.approx(
        1 / (1.2 * 2e3 + 2 / 0.58e-3))
    assert amplifier.tail_shunted(2e3, 0.0, 0.0) == 2e3


def test_mean_over_sense_of_a_parabola():
    assert amplifier.mean_over_sense([1.0, 1.25, 2.0]) == pytest.approx((1 + 5 + 2) / 6)


def ideal_loop(**changes):
    values = dict(gm_in=1.7e-4, gm_fb=1.7e-4, beta=0.1, pair_zero=np.inf, pair_pole=1e15,
                  fb_pair_zero=np.inf, fb_pair_pole=1e15, tap_pole=1e15, tap_pole_second=1e15,
                  fold_gain=1.0, mirror_gain=-1.0, fold_pole=1e15, mirror_pole=1e15,
                  mirror_pole_second=1e15, g1=1e-9, c1=1e-18, o1_resistance=0.0,
                  o1_capacitance=0.0, cc=0.7e-12, rz=0.0, gm_out=1.0,
                  g2=1e-6, c2=1e-18, line_resistance=1e12, line_capacitance=1e-21)
    values.update(changes)
    return amplifier.Loop(**values)


@pytest.mark.parametrize("g20, cc", [(0, 0.69e-12), (1, 0.40e-12)])
def test_integrator_crossover_and_gain_in_each_mode(g20, cc):
    beta = 0.1 / (1 + g20)
    loop = ideal_loop(beta=beta, cc=cc)
    f3db, crossover, margin = amplifier.response(loop, FREQ)
    assert crossover == pytest.approx(2 * 1.7e-4 * beta / (2 * np.pi * cc), rel=0.01)
    assert crossover == pytest.approx(amplifier.first_order_crossover(loop), rel=0.01)
    assert margin == pytest.approx(90, abs=1)
    gain = abs(amplifier.closed_loop(s_of(FREQ[:1]), loop)[0])
    assert gain == pytest.approx(amplifier.nominal_gain(g20), rel=1e-3)
    assert amplifier.gain_error_pct(gain, g20) == pytest.approx(0, abs=0.1)
    assert f3db == pytest.approx(crossover, rel=0.02)


def test_twenty_volts_per_volt_halves_beta_and_full_scale():
    assert amplifier.nominal_gain(1) == 2 * amplifier.nominal_gain(0) == 20
    assert amplifier.full_scale(0) == pytest.approx(0.1)
    assert amplifier.full_scale(1) == pytest.approx(0.05)
    ten = amplifier.first_order_crossover(ideal_loop(beta=0.1, cc=0.69e-12))
    twenty = amplifier.first_order_crossover(ideal_loop(beta=0.05, cc=0.40e-12))
    assert twenty / ten == pytest.approx(0.5 * 0.69 / 0.40)


def test_held_capacitor_without_resistance_adds_to_out():
    held = ideal_loop(hold_resistance=0.0, hold_capacitance=0.29e-12, c2=2e-12, gm_out=1e-3,
                      c1=0.15e-12)
    lumped = ideal_loop(c2=2.29e-12, gm_out=1e-3, c1=0.15e-12)
    s = s_of()
    assert amplifier.miller_transimpedance(s, held) == pytest.approx(
        amplifier.miller_transimpedance(s, lumped), rel=1e-9)
    assert amplifier.output_pole(held) == pytest.approx(amplifier.output_pole(lumped))
    assert amplifier.miller_transimpedance(s, ideal_loop(hold_resistance=17e3)) == pytest.approx(
        amplifier.miller_transimpedance(s, ideal_loop()), rel=1e-12)


# MODE FROM THE ENVIRONMENT

@pytest.mark.parametrize("text, g20", [(None, 0), ("0", 0), ("1", 1), ("1.0", 1), (" 0 ", 0)])
def test_mode_from_signoff(monkeypatch, text, g20):
    if text is None:
        monkeypatch.delenv("SIGNOFF_G20", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_G20", text)
    assert mode() == g20


@pytest.mark.parametrize("text", ["", "high", "2", "0.5", "nan", "1,0"])
def test_garbled_mode_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_G20", text)
    with pytest.raises(BlockError, match="SIGNOFF_G20"):
        mode()


def test_halving_cc_doubles_the_crossover():
    full = amplifier.response(ideal_loop(), FREQ)[1]
    half = amplifier.response(ideal_loop(cc=0.35e-12), FREQ)[1]
    assert half / full == pytest.approx(2, rel=0.02)


def test_degenerated_source_against_square_law():
    beta, gate, threshold, resistance = 2e-3, 1.5, 0.5, 1.25e3

    def current(vt, r):
        # I = beta/2 (gate - I r - vt)^2, smaller root
        a = beta / 2 * r * r
        b = -(beta * r * (gate - vt) + 1)
        c = beta / 2 * (gate - vt) ** 2
        return (-b - np.sqrt(b * b - 4 * a * c)) / (2 * a)

    nominal = current(threshold, resistance)
    gm = beta * (gate - nominal * resistance - threshold)
    d_threshold, _, d_resistor = mismatch.degenerated_current(gm, 1.0, nominal, resistance)
    step = 1e-6
    assert (current(threshold + step, resistance) - nominal) / step == pytest.approx(d_threshold, rel=1e-3)
    assert (current(threshold, resistance * (1 + step)) - nominal) / step == pytest.approx(
        d_resistor, rel=1e-3)


# MISMATCH

def test_known_offset_sigma_and_fixed_seed():
    model = mismatch.Mismatch(np.array([1.8, 3.3]))
    model.gain = np.array([9.9, 10.1])
    model.add("m1 threshold", 0.37e-3, -1.0)
    model.add("mp1 threshold", 0.17e-3, [2.0, 2.2], gain=[0.0, 0.0])
    expected = np.sqrt(0.37e-3**2 + (0.17e-3 * np.array([2.0, 2.2])) ** 2)
    assert model.offset_sigma() == pytest.approx(expected)
    offsets, gains = model.sample(200, SEED)
    again, _ = model.sample(200, SEED)
    assert np.array_equal(offsets, again)
    assert offsets.std(axis=0) == pytest.approx(expected, rel=0.15)
    assert gains == pytest.approx(np.broadcast_to(model.gain, gains.shape))


def test_kit_coefficients_and_a_wrong_kit(tmp_path):
    kit = mismatch.kit_coefficients()
    assert kit["nmos_delvto"] == 0.007
    assert kit["pmos_delvto"] == 0.0045
    assert kit["rppd_smm_rsh"] == 1.5
    assert mismatch.threshold_sigma(kit, "nmos", 120e-6, 3e-6) == pytest.approx(0.007 / np.sqrt(360))
    with pytest.raises(OSError):
        mismatch.kit_coefficients(tmp_path / "nokit")


# DISTRIBUTIONS

def test_distributions_record_their_failures(tmp_path):
    from model import distributions

    record, picture = tmp_path / "record.rst", tmp_path / "picture.png"
    status = distributions.main([str(tmp_path / "model"), str(tmp_path / "mismatch"), str(record),
                                 str(picture), "--command", "make distributions"])
    text = record.read_text()
    assert status == 1
    assert "make distributions" in text
    for g20 in distributions.MODES:
        corners = distributions.offset_row(g20)[0]
        assert all(f"- {corner} at {10 * (1 + g20)} V/V: " in text for corner in corners)
    assert "- netlists: " in text
    assert not picture.exists()


def test_distributions_rows_and_folders():
    from model import distributions

    assert distributions.offset_row(1)[1] == distributions.offset_row(0)[1] == 30
    assert distributions.run_folder("ss_hot", 0) == "ss_hot"
    assert distributions.run_folder("ss_hot", 1) == "ss_hot_g20_1"
    with pytest.raises(ValueError, match="g20 = 0, not 1"):
        distributions.model_figures({"corner": "tt", "g20": 0}, 1)


RPPD_UNITS = [(2e-6, 7.5e-6), (2e-6, 19.2e-6), (4e-6, 19.2e-6), (4e-6, 38e-6)]  # the design's units
RPPD_INSTANCES = 200


def test_resistor_sigma_against_the_kits_draws(tmp_path):
    """Each of 200 instances of a unit draws its own mismatch, so their spread is the unit's sigma."""
    import os
    import shutil
    import subprocess

    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    models = mismatch.KIT_MODELS
    lines = ["rppd units under the kit's mismatch model",
             f".lib {models}/cornerRES.lib res_typ_mismatch", "vt t 0 1"]
    for group, (width, length) in enumerate(RPPD_UNITS):
        for index in range(RPPD_INSTANCES):
            lines += [f"v{group}_{index} t a{group}_{index} 0",
                      f"xr{group}_{index} a{group}_{index} 0 0 rppd w={width} l={length} b=0"]
    lines += [".control", "op"]
    for group in range(len(RPPD_UNITS)):
        lines += [f"print i(v{group}_{index})" for index in range(RPPD_INSTANCES)]
    lines += [".endc", ".end"]
    (tmp_path / "units.sp").write_text("\n".join(lines) + "\n")
    osdi = mismatch.KIT_MODELS.parent / "osdi" / "r3_cmc.osdi"
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nset numdgt=10\nosdi {osdi}\n")
    result = subprocess.run(["ngspice", "-b", "units.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120, env=os.environ)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    currents = [float(line.split("=")[1]) for line in result.stdout.splitlines()
                if line.strip().startswith("i(v")]
    assert len(currents) == len(RPPD_UNITS) * RPPD_INSTANCES
    kit = mismatch.kit_coefficients()
    for group, (width, length) in enumerate(RPPD_UNITS):
        draws = np.array(currents[group * RPPD_INSTANCES:(group + 1) * RPPD_INSTANCES])
        measured = np.std(draws, ddof=1) / np.mean(draws)
        assert measured == pytest.approx(mismatch.resistor_sigma(kit, width, length), rel=0.15)


def test_bench_with_a_garbled_mode_fails(tmp_path):
    import os
    import subprocess
    import sys

    from tests.conftest import ROOT

    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update({f"SIGNOFF_{name}": str(tmp_path / "nothing")
                for name in ("HEADER", "NETLIST", "DIR")})
    env.update(SIGNOFF_VDD="3.3", SIGNOFF_VREF="1.5", SIGNOFF_TEMP="27", SIGNOFF_G20="high")
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, capture_output=True,
                            text=True, timeout=60, env=env)
    assert result.returncode == 1
    assert "SIGNOFF_G20 is 'high'" in result.stderr
    assert " = " not in result.stdout


def test_bench_outside_signoff_fails():
    import os
    import subprocess
    import sys

    from tests.conftest import ROOT

    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, capture_output=True,
                            text=True, timeout=60, env=env)
    assert result.returncode == 1
    assert "not run by signoff" in result.stderr
    assert " = " not in result.stdout


def test_distributions_name_the_netlists_from_the_run(tmp_path):
    from model import distributions

    runs = {}
    for kind, drawn in (("leaves", leaves.LEAVES), ("core", leaves.LEAVES[:1]), ("schematic", ())):
        (tmp_path / kind / "netlists").mkdir(parents=True)
        for cell in leaves.LEAVES:
            name = f"{cell}.spice" if cell in drawn else f"{cell}.schematic.spice"
            (tmp_path / kind / "netlists" / name).write_text("* netlist\n")
        runs[kind] = tmp_path / kind / "spec"
    assert distributions.netlists(runs["leaves"]) == "every leaf extracted from its layout"
    assert distributions.netlists(runs["core"]) == \
        "the core extracted and the other cells as their schematics"
    assert distributions.netlists(runs["schematic"], runs["schematic"]) == "every cell as its schematic"
    with pytest.raises(ValueError):
        distributions.netlists(runs["leaves"], runs["schematic"])
    with pytest.raises(ValueError):
        distributions.netlists(tmp_path / "none" / "spec")
    (tmp_path / "core" / "netlists" / "pufica_out.spice").write_text("* netlist\n")
    with pytest.raises(ValueError, match="pufica_out"):
        distributions.netlists(runs["core"])


# DRAWN BLOCKS

SEL_SCHEMATIC, SEL_DRAWN = (CASES / "sel_units.spice").read_text().split("\n\n")


def test_drawn_units_follow_their_schematic_device():
    groups = blocks.units_by_role(SEL_DRAWN, "pufica_sel", SEL_SCHEMATIC, ("ms10", "ms20"))
    assert [unit[0] for unit in groups["ms10"]] == ["x2", "x3"]
    assert [unit[0] for unit in groups["ms20"]] == ["x0", "x5"]
    schematic = blocks.units_by_role(SEL_SCHEMATIC, "pufica_sel", SEL_SCHEMATIC, ("ms20", "mpg1"))
    assert schematic == {"ms20": [("xms20",)], "mpg1": [("xmpg1",)]}


def test_drawn_units_faults():
    with pytest.raises(BlockError, match="no unit of ms20"):
        blocks.units_by_role(SEL_DRAWN.replace("g20d", "g20b"), "pufica_sel", SEL_SCHEMATIC,
                             ("ms10", "ms20"))
    with pytest.raises(BlockError, match="lacks ms30"):
        blocks.units_by_role(SEL_DRAWN, "pufica_sel", SEL_SCHEMATIC, ("ms10", "ms30"))
    with pytest.raises(BlockError, match="no complete"):
        blocks.units_by_role(SEL_DRAWN.replace(".ends", ""), "pufica_sel", SEL_SCHEMATIC, ("ms10",))


def test_o1_branch_without_resistance_adds_to_o1():
    branch = ideal_loop(o1_capacitance=0.03e-12, c1=0.15e-12, c2=2e-12, gm_out=1e-3)
    lumped = ideal_loop(c1=0.18e-12, c2=2e-12, gm_out=1e-3)
    s = s_of()
    assert amplifier.miller_transimpedance(s, branch) == pytest.approx(
        amplifier.miller_transimpedance(s, lumped), rel=1e-9)
    assert amplifier.output_pole(branch) == pytest.approx(amplifier.output_pole(lumped))
