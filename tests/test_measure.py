import numpy as np
import pytest

from pufica import measure
from pufica.raw import read

TAU = 1e-6  # r1 c1 of rc_ac.cir and rc_step.cir
LOOP_GAIN = 100  # gm (r1 || r2) of tian_loop.cir
SECOND_POLE_TAU = 15e-9  # r3 c3 of loop B


def hand_loop_gain(freq, second_tau):
    s = 2j * np.pi * freq
    return LOOP_GAIN / ((1 + s * TAU) * (1 + s * second_tau))


def hand_phase_margin(second_tau):
    """Return (phase margin, crossover) of hand_loop_gain, solving |T| = 1 as a quadratic in w^2."""
    a, b, c = TAU**2 * second_tau**2, TAU**2 + second_tau**2, 1 - LOOP_GAIN**2
    w = np.sqrt(-2 * c / (b + np.sqrt(b**2 - 4 * a * c)))
    return 180 - np.degrees(np.arctan(w * TAU) + np.arctan(w * second_tau)), w / (2 * np.pi)


# F3DB

def test_f3db_of_rc(spice):
    fast, slow = read(spice("rc_ac.cir") / "ac.raw")

    assert measure.f3db(fast.vectors["frequency"], fast.vectors["v(vo)"]) == pytest.approx(
        1 / (2 * np.pi * TAU), rel=0.01)
    assert measure.f3db(slow.vectors["frequency"], slow.vectors["v(vo)"]) == pytest.approx(
        1 / (4 * np.pi * TAU), rel=0.01)


def test_f3db_ignores_point_order():
    freq = np.logspace(3, 8, 101)
    h = 1 / (1 + 2j * np.pi * freq * TAU)
    order = np.random.default_rng(1).permutation(freq.size)

    assert measure.f3db(freq[order], h[order]) == pytest.approx(measure.f3db(freq, h))


def test_f3db_fails_loudly():
    freq = np.logspace(3, 4, 11)
    with pytest.raises(ValueError):
        measure.f3db(freq, np.ones(11))
    with pytest.raises(ValueError):
        measure.f3db([], [])


# LOOP GAIN

def test_tian_loop_gain_matches_hand(spice):
    plots = read(spice("tian_loop.cir") / "loop.raw")
    for (first, second), second_tau in zip((plots[0:2], plots[2:4]), (0, SECOND_POLE_TAU)):
        freq = first.vectors["frequency"].real
        gain = measure.loop_gain_tian(first.vectors["v(vx)"], first.vectors["i(ix)"],
                                      second.vectors["v(vx)"], second.vectors["i(ix)"])
        expected = hand_loop_gain(freq, second_tau)

        assert np.max(np.abs(gain / expected - 1)) < 1e-6
        pm, fc = measure.phase_margin(freq, gain)
        hand_pm, hand_fc = hand_phase_margin(second_tau)
        assert pm == pytest.approx(hand_pm, abs=0.05)
        assert fc == pytest.approx(hand_fc, rel=0.005)

    assert hand_phase_margin(0)[0] == pytest.approx(90.57, abs=0.01)
    assert hand_phase_margin(SECOND_POLE_TAU)[0] == pytest.approx(44.71, abs=0.01)


def test_tian_loop_gain_with_reverse_path(spice):
    # Tian's T is (y12 + y21) / (y11 + y22) of the network seen at the break, so the
    # reverse transconductance adds to the forward one.
    first, second = read(spice("tian_loop.cir") / "loop_reverse.raw")
    gain = measure.loop_gain_tian(first.vectors["v(vx)"], first.vectors["i(ix)"],
                                  second.vectors["v(vx)"], second.vectors["i(ix)"])
    expected = 1.2 * hand_loop_gain(first.vectors["frequency"].real, 0)

    assert np.max(np.abs(gain / expected - 1)) < 1e-6


def test_phase_margin_fails_loudly():
    freq = np.logspace(3, 9, 61)
    with pytest.raises(ValueError, match="starts below"):
        measure.phase_margin(freq, 0.5 * hand_loop_gain(freq, 0) / LOOP_GAIN)
    with pytest.raises(ValueError, match="never falls"):
        measure.phase_margin(freq[:20], hand_loop_gain(freq[:20], 0))


