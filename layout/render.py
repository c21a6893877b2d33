"""Picture of the drawn signal loop, both cells side by side, for doc/signal_loop_layout.png.

Run from the project's root after `make layout`:  klayout -zz -r layout/render.py
"""
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROPERTIES = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
CELLS = ("ota", "sccore")
OUT = os.path.join(ROOT, "doc", "signal_loop_layout.png")

# both cells in one layout, the second to the right of the first
layout = pya.Layout()
top = layout.create_cell("signal_loop")
x = 0
for name in CELLS:
    part = pya.Layout()
    part.read(os.path.join(ROOT, "build", "gds", name + ".gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(part.top_cell())
    box = cell.bbox()
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x - box.left, -box.bottom)))
    x += box.width() + 20000

path = os.path.join(ROOT, "build", "gds", "signal_loop_view.gds")
layout.write(path)

view = pya.LayoutView()
view.load_layout(path, False)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image_with_options(OUT, 1600, 800, 0, 0, 0, pya.DBox(), False)
os.remove(path)
print("wrote %s (%d bytes)" % (OUT, os.path.getsize(OUT)))
