from typing import NamedTuple

import numpy as np

NOMINAL_GAIN = 10.0  # g20 low; twice that with g20 high
HALF_POWER = 1 / np.sqrt(2)  # -3 dB
SETTLE_BAND = 0.01  # of the output step
OUTPUT_SPAN = 1.0  # V above ref at full scale, in both modes
WAKE_BAND = 0.01  # of the output span
PLATEAU_TAIL = 0.1  # of a plateau, averaged for its final value
STARTUP_WINDOW = 0.05  # of the bias reference
START_GATE_OFF = 0.2  # V, start-up device's gate at most, far below its source at vbt
SUPPLY_THRESHOLD = 3.0  # V
SUPPLY_TOLERANCE = 1e-3  # V, a ramp ending at 3.0 V stops a hair short of it


class Edge(NamedTuple):
    rising: bool
    seconds: float


class Mismatch(NamedTuple):
    vcm: np.ndarray
    gain: np.ndarray
    gain_err_pct: np.ndarray
    offsets_mv: np.ndarray
    offset_mv: float
    cmrr_db: float


def _arrays(*arrays, minimum=2):
    arrays = [np.asarray(array) for array in arrays]
    if any(array.ndim != 1 or array.size != arrays[0].size for array in arrays):
        raise ValueError("arrays are not one-dimensional or differ in length")
    if arrays[0].size < minimum:
        raise ValueError(f"{arrays[0].size} points given, at least {minimum} needed")
    return arrays


def _by_frequency(freq, values):
    freq, values = _arrays(np.real(freq), values)
    order = np.argsort(freq)
    freq, values = freq[order], values[order]
    if freq[0] <= 0 or np.any(np.diff(freq) == 0):
        raise ValueError("frequencies must be positive and distinct")
    return freq, values


def _at(level, x, y):
    """Return x where y crosses level between two samples, interpolated linearly."""
    return x[0] + (level - y[0]) * (x[1] - x[0]) / (y[1] - y[0])


def _time_mean(time, values):
    return np.sum((values[1:] + values[:-1]) * np.diff(time)) / (2 * (time[-1] - time[0]))


def f3db(freq, h):
    """Return the frequency where |h| first falls 3 dB below |h| at the lowest frequency."""
    freq, h = _by_frequency(freq, h)
    if h[0] == 0:
        raise ValueError("response is zero at the lowest frequency")
    level = np.abs(h) / np.abs(h[0])
    below = np.flatnonzero(level <= HALF_POWER)
    if not below.size:
        raise ValueError("response never falls 3 dB")
    span = slice(below[0] - 1, below[0] + 1)
    return 10 ** _at(np.log10(HALF_POWER), np.log10(freq[span]), np.log10(level[span]))


def loop_gain_tian(vx1, ix1, vx2, ix2):
    """Return the loop gain T from the two AC runs of a Tian probe, positive for negative feedback.

    The formula is the one of Tian, Kraus and Lin, "Striving for small-signal stability",
    IEEE Circuits and Devices Magazine, 2001, with the signs of the probe below.
    """
    vx1, ix1, vx2, ix2 = _arrays(vx1, ix1, vx2, ix2, minimum=1)

    # The probe is `vi x y ac 1` in run 1 and `ii 0 x ac 1` in run 2, with ix = i(vi)
    # flowing from x into y. Any other placement or polarity changes these signs.
    d = 2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2
    return d / (1 - d)


def phase_margin(freq, T):
    """Return (phase margin in degrees, crossover frequency in Hz) of loop gain T."""
    freq, T = _by_frequency(freq, T)
    magnitude = np.abs(T)
    if magnitude[0] < 1:
        raise ValueError("loop gain starts below 1")
    below = np.flatnonzero(magnitude < 1)
    if not below.size:
        raise ValueError("loop gain never falls to 1")

    span = slice(below[0] - 1, below[0] + 1)
    log_fc = _at(0.0, np.log10(freq[span]), np.log10(magnitude[span]))
    phase = np.degrees(np.unwrap(np.angle(T)))
    return 180 + _at(log_fc, phase[span], np.log10(freq[span])), 10 ** log_fc


