# AOI21_X1
from gravel.cell import Device, scaled
from gravel.wiring import Pad

NAME = "AOI21_X1"
SITES = 5
LEF_CLASS = "CORE"
PINS = {"A1": "input", "A2": "input", "B1": "input", "Y": "output"}
FUNCTION = {"Y": "!((A1 & A2) | B1)"}

# Sizes
# Every device takes INV_X1's width, 57 % of the matching device in sg13g2_a21oi_1
# (NMOS 0.74 um, PMOS 1.12 um), with L at the 0.13 um minimum until the energy-versus-L
# sweep picks a length. Series pairs are not widened, as in the kit cell.
L = 0.13
WN = 0.42
WP = 0.64


def circuit(l=L, scale=1.0):
    wn, wp = scaled(WN, scale), scaled(WP, scale)
    return [
        Device("MN0", "nmos", drain="Y", gate="B1", source="VSS", w=wn, l=l),
        Device("MN1", "nmos", drain="Y", gate="A1", source="N1", w=wn, l=l),
        Device("MN2", "nmos", drain="N1", gate="A2", source="VSS", w=wn, l=l),
        Device("MP0", "pmos", drain="P1", gate="A1", source="VDD", w=wp, l=l),
        Device("MP1", "pmos", drain="P1", gate="A2", source="VDD", w=wp, l=l),
        Device("MP2", "pmos", drain="Y", gate="B1", source="P1", w=wp, l=l),
    ]


def draw(cell, l=L, scale=1.0):
    cell.frame()

    # Both stacks against their rails, so wires run beside them
    # The NMOS row is one poly space shorter than the PMOS row, so A2's NMOS gate bends
    # beside the NMOS band to its PMOS column.
    cell.stack_pair(
        [("VSS",), ("gate", "A2"), (None,), ("gate", "A1"), ("Y",), ("gate", "B1"), ("VSS",)],
        [("P1",), ("gate", "A2"), ("VDD",), ("gate", "A1"), ("P1",), ("gate", "B1"), ("Y",)],
        scaled(WN, scale), scaled(WP, scale), l, line_up="B1", nmos_side="rail", pmos_side="rail",
        in_line=True)

    # Wiring
    wires = cell.wiring
    wires.to_rails()
    wires.route("P1", "pmos")
    # Y lands on pin track 4, a column of its own, beside B1's pad on track 3
    y = wires.route("Y", "nmos", track=4)
    pads = wires.gate_pads(Pad("A2", track=0, jog="nmos"), Pad("A1", track=2), Pad("B1", track=3))

    # Pins
    for net in ("A1", "A2", "B1"):
        cell.pin(net, pads[net])
    for box in y:
        cell.pin("Y", box)
