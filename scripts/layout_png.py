# ----------------------------------------------------------------------------
# layout_png.py  Picture of a GDS in the kit's layer colours
# ----------------------------------------------------------------------------
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX  = 800
MAX_BYTES = 150_000


def layer_properties():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(root, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(path):
        raise FileNotFoundError("no layer properties at %s" % path)
    return path


def render(gds, png, width=WIDTH_PX):
    if not os.path.isfile(gds):
        raise FileNotFoundError("no GDS at %s" % gds)
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError("%s holds %d top cells, not one" % (gds, len(tops)))
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0:
        raise ValueError("%s is empty" % gds)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.load_layer_props(layer_properties(), index, True)
    view.max_hier()
    view.zoom_fit()

    # Stipples and thin outlines bloat the file, so each pass gets
    # smaller until the picture fits.
    height = max(1, round(width * box.height() / box.width()))
    for scale in (1.0, 0.8, 0.65, 0.5):
        wide, tall = max(1, round(width * scale)), max(1, round(height * scale))
        view.save_image_with_options(png, wide, tall, 0, 0, 0, db.DBox(), False)
        if os.path.getsize(png) <= MAX_BYTES:
            return wide, tall, os.path.getsize(png)
    raise RuntimeError("%s stays over %d bytes" % (png, MAX_BYTES))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render a GDS to a PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=WIDTH_PX)
    args = parser.parse_args(argv)
    os.makedirs(os.path.dirname(os.path.abspath(args.png)), exist_ok=True)
    wide, tall, size = render(args.gds, args.png, args.width)
    print("%s: %d x %d px, %d bytes" % (args.png, wide, tall, size))


if __name__ == "__main__":
    sys.exit(main())
