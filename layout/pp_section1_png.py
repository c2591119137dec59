# Picture of build/layout/pp_section1.gds for doc/pp_section1.png, run by klayout -zz -r
# (KLayout scripts are Python or Ruby, so this one step is not Tcl)
import pya

view = pya.LayoutView()
view.load_layout("build/layout/pp_section1.gds", True)
view.max_hier()
view.set_config("background-color", "#ffffff")
extent = view.cellview(0).layout().top_cell().dbbox().enlarged(10, 10)
view.zoom_box(extent)
view.save_image("doc/pp_section1.png", 1600, int(1600 * extent.height() / extent.width()))
