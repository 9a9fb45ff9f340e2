# Render the drawn core to a small PNG: klayout -zz -r layout/picture.py
import os
import klayout.db as db
import klayout.lay as lay

root = os.environ.get("CORE_ROOT", ".")
gds = os.path.join(root, "build/layout/core.gds")
png = os.path.join(root, "doc/core_layout.png")
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 420)
