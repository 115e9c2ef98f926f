from dataclasses import dataclass

import numpy as np

from pufica import measure

BOLTZMANN = 1.380649e-23  # J/K
CHANNEL_NOISE = 2 / 3  # delta of Z_eqs = delta / gm


# GAIN OVER COMMON MODE
# A degenerated pair with one tail per transistor and R between the sources gives each
# transistor i = gm (v_g - n v_s), n = (gm + gmb + gds) / gm, with the drain held by the fold.
# Huijsing, Operational Amplifiers, sections 9.3 and 10.4.

def source_factor(gm, gmb, gds):
    return (gm + gmb + gds) / gm


def tail_shunted(resistance, gds_a, gds_b):
    """Return R in parallel with the differential load of the two tails' output conductance."""
    return resistance / (1 + (gds_a + gds_b) * resistance / 4)


def pair_transconductance(gm_a, n_a, gm_b, n_b, resistance):
    """Return the current of each half per volt between the gates, Gm = 1 / (n R + 2 / gm)."""
    return (1 / (2 * n_a) + 1 / (2 * n_b)) / (resistance + 1 / (n_a * gm_a) + 1 / (n_b * gm_b))


def mean_over_sense(values):
    """Return the mean of values at zero, half and full sense (Simpson), the large-signal slope."""
    values = np.asarray(values)
    return (values[..., 0] + 4 * values[..., 1] + values[..., 2]) / 6


def gain(gm_in, gm_fb, beta):
    """Return (Gm_in / Gm_fb) (1 + R_top / R_bot). Huijsing, Operational Amplifiers, section 10.11."""
    return gm_in / (gm_fb * beta)


nominal_gain = measure.nominal_gain


def full_scale(g20):
    """Return the sense that puts out 1 V above ref in either mode."""
    return 1.0 / nominal_gain(g20)


def gain_error_pct(value, g20=0):
    return 100 * (value / nominal_gain(g20) - 1)


# LOOP
# Currents of both pairs are summed in the fold, which delivers 2 (Gm_in v_d - Gm_fb v_tap) into
# o1; the output stage is a Miller integrator around the class-A driver. Huijsing, Operational
# Amplifiers, sections 6.2 and 7.1.

@dataclass
class Loop:
    gm_in: float  # S, input pair at this operating point
    gm_fb: float  # S, feedback pair
    beta: float  # tap over out
    pair_zero: float  # Hz, source nodes of the input pair
    pair_pole: float  # Hz
    fb_pair_zero: float  # Hz, source nodes of the feedback pair
    fb_pair_pole: float  # Hz
    tap_pole: float  # Hz, divider line into the feedback pair's gate
    tap_pole_second: float  # Hz
    fold_gain: float  # o1 current per current drawn from suma
    mirror_gain: float  # sumb path over suma path, negative
    fold_pole: float  # Hz, cascode sources at the summing nodes
    mirror_pole: float  # Hz, mirror gate node of the fold
    mirror_pole_second: float  # Hz, its cascode node
    g1: float  # S, o1 to ground, fold output and driver gate
    c1: float  # F
    o1_resistance: float  # Ohm, lossy branch of o1, the fold's cascodes at high frequency
    o1_capacitance: float  # F
    cc: float  # F, Miller branch
    rz: float  # Ohm
    gm_out: float  # S, driver
    g2: float  # S, out to ground, driver, load and divider
    c2: float  # F
    line_resistance: float  # Ohm, divider seen from out
    line_capacitance: float  # F
    hold_resistance: float = 0.0  # Ohm, CC2 to its held plate at 20 V/V
    hold_capacitance: float = 0.0  # F, none at 10 V/V


def _pole(s, frequency):
    return 1 / (1 + s / (2 * np.pi * frequency))


def _zero(s, frequency):
    return 1 + s / (2 * np.pi * frequency)


def _branch(s, resistance, capacitance):
    """Return the admittance of a series RC, zero without a capacitor."""
    return s * capacitance / (1 + s * capacitance * resistance)


def fold_transfer(s, p):
    """Return o1 current per unit of differential summing current, 1 at low frequency."""
    direct = p.fold_gain * _pole(s, p.fold_pole)
    mirrored = p.mirror_gain * direct * _pole(s, p.mirror_pole) * _pole(s, p.mirror_pole_second)
    return (direct - mirrored) / 2


