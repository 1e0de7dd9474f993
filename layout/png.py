# Renders build/gds/vco.gds (from layout/vco.py) to doc/vco_layout.png
import os
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout("build/gds/vco.gds", True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image("doc/vco_layout.png", 900, 1400)
