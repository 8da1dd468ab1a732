# ==============================================================================
# render.py
# PNG picture of one GDS cell
# ==============================================================================

import argparse
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    parser = argparse.ArgumentParser(description="Render a GDS cell to PNG with the kit's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="cell to show (default: the top cell)")
    parser.add_argument("--width", type=int, default=1200, help="picture width in pixels")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"render.py: no GDS at {args.gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    layout = view.cellview(0).layout()

    properties = os.path.join(os.environ.get("PDK_ROOT", ""), LAYER_PROPERTIES)
    if not os.path.isfile(properties):
        sys.exit(f"render.py: no layer properties at {properties}")
    view.load_layer_props(properties)

    cell = layout.cell(args.cell) if args.cell else layout.top_cell()
    if cell is None:
        sys.exit(f"render.py: {args.gds} has no cell {args.cell}")
    view.select_cell(cell.cell_index(), 0)
    view.max_hier()

    box = cell.dbbox()
    box = box.enlarged(0.02 * max(box.width(), box.height()))
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main()
