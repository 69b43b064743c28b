# Draw a PNG of a GDS with the kit's layer colours, for the datasheet.
#   klayout -zz -r scripts/plot_layout.py -rd gds=build/layout/pc_core.gds -rd png=doc/pc_core_layout.png
# Generated picture: doc/pc_core_layout.png is written by this script from the layout that
# layout/pc_core.tcl draws.
import os
import pya

gds, png = gds, png  # noqa: F821 (given with -rd)
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)
print(f"plot_layout: {png}")
