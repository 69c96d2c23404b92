"""Layout plot: draws a GDS with the PDK's layer colours into a small PNG."""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()

# fills and markers hide the devices at this size
hidden = {"areaid", "boundary", "prBoundary", "pwell", "hvtp", "lvtn", "npc", "nsdm", "psdm", "cfom", "cp1m"}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if any(name in props.name for name in hidden):
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

view.save_image(png, 900, 900)
