"""PNG of a cell's GDS for a quick look."""

import sys

import klayout.db as db
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(sys.argv[1], True)
lyp = sys.argv[3] if len(sys.argv) > 3 else None
if lyp:
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 1600, 1000)
