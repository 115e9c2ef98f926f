import numpy as np
from scipy.optimize import least_squares

FIT_BAND = (100e3, 50e6)  # Hz, about five times the closed-loop bandwidth
FIT_TOLERANCE = 0.05  # largest relative misfit of a block's response over the band


class FitError(Exception):
    """A block response that its small-signal form does not describe."""


def _band(freq, values, band):
    freq = np.real(np.asarray(freq))
    values = np.asarray(values, dtype=complex)
    if freq.ndim != 1 or freq.shape != values.shape:
        raise FitError("frequency and response differ in shape")
    if not np.all(np.isfinite(values)):
        raise FitError("response is not finite")
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 8:
        raise FitError(f"fewer than 8 points between {band[0]:g} and {band[1]:g} Hz")
    return 2j * np.pi * freq[inside], values[inside]


def _fit(form, guess, freq, values, band, name, signed=()):
    """Fit form(s, *parameters) to values over band by relative error.

    Parameters are fitted in log form, so they stay positive, except those whose index is in
    signed, which are fitted as they are.
    """
    s, values = _band(freq, values, band)
    scale = np.abs(values)
    if np.any(scale == 0):
        raise FitError(f"{name}: the response is zero in the band")
    free = np.array([index in signed for index in range(len(guess))])

    def parameters(x):
        return np.where(free, x, np.exp(np.where(free, 0, x)))

    def misfit(x):
        error = (form(s, *parameters(x)) - values) / scale
        return np.concatenate([error.real, error.imag])

    start = np.where(free, guess, np.log(np.where(free, 1, guess)))
    result = least_squares(misfit, start, max_nfev=2000)
    worst = np.max(np.abs(form(s, *parameters(result.x)) - values) / scale)
    if not result.success or worst > FIT_TOLERANCE:
        raise FitError(f"{name}: misfit {worst:.3g} over the band")
    return tuple(float(value) for value in parameters(result.x)), float(worst)


def single_pole(freq, h, band=FIT_BAND, name="single pole"):
    """Return (h0, pole in Hz, misfit) of h = h0 / (1 + s / 2 pi p); h0 keeps its sign."""
    h = np.asarray(h, dtype=complex)
    sign = np.sign(h[0].real) or 1.0
    (h0, pole), worst = _fit(lambda s, h0, p: h0 / (1 + s / (2 * np.pi * p)),
                             (abs(h[0]), _corner(freq, h)), freq, sign * h, band, name)
    return sign * h0, pole, worst


def pole_zero(freq, h, band=FIT_BAND, name="pole and zero"):
    """Return (h0, zero in Hz, pole in Hz, misfit) of h = h0 (1 + s / 2 pi z) / (1 + s / 2 pi p).

    The zero keeps its sign, negative in the right half plane, as a gate-drain feedforward
    gives. It is fitted as its time constant in ns, which may cross zero.
    """
    h = np.asarray(h, dtype=complex)
    h0 = float(h[0].real) if h.size else 0.0
    if h0 == 0:
        raise FitError(f"{name}: the response is zero at the lowest frequency")
    (lead, lag), worst = _fit(lambda s, a, b: (1 + s * a * 1e-9) / (1 + s * b * 1e-9),
                              (0.0, 1.0), freq, h / h0, band, name, signed=(0,))
    zero = np.inf if lead == 0 else 1 / (2 * np.pi * lead * 1e-9)
    return h0, float(zero), float(1 / (2 * np.pi * lag * 1e-9)), worst


def two_poles(freq, h, band=FIT_BAND, name="two poles"):
    """Return (h0, lower pole in Hz, higher pole in Hz, misfit) of h0 / ((1 + s/2 pi p1)(1 + s/2 pi p2))."""
    h = np.asarray(h, dtype=complex)
    sign = np.sign(h[0].real) or 1.0
    corner = _corner(freq, h)
    (h0, first, second), worst = _fit(
        lambda s, h0, p1, p2: h0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2))),
        (abs(h[0]), corner, 10 * corner), freq, sign * h, band, name)
    return sign * h0, min(first, second), max(first, second), worst


def series_rc(freq, y, band=FIT_BAND, name="series RC"):
    """Return (capacitance, resistance, misfit) of y = s C / (1 + s C R)."""
    (capacitance, resistance), worst = _fit(
        lambda s, c, r: s * c / (1 + s * c * r),
        (_capacitance(freq, y), 1e3), freq, y, band, name)
    return capacitance, resistance, worst


def line_load(freq, y, band=FIT_BAND, name="load with a resistive line"):
    """Return (G, C, R_line, C_line, misfit) of y = G + s C + 1 / (R_line + 1 / (s C_line)).

    The same form takes a node whose loss rises with frequency, as o1 has with the fold's
    cascodes drawn.
    """
    total = _capacitance(freq, y)
    conductance = max(np.real(y[0]), 1e-9)
    (g, c, r_line, c_line), worst = _fit(
        lambda s, g, c, r, cl: g + s * c + 1 / (r + 1 / (s * cl)),
        (conductance, total / 2, 1 / conductance / 4, total / 2), freq, y, band, name)
    return g, c, r_line, c_line, worst


def held_line_load(freq, y, band=FIT_BAND, name="load with a line and a held capacitor"):
    """Return (G, C, R_line, C_line, R_hold, C_hold, misfit) of y = G + s C plus two series RC.

    Both branches enter the form alike, so the one with the smaller capacitor is taken as the
    held one (CC2 is about a fifth of the line's capacitance).
    """
    total = _capacitance(freq, y)
    conductance = max(np.real(y[0]), 1e-9)
    (g, c, *branches), worst = _fit(
        lambda s, g, c, r1, c1, r2, c2: g + s * c + 1 / (r1 + 1 / (s * c1)) + 1 / (r2 + 1 / (s * c2)),
        (conductance, total / 2, 1 / conductance / 4, total / 4, 1 / conductance / 40, total / 8),
        freq, y, band, name)
    line, hold = sorted((branches[0:2], branches[2:4]), key=lambda branch: -branch[1])
    return g, c, *line, *hold, worst


def _corner(freq, h):
    """Return a starting pole: where |h| first falls to 0.7 of its first value, or the top."""
    freq = np.real(np.asarray(freq))
    magnitude = np.abs(h)
    below = np.nonzero(magnitude < 0.7 * magnitude[0])[0]
    return float(freq[below[0]] if below.size else freq[-1])


def _capacitance(freq, y):
    freq = np.real(np.asarray(freq))
    first = int(np.argmax(freq > 0))
    capacitance = np.imag(y[first]) / (2 * np.pi * freq[first])
    if not capacitance > 0:
        raise FitError("no capacitive part at the lowest frequency")
    return float(capacitance)
