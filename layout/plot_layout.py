# Writes doc/img/LEAF_layout.png, the picture of a leaf's layout, from the GDS that
# `make layout` builds. Run by `make layout-png` as
#   klayout -zz -r layout/plot_layout.py -rd gds=build/layout/pintherm_frontend.gds -rd png=doc/img/pintherm_frontend_layout.png
# Only the layers that show the plan are drawn: wells, diffusion, poly, li, metal 1 to 4 and the MIM plate.
import pya

GDS = globals().get("gds", "build/layout/pintherm_frontend.gds")
PNG = globals().get("png", "doc/img/pintherm_frontend_layout.png")

# (layer, datatype): (name, colour, dither pattern)
LAYERS = {
    (64, 20): ("nwell", 0x8fb8e8, 9),
    (65, 20): ("diff", 0x2ca02c, 5),
    (65, 44): ("tap", 0x1f7a1f, 5),
    (66, 20): ("poly", 0xd62728, 5),
    (67, 20): ("li1", 0x9467bd, 12),
    (68, 20): ("met1", 0x1f3fbf, 3),
    (69, 20): ("met2", 0xe377c2, 10),
    (70, 20): ("met3", 0x17becf, 11),
    (71, 20): ("met4", 0xff7f0e, 13),
    (89, 44): ("capm", 0x8c564b, 2),
}

view = pya.LayoutView()
view.load_layout(GDS, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.set_config("default-text-size", "1.5")
view.clear_layers()
layout = view.cellview(0).layout()
for (number, datatype), (name, colour, dither) in LAYERS.items():
    properties = pya.LayerPropertiesNode()
    properties.source = f"{number}/{datatype}@1"
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = dither
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)
for number in (68, 69, 70):  # port and net labels
    properties = pya.LayerPropertiesNode()
    properties.source = f"{number}/5@1"
    properties.frame_color = 0x000000
    view.insert_layer(view.end_layers(), properties)
view.zoom_fit()
view.save_image(PNG, 1000, 900)
print(f"wrote {PNG}")
