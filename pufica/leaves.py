from pathlib import Path

LEAVES = ("pufica_core", "pufica_fold", "pufica_out", "pufica_bias", "pufica_sel")


def extracted(folder):
    """Return the leaves that a signoff run simulated from their layouts.

    values.csv reads "schematic" for every row, so the netlists folder that signoff writes
    beside the spec folder decides: CELL.spice is an extraction and CELL.schematic.spice
    the schematic.
    """
    folder = Path(folder)
    drawn = []
    for cell in LEAVES:
        found = [(folder / f"{cell}{suffix}.spice").is_file() for suffix in ("", ".schematic")]
        if found.count(True) != 1:
            raise ValueError(f"{folder} holds no single netlist of {cell}")
        if found[0]:
            drawn.append(cell)
    return tuple(drawn)


def label(drawn):
    """Return a short table label for the leaves simulated from their layouts."""
    if len(drawn) == len(LEAVES):
        return "extracted leaves"
    if not drawn:
        return "schematic"
    return "extracted " + " and ".join(cell.removeprefix("pufica_") for cell in drawn)


def describe(drawn):
    """Return the words for the netlists of a run, for a record."""
    if len(drawn) == len(LEAVES):
        return "every leaf extracted from its layout"
    if not drawn:
        return "every cell as its schematic"
    names = " and ".join(cell.removeprefix("pufica_") for cell in drawn)
    return f"the {names} extracted and the other cells as their schematics"