# SETTLING

def test_settling_of_rc(spice):
    plot = read(spice("rc_step.cir") / "settle.raw")[0]
    edges = measure.settling(plot.vectors["time"], plot.vectors["v(vid)"], plot.vectors["vo"])

    assert [edge.rising for edge in edges] == [True, False]
    for edge in edges:
        assert edge.seconds == pytest.approx(np.log(100) * TAU, rel=0.02)


def test_settling_unsettled_gets_window():
    time = np.linspace(0, 10, 1001)
    vin = np.where(time < 1, 0, 0.1)
    vo = np.clip(time - 1, 0, None) / 9

    (edge,) = measure.settling(time, vin, vo)
    assert edge.rising
    assert edge.seconds == pytest.approx(9.005)


def test_settling_fails_without_step():
    time = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        measure.settling(time, np.zeros(11), np.zeros(11))


# MISMATCH

def mismatch_sweep():
    """Offset 0.40 mV at 1.8 V rising by 0.15 mV to 0.55 mV at 3.3 V, gain error -0.4 % to +0.4 %."""
    vcm = np.linspace(1.8, 3.3, 9)
    offset = 0.40e-3 + 0.1e-3 * (vcm - 1.8)
    gain = 10 * (1 + np.linspace(-0.004, 0.004, 9))
    return vcm, np.zeros(9), gain * offset, np.full(9, 0.1), gain * (0.1 + offset)


@pytest.mark.parametrize("seed", [None, 3, 4])
def test_mismatch_known_offset_and_gain(seed):
    sweep = mismatch_sweep()
    if seed is not None:
        order = np.random.default_rng(seed).permutation(9)
        sweep = [array[order] for array in sweep]
    result = measure.mismatch(*sweep)

    np.testing.assert_allclose(result.gain_err_pct, np.linspace(-0.4, 0.4, 9), atol=1e-9)
    np.testing.assert_allclose(result.offsets_mv, 0.40 + 0.1 * (result.vcm - 1.8), atol=1e-9)
    assert result.offset_mv == pytest.approx(0.55)
    assert result.cmrr_db == pytest.approx(80)


def test_mismatch_spread_is_largest_minus_smallest():
    vcm, vid_zero, _, vid_full, _ = mismatch_sweep()
    offset = np.array([0.5, 0.3, 0.6, 0.8, 0.2, 0.4, 0.5, 0.6, 0.7]) * 1e-3
    for order in (slice(None), slice(None, None, -1)):
        result = measure.mismatch(vcm[order], vid_zero, 10 * offset[order], vid_full,
                                  10 * (0.1 + offset[order]))
        assert result.offset_mv == pytest.approx(0.7)
        assert result.cmrr_db == pytest.approx(20 * np.log10(1.5 / 0.6e-3))


def test_mismatch_at_20_is_judged_against_20():
    vcm, vid_zero, vo_zero, _, _ = mismatch_sweep()
    offset = 0.40e-3 + 0.1e-3 * (vcm - 1.8)
    gain = 20 * (1 + np.linspace(-0.004, 0.004, 9))
    vid_full = np.full(9, 0.05)
    result = measure.mismatch(vcm, vid_zero, gain * offset, vid_full, gain * (0.05 + offset), 20.0)
    np.testing.assert_allclose(result.gain_err_pct, np.linspace(-0.4, 0.4, 9), atol=1e-9)
    np.testing.assert_allclose(result.offsets_mv, 0.40 + 0.1 * (vcm - 1.8), atol=1e-9)
    halved = measure.mismatch(vcm, vid_zero, gain * offset, vid_full, gain * (0.05 + offset))
    assert halved.gain_err_pct[4] == pytest.approx(100)
    with pytest.raises(ValueError):
        measure.mismatch(vcm, vid_zero, gain * offset, vid_full, gain * (0.05 + offset), 0.0)


def test_cmrr_ac():
    assert measure.cmrr_ac_db(10 + 0j, 1e-3j) == pytest.approx(80)
    with pytest.raises(ValueError):
        measure.cmrr_ac_db(10, 0)


