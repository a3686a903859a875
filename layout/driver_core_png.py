# Generates doc/driver_core_layout.png from build/gds/driver_core.gds (make layout-png).
import os

import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(os.path.join("build", "gds", "driver_core.gds"), True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()

# Cuts and the upper straps hide the devices at this scale, so only devices and Metal1 to Metal4 show.
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (14, 0), (36, 0)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current().dup()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(layer, props)
    layer.next()

view.zoom_fit()
view.save_image(os.path.join("doc", "driver_core_layout.png"), 900, 820)
