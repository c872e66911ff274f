# Row template tests
import math

import pytest
import yaml

from gravel.rules import RULES_FILE, load_rules
from gravel.template import (TEMPLATE_FILE, Template, TemplateError, clearances, load_template,
                             via1_landing)

DELETE = object()


@pytest.fixture(scope="module")
def rules():
    return load_rules(RULES_FILE)


@pytest.fixture(scope="module")
def committed():
    return yaml.safe_load(TEMPLATE_FILE.read_text())


def set_key(data, key, value):
    *parents, last = key.split(".")
    for part in parents:
        data = data[part]
    if value is DELETE:
        del data[last]
    else:
        data[last] = value


def changed_template(tmp_path, changes):
    data = yaml.safe_load(TEMPLATE_FILE.read_text())
    for key, value in changes.items():
        set_key(data, key, value)
    path = tmp_path / "gravel8t.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def assert_rejected(path, rules, key, *words):
    with pytest.raises(TemplateError) as caught:
        load_template(path, rules)
    error = caught.value
    print(f"rejected: {error}")
    assert error.key == key, f"expected key {key}, got {error.key}: {error}"
    for word in words:
        assert word in str(error)
    return error


def round_up(value, grid):
    return math.ceil(value / grid - 1e-9) * grid


def expected_clearances(data, rules):
    """Clearances of band-filling devices, from template numbers and rule values only."""
    rail_top = data["rails"]["vss_y"] + data["rails"]["width"] / 2
    rail_bottom = data["rails"]["vdd_y"] - data["rails"]["width"] / 2
    n_low, n_high = data["nmos_band"]
    p_low, p_high = data["pmos_band"]
    gap_low, gap_high = data["gap_metal1"]
    edge = data["well_edge"]
    contact_half = rules.cont_size / 2
    rows = {
        "NMOS strap to VSS rail": (n_low - rail_top, rules.metal1_space),
        "PMOS strap to VDD rail": (rail_bottom - p_high, rules.metal1_space),
        "NMOS strap to gap Metal1": (gap_low - n_high, rules.metal1_space),
        "gap Metal1 to PMOS strap": (p_low - gap_high, rules.metal1_space),
        "N+ Activ to NWell": (edge - n_high, rules.nwell_to_nactiv),
        "N+ Activ to pSD": (edge - n_high, rules.psd_to_nactiv),
        "NWell over P+ Activ": (p_low - edge, rules.nwell_over_pactiv),
        "pSD over P+ Activ": (p_low - edge, rules.psd_over_pactiv),
        "NWell over P+ Activ at a top row": (data["height"] - p_high, rules.nwell_over_pactiv),
        "gap Metal1 over gate contact": ((gap_high - gap_low) / 2 - contact_half, rules.metal1_endcap),
        "gate pad area": ((gap_high - gap_low) * data["gate_pad_width"], rules.metal1_area),
        "gate poly pad to N+ Activ": (edge - contact_half - rules.poly_over_cont - n_high, rules.poly_to_activ),
        "gate poly pad to P+ Activ": (p_low - edge - contact_half - rules.poly_over_cont, rules.poly_to_activ),
        "gate contact to N+ Activ": (edge - contact_half - n_high, rules.cont_poly_to_activ),
        "gate contact to P+ Activ": (p_low - edge - contact_half, rules.cont_poly_to_activ),
    }

    # Add a Via1 landing on every pin track, narrow side across the track
    landing_half = (rules.via1_size + 2 * rules.metal1_over_via1) / 2
    tracks = data["pin_tracks"]
    for k in range(tracks["first"], tracks["last"] + 1):
        y = round(k * data["track_pitch"], 6)
        low, high = y - landing_half, y + landing_half
        rows[f"landing at y={y:g} to VSS rail"] = (low - rail_top, rules.metal1_space)
        rows[f"landing at y={y:g} to VDD rail"] = (rail_bottom - high, rules.metal1_space)
        on_strap = n_low <= low and high <= n_high or p_low <= low and high <= p_high
        if not on_strap:
            rows[f"landing at y={y:g} to NMOS strap"] = (low - n_high, rules.metal1_space)
            rows[f"landing at y={y:g} to PMOS strap"] = (p_low - high, rules.metal1_space)
    return rows


# Committed template

def test_committed_template_loads(rules):
    template = load_template(TEMPLATE_FILE, rules)
    print(f"{template.name}: {template.height} um, pin tracks at {template.pin_track_ys}")
    assert template.name == "gravel8t"
    assert template.height == pytest.approx(3.36)
    assert load_template().data == template.data


def test_dumped_copy_of_committed_template_loads(tmp_path, rules):
    load_template(changed_template(tmp_path, {}), rules)


def test_every_clearance_clears_its_rule(committed, rules):
    for name, (value, limit) in expected_clearances(committed, rules).items():
        print(f"{name}: {value:.3f} um, rule {limit:g}")
        assert value >= limit - rules.epsilon, name


