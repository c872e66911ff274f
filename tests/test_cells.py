# Cell layer and recipes
import math

import klayout.db as kdb
import pytest

from gravel.cell import CellError, CellLayout
from gravel.wiring import Pad
from gravel.geometry import boxes_region, new_layout
from gravel.library import WIDER, draw_cell, draw_variant, recipe, recipes
from gravel.rules import load_rules
from gravel.template import load_template, via1_landing

RULES = load_rules()
TEMPLATE = load_template(rules=RULES)


def region(boxes):
    return boxes_region(boxes).merged()


def landings(pin, width):
    """Pin-track points where a Via1 landing, either way round, fits inside the pin's Metal1."""
    narrow, long = via1_landing(RULES)
    points = []
    for n in range(round(width / TEMPLATE.site_width)):
        x = TEMPLATE.pin_x(n)
        for y in TEMPLATE.pin_track_ys:
            for dx, dy in ((long, narrow), (narrow, long)):
                box = region([(x - dx / 2, y - dy / 2, x + dx / 2, y + dy / 2)])
                if (box - pin).is_empty():
                    points.append((x, y))
                    break
    return points


def test_landing_finder_takes_exact_fit_and_refuses_one_grid_step_less():
    narrow, long = via1_landing(RULES)
    x, y = TEMPLATE.pin_x(1), TEMPLATE.pin_track_y(4)
    exact = region([(x - long / 2, y - narrow / 2, x + long / 2, y + narrow / 2)])
    short = region([(x - long / 2 + 0.005, y - narrow / 2, x + long / 2, y + narrow / 2)])
    assert landings(exact, 1.44) == [(x, y)]
    assert landings(short, 1.44) == []


@pytest.mark.parametrize("module", [m for m in recipes() if m.PINS], ids=lambda m: m.NAME)
def test_every_signal_pin_holds_a_via1_landing_on_a_pin_track(module):
    _, cell = draw_cell(module)
    for net in module.PINS:
        points = landings(region(cell.pins[net]), cell.width)
        print(f"{module.NAME} {net}: landings at {points}")
        assert points, f"{module.NAME}: pin {net} holds no Via1 landing on a pin track"


def shared_only_columns(points):
    """Columns that are the only landing column of two pins or more, from each pin's landing points."""
    only = {}
    for pin, landed in points.items():
        if not landed:
            raise ValueError(f"pin {pin} has no landing")
        columns = {round(x, 3) for x, _ in landed}
        if len(columns) == 1:
            only.setdefault(columns.pop(), []).append(pin)
    return {x: sorted(pins) for x, pins in only.items() if len(pins) > 1}


def test_shared_column_finder_sees_two_pins_landing_only_in_one_column():
    # AOI21_X1's landings before Y took pin track 4
    old_aoi21 = {"A2": [(0.24, 1.68)], "A1": [(1.20, 1.68)], "B1": [(1.68, 1.68)], "Y": [(1.68, 1.26)]}
    assert shared_only_columns(old_aoi21) == {1.68: ["B1", "Y"]}
    assert shared_only_columns({**old_aoi21, "Y": [(1.68, 1.26), (2.16, 1.26)]}) == {}
    assert shared_only_columns({**old_aoi21, "Y": [(2.16, 1.26)]}) == {}


def test_shared_column_finder_refuses_a_pin_without_a_landing():
    with pytest.raises(ValueError, match="pin Y has no landing"):
        shared_only_columns({"A": [(0.24, 1.68)], "Y": []})


@pytest.mark.parametrize("module", [m for m in recipes() if m.PINS], ids=lambda m: m.NAME)
def test_no_two_pins_share_their_only_landing_column(module):
    _, cell = draw_cell(module)
    points = {net: landings(region(cell.pins[net]), cell.width) for net in module.PINS}
    print(f"{module.NAME}: landings {points}")
    assert shared_only_columns(points) == {}


def gap_row_cells():
    """Recipes whose gate contacts sit in the gap row, with every other drawn cell."""
    for module in recipes():
        layout, cell = draw_cell(module)
        if not cell.wiring.channel:
            yield module, layout, cell


