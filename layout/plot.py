# A small PNG of the drawn core for the datasheet, from the GDS that layout/bp_vcdl.py writes.
#   $PYTHON_EXE layout/plot.py [build/layout/bp_vcdl.gds] [docs/bp_vcdl_layout.png]
# Kit layer colours (sg13g2.lyp); fill layers, text and markers hidden so that the wiring shows.
import os
import sys
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/bp_vcdl.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "docs/bp_vcdl_layout.png"
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (31, 0)}

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
box = view.cellview(0).cell.dbbox()
width = 1600                                    # the core is a long row: keep its aspect
view.save_image(png, width, int(width * box.height() / box.width()) + 40)
print("wrote", png, os.path.getsize(png), "bytes")
