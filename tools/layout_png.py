"""Picture of a drawn layout from its GDS, gm1 unless --top names another top cell."""

import argparse
import os
import sys

import klayout.lay as lay

# layers shown, drawn over one another in this order, with SalBlock (28/0) marking the poly resistors
SHOWN = ["1/0", "31/0", "5/0", "28/0", "8/0", "10/0", "30/0", "50/0", "67/0", "36/0", "126/0"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--top", default="gm1", help="top cell to draw (default gm1)")
    options = parser.parse_args()
    if not os.path.isfile(options.gds):
        print(f"layout_png: no file {options.gds}")
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    try:
        index = view.load_layout(options.gds, True)
    except RuntimeError as error:
        print(f"layout_png: cannot read {options.gds}: {error}")
        return 1
    layout = view.cellview(index).layout()
    if not layout.has_cell(options.top):
        print(f"layout_png: {options.gds} has no cell {options.top}")
        return 1
    view.select_cell(layout.cell(options.top).cell_index(), index)

    # layer colours and fills from the kit's layer properties
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    shown = 0
    for node in view.each_layer():
        visible = f"{node.source_layer}/{node.source_datatype}" in SHOWN
        node.visible = visible
        shown += visible
    if not shown:
        print("layout_png: none of the shown layers is in the layer list")
        return 1

    view.max_hier()
    view.zoom_fit()
    box = layout.cell(options.top).dbbox()
    height = max(1, round(options.width * box.height() / box.width()))
    print(f"layout_png: {options.top} {box.width():.1f} x {box.height():.1f} um, {shown} layers, {options.width} x {height} pixels")
    view.save_image(options.png, options.width, height)
    print(f"layout_png: wrote {options.png} ({os.path.getsize(options.png) // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
