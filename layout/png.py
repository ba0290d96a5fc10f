import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

for name in cells.split():  # noqa: F821  given by klayout -rd cells=...
    gds = os.path.join(ROOT, "build", "layout", name + ".gds")
    if not os.path.exists(gds):
        raise RuntimeError("missing %s, run make layout first" % gds)
    view = pya.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.box()
    scale = 1000 / max(box.width(), box.height())
    view.save_image(os.path.join(ROOT, "doc", "plots", "layout_%s.png" % name),
                    int(box.width() * scale), int(box.height() * scale))
