# ==============================================================================
# plot_layout.py   Picture of a drawn cell from its GDS
# ==============================================================================
# Usage: $PYTHON_EXE scripts/plot_layout.py CELL.gds OUTPUT.png ?WIDTH HEIGHT?

import sys

import klayout.lay as lay

gds, png = sys.argv[1:3]
width, height = (int(value) for value in sys.argv[3:5]) if len(sys.argv) > 3 else (640, 1400)
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, 0)
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
