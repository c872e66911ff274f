# LEF writer tests
import re

import klayout.db as kdb
import pytest

from gravel.geometry import LAYERS, box, boxes_region
from gravel.library import draw_cell, recipe, recipes
from gravel.rules import load_rules
from gravel.template import load_template
from gravel.writers import lef
from gravel.writers.lef import AntennaError

RULES = load_rules()
TEMPLATE = load_template(rules=RULES)
LOGIC = [module for module in recipes() if module.PINS]


def antenna_figures(text):
    """ANTENNAGATEAREA and ANTENNADIFFAREA of each pin of a written macro."""
    figures, pin = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            pin = words[1]
            figures[pin] = {}
        elif words[:1] == ["END"] and words[1:] == [pin]:
            pin = None
        elif pin and words and words[0] in ("ANTENNAGATEAREA", "ANTENNADIFFAREA"):
            assert words[2:] == ["LAYER", "Metal1", ";"], line
            figures[pin][words[0]] = float(words[1])
    return figures


def written(module, cell=None):
    if cell is None:
        _, cell = draw_cell(module)
    return antenna_figures(lef.macro(module, cell, TEMPLATE))


def shapes_region(cell, name):
    return kdb.Region(cell.cell.shapes(cell.cell.layout().layer(*LAYERS[name])))


def replace(cell, name, region):
    shapes = cell.cell.shapes(cell.cell.layout().layer(*LAYERS[name]))
    shapes.clear()
    shapes.insert(region)


def pin_region(cell, net):
    return boxes_region(cell.pins[net])


# Hand calculation from the rule table
# A drain strap at the end of a stack holds Activ from the gate edge to the Activ end:
# the gate-to-contact distance, the contact and the Activ enclosure of the contact, which
# is 0.11 + 0.16 + 0.07 = 0.34 um at both INV_X1 widths (0.42 and 0.64 um are above the
# 0.30 um below which the narrow gate-to-contact distance applies). A strap shared by two
# gates holds the contact and a gate-to-contact distance on either side, 0.38 um.
def end_drain():
    return RULES.gate_to_cont + RULES.cont_size + RULES.activ_over_cont


def shared_drain():
    return 2 * RULES.gate_to_cont + RULES.cont_size


def test_hand_calculation_uses_the_wide_gate_to_contact_distance():
    narrow = 2 * RULES.activ_over_cont + RULES.cont_size
    inv = recipe("INV_X1")
    print(f"INV_X1 W {inv.WN} and {inv.WP} um against the narrow limit {narrow:g} um")
    assert min(inv.WN, inv.WP) >= narrow


def test_inv_gate_area_of_a_matches_the_hand_calculation():
    inv = recipe("INV_X1")
    hand = (inv.WN + inv.WP) * inv.L
    figure = written(inv)["A"]["ANTENNAGATEAREA"]
    print(f"INV_X1 A: LEF {figure} um2, hand ({inv.WN} + {inv.WP}) x {inv.L} = {hand:.4f} um2")
    assert figure == pytest.approx(hand, abs=1e-6)


def test_inv_diffusion_area_of_y_matches_the_hand_calculation():
    inv = recipe("INV_X1")
    hand = (inv.WN + inv.WP) * end_drain()
    figure = written(inv)["Y"]["ANTENNADIFFAREA"]
    print(f"INV_X1 Y: LEF {figure} um2, hand ({inv.WN} + {inv.WP}) x {end_drain():g} = {hand:.4f} um2")
    assert figure == pytest.approx(hand, abs=1e-6)


def test_nand2_and_aoi21_outputs_count_the_shared_drain_once():
    nand2, aoi21 = recipe("NAND2_X1"), recipe("AOI21_X1")

    # NAND2_X1: NMOS drain at the stack end, PMOS drain shared by A and B
    hand = nand2.WN * end_drain() + nand2.WP * shared_drain()
    figure = written(nand2)["Y"]["ANTENNADIFFAREA"]
    print(f"NAND2_X1 Y: LEF {figure} um2, hand {hand:.4f} um2")
    assert figure == pytest.approx(hand, abs=1e-6)

    # AOI21_X1: NMOS drain shared by B1 and A1, PMOS drain at the stack end
    hand = aoi21.WN * shared_drain() + aoi21.WP * end_drain()
    figure = written(aoi21)["Y"]["ANTENNADIFFAREA"]
    print(f"AOI21_X1 Y: LEF {figure} um2, hand {hand:.4f} um2")
    assert figure == pytest.approx(hand, abs=1e-6)


@pytest.mark.parametrize("module", LOGIC, ids=lambda m: m.NAME)
def test_gate_area_of_each_input_equals_its_devices_w_times_l(module):
    figures = written(module)
    for net, direction in module.PINS.items():
        if direction != "input":
            continue
        schematic = sum(device.w * device.l for device in module.circuit() if device.gate == net)
        figure = figures[net].get("ANTENNAGATEAREA", 0.0)
        print(f"{module.NAME} {net}: LEF {figure} um2, circuit {schematic:.4f} um2")
        assert figure == pytest.approx(schematic, abs=1e-6)


