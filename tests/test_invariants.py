# Device layer invariants
import math
import os
import re
import subprocess

import klayout.db as kdb
import pytest
import yaml

from conftest import KIT, ROOT
from gravel.cell import scaled
from gravel.device import DeviceError, build_device, build_stack, contact_count, narrow_offset
from gravel.geometry import Drawing, box, grid_floor, new_layout
from gravel.library import draw_cell, recipes
from gravel.rules import load_rules

RULES = load_rules()


def table():
    """Rule values straight from the committed YAML, not through the loader."""
    rows = yaml.safe_load((ROOT / "rules" / "sg13g2_rules.yaml").read_text())["rules"]
    return {name: row["value"] for name, row in rows.items()}


def device(kind, w, l=0.13, ng=1):
    layout = new_layout()
    return build_device(Drawing(layout, layout.create_cell(kind)), RULES, kind, w, l, ng)


def stack(kind, w, order, l=0.13):
    layout = new_layout()
    return build_stack(Drawing(layout, layout.create_cell("stack")), RULES, kind, w, l, order)


def test_single_device_builds_source_gate_drain_left_to_right():
    for kind in ("nmos", "pmos"):
        log = device(kind, 0.42).log
        print(kind, log)
        assert [step.step for step in log] == ["source", "gate", "drain"]
        assert all(a.x <= b.x for a, b in zip(log, log[1:]))


def test_stack_keeps_order_across_shared_and_contacted_diffusion():
    order = [("VSS",), ("gate", "A"), (None,), ("gate", "B"), ("N1",), ("gate", "C"), ("Y",)]
    log = stack("nmos", 0.42, order).log
    print(log)
    assert [step.step for step in log] == ["source", "gate", "shared", "gate", "contact", "gate", "drain"]
    assert all(a.x <= b.x for a, b in zip(log, log[1:]))


def test_shared_diffusion_puts_gates_at_poly_space():
    t = table()
    order = [("VSS",), ("gate", "A"), (None,), ("gate", "B"), ("Y",)]
    gates = [step.x for step in stack("nmos", 0.42, order).log if step.step == "gate"]
    assert gates[1] - gates[0] == pytest.approx(0.13 + t["poly_space"])


def buildable(w):
    """Narrow widths off the double grid step are refused, because they would hold no contact."""
    t = table()
    return w >= 2 * t["activ_over_cont"] + t["cont_size"] - t["epsilon"] or round(w / t["grid"]) % 2 == 0


def cell_stacks():
    """Every stack of every drawn cell, with its cell's name."""
    for module in recipes():
        _, cell = draw_cell(module)
        for drawn in cell.stacks:
            yield module.NAME, drawn


def gate_space(w, t):
    narrow = w < 2 * t["activ_over_cont"] + t["cont_size"] - t["epsilon"]
    return t["activ_over_cont"] + t["poly_to_activ"] if narrow else t["gate_to_cont"]


def test_every_cell_stack_reads_source_gates_and_diffusions_then_drain():
    multi_gate = 0
    for name, drawn in cell_stacks():
        steps = [step.step for step in drawn.log]
        print(name, drawn.kind, steps)
        assert steps[0] == "source" and steps[-1] == "drain", name
        assert set(steps[1::2]) == {"gate"}, name
        assert set(steps[2:-1:2]) <= {"shared", "contact"}, name
        assert all(a.x <= b.x for a, b in zip(drawn.log, drawn.log[1:])), f"{name}: x decreases"
        multi_gate += len(steps[1::2]) > 1
    assert multi_gate >= 4


def test_gate_pitch_across_each_diffusion_comes_from_rule_table():
    t = table()
    checked = {"shared": 0, "contact": 0}
    for name, drawn in cell_stacks():
        log = drawn.log
        for before, middle, after in zip(log[1::2], log[2::2], log[3::2]):
            if middle.step == "shared":
                expected = before.length + t["poly_space"] + middle.extra
            else:
                expected = before.length + 2 * gate_space(drawn.w, t) + t["cont_size"] + middle.extra
            assert after.x - before.x == pytest.approx(expected), f"{name} {drawn.kind} gate at {before.x}"
            checked[middle.step] += 1
    print(f"gate pitches checked: {checked}")
    assert checked["shared"] >= 2 and checked["contact"] >= 2


