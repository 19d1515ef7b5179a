# ==========================================================================================
# layout_png.py: generated PNG picture of a GDS cell
# ==========================================================================================

import argparse
import glob
import os
import sys

# The klayout module is in the Python of $PYTHON_EXE, not in the project's venv.
import klayout.db as db
import klayout.lay as lay

MAX_BYTES = 200_000

# fixed palette by GDS layer, for a kit without a .lyp
PALETTE = {
    (64, 20): 0x8080FF,   # nwell
    (65, 20): 0x40C040,   # diff
    (65, 44): 0x40C040,   # tap
    (66, 20): 0xE03030,   # poly
    (66, 44): 0x606060,   # licon
    (67, 20): 0xB070E0,   # li1
    (67, 44): 0x404040,   # mcon
    (68, 20): 0x3070FF,   # met1
    (68, 44): 0x303030,   # via
    (69, 20): 0xE040E0,   # met2
    (70, 20): 0x40E0E0,   # met3
    (75, 20): 0xFFC000,   # hvi, thick oxide
    (89, 44): 0xC0C0C0,   # capm
}
for metal in (67, 68, 69, 70):
    for purpose in (5, 16):
        PALETTE[(metal, purpose)] = PALETTE[(metal, 20)]   # labels and pins like their metal
OTHER_COLOURS = [0xA0A000, 0x00A0A0, 0xA000A0, 0x808080, 0xFF8040, 0x40FF80]


def kit_layer_properties():
    """The kit's .lyp under $PDK_ROOT, or None."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    found = sorted(glob.glob(os.path.join(root, "sky130A", "libs.tech", "klayout", "**", "*.lyp"),
                             recursive=True))
    return found[0] if found else None


def apply_palette(view, layout):
    """One layer entry a GDS layer, coloured from PALETTE."""
    view.clear_layers()
    spare = 0
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        colour = PALETTE.get((info.layer, info.datatype))
        if colour is None:
            colour = OTHER_COLOURS[spare % len(OTHER_COLOURS)]
            spare += 1
        node = lay.LayerPropertiesNode()
        node.source = f"{info.layer}/{info.datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5
        view.insert_layer(view.end_layers(), node)


def render(gds, png, cell_name):
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    layout = view.cellview(0).layout()
    cell = layout.cell(cell_name) if cell_name else layout.top_cell()
    if cell is None:
        sys.exit(f"layout_png: no cell {cell_name} in {gds}")
    view.active_cellview().cell = cell
    view.max_hier()

    properties = kit_layer_properties()
    if properties:
        view.load_layer_props(properties)
        view.add_missing_layers()
    else:
        apply_palette(view, layout)
    view.zoom_fit()

    # Stipples compress poorly, so the picture shrinks until it fits the size limit.
    width = 1600
    while width >= 200:
        box = cell.dbbox()
        height = max(200, int(width * box.height() / max(box.width(), 1e-3)))
        view.save_image_with_options(png, width, min(height, 2 * width), 0, 0, 0,
                                     db.DBox(), False)
        if os.path.getsize(png) < MAX_BYTES:
            return properties
        width = int(width * 0.8)
    sys.exit(f"layout_png: {png} stays above {MAX_BYTES} bytes")


def main():
    parser = argparse.ArgumentParser(description="Picture of a GDS cell in the kit's layer colours")
    parser.add_argument("gds", nargs="?", default="build/layout/wak_active_diode.gds")
    parser.add_argument("png", nargs="?", default="doc/wak_active_diode_layout.png")
    parser.add_argument("--cell", default="wak_active_diode")
    arguments = parser.parse_args()

    if not os.path.isfile(arguments.gds):
        sys.exit(f"layout_png: no layout {arguments.gds} (make layout first)")
    properties = render(arguments.gds, arguments.png, arguments.cell)
    colours = properties if properties else "a fixed palette"
    print(f"layout_png: wrote {arguments.png}, {os.path.getsize(arguments.png)} bytes, "
          f"colours from {colours}")


if __name__ == "__main__":
    main()
