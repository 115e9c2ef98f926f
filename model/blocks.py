import os
import re
import subprocess
from pathlib import Path

import numpy as np

from pufica import netlist, raw

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent / "decks"
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
RUN_MINUTES = 10  # per deck; a longer run is a hung one
NUMBER = netlist.NUMBER
PRINTED = re.compile(rf"^(\w+) = ({NUMBER})\s*$")
PLACEHOLDER = re.compile(r"@([A-Z_0-9]+)@")
QUANTITIES = ("ids", "gm", "gmb", "gds")


class BlockError(Exception):
    """A block run that failed or printed less than it must."""


# NETLIST

def subckt_lines(text, name):
    """Return the device lines of subcircuit name, with continuation lines joined."""
    lines, inside = [], False
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        lower = stripped.lower()
        if lower.startswith(".subckt") and lower.split()[1] == name:
            inside = True
        elif inside and lower.startswith(".ends"):
            return lines
        elif inside and stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif inside:
            lines.append(stripped)
    raise BlockError(f"no complete .subckt {name} in the netlist")


def _value(token):
    try:
        return netlist.value(token)
    except ValueError as error:
        raise BlockError(str(error)) from None


def _parameters(tokens):
    result = {}
    for token in tokens:
        if "=" in token:
            key, value = token.split("=", 1)
            result[key.lower()] = value
    return result


def core_devices(text):
    """Group the core's MOS units by their role, from the gate and source nets of each line.

    The extraction names every finger of the layout as a device of its own and may swap
    drain and source, so the roles come from the nets, not from the instance names. The
    divider's units are grouped as the part above tap10, the unit between the taps and the
    unit under tap20.
    """
    gates = {"inp": "m1", "inn": "m2", "fbg": "m3", "ref": "m4"}
    groups = {name: [] for name in ("m1", "m2", "m3", "m4", "mt1", "mt2", "mt3", "mt4")}
    resistors = {"rin": [], "rfb": [], "upper": [], "middle": [], "lower": []}
    for line in subckt_lines(text, "pufica_core"):
        tokens = line.split()
        instance = tokens[0].lower()
        if "sg13_hv_nmos" in tokens:
            drain, gate, source = (netlist.net(token) for token in tokens[1:4])
            parameters = _parameters(tokens[5:])
            unit = (instance, _value(parameters["w"]), _value(parameters["l"]))
            if gate in gates:
                groups[gates[gate]].append(unit)
            elif gate == "vbt":
                sources = {drain, source} & {"s1", "s2", "s3", "s4"}
                if len(sources) != 1:
                    raise BlockError(f"tail {instance} touches no single source net")
                groups["mt" + sources.pop()[1]].append(unit)
            elif gate != "vss":
                raise BlockError(f"core device {instance} has an unknown gate net {gate}")
        elif "rppd" in tokens:
            ends = {netlist.net(token) for token in tokens[1:3]}
            parameters = _parameters(tokens[4:])
            unit = (instance, _value(parameters["w"]), _value(parameters["l"]))
            if ends == {"vss"}:
                continue
            if ends & {"s1", "s2"}:
                resistors["rin"].append(unit)
            elif ends & {"s3", "s4"}:
                resistors["rfb"].append(unit)
            elif ends == {"tap10", "tap20"}:
                resistors["middle"].append(unit)
            elif ends == {"tap20", "ref"}:
                resistors["lower"].append(unit)
            elif ends & {"tap20", "ref"}:
                raise BlockError(f"divider unit {instance} ends at {' and '.join(sorted(ends))}")
            else:
                resistors["upper"].append(unit)
    for name, units in groups.items():
        if not units:
            raise BlockError(f"the core netlist has no device of {name}")
    for name in ("upper", "middle", "lower"):
        if not resistors[name]:
            raise BlockError(f"the core netlist has no {name} divider unit")
    return groups, resistors


def _signature(tokens):
    drain, gate, source = (netlist.net(token) for token in tokens[1:4])
    return tokens[5].lower(), gate, frozenset((drain, source))


