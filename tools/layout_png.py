#!/usr/bin/env python3
"""PNG of a drawn cell for the datasheet: python tools/layout_png.py GDS PNG [--width PX]."""
import argparse
import os
import sys

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    sys.exit("layout_png: the klayout module is missing (run it with $PYTHON_EXE)")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("png")
    ap.add_argument("--width", type=int, default=900)
    ap.add_argument("--layers", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                     "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    a = ap.parse_args(argv)
    if not os.path.isfile(a.gds):
        sys.exit(f"layout_png: no file {a.gds} (make layout first)")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(a.gds, True)
    if os.path.isfile(a.layers):
        view.load_layer_props(a.layers)
    view.max_hier()
    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    height = max(1, int(a.width * box.height() / max(box.width(), 1e-9)))
    view.resize(a.width, height)
    view.zoom_box(box.enlarged(0.5, 0.5))
    view.save_image(a.png, a.width, height)
    print(f"layout_png: {a.png} ({a.width} x {height} px, {box.width():.1f} x {box.height():.1f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
