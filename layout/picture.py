import os

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
BLOCKS = ["core", "buffer", "hgdiv", "lshift", "refdac", "bias", "comparator"]
WIDTH = 600

# A small PNG of each drawn block for the README and the datasheet
for block in BLOCKS:
    gds = os.path.join(ROOT, "build", "layout", f"{block}.gds")
    if not os.path.exists(gds):
        raise SystemExit(f"{gds} is missing: run make layout")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, min(600, round(WIDTH * box.height() / box.width())))
    view.save_image(os.path.join(ROOT, "doc", f"{block}_layout.png"), WIDTH, height)
    print(f"doc/{block}_layout.png: {box.width():.2f} x {box.height():.2f} um")
