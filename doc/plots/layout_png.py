# ============================================================================
# layout_png.py : picture of the core layout from its GDS
# ============================================================================
# Generates doc/core_layout.png (make layout-png) from build/layout/core.gds.
import sys

import klayout.lay as lay

# layer: colour
LAYERS = {
    (1, 0): 0x40A040,    # Activ
    (5, 0): 0xC03030,    # GatPoly
    (8, 0): 0x3050D0,    # Metal1
    (10, 0): 0xD08020,   # Metal2
    (30, 0): 0x20A0A0,   # Metal3
    (50, 0): 0xA040C0,   # Metal4
    (67, 0): 0x808080,   # Metal5
    (36, 0): 0xE0C000,   # MIM
    (126, 0): 0x905020,  # TopMetal1
    (31, 0): 0xB0B0B0,   # NWell
}



def draw(gds, png, layers, width, height):
    """Each listed layer of the GDS in its colour, (colour, hollow) a layer, as a PNG."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), (colour, hollow) in layers.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = 1 if hollow else 0
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"wrote {png}")


if __name__ == "__main__":
    draw(sys.argv[1], sys.argv[2], {key: (colour, key[0] in (67, 126, 31)) for key, colour in LAYERS.items()}, 1000, 700)
