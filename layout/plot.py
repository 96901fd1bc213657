"""Draws doc/plots/ring_layout.png from build/layout/ring.gds."""
import os
import sys

import klayout.lay as lay

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SHOWN = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)}

source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ring.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/ring_layout.png"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, True)
view.load_layer_props(KIT)
view.max_hier()

# main layers only, so that the floor plan reads at this size
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.set_layer_properties(layers, node)
    layers.next()

view.zoom_fit()
box = view.active_cellview().cell.dbbox()
view.save_image(target, 1000, int(1000 * box.height() / box.width()))
