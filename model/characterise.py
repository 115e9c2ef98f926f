import os
from pathlib import Path

import numpy as np

from model import amplifier, blocks
from model.blocks import BlockError, take
from pufica import leaves, measure
from pufica.post import DESIGN_BIAS, vector

CM_LOW = 1.8  # V, bottom of the input common-mode range
CM_STEP_COUNT = 9
NOISE_FREQUENCY = 100e3  # Hz
FOLD_KINDS = {"mp1": "sg13_hv_pmos", "mp2": "sg13_hv_pmos", "mn1": "sg13_hv_nmos",
              "mn2": "sg13_hv_nmos"}
FOLD_RESISTORS = ("rp1", "rp2", "rn1", "rn2")
OUT_KINDS = {"md": "sg13_hv_nmos"}
SWITCHES = ("ms10", "ms20")  # pufica_sel's tap switch of each mode


def mode():
    """Return g20 from SIGNOFF_G20, 0 where signoff sets none."""
    text = os.environ.get("SIGNOFF_G20")
    if text is None:
        return 0
    try:
        value = float(text)
    except ValueError:
        value = None
    if value not in (0, 1):
        raise BlockError(f"SIGNOFF_G20 is '{text}', not 0 or 1")
    return int(value)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VREF",
             "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def schematic(cell):
    """Return the netlist of cell's schematic, as make netlist writes it."""
    path = blocks.ROOT / "build" / "netlist" / f"{cell}.spice"
    if not path.is_file():
        raise BlockError(f"{path} is missing: run make netlist")
    return path.read_text()


def devices(figures, groups, count):
    return {name: {quantity: take(figures, f"{quantity}_{name}", count)
                   for quantity in blocks.QUANTITIES} for name in groups}


def dc_gain(outputs, full_scale):
    """Return the gain at each common-mode step from out - ref at zero and full scale.

    outputs holds, step after step, the zero-sense value and then the full-scale one.
    """
    outputs = np.asarray(outputs, dtype=float)
    if outputs.ndim != 1 or outputs.size < 2 or outputs.size % 2:
        raise BlockError(f"{outputs.size} DC outputs given, pairs needed")
    zero, full = outputs.reshape(-1, 2).T
    gains = (full - zero) / full_scale
    if np.any(gains <= 0):
        raise BlockError("the DC gain is not positive")
    return gains


