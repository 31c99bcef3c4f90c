# ------------------------------------------------------------------------------
# layout_png.py  picture of a drawn block for the documents
# ------------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: layout_png.py BLOCK.gds OUT.png")

view = lay.LayoutView()
view.load_layout(sys.argv[1])
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
box = view.active_cellview().cell.dbbox()
view.zoom_box(box.enlarged(0.06 * box.width(), 0.03 * box.height()))
view.save_image(sys.argv[2], 1000, 760)
print(f"wrote {sys.argv[2]}")
