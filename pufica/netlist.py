"""Values and nets in the SPICE netlists that xschem writes and Magic extracts."""
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def value(token):
    """Return a number written with an optional scale letter, as 16f, 1.5e-15 or 2.2k."""
    match = re.fullmatch(rf"({NUMBER})([fpnumk]?)", token.lower())
    if not match:
        raise ValueError(f"cannot read the value '{token}'")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def net(token):
    """Return the net that a terminal token names.

    With wire resistance the extraction splits a net into pieces named NET__PIECE, so a
    device may end on a piece rather than on the net itself.
    """
    return token.lower().split("__")[0]
