# ---------------------------------------------------------------------------
# layout_png.py    generates the combiner layout picture from its GDS
# ---------------------------------------------------------------------------

import argparse
import os
import sys

import klayout.lay as lay

PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default="build/layout/combiner.gds")
    parser.add_argument("png", nargs="?", default="doc/combiner_layout.png")
    parser.add_argument("--width", type=int, default=480)
    args = parser.parse_args()
    if not os.path.exists(args.gds):
        sys.exit(f"{args.gds} is missing; run make layout first")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), PROPERTIES)
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = round(args.width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(args.png, args.width, height)
    print(f"wrote {args.png} ({args.width} x {height})")


if __name__ == "__main__":
    main()
