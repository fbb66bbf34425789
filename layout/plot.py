# Render a GDS to PNG with KLayout in batch mode and the kit's layer colours.
# klayout -zz -r layout/plot.py -rd gds=build/gds/core.gds -rd png=doc/img/core_layout.png [-rd size=900]

import os

import klayout.db as db
import klayout.lay as lay

gds = globals().get("gds", "build/gds/core.gds")
png = globals().get("png", "doc/img/core_layout.png")
size = int(globals().get("size", "900"))
props = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
# no texts: the kit's npn13G2 and PCells carry their own, which cover the arrays at this scale
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(props)
view.max_hier()
view.zoom_fit()

layout = view.cellview(0).layout()
box = layout.top_cell().dbbox()
height = max(1, round(size * box.height() / box.width()))
view.save_image(png, size, height)
