# Renders build/layout/vouqa_core.gds into doc/layout.png for the datasheet: klayout -zz -r layout/picture.py
import os

import klayout.db as db
import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "layout", "vouqa_core.gds")
if not os.path.isfile(gds):
    raise SystemExit(f"picture: {gds} is missing, run make layout first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.max_hier()

# the kit's layer properties, when present, give the customary colours
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                          "sg13g2.lyp")
if os.path.isfile(properties):
    view.load_layer_props(properties)
view.zoom_fit()
view.save_image(os.path.join(root, "doc", "layout.png"), 700, 1100)
print("picture: doc/layout.png")
