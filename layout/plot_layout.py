#=======================================================================
# plot_layout.py  PNG of the core layout for the datasheet
#=======================================================================
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 720)
print(f"plot_layout: wrote {png}")
