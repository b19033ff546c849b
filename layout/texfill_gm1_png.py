# klayout -b -r layout/texfill_gm1_png.py -rd gds=build/layout/texfill_gm1.gds -rd png=doc/img/texfill_gm1_layout.png
import pya

# layer, datatype, colour, solid fill
shown = [
    (64, 18, "#d9d9d9", True),    # deep n-well
    (64, 20, "#fff2cc", True),    # n-well
    (65, 20, "#2ca02c", True),    # diffusion
    (65, 44, "#98df8a", True),    # tap
    (66, 20, "#d62728", True),    # poly
    (68, 20, "#1f77b4", False),   # metal1
    (69, 20, "#e377c2", False),   # metal2
    (70, 20, "#17becf", False),   # metal3
    (71, 20, "#8c564b", False),   # metal4
    (89, 44, "#ff7f0e", True),    # MIM top plate
]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.clear_layers()
for layer, datatype, colour, solid in shown:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = 0 if solid else 1
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 1300)