def channel_cells():
    for module in recipes():
        layout, cell = draw_cell(module)
        if cell.wiring.channel:
            yield module, layout, cell


def test_gate_pads_hold_the_minimum_width_and_area():
    for module, layout, cell in gap_row_cells():
        for net in module.PINS:
            if module.PINS[net] != "input":
                continue
            (x1, y1, x2, y2), = cell.pins[net]
            print(f"{module.NAME} {net}: pad {x2 - x1:.3f} by {y2 - y1:.3f} um")
            assert x2 - x1 >= TEMPLATE.gate_pad_width - 1e-9
            assert (x2 - x1) * (y2 - y1) >= RULES.metal1_area - 1e-9


def test_gate_contacts_sit_on_the_gap_track():
    for module, layout, cell in gap_row_cells():
        contacts = kdb.Region(cell.cell.begin_shapes_rec(layout.layer(6, 0)))
        activ = kdb.Region(cell.cell.begin_shapes_rec(layout.layer(1, 0)))
        gate_contacts = contacts.outside(activ)
        centres = {round(box.center().y / 1000, 3) for box in (p.bbox() for p in gate_contacts.each())}
        print(f"{module.NAME}: {gate_contacts.count()} gate contacts at y {centres}")
        assert gate_contacts.count() == sum(kind == "input" for kind in module.PINS.values())
        if gate_contacts.count():
            assert centres == {TEMPLATE.well_edge}


def test_channel_cell_puts_every_poly_contact_on_a_channel_track():
    checked = 0
    for module, layout, cell in channel_cells():
        contacts = kdb.Region(cell.cell.begin_shapes_rec(layout.layer(6, 0)))
        activ = kdb.Region(cell.cell.begin_shapes_rec(layout.layer(1, 0)))
        middles = {round((y1 + y2) / 2, 3) for y1, y2 in cell.wiring.channel}
        centres = {round(box.center().y / 1000, 3) for box in (p.bbox() for p in contacts.outside(activ).each())}
        print(f"{module.NAME}: poly contacts at y {sorted(centres)}, tracks at {sorted(middles)}")
        assert centres <= middles
        checked += 1
    assert checked


def blank(sites=4):
    return CellLayout(new_layout(), "PROBE", sites, RULES, TEMPLATE)


def test_stack_pair_refuses_a_line_up_gate_missing_from_a_stack():
    cell = blank()
    with pytest.raises(CellError, match="C is not in both stacks"):
        cell.stack_pair([("VSS",), ("gate", "A"), ("Y",)], [("VDD",), ("gate", "A"), ("Y",)],
                        0.42, 0.64, 0.13, line_up="C")


LENGTHS = [round(0.13 + 0.01 * step, 2) for step in range(18)]


# DFFR_X1 has 13 gates in a row, so it takes its own split of the sweep
DFFR_LENGTHS = [l for l in LENGTHS if l <= 0.25]


@pytest.mark.parametrize("module", [m for m in recipes() if m.circuit() and m.NAME != "DFFR_X1"],
                         ids=lambda m: m.NAME)
def test_every_length_of_the_sweep_builds_and_says_its_sites(module):
    sites = {}
    for l in LENGTHS:
        _, cell = draw_variant(module, l=l)
        sites.setdefault(cell.sites, []).append(l)
    print(f"{module.NAME}: sites by L {sites}")
    assert min(sites) == module.SITES
    assert max(sites) <= module.SITES + WIDER


@pytest.mark.parametrize("l", DFFR_LENGTHS)
def test_dffr_builds_within_its_kit_width_up_to_l_025(l):
    module = recipe("DFFR_X1")
    sites = draw_variant(module, l=l)[1].sites
    print(f"DFFR_X1 at L {l}: {sites} sites")
    assert module.SITES <= sites <= module.SITES + WIDER == 29


@pytest.mark.xfail(reason="listed miss F2: DFFR_X1 grows by 13 gate lengths and from L 0.26 um needs "
                          "more than its kit cell's 29 sites", strict=True)
