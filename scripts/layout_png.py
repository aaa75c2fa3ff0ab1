# ==========================================================================
# layout_png.py  generates doc/plots/lna_core_layout.png from the GDS
# ==========================================================================

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH     = 800
MARGIN    = 0.03
LAYERS    = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
MAX_BYTES = 200_000


def fail(message):
    print(f"layout_png.py: {message}", file=sys.stderr)
    sys.exit(2)


def main():
    parser = argparse.ArgumentParser(description="Layout picture of a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=WIDTH)
    args = parser.parse_args()

    if not Path(args.gds).is_file():
        fail(f"{args.gds} missing: run make layout first")
    if not LAYERS.is_file():
        fail(f"{LAYERS} missing: is PDK_ROOT right?")

    layout = db.Layout()
    layout.read(args.gds)
    if len(layout.top_cells()) != 1:
        fail(f"{args.gds} has {len(layout.top_cells())} top cells, one is expected")
    cell = layout.top_cell()

    # only the pin names of the top cell, not the device generator's labels
    for child in layout.each_cell():
        if child.cell_index() != cell.cell_index():
            for layer in layout.layer_indexes():
                for shape in list(child.shapes(layer).each(db.Shapes.STexts)):
                    child.shapes(layer).erase(shape)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.show_layout(layout, True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    bbox = cell.dbbox()
    if bbox.empty():
        fail(f"{args.gds}: {cell.name} is empty")
    bbox = bbox.enlarged(MARGIN * bbox.width(), MARGIN * bbox.width())
    height = max(1, round(args.width * bbox.height() / bbox.width()))

    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(args.png, args.width, height, 0, 1, 0, bbox, False)
    size = Path(args.png).stat().st_size
    if size > MAX_BYTES:
        fail(f"{args.png} is {size} bytes, above {MAX_BYTES}")
    print(f"wrote {args.png}, {args.width} x {height} px, {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