def miller_transimpedance(s, p):
    """Return out per current into o1 from the nodal equations of o1 and out, inverting."""
    y1 = p.g1 + s * p.c1 + _branch(s, p.o1_resistance, p.o1_capacitance)
    yc = s * p.cc / (1 + s * p.cc * p.rz)
    y2 = (p.g2 + s * p.c2 + _branch(s, p.line_resistance, p.line_capacitance)
          + _branch(s, p.hold_resistance, p.hold_capacitance))
    return -(p.gm_out - yc) / ((y1 + yc) * (y2 + yc) + yc * (p.gm_out - yc))


def forward(s, p):
    """Return out per unit of differential summing current, positive at low frequency."""
    return -2 * fold_transfer(s, p) * miller_transimpedance(s, p)


def loop_gain(s, p):
    feedback = p.gm_fb * _zero(s, p.fb_pair_zero) * _pole(s, p.fb_pair_pole)
    tap = _pole(s, p.tap_pole) * _pole(s, p.tap_pole_second)
    return forward(s, p) * feedback * p.beta * tap


def closed_loop(s, p):
    drive = p.gm_in * _zero(s, p.pair_zero) * _pole(s, p.pair_pole)
    return forward(s, p) * drive / (1 + loop_gain(s, p))


def first_order_crossover(p):
    """Return 2 Gm_fb / (2 pi Cc / beta), the integrator alone. Huijsing, section 6.2."""
    return 2 * p.gm_fb * p.beta / (2 * np.pi * p.cc)


def output_pole(p):
    """Return the split output pole gm Cc / (2 pi (C1 C2 + Cc (C1 + C2))), each with its branches."""
    c1 = p.c1 + p.o1_capacitance
    c2 = p.c2 + p.line_capacitance + p.hold_capacitance
    return p.gm_out * p.cc / (2 * np.pi * (c1 * c2 + p.cc * (c1 + c2)))


def response(p, freq):
    """Return (closed-loop -3 dB, crossover, phase margin) from the model."""
    s = 2j * np.pi * np.asarray(freq)
    margin, crossover = measure.phase_margin(freq, loop_gain(s, p))
    return measure.f3db(freq, closed_loop(s, p)), crossover, margin


# NOISE
# Each source is referred to the input through its own transfer to the summing current.
# Huijsing, Operational Amplifiers, section 4.2.

def thermal_current(temperature, gm):
    return 4 * BOLTZMANN * temperature * CHANNEL_NOISE * gm


def degenerated_source_current(temperature, gm, n, resistance):
    """Return the drain noise current density of a source degenerated by resistance."""
    loop = n * gm * resistance
    channel = thermal_current(temperature, gm) / (1 + loop) ** 2
    resistor = 4 * BOLTZMANN * temperature / resistance * (loop / (1 + loop)) ** 2
    return channel + resistor


def input_noise(temperature, core, fold, source_resistance):
    """Return the input-referred density in V/rtHz and each contribution's square by name."""
    kt4 = 4 * BOLTZMANN * temperature
    ratio = core["gm_fb"] / core["gm_in"]
    terms = {
        "input pair": 2 * CHANNEL_NOISE * kt4 / core["gm_m1"],
        "feedback pair": 2 * CHANNEL_NOISE * kt4 / core["gm_m3"] * ratio**2,
        "input degeneration": kt4 * core["r_in"] * core["n_in"] ** 2,
        "feedback degeneration": kt4 * core["r_fb"] * (core["n_fb"] * ratio) ** 2,
        "input tails": 2 * thermal_current(temperature, core["gm_mt1"]) * (core["n_in"] * core["r_in"] / 2) ** 2,
        "feedback tails": 2 * thermal_current(temperature, core["gm_mt3"]) * (core["n_fb"] * core["r_fb"] / 2 * ratio) ** 2,
        "divider tap": kt4 * core["r_tap"] * ratio**2,
        "source resistors": kt4 * source_resistance,
        "fold sources": 2 * fold["source_noise"] / (2 * core["gm_in"]) ** 2,
        "fold mirror": 2 * fold["mirror_noise"] / (2 * core["gm_in"]) ** 2,
    }
    return float(np.sqrt(sum(terms.values()))), terms
