"""Picture of the routed sequencer for the README: layout_png.py GDS PNG."""
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# Routing layers only, the power grid on top
styles = [
    ((8, 0), "Metal1", 0x9090ff, 2),
    ((10, 0), "Metal2", 0xd040d0, 0),
    ((30, 0), "Metal3", 0x20a020, 0),
    ((50, 0), "Metal4", 0xe08000, 0),
    ((67, 0), "Metal5", 0x008080, 0),
    ((126, 0), "TopMetal1", 0x808080, 1),
    ((134, 0), "TopMetal2", 0x404040, 1),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), name, colour, pattern in styles:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = pattern
    props.transparent = False
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image(png, 560, 560)