def test_stack_width_comes_from_rule_table():
    t = table()
    for name, drawn in cell_stacks():
        steps = [step.step for step in drawn.log]
        contacts = sum(step in ("source", "contact", "drain") for step in steps)
        gates = steps.count("gate")
        shared = steps.count("shared")
        lengths = sum(step.length for step in drawn.log if step.step == "gate")
        extra = sum(step.extra for step in drawn.log)
        expected = (2 * t["activ_over_cont"] + contacts * t["cont_size"] + lengths + extra
                    + shared * t["poly_space"] + 2 * (gates - shared) * gate_space(drawn.w, t))
        width = drawn.activ[2] - drawn.activ[0]
        print(f"{name} {drawn.kind}: Activ {width:.3f} um, rule table {expected:.3f} um")
        assert width == pytest.approx(expected)


def test_shared_diffusion_is_unbroken_activ_without_contact():
    checked = 0
    for module in recipes():
        layout, cell = draw_cell(module)
        contacts = kdb.Region(cell.cell.begin_shapes_rec(layout.layer(6, 0)))
        activ = kdb.Region(cell.cell.begin_shapes_rec(layout.layer(1, 0))).merged()
        for drawn in cell.stacks:
            log = drawn.log
            for before, middle, after in zip(log[1::2], log[2::2], log[3::2]):
                if middle.step != "shared":
                    continue
                between = kdb.Region(box(before.x + before.length, drawn.activ[1], after.x, drawn.activ[3]))
                assert (between & contacts).is_empty(), f"{module.NAME}: contact in shared diffusion"
                assert (between - activ).is_empty(), f"{module.NAME}: Activ broken at x {middle.x}"
                checked += 1
    print(f"{checked} shared diffusions checked")
    assert checked >= 2


def test_two_device_series_nets_are_drawn_as_shared_diffusion():
    for module in recipes():
        devices = module.circuit()
        _, cell = draw_cell(module)
        for kind in ("nmos", "pmos"):
            ends = {}
            for device in (d for d in devices if d.kind == kind):
                for net in (device.drain, device.source):
                    ends[net] = ends.get(net, 0) + 1
            gates = {d.gate for d in devices}
            inner = [net for net, count in ends.items()
                     if count == 2 and net not in module.PINS and net not in ("VDD", "VSS") and net not in gates]
            shared = sum(step.step == "shared" for s in cell.stacks if s.kind == kind for step in s.log)
            print(f"{module.NAME} {kind}: series nets {inner}, shared diffusions {shared}")
            assert shared == len(inner), module.NAME


def test_contact_count_matches_rule_table_at_every_width():
    t = table()
    pitch = t["cont_size"] + t["cont_space"]
    for step in range(30, 211):
        w = round(step * t["grid"], 6)
        expected = max(1, math.floor((w - 2 * t["activ_over_cont"] + t["cont_space"]) / pitch + t["epsilon"]))
        assert contact_count(w, RULES) == expected, f"W {w}"
        if buildable(w):
            assert device("nmos", w).log[0].contacts == expected, f"W {w}"


def test_pmos_count_subtracts_both_endcaps():
    t = table()
    w = 0.64
    length = w - 2 * t["activ_over_cont"]
    pitch = t["cont_size"] + t["cont_space"]
    with_endcaps = math.floor((length + t["cont_space"] - 2 * t["metal1_endcap"]) / pitch + t["epsilon"])
    without = math.floor((length + t["cont_space"]) / pitch + t["epsilon"])
    assert (with_endcaps, without) == (1, 2)
    counts = {step.contacts for step in device("pmos", w).log if step.step != "gate"}
    print(f"W {w}: construction log counts {counts}, rule table gives {with_endcaps}")
    assert counts == {with_endcaps}, f"W {w}: PMOS count is {counts}, not {with_endcaps} with both endcaps"


