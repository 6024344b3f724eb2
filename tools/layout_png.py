"""Picture of a GDS with the kit's layer colours (klayout.lay)."""
import os
import sys

from klayout import lay

gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
view.save_image(png, 1000, 760)
