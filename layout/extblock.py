"""Add EXTBlock (111/0) over every rppd body of a GDS that Magic wrote."""
import sys

import klayout.db as db

PSD = (14, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    resistors = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    if resistors.is_empty():
        sys.exit(f"{path}: no rppd body (PolyRes {POLYRES[0]}/{POLYRES[1]}) found")

    # the resistor's own pSD, which the kit's rppd also blocks
    implant = db.Region(top.begin_shapes_rec(layout.layer(*PSD))).merged()
    block = implant.interacting(resistors)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(path)
    print(f"{path}: EXTBlock over {block.count()} rppd implant areas")


if __name__ == "__main__":
    main(sys.argv[1])