def test_dffr_builds_at_the_longest_lengths_of_the_sweep():
    for l in [l for l in LENGTHS if l not in DFFR_LENGTHS]:
        draw_variant(recipe("DFFR_X1"), l=l)


@pytest.mark.xfail(reason="listed miss: DFFR_X1 at L 0.25 um and width scale 0.5 needs more than its kit cell's 29 "
                          "sites (nmos stack leaves the cell), as do scales 0.40 to 0.71 from L 0.23 um",
                   raises=CellError, strict=True)
def test_dffr_builds_at_l_025_and_scale_05():
    _, cell = draw_variant(recipe("DFFR_X1"), l=0.25, scale=0.5)
    print(f"DFFR_X1 at L 0.25 and scale 0.5: {cell.sites} sites")


@pytest.mark.parametrize("l,scale", [(0.13, 0.4), (0.13, 0.55), (0.13, 0.72), (0.13, 0.85), (0.13, 0.99),
                                     (0.19, 0.6), (0.25, 1.0)])
def test_dffr_variant_puts_every_pin_on_a_via1_landing_on_a_pin_track(l, scale):
    _, cell = draw_variant(recipe("DFFR_X1"), l=l, scale=scale)
    for net in recipe("DFFR_X1").PINS:
        points = landings(region(cell.pins[net]), cell.width)
        print(f"L {l}, scale {scale}, {net}: landings at {points}")
        assert points


def test_aoi21_needs_a_sixth_site_from_l_026():
    module = recipe("AOI21_X1")
    assert draw_variant(module, l=0.25)[1].sites == 5
    assert draw_variant(module, l=0.26)[1].sites == 6


# Listed misses: AOI21_X1's inner PMOS wire needs the band below PMOS W 0.71, and DFFR_X1's
# five channel tracks need narrow stacks (design review E3 and F2)
BAND_LIMIT = {"INV_X1": 1.64, "NAND2_X1": 1.64, "AOI21_X1": 1.64, "DFFR_X1": 2.5}
SHORT_OF_BAND = {"DFFR_X1": "listed miss F2: five channel tracks need the NMOS and PMOS widths to add up to "
                            "0.84 um at most, so no scale above 1.0 draws",
                 "AOI21_X1": "listed miss E3: the P1 wire caps PMOS W at 0.71 um, so no scale above 1.11 draws"}


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(reason=SHORT_OF_BAND[name], strict=True))
    if name in SHORT_OF_BAND else name for name in sorted(BAND_LIMIT)])
def test_logic_cell_builds_at_every_scale_up_to_its_band(name):
    module = recipe(name)
    failed = []
    for step in range(40, round(BAND_LIMIT[name] * 100) + 1):
        try:
            draw_variant(module, scale=step / 100)
        except CellError as error:
            failed.append((step / 100, str(error)))
    print(f"{name}: {len(failed)} scales fail, first {failed[:1]}")
    assert not failed


def test_aoi21_builds_at_every_scale_up_to_its_p1_wire_limit_in_five_sites():
    failed, sites = [], set()
    for step in range(40, 112):
        try:
            sites.add(draw_variant(recipe("AOI21_X1"), scale=step / 100)[1].sites)
        except CellError as error:
            failed.append((step / 100, str(error)))
    print(f"AOI21_X1: {len(failed)} scales from 0.40 to 1.11 fail, first {failed[:1]}, sites {sites}")
    assert not failed
    assert sites == {5}


@pytest.mark.parametrize("scale", [0.46, 0.47, 0.71, 0.72])
def test_aoi21_keeps_its_a1_gates_in_one_column_on_both_sides_of_the_narrow_nmos_limit(scale):
    _, cell = draw_cell(recipe("AOI21_X1"), scale=scale)
    nmos, pmos = cell.stacks
    columns = [[g.x for g in stack.gates if g.net == net] for net in ("A1", "B1") for stack in (nmos, pmos)]
    print(f"scale {scale}: NMOS W {nmos.w}, PMOS W {pmos.w}, A1 and B1 gates at {columns}")
    assert columns[0] == pytest.approx(columns[1])
    assert columns[2] == pytest.approx(columns[3])


