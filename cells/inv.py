# INV_X1
from gravel.cell import Device, scaled
from gravel.wiring import Pad

NAME = "INV_X1"
SITES = 3
LEF_CLASS = "CORE"
PINS = {"A": "input", "Y": "output"}
FUNCTION = {"Y": "!A"}

# Sizes
# L stays at the 0.13 um minimum until the energy-versus-L sweep picks a length.
# The gate widths add up to 57 % of sg13g2_inv_1's (NMOS 0.74 um, PMOS 1.12 um), so the
# input capacitance, and the energy spent to switch it, are lower. The PMOS keeps the kit
# inverter's width ratio of about 1.5. Whether the delay stays within twice the kit cell's
# is for the energy study to show. At 0.64 um the endcap-aware PMOS contact count is 1
# where the count without the endcap term is 2, so the pmos_endcap fault shows here.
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

    # Stacks, output on the right and in one column, so a narrow NMOS gate sits off the PMOS gate
    cell.stack_pair(
        [("VSS",), ("gate", "A"), ("Y",)],
        [("VDD",), ("gate", "A"), ("Y",)],
        scaled(WN, scale), scaled(WP, scale), l, line_up=("Y",))

    # Wiring
    wires = cell.wiring
    wires.to_rails()
    y = wires.join("Y", track=2)
    pads = wires.gate_pads(Pad("A", track=1))

    # Pins
    cell.pin("A", pads["A"])
    for box in y:
        cell.pin("Y", box)
