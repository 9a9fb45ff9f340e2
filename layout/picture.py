# Render the drawn core to a small PNG: klayout -zz -r layout/picture.py
import os
import klayout.lay as lay

gds = "build/layout/core.gds"
png = "doc/core_layout.png"
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("text-visible", "false")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1400, 250)
