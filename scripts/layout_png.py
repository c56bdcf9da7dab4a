# Generates the layout pictures doc/CELL.png from build/layout/CELL.gds, for each cell named

import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
WIDTH = 640

# Drawn layers to show, as (layer, datatype): n-well, diffusion, tap, poly, contacts, li, metals 1 to
# 4 with their vias, the MIM capacitor and the thick-oxide marker. Implants and the other markers
# would hide the devices.
SHOWN = {
    (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
    (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (75, 20), (89, 44),
}


def draw(cell):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    png = ROOT / "doc" / f"{cell}.png"

    # Check the inputs
    if not gds.is_file():
        sys.exit(f"layout_png: {gds.relative_to(ROOT)} is not built")
    print(f"layout_png: reading {gds.relative_to(ROOT)}")

    # Load the layout with the PDK's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    # Hide every layer but the drawn ones
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layer.next()

    # Write the picture at the cell's own aspect ratio
    view.zoom_fit()
    outline = view.active_cellview().cell.dbbox()
    height = round(WIDTH * outline.height() / outline.width())
    png.parent.mkdir(exist_ok=True)
    view.save_image(str(png), WIDTH, height)
    print(f"layout_png: wrote {png.relative_to(ROOT)}, {png.stat().st_size // 1024} kB")


for name in sys.argv[1:] or ["fanout_array"]:
    draw(name)
