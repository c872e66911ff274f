# INV_X1
from gravel.cell import Device, scaled

NAME = "INV_X1"
SITES = 3
LEF_CLASS = "CORE"
PINS = {"A": "input", "Y": "output"}
FUNCTION = {"Y": "!A"}

# Sizes
# L stays at the minimum 0.13 um until the energy-versus-L sweep picks a length.
# The NMOS at 0.42 um is the narrowest width with the kit's full contact column pitch
# margin, and it keeps input capacitance about 0.6 of sg13g2_inv_1's (NMOS 0.74, PMOS 1.12).
# The PMOS is about 1.5 times wider, the kit's own ratio, so rise and fall delays are near
# equal. At 0.64 um the PMOS contact count of the kit's construction is 1, where the count
# without the endcap term would be 2.
L = 0.13
WN = 0.42
WP = 0.64


def circuit(l=L, scale=1.0):
    return [
        Device("MN", "nmos", drain="Y", gate="A", source="VSS", w=scaled(WN, scale), l=l),
        Device("MP", "pmos", drain="Y", gate="A", source="VDD", w=scaled(WP, scale), l=l),
    ]


def draw(cell, l=L, scale=1.0):
    cell.frame()

    # Stacks, output on the right
    nmos, pmos = cell.stack_pair(
        [("VSS",), ("gate", "A"), ("Y",)],
        [("VDD",), ("gate", "A"), ("Y",)],
        scaled(WN, scale), scaled(WP, scale), l)

    # Wiring
    a = cell.gate_pad(nmos.gates[0], side="left")
    cell.to_rails()
    y = cell.join("Y")

    # Pins
    cell.pin("A", a)
    for box in y:
        cell.pin("Y", box)
