# SHIM layout pictures

import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Draw a block's GDS into a PNG with the kit's layer colours")
    parser.add_argument("gds", help="layout written by make layout")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--width", type=int, default=700, help="picture width in pixels")
    args = parser.parse_args()

    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(args.gds):
        sys.exit(f"layout_png.py: no layout at {args.gds}")
    if not os.path.isfile(properties):
        sys.exit(f"layout_png.py: no layer properties at {properties}; set PDK_ROOT")

    # load the layout with the kit's colours, every level expanded
    print(f"layout_png.py: drawing {args.gds}")
    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # keep the aspect of the drawing
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.resize(args.width, height)
    view.zoom_box(box.enlarged(1, 1))
    view.save_image(args.png, args.width, height)
    print(f"layout_png.py: wrote {args.png} ({args.width} x {height})")


if __name__ == "__main__":
    main()
