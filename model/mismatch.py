import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model import amplifier, blocks

KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
FOLD_RESISTORS = {"mp1": "rp1", "mp2": "rp2", "mn1": "rn1", "mn2": "rn2"}


# KIT COEFFICIENTS

def kit_coefficients(models=KIT_MODELS):
    """Read the Pelgrom coefficients of sg13_hv MOS and rppd from the kit's mismatch models."""
    coefficients = {}
    text = (Path(models) / "sg13g2_moshv_mismatch.lib").read_text()
    for kind in ("nmos", "pmos"):
        for name in ("delvto", "factuo"):
            match = re.search(rf"sg13g2_hv_{kind}_{name}_mm\s*=\s*({blocks.NUMBER})", text)
            if not match:
                raise ValueError(f"the kit gives no sg13g2_hv_{kind}_{name}_mm")
            coefficients[f"{kind}_{name}"] = float(match.group(1))
    text = (Path(models) / "resistors_mod_mismatch.lib").read_text()
    body = re.search(r"\.subckt rppd .*?\.ends rppd", text, re.S | re.I)
    if not body:
        raise ValueError("the kit's resistor models hold no rppd")
    for name in ("smm_rsh", "smm_w", "smm_l"):
        match = re.search(rf"\+\s*{name}\s*=\s*({blocks.NUMBER})", body.group(0))
        if not match:
            raise ValueError(f"the kit's rppd gives no {name}")
        coefficients[f"rppd_{name}"] = float(match.group(1))
    return coefficients


def threshold_sigma(kit, kind, width, length):
    """Return sigma of the threshold in V, A_VT / sqrt(W L) with W and L in um."""
    return kit[f"{kind}_delvto"] / np.sqrt(width * length * 1e12)


def mobility_sigma(kit, kind, width, length):
    return kit[f"{kind}_factuo"] / np.sqrt(width * length * 1e12)


def resistor_sigma(kit, width, length):
    """Return the relative sigma of one rppd unit from its sheet, width and length terms.

    The r3_cmc model scales its sheet term with the area and its width and length terms with
    the root of the other dimension (um). A test holds this against 200 of the kit's own
    draws of each of the design's units.
    """
    w, l = width * 1e6, length * 1e6
    return np.sqrt((kit["rppd_smm_rsh"] / 100) ** 2 / (w * l)
                   + (kit["rppd_smm_w"] / (w * np.sqrt(l))) ** 2
                   + (kit["rppd_smm_l"] / (l * np.sqrt(w))) ** 2)


def degenerated_current(gm, n, current, resistance):
    """Return dI/dVt, dI/dx (mobility) and dI/dR/R of a degenerated source at a fixed gate."""
    loop = 1 + n * gm * resistance
    return -gm / loop, current / loop, -n * gm * current * resistance / loop


# OFFSET AND GAIN UNDER MISMATCH
# Offset is the sum of each draw times its sensitivity, referred to the input through
# 2 Gm_in. Huijsing, Operational Amplifiers, section 4.1.

