# Generates doc/kw_ivs_layout.png from build/layout/kw_ivs.gds (make layout first).
# Run with KLayout's Python: $PYTHON_EXE scripts/layout_png.py
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/kw_ivs.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/kw_ivs_layout.png"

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

print(f"reading {gds}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
layout = view.cellview(index).layout()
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
view.save_image_with_options(png, 900, 700, 0, 0, 0, db.DBox(), False)
