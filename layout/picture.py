# Generates doc/apura_core.png from build/gds/apura_core.gds (klayout -zz -r layout/picture.py)
import os
import pathlib

import pya

root = pathlib.Path(__file__).resolve().parent.parent
view = pya.LayoutView()
view.load_layout(str(root / "build/gds/apura_core.gds"), True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(str(root / "doc/apura_core.png"), 900, 800)