@dataclass
class Mismatch:
    cm_steps: np.ndarray
    names: list = field(default_factory=list)  # one random variable each
    sigmas: list = field(default_factory=list)
    offset: list = field(default_factory=list)  # V per unit draw, at each common-mode step
    gain: np.ndarray = None  # nominal gain at each step
    gain_terms: dict = field(default_factory=dict)  # relative gain change per unit draw

    def add(self, name, sigma, offset, gain=None):
        self.names.append(name)
        self.sigmas.append(float(sigma))
        self.offset.append(np.broadcast_to(np.asarray(offset, dtype=float), self.cm_steps.shape).copy())
        if gain is not None:
            self.gain_terms[name] = np.broadcast_to(np.asarray(gain, dtype=float), self.cm_steps.shape).copy()

    def offset_sigma(self):
        """Return the offset sigma in V at each common-mode step."""
        sensitivity = np.array(self.offset) * np.array(self.sigmas)[:, None]
        return np.sqrt(np.sum(sensitivity**2, axis=0))

    def sample(self, count, seed):
        """Return offsets (V) and gains at each step for count draws from seed."""
        generator = np.random.default_rng(seed)
        draws = generator.standard_normal((count, len(self.names))) * np.array(self.sigmas)
        offsets = draws @ np.array(self.offset)
        change = np.zeros((count, self.cm_steps.size))
        for index, name in enumerate(self.names):
            if name in self.gain_terms:
                change += draws[:, index, None] * self.gain_terms[name][None, :]
        return offsets, self.gain[None, :] * (1 + change)

    def to_json(self):
        return {"cm_steps": self.cm_steps.tolist(), "names": self.names, "sigmas": self.sigmas,
                "offset": [values.tolist() for values in self.offset],
                "gain": self.gain.tolist(),
                "gain_terms": {name: values.tolist() for name, values in self.gain_terms.items()}}

    @classmethod
    def from_json(cls, record):
        model = cls(np.array(record["cm_steps"]), list(record["names"]), list(record["sigmas"]),
                    [np.array(values) for values in record["offset"]], np.array(record["gain"]),
                    {name: np.array(values) for name, values in record["gain_terms"].items()})
        return model

    @classmethod
    def from_blocks(cls, data, figures, resistances, kit):
        core, groups, resistors = data["core"], data["groups"], data["resistors"]
        zero, full = 0, -1
        model = cls(np.asarray(data["cm_steps"]))
        model.gain = figures["gain"]
        gm_in = figures["gm_in"][:, zero]
        ratio = figures["gm_fb"][:, zero] / gm_in

        def area(name):
            units = groups[name]
            return sum(unit[1] for unit in units), units[0][2]

        def exponent(name):
            """Return d ln gm / d ln I of a pair device, from its zero and full-sense points."""
            gm, current = core[name]["gm"], core[name]["ids"]
            return np.log(gm[:, full] / gm[:, zero]) / np.log(current[:, full] / current[:, zero])

        # PAIRS
        pair_sign = {"m1": -1, "m2": 1, "m3": ratio, "m4": -ratio}
        for name, sign in pair_sign.items():
            width, length = area(name)
            current, gm = core[name]["ids"][:, zero], core[name]["gm"][:, zero]
            exponent_name = exponent("m1" if name in ("m1", "m2") else "m3")
            model.add(f"{name} threshold", threshold_sigma(kit, "nmos", width, length), sign)
            model.add(f"{name} mobility", mobility_sigma(kit, "nmos", width, length),
                      -sign * current / gm,
                      gain=_pair_gain(name, figures, core, 1 - exponent_name))

        # TAILS
        n_in = (figures["n"]["m1"][:, zero] + figures["n"]["m2"][:, zero]) / 2
        n_fb = (figures["n"]["m3"][:, zero] + figures["n"]["m4"][:, zero]) / 2
        tail_sign = {"mt1": n_in * figures["r_in"] / 2, "mt2": -n_in * figures["r_in"] / 2,
                     "mt3": -n_fb * figures["r_fb"] / 2 * ratio, "mt4": n_fb * figures["r_fb"] / 2 * ratio}
        pair_of = {"mt1": "m1", "mt2": "m2", "mt3": "m3", "mt4": "m4"}
        for name, sign in tail_sign.items():
            width, length = area(name)
            current, gm = core[name]["ids"][:, zero], core[name]["gm"][:, zero]
            pair = pair_of[name]
            share = exponent("m1" if pair in ("m1", "m2") else "m3")
            model.add(f"{name} threshold", threshold_sigma(kit, "nmos", width, length), -gm * sign,
                      gain=_pair_gain(pair, figures, core, share) * -gm / current)
            model.add(f"{name} mobility", mobility_sigma(kit, "nmos", width, length), current * sign,
                      gain=_pair_gain(pair, figures, core, share))

        # DEGENERATION AND DIVIDER
        weight_in = figures["n"]["m1"][:, zero] * figures["r_in"] * gm_in
        weight_fb = figures["n"]["m3"][:, zero] * figures["r_fb"] * figures["gm_fb"][:, zero]
        for role, weight, sign in (("rin", weight_in, -1), ("rfb", weight_fb, 1)):
            units = resistors[role]
            for unit in units:
                model.add(f"{unit[0]} ({role})", resistor_sigma(kit, unit[1], unit[2]), 0,
                          gain=sign * weight / len(units))
        beta = figures["beta"]
        top, bottom = blocks.divider(resistors, data["g20"])
        for role, units, sign in (("top", top, 1), ("bottom", bottom, -1)):
            squares = [unit[2] / unit[1] for unit in units]
            for unit, share in zip(units, squares):
                model.add(f"{unit[0]} ({role})", resistor_sigma(kit, unit[1], unit[2]), 0,
                          gain=sign * (1 - beta) * share / sum(squares))

        # FOLD SOURCES AND MIRROR
        fold = data["fold"][0]
        geometry = data["fold_geometry"]
        fold_sign = {"mp1": -1, "mp2": 1, "mn1": 1, "mn2": -1}
        for name in FOLD_RESISTORS:
            device = fold["devices"][name]
            kind = "pmos" if name.startswith("mp") else "nmos"
            gm, current = device["gm"][0], device["ids"][0]
            n = amplifier.source_factor(gm, device["gmb"][0], device["gds"][0])
            resistance = resistances["r_source"] if kind == "pmos" else resistances["r_mirror"]
            threshold, mobility, resistor = degenerated_current(gm, n, current, resistance)
            width, length = geometry[name]
            scale = fold_sign[name] / (2 * gm_in)
            model.add(f"{name} threshold", threshold_sigma(kit, kind, width, length), threshold * scale)
            model.add(f"{name} mobility", mobility_sigma(kit, kind, width, length), mobility * scale)
            r_width, r_length = geometry[FOLD_RESISTORS[name]]
            model.add(f"{FOLD_RESISTORS[name]}", resistor_sigma(kit, r_width, r_length), resistor * scale)
        return model


def _pair_gain(name, figures, core, share):
    """Return the relative gain change per unit relative gm change of pair device name."""
    zero = 0
    gm = core[name]["gm"][:, zero]
    pair_gm = figures["gm_in" if name in ("m1", "m2") else "gm_fb"][:, zero]
    # dGm / Gm = (Gm / gm) dgm / gm, and the feedback pair's Gm divides the gain
    weight = pair_gm / gm * share
    return weight if name in ("m1", "m2") else -weight