# START-UP

def startup_time(run):
    return measure.startup_time(run["time"], run["vdd"], run["bias"], run["start_gate"],
                                run["bias_ref"], 0.1)


def test_startup_settles_at_known_time(startup_run):
    run, expected = startup_run
    assert startup_time(run) == pytest.approx(expected, rel=0.005)


def test_startup_failures_get_run_length(startup_run):
    run, _ = startup_run
    cases = [
        {"bias": 0.8 * run["bias"]},
        {"start_gate": np.full_like(run["time"], 0.5)},
        {"bias": run["bias"] / 2.4, "bias_ref": 0.04},
    ]
    for case in cases:
        assert startup_time(run | case) == pytest.approx(100e-6)


def test_startup_fails_without_supply(startup_run):
    run, _ = startup_run
    with pytest.raises(ValueError, match="never rises"):
        startup_time(run | {"vdd": run["vdd"] * 0.8})


def test_startup_ramp_ending_at_threshold(startup_run):
    run, _ = startup_run
    vdd = 3.0 * (1 - 1e-12) * np.minimum(run["time"] / 10e-6, 1)
    expected = 20e-6 + 5e-6 * np.log(20) - 10e-6 * (1 - measure.SUPPLY_TOLERANCE / 3.0)
    assert startup_time(run | {"vdd": vdd}) == pytest.approx(expected, rel=0.005)


# WAKE-UP AND EXCURSIONS

def test_wakeup_out_time_and_excursion(startup_run):
    run, _ = startup_run
    time = run["time"]
    vo = np.where(time < 40e-6, 0.2, 1.0 + 0.05 * np.exp(-(time - 40e-6) / 1e-6))
    bias, output, excursion = measure.wakeup(time, run["vdd"], vo, run["bias"], run["start_gate"],
                                             run["bias_ref"], 0.1, 1.65)
    start = 10e-6 * 1.65 / 3.3
    assert output == pytest.approx(40e-6 + 1e-6 * np.log(5) - start, rel=0.005)
    assert excursion == pytest.approx(0.05, rel=0.01)
    assert bias > 0


def test_wakeup_without_en_edge_fails(startup_run):
    run, _ = startup_run
    with pytest.raises(ValueError):
        measure.wakeup(run["time"], np.zeros_like(run["time"]), run["bias"], run["bias"],
                       run["start_gate"], run["bias_ref"], 0.1, 1.65)


def test_excursions_outside_the_span_in_both_directions():
    time = np.linspace(0, 3, 3001)
    vin = np.where((time > 1) & (time < 2), 1.0, 0.0)
    vo = np.where(time <= 1, 0.0, np.where(time <= 2, 1.0, 0.0))
    vo = vo + np.where((time > 1.1) & (time < 1.2), 0.07, 0) - np.where((time > 2.1) & (time < 2.2), 0.03, 0)
    rising, falling = measure.excursions(time, vin, vo)
    assert rising.rising and rising.seconds == pytest.approx(0.07)
    assert not falling.rising and falling.seconds == pytest.approx(0.03)
    flipped = measure.excursions(time, vin, 1 - vo)
    assert [edge.seconds for edge in flipped] == [pytest.approx(0.07), pytest.approx(0.03)]


def test_rejection_in_either_order():
    freq = np.array([1e3, 1e4, 1e5])
    adm = np.array([10, 10, 10j])
    asup = np.array([1e-3, 1e-2, 1e-1])
    for order in (slice(None), slice(None, None, -1)):
        sorted_freq, rejection = measure.rejection_db(freq[order], adm[order], asup[order])
        np.testing.assert_allclose(sorted_freq, freq)
        np.testing.assert_allclose(rejection, [80, 60, 40])
    assert measure.at_frequency(freq, np.array([80.0, 60, 40]), 10 ** 3.5) == pytest.approx(70)
    with pytest.raises(ValueError):
        measure.at_frequency(freq, np.array([80.0, 60, 40]), 1e6)
    with pytest.raises(ValueError):
        measure.rejection_db(freq, adm, np.array([1e-3, 0, 1e-1]))
