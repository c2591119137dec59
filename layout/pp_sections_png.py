# Pictures of build/layout/pp_section1.gds and pp_section2.gds for doc/, run by klayout -zz -r
# (KLayout scripts are Python or Ruby, so this one step is not Tcl)
import pya

for cell in ("pp_section1", "pp_section2"):
    view = pya.LayoutView()
    view.load_layout("build/layout/%s.gds" % cell, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    extent = view.cellview(0).layout().top_cell().dbbox().enlarged(10, 10)
    view.zoom_box(extent)
    view.save_image("doc/%s.png" % cell, 800, int(800 * extent.height() / extent.width()))
