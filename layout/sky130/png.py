# A picture of a layout for reports/: KLayout (klayout -zz -r png.py -rd gds=.. -rd cell=.. -rd out=..)
# with the kit's layer properties, all hierarchy levels shown, the cell fit to the frame.
import os
import pya

gds, cell, out = gds, cell, out          # noqa: F821  (set by -rd on the command line)
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
view = pya.LayoutView()
view.load_layout(gds, 0)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.select_cell(view.cellview(0).layout().cell(cell).cell_index(), 0)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(out, 900, 1600)