def edges(time, vin):
    """Return (rising, time) for each crossing of the two-level input vin through its middle."""
    time, vin = _arrays(time, vin)
    middle = (vin.min() + vin.max()) / 2
    high = vin > middle
    starts = np.flatnonzero(high[1:] != high[:-1])
    if not starts.size:
        raise ValueError("input has no step")
    return [(bool(high[i + 1]), _at(middle, time[i:i + 2], vin[i:i + 2])) for i in starts]


def first_rise(time, values, level, name="signal"):
    """Return the sample before values first rises through level, and the time it does."""
    rising = np.flatnonzero((values[:-1] < level) & (values[1:] >= level))
    if not rising.size:
        raise ValueError(f"{name} never rises through {level:.4g} V")
    i = rising[0]
    return i, _at(level, time[i:i + 2], values[i:i + 2])


def _steps(time, vin, vo):
    """Return (rising, edge time, plateau end, previous final, final) for each step of vin."""
    time, vin, vo = _arrays(time, vin, vo)
    steps = edges(time, vin)

    # PLATEAUS
    bounds = [time[0], *(edge for _, edge in steps), time[-1]]
    finals = []
    for start, end in zip(bounds[:-1], bounds[1:]):
        tail = (time >= end - PLATEAU_TAIL * (end - start)) & (time <= end)
        if np.count_nonzero(tail) < 2:
            raise ValueError("too few points at the end of a plateau")
        finals.append(_time_mean(time[tail], vo[tail]))
    return [(rising, edge, bounds[k + 2], finals[k], finals[k + 1])
            for k, (rising, edge) in enumerate(steps)]


def last_entry(time, error, band, start, end):
    """Return the time from start to the last entry of error into band before end."""
    window = (time >= start) & (time <= end)
    t, error = time[window], error[window]
    outside = np.flatnonzero(error > band)
    if not outside.size:
        return 0.0
    if outside[-1] == t.size - 1:
        return float(end - start)
    j = outside[-1]
    return float(_at(band, t[j:j + 2], error[j:j + 2]) - start)


def settling(time, vin, vo, band_fraction=SETTLE_BAND):
    """Return one Edge per step of the two-level input vin, with the settling time of vo."""
    time, vin, vo = _arrays(time, vin, vo)
    result = []
    for rising, start, end, previous, final in _steps(time, vin, vo):
        band = band_fraction * abs(final - previous)
        if band == 0:
            raise ValueError("output does not step")
        seconds = last_entry(time, np.abs(vo - final), band, start, end)
        result.append(Edge(rising, seconds))
    return result


def excursions(time, vin, vo):
    """Return one Edge per step of vin, with how far vo leaves the span between its two finals."""
    time, vin, vo = _arrays(time, vin, vo)
    result = []
    for rising, start, end, previous, final in _steps(time, vin, vo):
        window = (time >= start) & (time <= end)
        low, high = min(previous, final), max(previous, final)
        beyond = np.maximum(vo[window] - high, low - vo[window])
        result.append(Edge(rising, float(max(beyond.max(), 0.0))))
    return result


def nominal_gain(g20):
    """Return the gain that g20 selects, 0 for low and 1 for high."""
    return NOMINAL_GAIN * (1 + g20)


def mismatch(vcm, vid_zero, vo_zero, vid_full, vo_full, nominal=NOMINAL_GAIN):
    """Return gain, offset and CMRR figures of a common-mode sweep at two sense levels."""
    if not nominal > 0:
        raise ValueError(f"nominal gain {nominal} is not positive")
    vcm, vid_zero, vo_zero, vid_full, vo_full = _arrays(vcm, vid_zero, vo_zero, vid_full, vo_full)
    order = np.argsort(vcm)
    vcm, vid_zero, vo_zero, vid_full, vo_full = (
        array[order] for array in (vcm, vid_zero, vo_zero, vid_full, vo_full))
    if np.any(vid_full == vid_zero):
        raise ValueError("both sense levels apply the same input")

    gain = (vo_full - vo_zero) / (vid_full - vid_zero)
    offsets = vo_zero / gain - vid_zero
    spread = np.ptp(offsets)
    if spread == 0 or vcm[-1] == vcm[0]:
        raise ValueError("offset or common mode does not vary over the sweep")
    return Mismatch(
        vcm=vcm,
        gain=gain,
        gain_err_pct=100 * (gain / nominal - 1),
        offsets_mv=1e3 * offsets,
        offset_mv=float(1e3 * offsets[-1]),
        cmrr_db=float(20 * np.log10((vcm[-1] - vcm[0]) / spread)),
    )


