# Layout picture

import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
print(f"png: drawing {gds}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 800)
print(f"png: wrote {png}")