def test_nand2_lands_y_on_its_pmos_strap_once_the_nmos_zone_holds_no_landing():
    module = recipe("NAND2_X1")
    narrow, long = via1_landing(RULES)
    _, inside = draw_cell(module, scale=1.57)
    _, past = draw_cell(module, scale=1.58)
    upright = [b for b in past.pins["Y"] if (b[2] - b[0], b[3] - b[1]) == pytest.approx((narrow, long))]
    print(f"scale 1.57: Y pins {inside.pins['Y']}; scale 1.58: upright landings {upright}")
    assert landings(region(inside.pins["Y"]), inside.width) == [(TEMPLATE.pin_x(2), TEMPLATE.pin_track_y(3))]
    assert upright == [pytest.approx((TEMPLATE.pin_x(2) - narrow / 2, 2.52 - long / 2,
                                      TEMPLATE.pin_x(2) + narrow / 2, 2.52 + long / 2))]
    assert (TEMPLATE.pin_x(2), 2.52) in landings(region(past.pins["Y"]), past.width)


def test_dffr_builds_at_every_narrower_scale():
    failed = []
    for step in range(40, 101):
        try:
            draw_variant(recipe("DFFR_X1"), scale=step / 100)
        except CellError as error:
            failed.append((step / 100, str(error)))
    print(f"DFFR_X1: {len(failed)} scales from 0.40 to 1.00 fail, first {failed[:1]}")
    assert not failed


def test_inv_builds_with_a_narrow_nmos_beside_a_wide_pmos():
    _, cell = draw_cell(recipe("INV_X1"), scale=0.5)
    nmos, pmos = cell.stacks
    print(f"NMOS gate at {nmos.gates[0].x}, PMOS gate at {pmos.gates[0].x}")
    assert nmos.w < 0.30 <= pmos.w
    assert nmos.columns[-1].x == pytest.approx(pmos.columns[-1].x)


def test_wider_variant_moves_the_pin_tracks_with_its_extra_sites():
    module = recipe("AOI21_X1")
    _, narrow = draw_variant(module, l=0.25)
    _, wide = draw_variant(module, l=0.28)
    print(f"L 0.25: {narrow.sites} sites, shift {narrow.track_shift}; L 0.28: {wide.sites} sites, "
          f"shift {wide.track_shift}")
    assert (narrow.sites, wide.sites) == (5, 6)
    assert wide.track_x(0) - narrow.track_x(0) == pytest.approx(wide.track_shift * 0.48)
    assert landings(region(wide.pins["B1"]), wide.width)


def test_dffr_room_beside_its_poly_lines_comes_from_the_rule_table():
    _, cell = draw_cell(recipe("DFFR_X1"))
    pad = RULES.cont_size / 2 + RULES.poly_over_cont
    pitch = RULES.metal1_width + RULES.metal1_space
    corner = (RULES.poly_space ** 2 - (pitch - 2 * pad) ** 2) ** 0.5
    room = corner + 2 * pad - RULES.cont_size / 2 - RULES.gate_to_cont - 0.13 / 2
    clear = RULES.poly_space + pad - RULES.cont_size / 2 - RULES.gate_to_cont

    def first_room(gates):
        """Extra room of the first contact of the NMOS stack with these gates."""
        stack = next(s for s in cell.stacks if s.kind == "nmos" and [g.net for g in s.gates] == gates)
        return stack.log[0].extra

    gate_stage, nand = first_room(["CN"]), first_room(["M", "RESET_B"])
    print(f"room {room:.4f} and clear {clear:.4f}; drawn {gate_stage} and {nand}")
    assert gate_stage == pytest.approx(math.ceil(room / RULES.grid - 1e-9) * RULES.grid)
    assert nand == pytest.approx(math.ceil(clear / RULES.grid - 1e-9) * RULES.grid)
