# Cell wiring
import pytest

from gravel.cell import CellError, CellLayout
from gravel.geometry import boxes_region, new_layout
from gravel.library import draw_cell, recipe
from gravel.rules import load_rules
from gravel.template import load_template, via1_landing
from gravel.wiring import Pad

RULES = load_rules()
TEMPLATE = load_template(rules=RULES)


def region(boxes):
    return boxes_region(boxes).merged()


def blank(sites=4):
    return CellLayout(new_layout(), "PROBE", sites, RULES, TEMPLATE)


def test_channel_tracks_keep_metal1_space_from_the_straps():
    cell = blank()
    tracks = cell.wiring.channel_tracks(0.42, 0.42)
    low = TEMPLATE.nmos_band[0] + 0.42
    high = TEMPLATE.pmos_band[1] - 0.42
    print(f"tracks {tracks} between straps at {low} and {high}")
    assert len(tracks) == 5
    assert tracks[0][0] - low == pytest.approx(RULES.metal1_space)
    assert high - tracks[-1][1] >= RULES.metal1_space - 1e-9
    for lower, upper in zip(tracks, tracks[1:]):
        assert upper[0] - lower[1] == pytest.approx(RULES.metal1_space)
    assert len(blank().wiring.channel_tracks(0.42, 0.64)) == 4


def test_metal1_check_refuses_two_nets_one_grid_step_inside_the_space():
    cell = blank()
    cell.wiring.metal1("A", 0.5, 1.0, 1.1, 1.16)
    cell.wiring.metal1("B", 0.5, 1.16 + RULES.metal1_space, 1.1, 1.5)
    cell.wiring.check_metal1()
    cell.wiring.metal1("B", 0.5, 1.16 + RULES.metal1_space - RULES.grid, 1.1, 1.5)
    with pytest.raises(CellError, match="Metal1 of A and B"):
        cell.wiring.check_metal1()


def test_landing_refuses_a_wire_with_no_pin_track_clear_of_its_neighbours():
    cell = blank()
    x = cell.track_x(1)
    with pytest.raises(CellError, match="no pin track holds a landing for A"):
        cell.wiring.landing("A", 1.68, (x - 0.08, x + 0.08), (x - 0.1, x + 0.1))
    box = cell.wiring.landing("A", 1.68, (x - 0.08, x + 0.08), (x - 0.2, x + 0.2))
    assert (box[0] + box[2]) / 2 == pytest.approx(x)


def test_straight_refuses_gates_of_two_columns():
    cell = blank(6)
    lower = cell.stack("nmos", [("VSS",), ("gate", "A"), ("Y",)], 0.42, 0.13, 0.5, side="rail")
    upper = cell.stack("pmos", [("VDD",), ("gate", "A"), ("Y",)], 0.42, 0.13, 0.51, side="rail")
    with pytest.raises(CellError, match="not one column"):
        cell.wiring.straight(lower.gates[0], upper.gates[0])


def test_zone_refuses_a_stack_against_the_gap():
    cell = blank()
    cell.stack_pair([("VSS",), ("gate", "A"), ("Y",)], [("VDD",), ("gate", "A"), ("Y",)], 0.42, 0.64, 0.13)
    with pytest.raises(CellError, match="no room for a wire beside the nmos straps"):
        cell.wiring.zone("nmos")


def test_zone_beside_a_stack_on_its_rail_keeps_metal1_space():
    cell = blank()
    cell.stack_pair([("VSS",), ("gate", "A"), ("Y",)], [("VDD",), ("gate", "A"), ("Y",)], 0.42, 0.64, 0.13,
                    nmos_side="rail")
    bottom, top = cell.wiring.zone("nmos")
    strap_top = max(c.strap[3] for s in cell.stacks if s.kind == "nmos" for c in s.columns)
    assert bottom - strap_top == pytest.approx(RULES.metal1_space)
    assert TEMPLATE.gap_metal1[0] - top == pytest.approx(RULES.metal1_space)


def test_route_refuses_a_net_with_one_strap():
    cell = blank()
    cell.stack_pair([("VSS",), ("gate", "A"), ("Y",)], [("VDD",), ("gate", "A"), ("Z",)], 0.42, 0.64, 0.13,
                    nmos_side="rail")
    with pytest.raises(CellError, match="fewer than two straps"):
        cell.wiring.route("Y", "nmos")


