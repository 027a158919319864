"""Draws doc/layout.png from the core's GDS (make layout-plot)."""

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ingamp_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png"
if not os.path.isfile(gds):
    sys.exit(f"layout_png: {gds} does not exist; make layout writes it")

view = lay.LayoutView()
view.load_layout(gds, True)
properties = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if os.path.isfile(properties):
    view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# image in the core's own aspect, 1200 pixels wide
box = view.active_cellview().cell.dbbox()
height = max(200, min(1200, round(1200 * box.height() / box.width()) + 40))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(png, 1200, height)
print(f"wrote {png}")
