#!/usr/bin/env python3
import argparse
import os
import sys

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    sys.exit("layout_png: the klayout module is missing (run it with $PYTHON_EXE)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG of a drawn cell for the datasheet.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--layers", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                         "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    args = parser.parse_args(argv)
    if not os.path.isfile(args.gds):
        sys.exit(f"layout_png: no file {args.gds} (make layout first)")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds, True)
    if os.path.isfile(args.layers):
        view.load_layer_props(args.layers)
    view.max_hier()

    # image as wide as asked, as tall as the cell's aspect gives
    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    height = max(1, int(args.width * box.height() / max(box.width(), 1e-9)))
    view.resize(args.width, height)
    view.zoom_box(box.enlarged(0.5, 0.5))
    view.save_image(args.png, args.width, height)
    print(f"layout_png: {args.png} ({args.width} x {height} px, {box.width():.1f} x {box.height():.1f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