def test_gate_pads_refuse_a_landing_one_space_short_of_a_wire():
    cell = blank(3)
    cell.stack_pair([("VSS",), ("gate", "A"), ("Y",)], [("VDD",), ("gate", "A"), ("Y",)], 0.42, 0.64, 0.13)
    cell.wiring.join("Y")
    with pytest.raises(CellError, match="A on track 2 is blocked"):
        cell.wiring.gate_pads(Pad("A", track=2))


def test_gate_pads_refuse_two_pads_that_cannot_both_reach_the_minimum_width():
    cell = blank(4)
    cell.stack_pair([("VSS",), ("gate", "A"), ("N",), ("gate", "B"), ("Y",)],
                    [("VDD",), ("gate", "A"), ("N",), ("gate", "B"), ("Y",)], 0.42, 0.64, 0.13)
    with pytest.raises(CellError, match="pad of A does not fit"):
        cell.wiring.gate_pads(Pad("A", track=0), Pad("B", track=1))


def test_gate_pads_refuse_an_unknown_jog():
    cell = blank()
    cell.stack_pair([("VSS",), ("gate", "A"), ("Y",)], [("VDD",), ("gate", "A"), ("Y",)], 0.42, 0.64, 0.13)
    with pytest.raises(CellError, match="jog 'both'"):
        cell.wiring.gate_pads(Pad("A", track=0, jog="both"))


def test_route_refuses_a_landing_that_no_pin_track_in_its_zone_holds():
    # At L 0.27 in five sites the PMOS Y strap ends where pin track 2's landing would start
    with pytest.raises(CellError, match="no pin track in the nmos zone holds a Via1 landing for Y"):
        draw_cell(recipe("NAND2_X1"), l=0.27, scale=1.6, sites=5, track_shift=1)


def strap_cell(other_x):
    """A gap-side PMOS whose Y strap sits under pin track 2, and Metal1 of net B from other_x rightwards."""
    cell = blank()
    upper = cell.stack("pmos", [("VDD",), ("gate", "A"), ("Y",)], 1.0, 0.13, 0.5)
    cell.wiring.metal1("B", other_x, 2.3, other_x + 0.3, 2.8)
    return cell, upper.straps("Y")[0]


def test_strap_landing_keeps_the_metal1_space_and_refuses_one_grid_step_less():
    narrow, long = via1_landing(RULES)
    edge = round(TEMPLATE.pin_x(2) + narrow / 2 + RULES.metal1_space, 6)
    cell, strap = strap_cell(edge)
    print(f"Y strap {strap.strap}, B from {edge}")
    assert strap.strap[0] < TEMPLATE.pin_x(2) < strap.strap[2]
    box = cell.wiring.strap_landing("Y", 2, [strap])
    assert box is not None and box[2] - box[0] == pytest.approx(narrow)
    cell, strap = strap_cell(edge - RULES.grid)
    assert cell.wiring.strap_landing("Y", 2, [strap]) is None


def test_strap_landing_takes_the_first_column_that_holds_one():
    cell = blank(6)
    lower = cell.stack("nmos", [("Y",), ("gate", "A"), ("VSS",)], 1.0, 0.13, 1.05, side="rail")
    upper = cell.stack("pmos", [("VDD",), ("gate", "A"), ("Y",)], 1.0, 0.13, 0.5)
    columns = [lower.straps("Y")[0], upper.straps("Y")[0]]
    print(f"Y straps {[c.strap for c in columns]}")
    first = cell.wiring.strap_landing("Y", 2, columns)
    second = cell.wiring.strap_landing("Y", 2, columns[::-1])
    print(f"landings {first} and {second}")
    assert (first[1] + first[3]) / 2 == pytest.approx(TEMPLATE.pin_track_y(2))
    assert (second[1] + second[3]) / 2 == pytest.approx(TEMPLATE.pin_track_y(6))


def test_gate_pads_refuse_poly_of_two_inputs_closer_than_the_poly_space():
    # Both pads sit left of their columns, so A's poly runs under B's pad to within 0.01 um of B's
    cell = blank(5)
    cell.stack_pair([("VSS",), ("gate", "A"), (None,), ("gate", "B"), ("Y",)],
                    [("VDD",), ("gate", "A"), (None,), ("gate", "B"), ("Y",)], 0.42, 0.64, 0.13)
    cell.wiring.join("Y")
    with pytest.raises(CellError, match="poly of A and B is closer than 0.18 um"):
        cell.wiring.gate_pads(Pad("A", track=1), Pad("B", track=2))


