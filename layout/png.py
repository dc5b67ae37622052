# Picture of a GDS layout for the documents: python3 layout/png.py GDS PNG
import sys
import klayout.db as db
import klayout.lay as lay
gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.max_hier()
view.add_missing_layers()
view.zoom_fit()
view.save_image(png, 900, 1100)
