# Generates doc/CELL_layout.png from build/layout/CELL.gds for the drawn cells (make layout first).
# Run with KLayout's Python: $PYTHON_EXE scripts/layout_png.py [CELL ...]
import sys

import klayout.db as db
import klayout.lay as lay

# Image size of each cell in pixels, close to its aspect ratio
SIZES = {"kw_ivs": (900, 700), "kw_pkd": (1400, 320)}

cells = sys.argv[1:] or list(SIZES)

# Layers shown, with their colours
layers = [
    ((31, 0), 0x80c080, "NWell"),
    ((1, 0), 0x00a000, "Activ"),
    ((5, 0), 0xd02020, "GatPoly"),
    ((8, 0), 0x4060ff, "Metal1"),
    ((10, 0), 0xc040c0, "Metal2"),
    ((30, 0), 0x20c0c0, "Metal3"),
    ((50, 0), 0xe0a000, "Metal4"),
    ((67, 0), 0x909090, "Metal5"),
    ((36, 0), 0xff8040, "MIM"),
    ((126, 0), 0x604020, "TopMetal1"),
]


def render(cell):
    gds = f"build/layout/{cell}.gds"
    png = f"doc/{cell}_layout.png"
    width, height = SIZES.get(cell, (900, 700))

    print(f"reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    for (layer, datatype), colour, name in layers:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 2
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    print(f"writing {png}")
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)


for cell in cells:
    render(cell)