def test_gate_pads_refuse_poly_of_two_inputs_that_touch():
    # A narrow AOI21_X1 in a sixth site with the recipe's tracks, the short that a wider
    # variant drew before the poly check (design review E8)
    with pytest.raises(CellError, match="poly of A1 and A2 touch"):
        draw_cell(recipe("AOI21_X1"), scale=0.49, sites=6, track_shift=0)


def notches(cell, net):
    """Places where one net's poly comes closer to itself than the poly space."""
    poly = region(cell.poly[net])
    return poly.notch_check(round(RULES.poly_space * 1000)).count()


def test_jumper_fills_between_contacts_on_neighbouring_tracks():
    cell = blank(6)
    t1, t2, t3, t4, t5 = cell.wiring.channel_tracks(0.42, 0.42)
    cell.wiring.jumper("A", 1.0, (t1, t2, t5))
    print(f"poly of A: {cell.poly['A']}")
    assert notches(cell, "A") == 0
    assert region(cell.poly["A"]).count() == 1


def test_notch_finder_sees_two_pads_on_neighbouring_tracks_left_apart():
    cell = blank(6)
    t1, t2, *_ = cell.wiring.channel_tracks(0.42, 0.42)
    cell.wiring.contact("A", 1.0, (t1[0] + t1[1]) / 2)
    cell.wiring.contact("A", 1.0, (t2[0] + t2[1]) / 2)
    cell.wiring.poly_rect("A", 0.935, (t1[0] + t1[1]) / 2, 1.065, (t2[0] + t2[1]) / 2)
    assert notches(cell, "A") > 0


def test_second_contact_on_a_gate_merges_with_the_first_on_a_neighbouring_track():
    cell = blank(6)
    t1, t2, t3, t4, t5 = cell.wiring.channel_tracks(0.42, 0.42)
    lower = cell.stack("nmos", [("VSS",), ("gate", "A"), ("Y",)], 0.42, 0.13, 0.5, side="rail")
    cell.wiring.gate_contact(lower.gates[0], t1)
    cell.wiring.gate_contact(lower.gates[0], t2, shift=-0.05)
    print(f"poly of A: {cell.poly['A']}")
    assert notches(cell, "A") == 0
    assert region(cell.poly["A"]).count() == 1


def rail_cell():
    """A blank cell with its rails and one rail-side NMOS whose source goes to VSS."""
    cell = blank(6)
    cell.frame()
    lower = cell.stack("nmos", [("VSS",), ("gate", "A"), ("Y",)], 0.42, 0.13, 0.5, side="rail")
    cell.wiring.to_rails()
    cell.wiring.strap_to(lower.straps("Y")[0], cell.wiring.channel_tracks(0.42, 0.42)[0])
    return cell, lower


def test_metal1_check_sees_a_wire_one_grid_step_inside_the_space_of_a_strap():
    cell, lower = rail_cell()
    strap = lower.straps("VSS")[0].strap
    right = strap[0] - RULES.metal1_space
    cell.wiring.metal1("B", right - 0.16, 0.32, right, 0.92)
    cell.wiring.check_metal1()
    cell.wiring.metal1("B", right - 0.16, 0.5, right + RULES.grid, 0.66)
    with pytest.raises(CellError, match="Metal1 of B and VSS"):
        cell.wiring.check_metal1()


def test_metal1_check_sees_a_wire_on_a_strap():
    cell, lower = rail_cell()
    strap = lower.straps("Y")[0].strap
    cell.wiring.metal1("B", strap[0], 0.5, strap[2] + 0.5, 0.66)
    with pytest.raises(CellError, match="Metal1 of B and Y touch"):
        cell.wiring.check_metal1()


def test_metal1_check_sees_a_wire_across_the_rail():
    cell, _ = rail_cell()
    cell.wiring.metal1("B", 2.0, -0.1, 2.16, 0.3)
    with pytest.raises(CellError, match="Metal1 of B and VSS touch"):
        cell.wiring.check_metal1()


def test_gate_contact_refuses_a_shift_that_takes_its_pad_off_the_gate():
    cell, lower = rail_cell()
    t1 = cell.wiring.channel_tracks(0.42, 0.42)[0]
    limit = RULES.cont_size / 2 + RULES.poly_over_cont - 0.13 / 2
    cell.wiring.gate_contact(lower.gates[0], t1, shift=-limit)
    with pytest.raises(CellError, match="takes the pad of A off its gate"):
        cell.wiring.gate_contact(lower.gates[0], t1, shift=-limit - RULES.grid)


