# generates doc/tqp_core.png from the built GDS with the kit's layer colours (make layout-png)
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# implants and well markers hide the devices at this scale
for layer in view.each_layer():
    if layer.source_layer in (64, 93, 94, 95, 81, 235) and layer.source_datatype in (5, 16, 20, 44, 4):
        layer.visible = layer.source_layer == 64 and layer.source_datatype == 20

box = view.active_cellview().cell.dbbox()
width = 1600
view.zoom_fit()
view.save_image(png, width, round(width * box.height() / box.width()) + 20)
