"""Render the drawn blocks of build/gds/ side by side to doc/layout.png with the kit's layer colours."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LYP = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
BLOCKS = ["ota_core", "trim_dac", "comparator", "input_switch", "feedback", "bias"]
GAP = 10.0              # um between blocks
HIDDEN = {(63, 0), (51, 0), (52, 0), (40, 0), (32, 0), (128, 0)}      # text and marker layers
NAMES = (235, 0)        # a layer of its own for the block names

width = int(sys.argv[1]) if len(sys.argv) > 1 else 1600
png = os.path.join(ROOT, "doc", "layout.png")

# one layout with every block placed left to right, bottoms aligned, each named below
sheet = db.Layout()
sheet.dbu = 0.001
top = sheet.create_cell("sonzero_blocks")
names = sheet.layer(*NAMES)
x = 0.0
for block in BLOCKS:
    part = db.Layout()
    part.read(os.path.join(ROOT, "build", "gds", f"{block}.gds"))
    cell = sheet.create_cell(block)
    cell.copy_tree(part.top_cell())
    box = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    text = db.DText(block, db.DTrans(x + box.width() / 2, -8.0))
    text.size = 6.0
    text.halign = db.HAlign.HAlignCenter
    top.shapes(names).insert(text)
    x += box.width() + GAP
path = os.path.join(ROOT, "build", "gds", "sonzero_blocks.gds")
sheet.write(path)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "6")
view.set_config("text-color", "#000000")
view.set_config("apply-text-trans", "true")
view.load_layout(path, True)
view.load_layer_props(LYP)
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    if (node.source_layer, node.source_datatype) in HIDDEN:
        node.visible = False
    it.next()
names_node = lay.LayerPropertiesNode()
names_node.source = f"{NAMES[0]}/{NAMES[1]}"
names_node.fill_color = names_node.frame_color = 0x000000
view.insert_layer(view.end_layers(), names_node)
box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 12.0)
view.save_image_with_options(png, width, int(width * box.height() / box.width()), 0, 0, 0, box, False)
print(f"wrote {os.path.relpath(png, ROOT)} ({os.path.getsize(png) // 1024} kB)")
