# Mixer core picture
import os

import pya

gds = "build/layout/mixer_core.gds"
png = "doc/mixer_core_layout.png"
properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

# Show the drawn layers in the kit's colours
view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Write a small image for the documentation
view.save_image(png, 640, 768)
print(f"wrote {png}")
