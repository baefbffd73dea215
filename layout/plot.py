"""Layout picture of a GDS cell for the documents (run with klayout -zz -r)."""
import klayout.db as db
import klayout.lay as lay

# gds and png come from klayout -rd
layers = {  # GDS layer/datatype: name, colour
    (64, 20): ("nwell", 0xa0a0ff), (65, 20): ("diff", 0x40c040), (66, 20): ("poly", 0xff4040),
    (67, 20): ("li", 0x9050ff), (68, 20): ("met1", 0x4080ff), (69, 20): ("met2", 0xff80c0),
    (70, 20): ("met3", 0x60e0e0), (89, 44): ("capm", 0xe0a040), (71, 20): ("met4", 0xc0c040),
}
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), (name, colour) in layers.items():
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image(png, 1400, 700)
