# ============================================================================
# flow_png.py : picture of the routed calibration logic from its GDS
# ============================================================================
# Generates doc/cal_sar_layout.png (make flow-png) from the flow's 6_final.gds.
import sys

import klayout.lay as lay

# layer: colour, hollow
LAYERS = {
    (31, 0): (0xD8D8D8, True),    # NWell
    (1, 0): (0x40A040, False),    # Activ
    (5, 0): (0xC03030, False),    # GatPoly
    (8, 0): (0x3050D0, False),    # Metal1
    (10, 0): (0xD08020, False),   # Metal2
    (30, 0): (0x20A0A0, False),   # Metal3
    (50, 0): (0xA040C0, False),   # Metal4
    (67, 0): (0x808080, False),   # Metal5
    (126, 0): (0x905020, True),   # TopMetal1
    (134, 0): (0x606060, True),   # TopMetal2
}

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), (colour, hollow) in LAYERS.items():
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@{index + 1}"
    props.fill_color = props.frame_color = colour
    props.dither_pattern = 1 if hollow else 0
    props.transparent = False
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image(png, 700, 700)
print(f"wrote {png}")
