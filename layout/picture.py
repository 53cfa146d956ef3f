#!/usr/bin/env python3
"""Picture of a GDS with the kit's layer colours: picture.py LAYOUT.gds OUT.png"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(sys.argv[1], True)
view.load_layer_props(LAYER_PROPERTIES)
view.set_config("text-visible", "false")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image_with_options(sys.argv[2], 1400, 1200, 0, 0, 0, db.DBox(), False)
