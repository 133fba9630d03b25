# renders the drawn core to doc/npath_core_layout.png
# usage: klayout -b -r doc/npath_core_layout.py (from the project root, after make layout)
import os
import klayout.lay as lay

gds = "build/layout/npath_core.gds"
image = "doc/npath_core_layout.png"
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(image, 900, 700)
