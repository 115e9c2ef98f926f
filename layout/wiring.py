"""Wiring between the leaves from the top cell's extraction, for ip/pufica.spice."""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

# The package lives beside layout/, and the script runs by path from the project root
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from pufica.netlist import net as base, value  # noqa: E402

TOP = "pufica"
WIRING = "pufica_wiring"  # the subcircuit of the wiring between the leaves
SUPPLIES = ("vdd", "vss")


def cascode(device):
    return device.model.startswith("sg13_hv") and base(device.nodes[1]) in ("vbpc", "vbnc")


def resistor(device):
    return device.model == "rppd"


def anything(device):
    return True


# Each trunk joins two sides: a leaf, or the pin (None), and the devices of that leaf
# whose terminals carry the trunk's current. In the flat netlist a device that the first
# side does not take belongs to the second.
TRUNKS = [
    ("o1", ("pufica_fold", cascode), ("pufica_out", anything)),
    ("out", ("pufica_core", resistor), ("pufica_out", anything)),
    ("ref", (None, None), ("pufica_core", resistor)),
]


class Device:
    def __init__(self, nodes, model):
        self.nodes = nodes
        self.model = model


class Netlist:
    def __init__(self, path):
        self.ports = []
        self.capacitance = defaultdict(float)
        self.resistors = []
        self.devices = []
        for line in Path(path).read_text().splitlines():
            tokens = line.split()
            if not tokens or tokens[0].startswith("*"):
                continue
            kind = tokens[0][0].upper()
            if tokens[0].lower() == ".subckt":
                self.ports = tokens[2:]
            elif kind == "C" and len(tokens) >= 4:
                # by net, so that the pieces of a net extracted with resistance add up
                first, second = base(tokens[1]), base(tokens[2])
                if first != second:
                    farads = value(tokens[3])
                    self.capacitance[first] += farads
                    self.capacitance[second] += farads
            elif kind == "R" and len(tokens) >= 4:
                self.resistors.append((tokens[1], tokens[2], value(tokens[3])))
            elif kind == "X":
                plain = [token for token in tokens[1:] if "=" not in token]
                self.devices.append(Device(plain[:-1], plain[-1]))

    def terminals(self, net, pick):
        return {node for device in self.devices if pick(device)
                for node in device.nodes if base(node) == net}


def effective_resistance(resistors, net, first, second):
    """Resistance between two groups of nodes of net, each group shorted in itself."""
    def group(node):
        return "first" if node in first else "second" if node in second else node

    pieces = [(a, b, r) for a, b, r in resistors if base(a) == net and base(b) == net]
    index = {}
    for a, b, _ in pieces:
        for node in (group(a), group(b)):
            index.setdefault(node, len(index))
    if "first" not in index or "second" not in index:
        raise ValueError(f"{net}: no resistor path between the two sides")
    conductance = np.zeros((len(index), len(index)))
    for a, b, ohms in pieces:
        i, j = index[group(a)], index[group(b)]
        if i != j:
            conductance[[i, j], [i, j]] += 1 / ohms
            conductance[i, j] -= 1 / ohms
            conductance[j, i] -= 1 / ohms
    keep = [k for k in range(len(index)) if k != index["second"]]
    current = np.zeros(len(keep))
    current[keep.index(index["first"])] = 1.0
    voltage = np.linalg.solve(conductance[np.ix_(keep, keep)], current)
    return voltage[keep.index(index["first"])]


def instances(top_level):
    """Leaf instances of the top level: cell and the nets on its ports, with _w dropped."""
    found = []
    inside = False
    for line in Path(top_level).read_text().splitlines():
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0].lower() == ".subckt" and tokens[1] == TOP:
            inside = True
        elif tokens[0].lower() == ".ends":
            inside = False
        elif inside and tokens[0].lower().startswith("x") and tokens[-1] != WIRING:
            found.append((tokens[-1], [re.sub(r"_w$", "", net) for net in tokens[1:-1]]))
    return found


def capacitances(flat, leaves, placed):
    """Wiring capacitance of each net that joins two leaves, in F."""
    on_leaf = defaultdict(float)
    count = defaultdict(int)
    for cell, nets in placed:
        leaf = leaves[cell]
        for port, net in zip(leaf.ports, nets):
            on_leaf[net] += leaf.capacitance[port]
            count[net] += 1
    return {net: flat.capacitance[net] - on_leaf[net]
            for net in count if count[net] > 1 and net not in SUPPLIES}


def trunks(flat, leaves):
    """Resistance of each trunk between the leaves' ports, in Ohm."""
    result = {}
    for net, (first_cell, first_pick), (second_cell, second_pick) in TRUNKS:
        if first_cell is None:
            first = {net}
            second = flat.terminals(net, second_pick) - {net}
            own = 0.0
        else:
            first = flat.terminals(net, first_pick)
            second = flat.terminals(net, lambda device: not first_pick(device))
            own = effective_resistance(leaves[first_cell].resistors, net, {net},
                                       leaves[first_cell].terminals(net, first_pick) - {net})
        own += effective_resistance(leaves[second_cell].resistors, net, {net},
                                    leaves[second_cell].terminals(net, second_pick) - {net})
        whole = effective_resistance(flat.resistors, net, first, second)
        result[net] = (whole, own, whole - own)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="c/ and rc/ extractions of the top cell and the leaves")
    parser.add_argument("--top-level", default="ip/pufica.spice")
    args = parser.parse_args(argv)

    folder = Path(args.folder)
    placed = instances(args.top_level)
    cells = sorted({cell for cell, _ in placed})
    try:
        flat = Netlist(folder / "c" / f"{TOP}.spice")
        leaves = {cell: Netlist(folder / "c" / f"{cell}.spice") for cell in cells}
        flat_rc = Netlist(folder / "rc" / f"{TOP}.spice")
        leaves_rc = {cell: Netlist(folder / "rc" / f"{cell}.spice")
                     for cell in {side[0] for trunk in TRUNKS for side in trunk[1:] if side[0]}}
        wiring = capacitances(flat, leaves, placed)
        resistance = trunks(flat_rc, leaves_rc)
    except (OSError, ValueError, np.linalg.LinAlgError) as error:
        sys.exit(f"wiring: {error}")

    print(f"{'net':8s} {'flat fF':>9s} {'wiring fF':>9s}")
    for net in sorted(wiring):
        print(f"{net:8s} {flat.capacitance[net] * 1e15:9.2f} {wiring[net] * 1e15:9.2f}")
    print(f"{'trunk':8s} {'flat Ohm':>9s} {'leaves':>9s} {'trunk':>9s}")
    for net, (whole, own, trunk) in resistance.items():
        print(f"{net:8s} {whole:9.2f} {own:9.2f} {trunk:9.2f}")


if __name__ == "__main__":
    main()
