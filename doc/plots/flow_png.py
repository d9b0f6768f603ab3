# ============================================================================
# flow_png.py : picture of the routed calibration logic from its GDS
# ============================================================================
# Generates doc/cal_sar_layout.png (make flow-png) from the flow's 6_final.gds.
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from layout_png import draw  # noqa: E402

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

if __name__ == "__main__":
    draw(sys.argv[1], sys.argv[2], LAYERS, 700, 700)