def test_clearances_report_matches_recomputation(committed, rules):
    expected = expected_clearances(committed, rules)
    reported = {name: (value, limit) for _, name, value, limit in clearances(Template(committed), rules)}
    assert sorted(reported) == sorted(expected)
    for name, (value, limit) in expected.items():
        assert reported[name][0] == pytest.approx(value, abs=1e-9), name
        assert reported[name][1] == pytest.approx(limit, abs=1e-9), name


def test_band_clearances_are_exactly_the_rules(committed, rules):
    rows = expected_clearances(committed, rules)
    tight = {
        "NMOS strap to VSS rail": rules.metal1_space,
        "PMOS strap to VDD rail": rules.metal1_space,
        "NMOS strap to gap Metal1": rules.metal1_space,
        "gap Metal1 to PMOS strap": rules.metal1_space,
        "N+ Activ to NWell": rules.nwell_to_nactiv,
        "NWell over P+ Activ": rules.nwell_over_pactiv,
    }
    for name, value in tight.items():
        assert rows[name][0] == pytest.approx(value, abs=1e-9), name
    assert rows["NWell over P+ Activ at a top row"][0] == pytest.approx(0.32, abs=1e-9)


def test_template_numbers_follow_from_rule_table(committed, rules):
    grid = rules.grid
    rail_half = committed["rails"]["width"] / 2
    height = committed["height"]
    edge = committed["well_edge"]

    # Derive the bands from the rails inwards and from the well edge outwards
    gap_half = rules.cont_size / 2 + rules.metal1_endcap
    nmos_low = committed["rails"]["vss_y"] + rail_half + rules.metal1_space
    pmos_high = committed["rails"]["vdd_y"] - rail_half - rules.metal1_space
    nmos_high = min(edge - gap_half - rules.metal1_space, edge - rules.nwell_to_nactiv)
    pmos_low = max(edge + gap_half + rules.metal1_space, edge + rules.nwell_over_pactiv)
    assert committed["nmos_band"] == pytest.approx([nmos_low, nmos_high], abs=1e-9)
    assert committed["pmos_band"] == pytest.approx([pmos_low, pmos_high], abs=1e-9)
    assert committed["gap_metal1"] == pytest.approx([edge - gap_half, edge + gap_half], abs=1e-9)

    # Derive the smallest gate pad width meeting the Metal1 area
    pad = round_up(rules.metal1_area / (2 * gap_half), grid)
    assert committed["gate_pad_width"] == pytest.approx(pad, abs=1e-9)

    # Check the vertical budget and the well edge on a pin track
    budget = 2 * rail_half + 2 * rules.metal1_space + 2 * (nmos_high - nmos_low) + (pmos_low - nmos_high)
    assert budget == pytest.approx(height, abs=1e-9)
    assert committed["tracks"] * committed["track_pitch"] == pytest.approx(height, abs=1e-9)
    assert edge / committed["track_pitch"] == pytest.approx(round(edge / committed["track_pitch"]))
    assert height - pmos_high >= rules.nwell_over_pactiv


def test_via1_landing_is_0_21_by_0_29(rules):
    narrow = rules.via1_size + 2 * rules.metal1_over_via1
    long = rules.via1_size + 2 * rules.metal1_endcap_via1
    assert (narrow, long) == pytest.approx((0.21, 0.29), abs=1e-9)
    assert via1_landing(rules) == pytest.approx((narrow, long), abs=1e-9)


def test_pin_tracks_are_the_widest_range_clear_of_rails(committed, rules):
    pitch = committed["track_pitch"]
    landing_half = (rules.via1_size + 2 * rules.metal1_over_via1) / 2
    rail_top = committed["rails"]["width"] / 2
    rail_bottom = committed["height"] - committed["rails"]["width"] / 2
    clear = [k for k in range(committed["tracks"] + 1)
             if k * pitch - landing_half - rail_top >= rules.metal1_space - rules.epsilon
             and rail_bottom - k * pitch - landing_half >= rules.metal1_space - rules.epsilon]
    print(f"tracks clear of both rails: {clear}")
    assert (committed["pin_tracks"]["first"], committed["pin_tracks"]["last"]) == (clear[0], clear[-1])
    assert 1 * pitch - landing_half - rail_top == pytest.approx(0.175, abs=1e-9)


# Height

@pytest.mark.parametrize("changes", [
    {"height": 3.78},
    {"tracks": 9},
    {"tracks": 9, "height": 3.78, "rails.vdd_y": 3.78},
], ids=["height", "tracks", "tracks_height_and_rail"])
def test_height_of_nine_tracks_is_rejected(tmp_path, rules, changes):
    assert_rejected(changed_template(tmp_path, changes), rules, "height")


def test_height_3_36_loads(rules):
    assert load_template(TEMPLATE_FILE, rules).height == pytest.approx(3.36)


# Bands

def test_nmos_band_from_0_315_puts_strap_too_close_to_vss_rail(tmp_path, rules):
    path = changed_template(tmp_path, {"nmos_band": [0.315, 1.37]})
    assert_rejected(path, rules, "nmos_band", "VSS rail", "0.175")


