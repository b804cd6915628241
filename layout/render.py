import os

import klayout.lay as lay

GDS = "build/gds/rx_afe.gds"
PNG = "doc/rx_afe_layout.png"
WIDTH = 640

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
view.save_image(PNG, WIDTH, round(WIDTH * box.height() / box.width()))
