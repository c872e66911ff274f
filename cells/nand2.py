# NAND2_X1
from gravel.cell import Device, scaled
from gravel.wiring import Pad

NAME = "NAND2_X1"
SITES = 4
LEF_CLASS = "CORE"
PINS = {"A": "input", "B": "input", "Y": "output"}
FUNCTION = {"Y": "!(A & B)"}

# Sizes
# Every device takes INV_X1's width, 57 % of the matching device in sg13g2_nand2_1
# (NMOS 0.74 um, PMOS 1.12 um), and L stays at the 0.13 um minimum until the
# energy-versus-L sweep picks a length. The series NMOS pair is not widened, as in the
# kit cell, so the pull-down is about twice as slow as INV_X1's.
L = 0.13
WN = 0.42
WP = 0.64


def circuit(l=L, scale=1.0):
    wn, wp = scaled(WN, scale), scaled(WP, scale)
    return [
        Device("MN0", "nmos", drain="Y", gate="A", source="N1", w=wn, l=l),
        Device("MN1", "nmos", drain="N1", gate="B", source="VSS", w=wn, l=l),
        Device("MP0", "pmos", drain="Y", gate="A", source="VDD", w=wp, l=l),
        Device("MP1", "pmos", drain="Y", gate="B", source="VDD", w=wp, l=l),
    ]


def draw(cell, l=L, scale=1.0):
    cell.frame()

    # Series NMOS on shared diffusion against the rail, parallel PMOS on the gap
    # The series pair is narrower than the PMOS row, so B lines up and A's poly bends in the gap.
    cell.stack_pair(
        [("Y",), ("gate", "A"), (None,), ("gate", "B"), ("VSS",)],
        [("VDD",), ("gate", "A"), ("Y",), ("gate", "B"), ("VDD",)],
        scaled(WN, scale), scaled(WP, scale), l, line_up="B", nmos_side="rail")

    # Wiring
    wires = cell.wiring
    wires.to_rails()
    y = wires.route("Y", "nmos", track=2)
    pads = wires.gate_pads(Pad("A", track=0), Pad("B", track=3))

    # Pins
    for net in ("A", "B"):
        cell.pin(net, pads[net])
    for box in y:
        cell.pin("Y", box)
