# tm_ped layout picture

import os

import klayout.db as db
import klayout.lay as lay

GDS = os.environ.get("TM_PED_GDS", "build/gds/tm_ped.gds")
PNG = os.environ.get("TM_PED_PNG", "doc/tm_ped_layout.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# load the cell with the kit's layer colours
view = lay.LayoutView()
view.load_layout(GDS)
if os.path.exists(LYP):
    view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# write a strip as wide as the cell's aspect ratio allows
box = view.active_cellview().cell.dbbox()
width = 1600
height = max(200, int(width * box.height() / box.width()) + 40)
view.save_image(PNG, width, height)
print(f"tm_ped_png: wrote {PNG}, {width} x {height} pixels, cell {box.width():.1f} x {box.height():.1f} um")
