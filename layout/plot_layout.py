# ----------------------------------------------------------------------------
# plot_layout.py  small PNG of the drawn core
# ----------------------------------------------------------------------------
# Run from the project root: $PYTHON_EXE layout/plot_layout.py GDS PNG

import sys
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# wells, devices and the four metals, lowest first
layers = [((31, 0), 0xd8d8a0, 2), ((1, 0), 0x2e8b57, 0), ((5, 0), 0xd62728, 0), ((8, 0), 0x1f77b4, 0),
          ((10, 0), 0x9467bd, 0), ((30, 0), 0xff7f0e, 0), ((50, 0), 0x6b3e26, 0)]
view.clear_layers()
for (number, datatype), colour, pattern in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{number}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = pattern
    props.width = 0
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image(png, 1000, 780)