@pytest.mark.parametrize("w, offset, gate_space", [
    (0.15, 0.075, 0.14), (0.29, 0.005, 0.14), (0.30, 0.0, 0.11), (0.31, 0.0, 0.11)])
def test_narrow_width_offset_and_gate_distance(w, offset, gate_space):
    t = table()
    minimum = 2 * t["activ_over_cont"] + t["cont_size"]
    expected_offset = grid_floor((minimum - w) / 2, t["grid"], t["epsilon"]) if w < minimum else 0.0
    expected_space = (t["activ_over_cont"] + t["poly_to_activ"]) if w < minimum - t["epsilon"] else t["gate_to_cont"]
    assert (expected_offset, expected_space) == pytest.approx((offset, gate_space))
    assert narrow_offset(w, RULES) == pytest.approx(expected_offset)

    # Read the gate distance from the construction log
    log = device("nmos", w).log
    assert log[1].x - (log[0].x + t["cont_size"]) == pytest.approx(expected_space)
    assert log[2].x - (log[1].x + 0.13) == pytest.approx(expected_space)


@pytest.mark.parametrize("x, floored", [(0.0049, 0.0), (0.005, 0.005), (0.0051, 0.005), (0.00499999, 0.005)])
def test_grid_floor_with_epsilon(x, floored):
    assert grid_floor(x, 0.005, 0.001) == pytest.approx(floored)


def vertices(cell, layout):
    for index in layout.layer_indexes():
        for item in cell.begin_shapes_rec(index).each():
            shape = item.shape()
            if shape.is_text():
                yield shape.text_pos
            else:
                yield from shape.polygon.each_point_hull()


def test_every_vertex_is_on_the_grid():
    grid = round(RULES.grid / 0.001)
    for module in recipes():
        layout, cell = draw_cell(module)
        points = list(vertices(cell.cell, layout))
        print(f"{module.NAME}: {len(points)} vertices")
        assert points
        for point in points:
            assert point.x % grid == 0 and point.y % grid == 0, f"{module.NAME}: {point} is off the grid"


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_single_device_equals_kit_pcell(kind, tmp_path):
    ours = tmp_path / f"{kind}.gds"
    layout = new_layout()
    build_device(Drawing(layout, layout.create_cell(kind)), RULES, kind, 0.15, 0.13)
    layout.write(str(ours))
    environment = dict(os.environ, KLAYOUT_PATH=str(KIT / "libs.tech" / "klayout"))
    result = subprocess.run(
        ["klayout", "-zz", "-r", str(ROOT / "tests" / "kit" / "xor_kit_device.py"), "-rd", f"ours={ours}",
         "-rd", f"kind={kind}", "-rd", "w=0.15", "-rd", "l=0.13"],
        capture_output=True, text=True, env=environment, timeout=300)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "xor" in result.stdout and "differences" not in result.stdout


