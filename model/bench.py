import json
import os
import sys
from pathlib import Path

import numpy as np

from model import amplifier, fit, mismatch
from model.amplifier import Loop
from model.characterise import characterise
from pufica import post

SOURCE_RESISTANCE = 100.0  # Ohm, 50 Ohm in each input lead of the benches
PARAMETERS = "model.json"


# CORE

def core_figures(data):
    """Return the core's model quantities at every common-mode step and sense level."""
    core, nodes = data["core"], data["nodes"]
    full = -1
    r_in = (nodes["v_s1"][:, full] - nodes["v_s2"][:, full]) / (
        core["m1"]["ids"][:, full] - core["mt1"]["ids"][:, full])
    r_fb = (nodes["v_s3"][:, full] - nodes["v_s4"][:, full]) / (
        core["m3"]["ids"][:, full] - core["mt3"]["ids"][:, full])
    beta = nodes["v_fbg"][:, full] / nodes["v_out"][:, full]
    r_divider = nodes["v_out"][:, full] / nodes["i_divider"][:, full]
    r_switch = 1 / nodes["g_switch"].mean()

    n = {name: amplifier.source_factor(core[name]["gm"], core[name]["gmb"], core[name]["gds"])
         for name in ("m1", "m2", "m3", "m4")}
    r_in_tails = amplifier.tail_shunted(r_in.mean(), core["mt1"]["gds"], core["mt2"]["gds"])
    r_fb_tails = amplifier.tail_shunted(r_fb.mean(), core["mt3"]["gds"], core["mt4"]["gds"])
    gm_in = amplifier.pair_transconductance(core["m1"]["gm"], n["m1"], core["m2"]["gm"], n["m2"],
                                            r_in_tails)
    gm_fb = amplifier.pair_transconductance(core["m3"]["gm"], n["m3"], core["m4"]["gm"], n["m4"],
                                            r_fb_tails)
    gain = amplifier.gain(amplifier.mean_over_sense(gm_in), amplifier.mean_over_sense(gm_fb),
                          beta.mean())
    return {"r_in": float(r_in.mean()), "r_fb": float(r_fb.mean()), "beta": float(beta.mean()),
            "r_divider": float(r_divider.mean()), "r_switch": float(r_switch), "n": n,
            "gm_in": gm_in, "gm_fb": gm_fb, "gain": gain}


def loop_parameters(data, figures, index, step):
    """Fit each block's small-signal form at AC operating point index (common-mode step step)."""
    core_ac, fold, output = data["core_ac"][index], data["fold"][index], data["output"][index]
    half = 1
    gm_in = figures["gm_in"][step, half]
    gm_fb = figures["gm_fb"][step, half]

    _, pair_zero, pair_pole, _ = fit.pole_zero(core_ac["freq"], core_ac["sense_current"],
                                               name="input pair")
    tap = core_ac["gate"] / figures["beta"]
    _, tap_pole, tap_pole_second, _ = fit.two_poles(core_ac["freq"], tap, name="tap")
    _, fb_pair_zero, fb_pair_pole, _ = fit.pole_zero(
        core_ac["freq"], core_ac["out_current"] / tap, name="feedback pair")

    fold_gain, fold_pole, _ = fit.single_pole(fold["freq"], fold["from_a"], name="fold, suma")
    mirror_gain, mirror_pole, mirror_pole_second, _ = fit.two_poles(
        fold["freq"], fold["from_b"] / fold["from_a"], name="fold mirror")

    freq = output["freq"]
    y11, y12, y21, y22 = (output[name] for name in ("y11", "y12", "y21", "y22"))
    g1, c1, o1_resistance, o1_capacitance, _ = fit.line_load(
        freq, fold["admittance"] + y11 + y12, name="o1 to ground")
    cc, rz, _ = fit.series_rc(freq, -y12, name="Miller branch")
    if data["g20"]:
        g2, c2, line_resistance, line_capacitance, hold_resistance, hold_capacitance, _ = (
            fit.held_line_load(freq, y22 + y12, name="out load with CC2 held"))
    else:
        g2, c2, line_resistance, line_capacitance, _ = fit.line_load(freq, y22 + y12,
                                                                     name="out load")
        hold_resistance, hold_capacitance = 0.0, 0.0
    gm_out = float(output["devices"]["md"]["gm"][0])
    return Loop(gm_in=gm_in, gm_fb=gm_fb, beta=figures["beta"], pair_zero=pair_zero,
                pair_pole=pair_pole, fb_pair_zero=fb_pair_zero, fb_pair_pole=fb_pair_pole,
                tap_pole=tap_pole, tap_pole_second=tap_pole_second, fold_gain=fold_gain,
                mirror_gain=mirror_gain, fold_pole=fold_pole, mirror_pole=mirror_pole,
                mirror_pole_second=mirror_pole_second, g1=g1, c1=c1,
                o1_resistance=o1_resistance, o1_capacitance=o1_capacitance, cc=cc, rz=rz,
                gm_out=gm_out, g2=g2, c2=c2, line_resistance=line_resistance,
                line_capacitance=line_capacitance, hold_resistance=hold_resistance,
                hold_capacitance=hold_capacitance)


