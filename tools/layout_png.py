"""Draw a GDS cell to a PNG with the kit's layer colours: layout_png.py GDS CELL PNG [WIDTH]"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, cell, png, width=900):
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(gds):
        sys.exit(f"no layout at {gds}")
    if not os.path.isfile(layers):
        sys.exit(f"no layer properties at {layers}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    if top is None:
        sys.exit(f"no cell {cell} in {gds}")
    view.select_cell(top.cell_index(), index)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()

    box = top.dbbox()
    height = max(1, round(width*box.height()/box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        sys.exit(__doc__)
    main(*sys.argv[1:4], *(int(value) for value in sys.argv[4:]))
