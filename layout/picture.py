# One-shot core layout picture
#
# KLayout's layout view has a Python interface and no Tcl one, so this picture
# is the one generator in the project written in Python.

import os
import sys

import klayout.lay as lay

gds, lyp, png = sys.argv[1:4]
if not os.path.exists(gds):
    sys.exit(f"no layout in {gds}")

# Draw every level of the hierarchy in the kit's colours
view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Save a small picture
view.save_image(png, 600, 1000)
print(f"wrote {png}")
