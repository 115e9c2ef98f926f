"""Render a GDS cell to a PNG with the kit's layer colours."""
import argparse
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SIZE = 800  # pixels a side


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"{args.gds}: no such file")
    properties = os.path.join(os.environ["PDK_ROOT"], LAYER_PROPERTIES)
    if not os.path.isfile(properties):
        sys.exit(f"{properties}: no such file")

    view = lay.LayoutView()
    view.load_layout(args.gds, 0)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, SIZE, SIZE)
    print(f"{args.png}: {args.gds} at {SIZE} x {SIZE}")


if __name__ == "__main__":
    main()
