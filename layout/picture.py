# =============================================================================
# picture.py          PNG of a drawn cell for the docs
# =============================================================================
# Run as: klayout -zz -r layout/picture.py -rd gds=GDS -rd png=PNG
# -rd width=W -rd height=H. It writes doc/gigota_core.png and doc/gigota.png.

import pya

# SKY130 GDS layer, datatype: fill colour
COLOURS = {
    (64, 20): 0xc8e6ff,   # n-well
    (65, 20): 0x30b030,   # diffusion
    (66, 20): 0xd02020,   # poly
    (67, 20): 0x8080ff,   # local interconnect
    (68, 20): 0x2040e0,   # metal 1
    (69, 20): 0xd040d0,   # metal 2
    (70, 20): 0x20c0c0,   # metal 3
    (71, 20): 0xf0a000,   # metal 4
    (72, 20): 0x804000,   # metal 5
    (89, 44): 0x808000,   # MIM capacitor
}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    key = (props.source_layer, props.source_datatype)
    props.visible = key in COLOURS
    if props.visible:
        props.fill_color = COLOURS[key]
        props.frame_color = COLOURS[key]
        props.dither_pattern = 5 if key[0] >= 69 else 1
    view.set_layer_properties(layer, props)
    layer.next()
view.zoom_fit()
view.save_image(png, int(width), int(height))