def characterise():
    """Run every block at the corner that signoff set and return the model's parameters."""
    env = environment()
    g20 = mode()
    full_scale = amplifier.full_scale(g20)
    sense = full_scale / 2
    directory = Path(env["SIGNOFF_DIR"])
    vdd, vref = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VREF"])
    blocks.spiceinit(directory)
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    for cell in leaves.LEAVES:
        blocks.subckt_lines(netlist, cell)
    groups, resistors = blocks.core_devices(netlist)
    fold_geometry = blocks.schematic_geometry(schematic("pufica_fold"), "pufica_fold",
                                              (*FOLD_KINDS, *FOLD_RESISTORS))
    fold_units = blocks.units_by_role(netlist, "pufica_fold", schematic("pufica_fold"), FOLD_KINDS)
    out_units = blocks.units_by_role(netlist, "pufica_out", schematic("pufica_out"), OUT_KINDS)
    switch_units = blocks.units_by_role(netlist, "pufica_sel", schematic("pufica_sel"), SWITCHES)
    fold_lets = blocks.device_lets("xfold", fold_units, FOLD_KINDS)
    out_lets = blocks.device_lets("xout", out_units, OUT_KINDS)
    common = {"HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"],
              "ROOT": blocks.ROOT, "VREF": vref, "SENSE": sense, "FULL_SCALE": full_scale,
              "CM_TOP": vdd, "CM_LOW": CM_LOW, "GAIN": amplifier.nominal_gain(g20), "G20": g20,
              "NOISE_FREQUENCY": NOISE_FREQUENCY}

    # WHOLE AMPLIFIER
    amp = blocks.run("amp", {**common, "TOP": blocks.top_level()}, directory)
    bias = take(amp, "bias_mv", 2) * 1e-3
    if np.any(bias < DESIGN_BIAS / 2):
        raise BlockError(f"bias at {bias.min() * 1e3:.1f} mV across RS, below half of its design value")
    points = {name: take(amp, f"op_{name}", 2) for name in ("suma", "sumb", "o1", "out")}
    closed_plots = blocks.plots(directory, "amp", 2)
    closed = [vector(plot, "vo") for plot in closed_plots]
    freq = np.real(vector(closed_plots[0], "frequency"))
    gains = dc_gain(take(amp, "vo", 4), full_scale)
    transistors = {
        "f3db": [measure.f3db(freq, response) for response in closed],
        "gain": gains,
        "noise": take(amp, "en", 1)[0],
        "freq": freq,
    }

    # LOOP GAIN OF THE TRANSISTORS
    blocks.run("loop", common, directory)
    first, second = blocks.plots(directory, "loop", 2)
    loop_freq = np.real(vector(first, "frequency"))
    loop = measure.loop_gain_tian(vector(first, "vx"), vector(first, "ix"),
                                  vector(second, "vx"), vector(second, "ix"))
    transistors["pm"], transistors["fc"] = measure.phase_margin(loop_freq, loop)

    # CORE OVER COMMON MODE AND SENSE
    cm_steps = blocks.steps(CM_LOW, vdd, CM_STEP_COUNT)
    sense_steps = [0.0, sense, full_scale]
    count = len(cm_steps) * len(sense_steps)
    core = blocks.run("core", {**common, "SUMA": points["suma"][0], "SUMB": points["sumb"][0],
                               "CM_STEPS": blocks.spice_list(cm_steps),
                               "SENSE_STEPS": blocks.spice_list(sense_steps),
                               "SWITCH_GDS": " + ".join(
                                   f"@n.xsel.{unit[0]}.nsg13_hv_nmos[gds]"
                                   for unit in switch_units[SWITCHES[g20]]),
                               "DEVICES": blocks.device_lets("xcore", groups,
                                                             dict.fromkeys(groups, "sg13_hv_nmos"))},
                      directory)
    shape = (len(cm_steps), len(sense_steps))
    core_devices = {name: {quantity: values.reshape(shape) for quantity, values in group.items()}
                    for name, group in devices(core, groups, count).items()}
    nodes = {name: take(core, name, count).reshape(shape)
             for name in ("v_s1", "v_s2", "v_s3", "v_s4", "v_fbg", "v_out", "i_divider",
                          "g_switch")}
    small_signal = blocks.plots(directory, "core", 4)
    core_ac = [{"freq": np.real(vector(sense, "frequency")),
                "sense_current": vector(sense, "id"),
                "out_current": vector(out, "id"), "gate": vector(out, "gate")}
               for sense, out in (small_signal[0:2], small_signal[2:4])]

    # FOLD AND OUTPUT STAGE AT EACH AC OPERATING POINT
    fold, output = [], []
    for index, cm in enumerate((vdd, CM_LOW)):
        point = {**common, "CM": cm, "CM_INN": cm - sense, "O1": points["o1"][index],
                 "OUT": points["out"][index], "SUMA": points["suma"][index],
                 "SUMB": points["sumb"][index]}
        figures = blocks.run("fold", {**point, "DEVICES": fold_lets},
                             directory)
        injected_a, injected_b, admittance = blocks.plots(directory, "fold", 3)
        fold_freq = np.real(vector(injected_a, "frequency"))
        fold.append({"devices": devices(figures, FOLD_KINDS, 1),
                     "nodes": {name: take(figures, name, 1)[0]
                               for name in ("v_sp1", "v_sp2", "v_r1", "v_r2")},
                     "freq": fold_freq, "from_a": vector(injected_a, "io1"),
                     "from_b": vector(injected_b, "io1"), "admittance": -vector(admittance, "io1")})
        figures = blocks.run("out", {**point, "DEVICES": out_lets},
                             directory)
        drive_o1, drive_out = blocks.plots(directory, "out", 2)
        output.append({"devices": devices(figures, OUT_KINDS, 1),
                       "freq": np.real(vector(drive_o1, "frequency")),
                       "y11": -vector(drive_o1, "i1"), "y21": -vector(drive_o1, "i2"),
                       "y12": -vector(drive_out, "i1"), "y22": -vector(drive_out, "i2")})

    return {"g20": g20, "vdd": vdd, "vref": vref, "cm_steps": np.array(cm_steps),
            "sense_steps": np.array(sense_steps), "core": core_devices, "nodes": nodes,
            "groups": groups, "resistors": resistors, "fold_geometry": fold_geometry,
            "core_ac": core_ac,
            "fold": fold, "output": output, "points": points, "transistors": transistors}