def rejection_db(freq, adm, aunwanted):
    """Return the frequencies, ascending, and 20 log10(|adm| / |aunwanted|) at each."""
    freq, adm, aunwanted = _arrays(np.real(freq), adm, aunwanted)
    order = np.argsort(freq)
    freq, adm, aunwanted = freq[order], adm[order], aunwanted[order]
    if freq[0] <= 0 or np.any(np.diff(freq) == 0):
        raise ValueError("frequencies must be positive and distinct")
    if np.any(adm == 0) or np.any(aunwanted == 0):
        raise ValueError("a response is zero")
    return freq, 20 * np.log10(np.abs(adm) / np.abs(aunwanted))


def at_frequency(freq, values, target):
    """Return values at target, interpolated on a log frequency axis."""
    freq, values = _arrays(freq, values)
    if not freq[0] <= target <= freq[-1]:
        raise ValueError(f"{target} Hz lies outside the sweep")
    return float(np.interp(np.log10(target), np.log10(freq), values))


def cmrr_ac_db(adm, acm):
    """Return 20 log10(|adm| / |acm|) in dB."""
    if adm == 0 or acm == 0:
        raise ValueError("differential or common-mode gain is zero")
    return float(20 * np.log10(abs(adm) / abs(acm)))


def startup_time(time, vdd, bias, start_gate, bias_ref, design_bias,
                 threshold=SUPPLY_THRESHOLD):
    """Return the time from the supply crossing threshold to a settled bias.

    bias is the voltage across the multiplier's resistor, bias_ref the same voltage at a DC
    operating point of the same corner, and start_gate the start-up device's gate.
    """
    time, vdd, bias, start_gate = _arrays(time, vdd, bias, start_gate)
    i, start = first_rise(time, vdd, threshold - SUPPLY_TOLERANCE, "supply")
    run = float(time[-1] - time[0])

    # A failed start-up is a figure: it gets the whole run.
    if abs(bias_ref) < design_bias / 2 or start_gate[-1] > START_GATE_OFF:
        return run
    window = STARTUP_WINDOW * abs(bias_ref)
    error = np.abs(bias - bias_ref)
    outside = i + 1 + np.flatnonzero(error[i + 1:] > window)
    if not outside.size:
        return 0.0
    j = outside[-1]
    if j == time.size - 1:
        return run
    return float(_at(window, time[j:j + 2], error[j:j + 2]) - start)


def wakeup(time, en, vo, bias, start_gate, bias_ref, design_bias, threshold):
    """Return (bias time, output time, excursion) after en rises through threshold.

    The bias is judged as on a supply ramp. The output time runs to the last entry of vo
    into WAKE_BAND of the span around its final value (the mean of the run's last tenth),
    and the excursion is how far vo rises above that value, both from the en edge.
    """
    time, en, vo, bias, start_gate = _arrays(time, en, vo, bias, start_gate)
    settled = startup_time(time, en, bias, start_gate, bias_ref, design_bias, threshold)
    _, start = first_rise(time, en, threshold, "en")
    end = time[-1]
    tail = time >= end - PLATEAU_TAIL * (end - start)
    if np.count_nonzero(tail) < 2:
        raise ValueError("too few points at the end of the run")
    final = _time_mean(time[tail], vo[tail])
    output = last_entry(time, np.abs(vo - final), WAKE_BAND * OUTPUT_SPAN, start, end)
    after = time >= start
    return settled, output, float(max((vo[after] - final).max(), 0.0))