def test_endcap_term_moves_no_shape(monkeypatch):
    """Design review R4: the count only places the strap, so DRC can never see the fault."""
    import gravel.device as device_layer

    def regions():
        layout = new_layout()
        cell = layout.create_cell("stack")
        build_stack(Drawing(layout, cell), RULES, "pmos", w, 0.13,
                    [("S",), ("gate", "A"), (None,), ("gate", "B"), ("D",)])
        return {layout.get_info(i).to_s(): kdb.Region(cell.begin_shapes_rec(i)) for i in layout.layer_indexes()}

    def without_endcap(w, rules):
        pitch = rules.cont_size + rules.cont_space
        return max(1, math.floor((w - 2 * rules.activ_over_cont + rules.cont_space) / pitch + rules.epsilon))

    counts_differ = widths = 0
    for step in range(30, 211):
        w = round(step * RULES.grid, 6)
        if not buildable(w):
            continue
        widths += 1
        kept = regions()
        with monkeypatch.context() as patch:
            patch.setattr(device_layer, "pmos_contact_count", without_endcap)
            dropped = regions()
        counts_differ += device_layer.pmos_contact_count(w, RULES) != without_endcap(w, RULES)
        for layer, region in kept.items():
            assert (region ^ dropped[layer]).is_empty(), f"W {w}: {layer} changes"
    print(f"the endcap term changes the count at {counts_differ} of {widths} widths and no shape")
    assert counts_differ > 0


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_narrow_width_off_the_double_grid_step_is_refused_and_every_other_gets_contacts(kind):
    t = table()
    minimum = 2 * t["activ_over_cont"] + t["cont_size"]
    refused = []
    for step in range(30, 61):
        w = round(step * t["grid"], 6)
        order = [("S",), ("gate", "A"), (None,), ("gate", "B"), ("D",)]
        if w < minimum - t["epsilon"] and step % 2:
            with pytest.raises(DeviceError, match=f"W {w:g} um"):
                stack(kind, w, order)
            refused.append(w)
            continue
        layout = new_layout()
        cell = layout.create_cell("stack")
        drawn = build_stack(Drawing(layout, cell), RULES, kind, w, 0.13, order)
        contacts = kdb.Region(cell.begin_shapes_rec(layout.layer(6, 0)))
        for column in drawn.columns:
            x1, y1, x2, y2 = column.strap
            strap = kdb.Region(box(x1, y1, x2, y2))
            assert not (contacts & strap).is_empty(), f"{kind} W {w}: a {column.net} column has no contact"
    print(f"{kind}: refused {refused}")
    assert len(refused) == 15


@pytest.mark.parametrize("scale", [0.40, 0.49, 0.61, 0.71, 1.0])
def test_scaled_narrow_widths_land_on_the_double_grid_step(scale):
    t = table()
    minimum = 2 * t["activ_over_cont"] + t["cont_size"]
    for w in (0.42, 0.64):
        width = scaled(w, scale, RULES)
        print(f"{w} x {scale} -> {width}")
        assert width <= w * scale + 1e-9
        if width < minimum:
            assert round(width / (2 * t["grid"]), 6) == round(width / (2 * t["grid"]))


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_device_refusal_names_w_ng_and_the_finger_width(kind):
    with pytest.raises(DeviceError) as error:
        device(kind, 0.35, ng=4)
    print(error.value)
    for text in ("W 0.35 um", "ng 4", "finger width of 0.085 um", "minimum 0.15 um"):
        assert text in str(error.value)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_finger_at_the_minimum_width_draws_and_one_grid_step_under_is_refused(kind):
    t = table()
    drawn = device(kind, 4 * t["activ_width"], ng=4)
    print(f"{kind} W {4 * t['activ_width']:g} ng 4: fingers {drawn.w:g} um")
    assert drawn.w == pytest.approx(t["activ_width"])
    assert len(drawn.gates) == 4

    w = round(4 * t["activ_width"] - t["grid"], 6)
    refusal = f"W {w:g} um with ng 4 gives a finger width of 0.145 um"
    with pytest.raises(DeviceError, match=re.escape(refusal)) as error:
        device(kind, w, ng=4)
    print(error.value)


def test_narrow_finger_off_the_double_grid_step_names_w_and_ng():
    with pytest.raises(DeviceError) as error:
        device("pmos", 0.66, ng=4)
    print(error.value)
    for text in ("W 0.66 um", "ng 4", "finger width of 0.165 um", "off the 0.01 um step"):
        assert text in str(error.value)