# NOISE

def noise_inputs(data, figures):
    core, fold = data["core"], data["fold"][0]
    top = -1
    fold_devices, fold_nodes = fold["devices"], fold["nodes"]
    vdd = data["vdd"]

    def degenerated(name, resistance):
        device = fold_devices[name]
        n = amplifier.source_factor(device["gm"][0], device["gmb"][0], device["gds"][0])
        return amplifier.degenerated_source_current(data["temperature"], device["gm"][0], n,
                                                    resistance)

    r_source = (vdd - fold_nodes["v_sp1"]) / fold_devices["mp1"]["ids"][0]
    r_mirror = fold_nodes["v_r1"] / fold_devices["mn1"]["ids"][0]
    beta = figures["beta"]
    core_inputs = {
        "gm_in": figures["gm_in"][top, 1], "gm_fb": figures["gm_fb"][top, 1],
        "gm_m1": core["m1"]["gm"][top, 1], "gm_m3": core["m3"]["gm"][top, 1],
        "gm_mt1": core["mt1"]["gm"][top, 1], "gm_mt3": core["mt3"]["gm"][top, 1],
        "n_in": figures["n"]["m1"][top, 1], "n_fb": figures["n"]["m3"][top, 1],
        "r_in": figures["r_in"], "r_fb": figures["r_fb"],
        "r_tap": beta * (1 - beta) * figures["r_divider"] + figures["r_switch"],
    }
    fold_inputs = {"source_noise": degenerated("mp1", r_source),
                   "mirror_noise": degenerated("mn1", r_mirror)}
    return core_inputs, fold_inputs, {"r_source": float(r_source), "r_mirror": float(r_mirror)}


# FIGURES

def figures_of(data):
    figures = core_figures(data)
    transistors = data["transistors"]
    freq = transistors["freq"]
    printed, loops = [], []

    g20 = data["g20"]
    gain_top, gain_low = figures["gain"][-1], figures["gain"][0]
    tr_low, tr_top = transistors["gain"][1], transistors["gain"][0]
    printed += [("model_gain_err_top_pct", amplifier.gain_error_pct(gain_top, g20)),
                ("tr_gain_err_top_pct", amplifier.gain_error_pct(tr_top, g20)),
                ("model_gain_err_low_pct", amplifier.gain_error_pct(gain_low, g20)),
                ("tr_gain_err_low_pct", amplifier.gain_error_pct(tr_low, g20))]

    errors = []
    for index, (label, step) in enumerate((("top", -1), ("low", 0))):
        loop = loop_parameters(data, figures, index, step)
        loops.append(loop)
        f3db, crossover, margin = amplifier.response(loop, freq)
        measured = transistors["f3db"][index]
        errors.append(abs(f3db / measured - 1) * 100)
        printed += [(f"model_f3db_{label}_mhz", f3db / 1e6), (f"tr_f3db_{label}_mhz", measured / 1e6)]
        if label == "top":
            printed += [("model_fc_mhz", crossover / 1e6), ("tr_fc_mhz", transistors["fc"] / 1e6),
                        ("model_pm_deg", margin), ("tr_pm_deg", transistors["pm"]),
                        ("model_fc_first_mhz", amplifier.first_order_crossover(loop) / 1e6),
                        ("model_p2_mhz", amplifier.output_pole(loop) / 1e6),
                        ("model_fold_pole_mhz", loop.fold_pole / 1e6),
                        ("model_mirror_pole_mhz", loop.mirror_pole / 1e6),
                        ("model_tap_pole_mhz", loop.tap_pole / 1e6),
                        ("model_cc_ff", loop.cc * 1e15)]
            if g20:
                printed += [("model_hold_ff", loop.hold_capacitance * 1e15)]

    core_inputs, fold_inputs, resistances = noise_inputs(data, figures)
    noise, _ = amplifier.input_noise(data["temperature"], core_inputs, fold_inputs, SOURCE_RESISTANCE)
    printed += [("model_en_nv", noise * 1e9), ("tr_en_nv", transistors["noise"] * 1e9)]

    kit = mismatch.kit_coefficients()
    model = mismatch.Mismatch.from_blocks(data, figures, resistances, kit)
    printed += [("model_offset_sigma_mv", model.offset_sigma()[-1] * 1e3)]

    printed += [("bw_err_pct", max(errors))]
    return printed, figures, loops, model


def run():
    data = characterise()
    data["temperature"] = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    printed, _, loops, model = figures_of(data)
    for name, value in printed:
        if not np.isfinite(value):
            raise ValueError(f"{name} is not finite")
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "g20": data["g20"],
              "figures": dict(printed),
              "loops": [vars(loop) for loop in loops], "mismatch": model.to_json()}
    Path(os.environ["SIGNOFF_DIR"], PARAMETERS).write_text(json.dumps(record, indent=1))
    return printed


if __name__ == "__main__":
    sys.exit(post.report(run))
