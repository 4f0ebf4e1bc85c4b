import os

import klayout.db as db
import klayout.lay as lay

GDS = os.environ.get("GDS", "build/gds/core.gds")
PNG = os.environ.get("PNG", "doc/plots/core_layout.png")
TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = int(os.environ.get("WIDTH", "1000"))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, True)
view.load_layer_props(TECH)
view.max_hier()

cell = view.active_cellview().cell
box = cell.dbbox()
height = int(WIDTH * box.height() / box.width())
view.zoom_box(box.enlarged(1, 1))

os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, WIDTH, height)

name = cell.name
print(f"{name} width = {box.width():.2f} um")
print(f"{name} height = {box.height():.2f} um")
print(f"{name} area = {box.width() * box.height():.0f} um2")