def logic_pins(direction):
    return [pytest.param(module, net, id=f"{module.NAME}-{net}",
                         marks=MISSES.get((module.NAME, net), ()))
            for module in LOGIC for net, kind in module.PINS.items() if kind == direction]


MISSES = {
    ("DFFR_X1", "D"): pytest.mark.xfail(strict=True, reason=(
        "D drives only the sources of the master transmission gate (MN2 and MP2) and no gate, "
        "so its LEF carries ANTENNADIFFAREA and no ANTENNAGATEAREA")),
}


@pytest.mark.parametrize("module, net", logic_pins("input"))
def test_every_input_of_a_logic_cell_has_a_gate_area(module, net):
    figures = written(module)[net]
    print(f"{module.NAME} {net}: {figures}")
    assert figures.get("ANTENNAGATEAREA", 0.0) > 0


@pytest.mark.parametrize("module, net", logic_pins("output"))
def test_every_output_of_a_logic_cell_has_a_diffusion_area(module, net):
    figures = written(module)[net]
    print(f"{module.NAME} {net}: {figures}")
    assert figures.get("ANTENNADIFFAREA", 0.0) > 0


def test_dffr_d_carries_the_diffusion_of_its_transmission_gate():
    figures = written(recipe("DFFR_X1"))["D"]
    print(f"DFFR_X1 D: {figures}")
    assert "ANTENNAGATEAREA" not in figures
    assert figures["ANTENNADIFFAREA"] > 0


@pytest.mark.parametrize("module", recipes(), ids=lambda m: m.NAME)
def test_supply_pins_and_cells_without_signals_carry_no_antenna_figure(module):
    figures = written(module)
    assert figures["VDD"] == {} and figures["VSS"] == {}
    if not module.PINS:
        assert "ANTENNA" not in lef.macro(module, draw_cell(module)[1], TEMPLATE)


def test_diffusion_area_follows_the_layout_not_the_recipe():
    inv = recipe("INV_X1")
    _, cell = draw_cell(inv)

    # Take the NMOS drain contact off Y, so only the PMOS drain is on its net
    contacts = shapes_region(cell, "Cont")
    nmos = box(0, 0, cell.width, TEMPLATE.well_edge)
    replace(cell, "Cont", contacts - (contacts & pin_region(cell, "Y") & kdb.Region(nmos)))
    figure = written(inv, cell)["Y"]["ANTENNADIFFAREA"]
    print(f"INV_X1 Y without its NMOS drain contact: {figure} um2")
    assert figure == pytest.approx(inv.WP * end_drain(), abs=1e-6)


def test_area_is_written_without_rounding():
    assert lef.area(1) == "0.000001"
    assert lef.area(137800) == "0.1378"
    assert lef.area(360400) == "0.3604"


# Refusals
def test_input_whose_pad_reaches_no_gate_is_refused():
    inv = recipe("INV_X1")
    _, cell = draw_cell(inv)

    # Remove the gate contact, so A's pad sits on field oxide
    contacts = shapes_region(cell, "Cont")
    replace(cell, "Cont", contacts - contacts.interacting(shapes_region(cell, "GatPoly")))
    with pytest.raises(AntennaError, match="input A reaches no gate and no diffusion"):
        lef.macro(inv, cell, TEMPLATE)


def test_output_with_no_activ_under_its_straps_is_refused():
    inv = recipe("INV_X1")
    _, cell = draw_cell(inv)

    # Cut away the drain Activ under Y's contacts and keep the gates
    activ, poly = shapes_region(cell, "Activ"), shapes_region(cell, "GatPoly")
    drains = (activ - poly).interacting(shapes_region(cell, "Cont") & pin_region(cell, "Y"))
    replace(cell, "Activ", activ - drains)
    with pytest.raises(AntennaError, match="output Y reaches no diffusion"):
        lef.macro(inv, cell, TEMPLATE)


def test_output_of_a_layout_without_activ_is_refused():
    inv = recipe("INV_X1")
    _, cell = draw_cell(inv)
    replace(cell, "Activ", kdb.Region())
    with pytest.raises(AntennaError, match="reaches no"):
        lef.macro(inv, cell, TEMPLATE)


def test_pin_off_every_metal1_shape_is_refused():
    inv = recipe("INV_X1")
    _, cell = draw_cell(inv)
    cell.pins["A"] = [(0.0, 1.5, 0.1, 1.6)]
    with pytest.raises(AntennaError, match="pin A lies on no Metal1"):
        lef.macro(inv, cell, TEMPLATE)


def test_pin_without_shapes_is_refused():
    inv = recipe("INV_X1")
    _, cell = draw_cell(inv)
    del cell.pins["Y"]
    with pytest.raises(AntennaError, match="pin Y lies on no Metal1"):
        lef.macro(inv, cell, TEMPLATE)


def test_pin_across_two_nets_is_refused():
    inv = recipe("INV_X1")
    _, cell = draw_cell(inv)
    cell.pins["A"] = cell.pins["A"] + cell.pins["Y"]
    with pytest.raises(AntennaError, match=re.escape("pin A spans 2 Metal1 nets")):
        lef.macro(inv, cell, TEMPLATE)
