import pya

gds = globals().get("gds", "build/gds/core.gds")
png = globals().get("png", "doc/core_layout.png")

colours = {
    (64, 20): 0x9a7d0a, (65, 20): 0x2e8b57, (65, 44): 0x20b2aa, (66, 20): 0xd03030,
    (67, 20): 0x8a7fd6, (68, 20): 0x3060e0, (69, 20): 0xc040c0, (70, 20): 0x30b0b0,
    (71, 20): 0xe09020, (89, 44): 0x606060, (86, 20): 0x9090a0, (125, 44): 0xd0d040,
}

view = pya.LayoutView()
view.load_layout(gds, False)
view.max_hier()
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    key = (props.source_layer, props.source_datatype)
    props.visible = key in colours
    if props.visible:
        props.fill_color = props.frame_color = colours[key]
        props.dither_pattern = 5 if key in ((70, 20), (71, 20), (89, 44)) else 1
    view.set_layer_properties(layers, props)
    layers.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 800, 800)
