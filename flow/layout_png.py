# KLayout (klayout -zz -r): draw the routing of a GDS to a PNG, given -rd gds=, lyp=, png=
import pya

ROUTING = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()

# metal 1 to 5 only, so that the cells' insides don't hide the wiring
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in ROUTING
    view.set_layer_properties(layers, node)
    layers.next()

view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(png, 700, 700)
