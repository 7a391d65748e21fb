# Layout snapshot for the documentation

import klayout.db as db
import klayout.lay as lay

GDS = "build/gds/line_ladder.gds"
PNG = "doc/line_ladder.png"

# Draw every layer with the kit's colours on white
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(GDS, 0)
view.load_layer_props(f"{db.Technology.technology_by_name('sg13g2').base_path()}/sg13g2.lyp")
view.max_hier()
view.zoom_fit()

# Keep the block's own aspect ratio
box = view.cellview(0).layout().top_cell().dbbox()
view.save_image(PNG, 1600, round(1600 * box.height() / box.width()))
print(f"snapshot: wrote {PNG}")
