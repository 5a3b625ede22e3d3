import sys
from pathlib import Path

# OTA stand-ins for the slew measure: a current-limited transconductor into vo, so that each edge
# ramps at its own limit over CL = 2 pF (12 uA/pF = 12 V/us).
TEMPLATE = """* Written by tests/cases/make_edge_standins.py; {about}.
.subckt {cell} {ports}
bout 0 vo i = max(min(1m * (v(inp) - v(inn)), {source}), -{sink})
rout vo vss 1G
rs vo vout 100
cout vo vss 5f
cin inn vss 5f
rsupply vdd vss 330k
rnb ibias nb 1k
rbias nb vss 1Meg
.ends {cell}
"""
RLCMFB = "vdd vss inp inn vo vout ibias en en_b"
CONVENTIONAL = "vdd vss inp inn vo ibias"
STANDINS = {
    "ota_fast_rise": ("ota_rlcmfb", RLCMFB, "24u", "8u", "SR+ = 12 V/us and SR- = 4 V/us"),
    "ota_fast_fall": ("ota_rlcmfb", RLCMFB, "8u", "24u", "SR+ = 4 V/us and SR- = 12 V/us"),
    "ota_incomplete": ("ota_rlcmfb", RLCMFB, "4u", "4u", "2 V/us on both edges, so a 0.4 V step takes 200 ns"),
    "conventional_slow": ("ota_conventional", CONVENTIONAL, "4u", "4u", "2 V/us on both edges"),
}


def main(folder):
    for name, (cell, ports, source, sink, about) in STANDINS.items():
        text = TEMPLATE.format(cell=cell, ports=ports, source=source, sink=sink, about=about)
        if cell == "ota_conventional":
            text = text.replace("rs vo vout 100\n", "")
        (Path(folder) / f"{name}.spice").write_text(text)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