def test_pmos_band_to_3_045_puts_strap_too_close_to_vdd_rail(tmp_path, rules):
    path = changed_template(tmp_path, {"pmos_band": [1.99, 3.045]})
    assert_rejected(path, rules, "pmos_band", "VDD rail", "0.175")


def test_wider_gap_metal1_is_too_close_to_straps(tmp_path, rules):
    path = changed_template(tmp_path, {"gap_metal1": [1.545, 1.815]})
    assert_rejected(path, rules, "gap_metal1", "0.175")


def test_well_edge_0_305_above_nmos_activ_is_rejected(tmp_path, rules):
    path = changed_template(tmp_path, {"well_edge": 1.675})
    assert_rejected(path, rules, "well_edge")


def test_well_edge_0_305_above_nmos_activ_breaks_nw_d(committed, rules):
    data = yaml.safe_load(TEMPLATE_FILE.read_text())
    data["well_edge"] = 1.675
    rows = {name: (key, value, limit) for key, name, value, limit in clearances(Template(data), rules)}
    key, value, limit = rows["N+ Activ to NWell"]
    assert key == "well_edge"
    assert value == pytest.approx(0.305, abs=1e-9)
    assert value < limit - rules.epsilon


def test_top_row_nwell_enclosure_of_0_305_is_rejected(tmp_path, rules):
    # Narrow the rails so the NWell enclosure, not the rail space, is the first rule broken
    path = changed_template(tmp_path, {"rails.width": 0.2, "pmos_band": [1.99, 3.055]})
    assert_rejected(path, rules, "pmos_band", "top row", "0.305")


def test_gate_pad_0_34_wide_is_below_metal1_area(tmp_path, rules):
    path = changed_template(tmp_path, {"gate_pad_width": 0.34})
    assert_rejected(path, rules, "gate_pad_width", "area")


def test_inverted_band_is_rejected(tmp_path, rules):
    path = changed_template(tmp_path, {"nmos_band": [1.37, 0.32]})
    assert_rejected(path, rules, "nmos_band")


# Pin tracks

def test_landing_on_track_one_is_too_close_to_rail(tmp_path, rules):
    path = changed_template(tmp_path, {"pin_tracks.first": 1})
    assert_rejected(path, rules, "pin_tracks.first", "VSS rail", "0.175")


def test_landing_on_track_seven_is_too_close_to_rail(tmp_path, rules):
    path = changed_template(tmp_path, {"pin_tracks.last": 7})
    assert_rejected(path, rules, "pin_tracks.last", "VDD rail", "0.175")


# Grid, keys, types and files

@pytest.mark.parametrize("key, value", [
    ("track_pitch", 0.421),
    ("well_edge", 1.681),
    ("site.width", 0.481),
    ("rails.width", 0.281),
    ("gate_pad_width", 0.351),
    ("nmos_band", [0.321, 1.37]),
])
def test_value_off_grid_is_rejected(tmp_path, rules, key, value):
    assert_rejected(changed_template(tmp_path, {key: value}), rules, key, "grid")


def test_off_grid_pitch_with_matching_height_is_rejected(tmp_path, rules):
    path = changed_template(tmp_path, {"track_pitch": 0.421, "height": 3.368, "rails.vdd_y": 3.368})
    assert_rejected(path, rules, "track_pitch", "grid")


@pytest.mark.parametrize("key", ["tap.sites", "pin_tracks.first", "nmos_band", "site.width", "name"])
def test_missing_key_is_named(tmp_path, rules, key):
    assert_rejected(changed_template(tmp_path, {key: DELETE}), rules, key, "missing")


@pytest.mark.parametrize("key, value", [
    ("tracks", "8"),
    ("tracks", 8.0),
    ("track_pitch", "0.42"),
    ("pin_tracks.first", 2.0),
    ("tap.sites", True),
    ("tap.endcap", "yes"),
    ("nmos_band", [0.32]),
    ("gap_metal1", "1.55 to 1.81"),
    ("site.name", 7),
])
def test_value_of_wrong_type_is_rejected(tmp_path, rules, key, value):
    assert_rejected(changed_template(tmp_path, {key: value}), rules, key)


def test_garbled_yaml_is_rejected(tmp_path, rules):
    path = tmp_path / "garbled.yaml"
    path.write_text(TEMPLATE_FILE.read_text().replace("nmos_band: [0.32, 1.37]", "nmos_band: [0.32, 1.37"))
    assert_rejected(path, rules, "file")


def test_yaml_without_mapping_is_rejected(tmp_path, rules):
    path = tmp_path / "list.yaml"
    path.write_text("- gravel8t\n- 3.36\n")
    assert_rejected(path, rules, "file")


def test_missing_template_file_is_rejected(tmp_path, rules):
    assert_rejected(tmp_path / "none.yaml", rules, "file", "none.yaml")
