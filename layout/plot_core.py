#!/usr/bin/env python3
"""Picture of the drawn core for the README: doc/s2i_core_layout.png (generated; committed).

    $PYTHON_EXE layout/plot_core.py build/layout/s2i_core.gds doc/s2i_core_layout.png

Draws the GDS with the kit's layer colours, implant and threshold layers hidden so that wells,
diffusion, poly and metals stay readable.
"""
import os
import sys

import klayout.lay as lay

HIDDEN = {(93, 44), (94, 20), (95, 20), (125, 44)}    # nsdm, psdm, npc, lvtn

gds, png = sys.argv[1], sys.argv[2]
kit = os.environ.get("PDK_ROOT", "/opt/pdk")
view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(kit, "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    if (node.source_layer, node.source_datatype) in HIDDEN:
        node.visible = False
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 1100, 760)
print(f"wrote {png}")