def test_gate_of_its_own_length_moves_the_next_column_by_that_length():
    t = table()
    plain = stack("nmos", 0.42, [("VSS",), ("gate", "A"), ("Y",), ("gate", "B"), ("VDD",)]).log
    longer = stack("nmos", 0.42, [("VSS",), ("gate", "A", 0.5), ("Y",), ("gate", "B"), ("VDD",)]).log
    print(f"B at {plain[3].x} with L 0.13 and at {longer[3].x} with L 0.5")
    assert longer[1].length == 0.5
    assert longer[3].x - plain[3].x == pytest.approx(0.5 - t["poly_width"])


def test_gate_of_its_own_length_refuses_one_grid_step_under_the_minimum():
    t = table()
    stack("nmos", 0.42, [("VSS",), ("gate", "A", t["poly_width"]), ("Y",)])
    with pytest.raises(DeviceError, match="below the minimum"):
        stack("nmos", 0.42, [("VSS",), ("gate", "A", t["poly_width"] - t["grid"]), ("Y",)])


def test_room_beside_a_contact_goes_only_where_it_is_asked():
    plain = stack("nmos", 0.42, [("VSS",), ("gate", "A"), ("Y",), ("gate", "B"), ("VDD",)]).log
    left = stack("nmos", 0.42, [("VSS",), ("gate", "A"), ("Y", 0.2, 0), ("gate", "B"), ("VDD",)]).log
    both = stack("nmos", 0.42, [("VSS",), ("gate", "A"), ("Y", 0.2), ("gate", "B"), ("VDD",)]).log
    print(f"Y at {plain[2].x}, {left[2].x}, {both[2].x}; B at {plain[3].x}, {left[3].x}, {both[3].x}")
    assert left[2].x - plain[2].x == pytest.approx(0.2)
    assert left[3].x - plain[3].x == pytest.approx(0.2)
    assert both[3].x - plain[3].x == pytest.approx(0.4)
    assert (left[2].extra, both[2].extra) == (pytest.approx(0.2), pytest.approx(0.4))


@pytest.mark.parametrize("item", [("Y", -0.005), ("Y", 0.1, 0.1, 0.1), ("Y", "wide"), ("Y", None), ("Y", True)])
def test_room_refuses_a_garbled_or_negative_value(item):
    with pytest.raises(DeviceError, match="extra room"):
        stack("nmos", 0.42, [("VSS",), ("gate", "A"), item, ("gate", "B"), ("VDD",)])


def test_shared_diffusion_length_lines_its_gates_up_with_a_contacted_one():
    t = table()
    extra = 2 * t["gate_to_cont"] + t["cont_size"] - t["poly_space"]
    shared = stack("nmos", 0.42, [("VSS",), ("gate", "A"), (None, extra), ("gate", "B"), ("Y",)]).log
    contacted = stack("pmos", 0.42, [("VDD",), ("gate", "A"), ("Y",), ("gate", "B"), ("VDD",)]).log
    print(f"B at {shared[3].x} over shared diffusion and at {contacted[3].x} over a contact")
    assert shared[3].x == pytest.approx(contacted[3].x)
    with pytest.raises(DeviceError, match="extra length"):
        stack("nmos", 0.42, [("VSS",), ("gate", "A"), (None, -0.005), ("gate", "B"), ("Y",)])


@pytest.mark.parametrize("item", [("gate", "A", 0.503), ("Y", 0.003), (None, 0.0025)])
def test_lengths_and_room_off_the_grid_are_refused(item):
    order = {"gate": [("VSS",), item, ("Y",)],
             "Y": [("VSS",), ("gate", "A"), item, ("gate", "B"), ("VDD",)],
             None: [("VSS",), ("gate", "A"), item, ("gate", "B"), ("VDD",)]}[item[0]]
    with pytest.raises(DeviceError, match="off the 0.005 um grid"):
        stack("nmos", 0.42, order)


def test_shared_diffusion_refuses_a_flag_for_its_extra_length():
    with pytest.raises(DeviceError, match="extra length"):
        stack("nmos", 0.42, [("VSS",), ("gate", "A"), (None, False), ("gate", "B"), ("Y",)])
