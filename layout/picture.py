import os

import pya

# Renders build/gds/vic_core.gds with the kit's layer colours into doc/vic_core.png.
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "build", "gds", "vic_core.gds")
OUTPUT = globals().get("output") or os.path.join(ROOT, "doc", "vic_core.png")
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(SOURCE, True)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(OUTPUT, 1400, 340)
print(f"{OUTPUT} from {SOURCE}")