def test_poly_contact_refuses_a_place_closer_to_activ_than_the_gate_contact_space():
    cell = blank(8)
    lower = cell.stack("nmos", [("VSS",), ("gate", "A"), ("Y", 0, 1.0)], 0.42, 0.13, 0.5, side="rail")
    top = lower.activ[3]
    x = lower.straps("Y")[0].strap[2] + 0.5
    cell.wiring.contact("B", x, top + RULES.cont_poly_to_activ + RULES.cont_size / 2)
    cell.wiring.check_poly()
    cell.wiring.contact("C", x + 0.5, top + RULES.cont_poly_to_activ + RULES.cont_size / 2 - RULES.grid)
    with pytest.raises(CellError, match="poly contact of C"):
        cell.wiring.check_poly()


def test_poly_contact_refuses_a_place_off_the_grid():
    cell, _ = rail_cell()
    with pytest.raises(CellError, match="off the 0.005 um grid"):
        cell.wiring.contact("B", 2.5025, 1.34)


def test_jumper_refuses_a_track_outside_the_channel():
    cell, _ = rail_cell()
    t1 = cell.wiring.channel_tracks(0.42, 0.42)[0]
    with pytest.raises(CellError, match="no channel track"):
        cell.wiring.jumper("B", 2.5, (t1, (3.0, 3.16)))


def test_landing_refuses_a_height_off_the_pin_tracks_and_a_place_outside_the_cell():
    cell = blank()
    with pytest.raises(CellError, match="on no pin track"):
        cell.wiring.landing("A", 1.56, (0.5, 0.7), (0.0, cell.width))
    with pytest.raises(CellError, match="no pin track holds a landing"):
        cell.wiring.landing("A", 1.68, (-0.4, -0.2), (-1.0, 0.2))


def test_metal1_check_refuses_a_piece_one_grid_step_short_of_the_minimum_area():
    cell = blank()
    width = round(RULES.metal1_area / 0.2, 6)
    cell.wiring.metal1("A", 0.5, 1.0, 0.5 + width, 1.2)
    cell.wiring.check_metal1()
    cell.wiring.metal1("B", 1.5, 1.0, 1.5 + width - RULES.grid, 1.2)
    with pytest.raises(CellError, match="Metal1 of B at .* under the minimum"):
        cell.wiring.check_metal1()


def test_middle_tracks_take_five_at_width_042_and_refuse_one_grid_step_wider():
    tracks = blank().wiring.middle_tracks(5, 0.42, 0.42)
    print(f"tracks at 0.42: {tracks}")
    assert len(tracks) == 5
    assert (tracks[2][0] + tracks[2][1]) / 2 == pytest.approx(TEMPLATE.well_edge)
    with pytest.raises(CellError, match="leave 3 channel tracks of the 5"):
        blank().wiring.middle_tracks(5, 0.42 + RULES.grid, 0.42 + RULES.grid)


def test_first_landing_after_takes_a_landing_that_starts_at_x_and_not_one_grid_step_before():
    wiring = blank().wiring
    long = via1_landing(RULES)[1]
    start = TEMPLATE.pin_x(2) - long / 2
    assert wiring.first_landing_after("A", start)[0] == pytest.approx(start)
    assert wiring.first_landing_after("A", start + RULES.grid)[0] == pytest.approx(start + TEMPLATE.site_width)
    with pytest.raises(CellError, match="no pin track for A is left right of"):
        wiring.first_landing_after("A", TEMPLATE.pin_x(3) - long / 2 + RULES.grid)


def test_gate_bridge_refuses_gates_of_two_nets():
    cell = blank(6)
    lower = cell.stack("nmos", [("VSS",), ("gate", "A"), (None,), ("gate", "B"), ("Y",)], 0.42, 0.13, 0.5,
                       side="rail")
    track = cell.wiring.channel_tracks(0.42, 0.42)[2]
    with pytest.raises(CellError, match="joins two nets"):
        cell.wiring.gate_bridge(lower.gates[0], lower.gates[1], track)


def test_clear_between_keeps_the_metal1_space_and_half_of_it_at_the_cell_edges():
    cell = blank()
    assert cell.wiring.clear_between(1.0, 2.0) == pytest.approx((1.0 + RULES.metal1_space, 2.0 - RULES.metal1_space))
    assert cell.wiring.clear_between() == pytest.approx((cell.edge(RULES.metal1_space),
                                                         cell.width - cell.edge(RULES.metal1_space)))
