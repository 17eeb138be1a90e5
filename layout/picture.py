import os

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# A small PNG of the drawn core for the README and the datasheet
view = lay.LayoutView()
view.load_layout(os.path.join(ROOT, "build", "layout", "core.gds"), True)
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()
view.save_image(os.path.join(ROOT, "doc", "core_layout.png"), 900, 700)
