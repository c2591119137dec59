# Picture of build/layout/pp_bias.gds for doc/pp_bias_layout.png, run by klayout -zz -r
# (KLayout scripts are Python or Ruby, so this one step is not Tcl)
import pya

view = pya.LayoutView()
view.load_layout("build/layout/pp_bias.gds", True)
view.max_hier()
view.set_config("background-color", "#ffffff")
extent = view.cellview(0).layout().top_cell().dbbox().enlarged(5, 5)
view.zoom_box(extent)
view.save_image("doc/pp_bias_layout.png", 800, int(800 * extent.height() / extent.width()))