def units_by_role(text, cell, schematic, names):
    """Group the MOS units of cell in text by the schematic device that each stands for.

    A drawn block splits a device into fingers of its own names and may swap drain and
    source, so a unit is matched to the named device of the schematic text whose model,
    gate and diffusion nets it shares. Units that match no named device (dummies, the
    block's other devices) are left out.
    """
    roles = {}
    for line in subckt_lines(schematic, cell):
        tokens = line.split()
        name = tokens[0].lower().removeprefix("x")
        if name in names and len(tokens) > 5:
            roles[_signature(tokens)] = name
    missing = [name for name in names if name not in roles.values()]
    if missing:
        raise BlockError(f"the schematic of {cell} lacks " + ", ".join(missing))
    groups = {name: [] for name in names}
    for line in subckt_lines(text, cell):
        tokens = line.split()
        if len(tokens) > 5 and tokens[5].lower().startswith("sg13_hv"):
            role = roles.get(_signature(tokens))
            if role is not None:
                groups[role].append((tokens[0].lower(),))
    empty = [name for name, units in groups.items() if not units]
    if empty:
        raise BlockError(f"{cell} has no unit of " + ", ".join(empty))
    return groups


def divider(resistors, g20):
    """Return the divider's units above and below the tap that mode g20 selects."""
    if g20:
        return resistors["upper"] + resistors["middle"], resistors["lower"]
    return resistors["upper"], resistors["middle"] + resistors["lower"]


def device_lets(path, groups, kinds):
    """Return ngspice lines that sum each quantity over the units of each group and print it.

    kinds gives the MOS model of each group, for example sg13_hv_nmos.
    """
    lines = []
    for name, units in groups.items():
        for quantity in QUANTITIES:
            terms = " + ".join(f"@n.{path}.{unit[0]}.n{kinds[name]}[{quantity}]" for unit in units)
            lines.append(f"    let {quantity}_{name} = {terms}")
        lines.append("    print " + " ".join(f"{quantity}_{name}" for quantity in QUANTITIES))
    return "\n".join(lines)


def schematic_geometry(text, cell, instances):
    """Return (width, length) of each named instance of a schematic cell, by name without x."""
    geometry = {}
    for line in subckt_lines(text, cell):
        tokens = line.split()
        instance = tokens[0].lower().removeprefix("x")
        if instance in instances:
            parameters = _parameters(tokens)
            geometry[instance] = (_value(parameters["w"]), _value(parameters["l"]))
    missing = [name for name in instances if name not in geometry]
    if missing:
        raise BlockError(f"{cell} lacks " + ", ".join(missing))
    return geometry


def top_level():
    """Return the top-level subcircuit without its leaf includes, which signoff supplies."""
    text = (ROOT / "ip" / "pufica.spice").read_text()
    return "\n".join(line for line in text.splitlines()
                     if not line.strip().lower().startswith(".include"))


# RUNS

def fill(template, values):
    def value(match):
        key = match.group(1)
        if key not in values:
            raise BlockError(f"no value for @{key}@")
        return str(values[key])
    return PLACEHOLDER.sub(value, template)


def spiceinit(directory):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in KIT_OSDI:
        if not (kit / name).is_file():
            raise BlockError(f"the kit's {kit / name} is missing")
        lines.append(f"osdi {kit / name}")
    (Path(directory) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(name, values, directory):
    """Fill deck name, run it in directory and return its printed figures by name, in order."""
    directory = Path(directory)
    deck = directory / f"{name}.sp"
    deck.write_text(fill((DECKS / f"{name}.sp").read_text(), values))
    for stale in directory.glob(f"{name}.raw"):
        stale.unlink()
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True,
                                text=True, timeout=RUN_MINUTES * 60)
    except subprocess.TimeoutExpired as error:
        raise BlockError(f"{name}: ngspice ran past {RUN_MINUTES} minutes") from error
    log = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exited {result.returncode}, see {name}.log")
    for line in log.splitlines():
        lower = line.lower()
        if lower.startswith("error") or "simulation interrupted" in lower or "no such vector" in lower:
            raise BlockError(f"{name}: {line.strip()}")
    return printed(log)


def printed(log):
    figures = {}
    for line in log.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def take(figures, name, count):
    """Return the count values printed under name as an array, finite, or fail."""
    values = np.asarray(figures.get(name, []), dtype=float)
    if values.size != count:
        raise BlockError(f"'{name}' was printed {values.size} times, {count} expected")
    if not np.all(np.isfinite(values)):
        raise BlockError(f"'{name}' is not finite")
    return values


def plots(directory, name, count):
    path = Path(directory) / f"{name}.raw"
    result = raw.read(path)
    if len(result) != count:
        raise BlockError(f"{path} holds {len(result)} plots, {count} expected")
    return result


def steps(low, high, count):
    return [float(value) for value in np.linspace(low, high, count)]


def spice_list(values):
    return " ".join(f"{value:.6g}" for value in values)
