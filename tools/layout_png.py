# gds, props and png are set on the command line by klayout -rd.
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(props)
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(2, 2)
view.zoom_box(box)
width = 400
view.save_image(png, width, round(width * box.height() / box.width()))
