"""Render build/gds/ota_core.gds to doc/ota_core_layout.png with the kit's layer colours (KLayout's LayoutView)."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LYP = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
gds = os.path.join(ROOT, "build", "gds", "ota_core.gds")
png = os.path.join(ROOT, "doc", "ota_core_layout.png")
width = int(sys.argv[1]) if len(sys.argv) > 1 else 1600

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(LYP)
view.max_hier()
hidden = {(63, 0), (51, 0), (52, 0), (40, 0), (32, 0), (128, 0)}      # text and marker layers
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
    it.next()
box = view.active_cellview().layout().top_cell().dbbox().enlarged(1.0, 1.0)
view.save_image_with_options(png, width, int(width * box.height() / box.width()), 0, 0, 0, box, False)
print(f"wrote {os.path.relpath(png, ROOT)} ({os.path.getsize(png) // 1024} kB)")
