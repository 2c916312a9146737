"""Picture of the routed slitau_ctrl from its final GDS."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=800, help="width and height in pixels")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    if layout.top_cell() is None or layout.top_cell().bbox().empty():
        sys.exit(f"{args.gds}: no drawn top cell")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.size, args.size)


if __name__ == "__main__":
    main()
