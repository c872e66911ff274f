# Liberty writer and reader tests
import re
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from conftest import ROOT
from gravel.library import recipes
from gravel.template import load_template
from gravel.writers import liberty
from gravel.writers.liberty import LibertyError

LIMITS = ROOT / "signoff" / "gravel.limits.toml"
CASES = ROOT / "tests" / "cases" / "liberty"
GOOD = ("minimal.lib", "flip_flop.lib")
STATE = {"name": "IQ", "inverted": "IQN", "clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}
FF_GROUP = """\
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
"""

# Garbled files and the words their error must hold
GARBLED = {
    "unbalanced_brace.lib": "ends early",
    "truncated.lib": "ends early",
    "two_libraries.lib": "2 top groups",
    "top_not_library.lib": "not library",
    "no_nom_voltage.lib": "no nom_voltage",
    "no_nom_temperature.lib": "no nom_temperature",
    "no_cell.lib": "no cell",
    "cell_without_body.lib": "cell without a body",
    "cell_two_names.lib": "library gravel_case cell has 2 names",
    "cell_twice.lib": "cell INV_X1 twice",
    "no_area.lib": "no area",
    "area_twice.lib": "area 2 times",
    "area_not_number.lib": "not a number",
    "area_with_unit.lib": "not a number",
    "area_zero.lib": "not above 0",
    "no_pin.lib": "no pin",
    "pin_without_body.lib": "pin without a body",
    "pin_twice.lib": "pin A twice",
    "no_direction.lib": "no direction",
    "direction_unknown.lib": "direction 'sideways'",
    "function_not_text.lib": "not text",
    "function_unbalanced.lib": "cannot be read",
    "function_unknown_pin.lib": "lacks: B",
    "not_text.lib": "not text",
    "missing_semicolon.lib": "no semicolon",
    "ff_no_clocked_on.lib": "ff has no clocked_on",
    "ff_no_next_state.lib": "ff has no next_state",
    "ff_clock_unknown.lib": "clocked_on 'CK' names CK, which is not an input pin",
    "ff_clock_output.lib": "clocked_on 'Q' names Q, which is not an input pin",
    "function_unknown_state.lib": "pins or states the cell lacks: QI",
    "ff_twice.lib": "2 ff groups",
    "ff_missing_semicolon.lib": "no semicolon",
    "ff_missing_quote.lib": "unpaired quote",
    "ff_unclosed_quote.lib": "unpaired quote",
}

# Bad STATE entries, each with the words its error must hold; None drops the entry
BAD_STATES = [
    ({"clocked_on": None}, "STATE has no clocked_on"),
    ({"next_state": None}, "STATE has no next_state"),
    ({"name": None}, "STATE has no name"),
    ({"inverted": None}, "STATE has no inverted"),
    ({"clocked_on": "CK"}, "STATE clocked_on 'CK'"),
    ({"clocked_on": "Q"}, "STATE clocked_on 'Q'"),
    ({"clocked_on": "!CLK"}, "STATE clocked_on '!CLK'"),
    ({"next_state": "DATA"}, "STATE next_state 'DATA' names DATA"),
    ({"next_state": "Q"}, "STATE next_state 'Q' names Q"),
    ({"next_state": "D &"}, "STATE next_state: expression 'D &' ends early"),
    ({"clear": "!RST"}, "STATE clear '!RST' names RST"),
    ({"clear": "!(RESET_B"}, "STATE clear: expression '!(RESET_B' ends early"),
    ({"clear": "!CLK"}, "names CLK, which is the clocked_on pin"),
    ({"clear": 0}, "STATE clear 0 is not text"),
    ({"name": "CLK"}, "STATE name 'CLK'"),
    ({"name": "VDD"}, "STATE name 'VDD'"),
    ({"name": "I Q"}, "STATE name 'I Q'"),
    ({"inverted": "Q"}, "STATE inverted 'Q'"),
    ({"inverted": "IQ"}, "STATE name and inverted are both IQ"),
    ({"preset": "!SET_B"}, "STATE entry 'preset'"),
]


@pytest.fixture(scope="module")
def template():
    return load_template()


@pytest.fixture(scope="module")
def logic():
    cells = [module for module in recipes() if module.FUNCTION]
    print("logic recipes:", ", ".join(module.NAME for module in cells))
    assert any(module.NAME == "INV_X1" for module in cells)
    return cells


@pytest.fixture(scope="module")
def corners():
    return tomllib.loads(LIMITS.read_text())["corner"]


@pytest.fixture(scope="module")
def written(tmp_path_factory, template):
    out = tmp_path_factory.mktemp("lib")
    paths = liberty.write_all(recipes(), out, template, LIMITS)
    for path in paths:
        print(f"wrote {path.name}: {path.stat().st_size} bytes")
    return paths


def copy(module, **changes):
    """A recipe with some of its attributes changed."""
    fields = {key: getattr(module, key) for key in ("NAME", "SITES", "LEF_CLASS", "PINS", "FUNCTION")}
    fields.update(changes)
    return SimpleNamespace(__name__=module.__name__, **fields)


def flip_flop(function="IQ", **changes):
    """A DFFR_X1 recipe with the STATE entries in changes replaced, or dropped where None."""
    state = {key: value for key, value in {**STATE, **changes}.items() if value is not None}
    return SimpleNamespace(__name__="cells.dffr", NAME="DFFR_X1", SITES=10, LEF_CLASS="CORE",
                           PINS={"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output"},
                           FUNCTION={"Q": function}, STATE=state)


def other_recipes():
    """The committed recipes, less a DFFR_X1 that would clash with the fake one."""
    return [module for module in recipes() if module.NAME != "DFFR_X1"]


def cell_text(text, name):
    match = re.search(rf"^  cell \({name}\) {{\n.*?^  }}\n", text, flags=re.MULTILINE | re.DOTALL)
    assert match, f"no cell {name} in the text"
    return match.group(0)


def limits_without(tmp_path, pattern, replacement=""):
    text = LIMITS.read_text()
    changed, count = re.subn(pattern, replacement, text, count=1, flags=re.MULTILINE)
    assert count == 1, f"{pattern!r} is not in {LIMITS}"
    path = tmp_path / "gravel.limits.toml"
    path.write_text(changed)
    return path


def assert_refused(modules, tmp_path, limits, *words):
    out = tmp_path / "lib"
    with pytest.raises(LibertyError) as caught:
        liberty.write_all(modules, out, load_template(), limits)
    print(f"refused: {caught.value}")
    for word in words:
        assert word in str(caught.value)
    assert not out.exists() or not any(out.iterdir()), "a refused input left a file behind"


# Written files

def test_one_file_is_written_per_corner(written, corners):
    names = sorted(path.name for path in written)
    expected = sorted(f"gravel_{corner['name']}.lib" for corner in corners)
    print(f"files {names}, corners {expected}")
    assert names == expected


def test_file_starts_with_its_generator_and_sources(written):
    for path in written:
        first = path.read_text().splitlines()[0]
        print(f"{path.name}: {first}")
        assert first.startswith("/*") and first.endswith("*/")
        for word in ("src/gravel/writers/liberty.py", "cells/*.py", "signoff/gravel.limits.toml", "do not edit"):
            assert word in first


def test_library_holds_every_logic_cell_and_no_other(written, logic):
    others = [module.NAME for module in recipes() if not module.FUNCTION]
    for path in written:
        cells = liberty.read(path)["cells"]
        print(f"{path.name}: cells {sorted(cells)}, left out {others}")
        assert sorted(cells) == sorted(module.NAME for module in logic)
        for name in others:
            assert name not in cells


def test_pins_keep_the_direction_and_function_of_the_recipe(written, logic):
    for path in written:
        cells = liberty.read(path)["cells"]
        for module in logic:
            pins = cells[module.NAME]["pins"]
            print(f"{path.name} {module.NAME}: {pins}")
            assert list(pins) == list(module.PINS)
            for pin, direction in module.PINS.items():
                assert pins[pin]["direction"] == direction
                assert pins[pin]["function"] == module.FUNCTION.get(pin)


def test_writer_gives_the_same_bytes_for_the_same_input(tmp_path, template, written):
    again = liberty.write_all(list(reversed(recipes())), tmp_path, template, LIMITS)
    for first, second in zip(sorted(written), sorted(again)):
        print(f"{first.name}: {first.stat().st_size} and {second.stat().st_size} bytes")
        assert first.read_bytes() == second.read_bytes()


# State

def test_state_gives_an_ff_group_ahead_of_the_pins(corners, template):
    text = cell_text(liberty.library([flip_flop()], corners[0], template), "DFFR_X1")
    print(text)
    assert FF_GROUP in text
    assert text.index("    ff (") < text.index("    pin (")


def test_clock_pin_alone_is_marked_as_the_clock(corners, template):
    text = cell_text(liberty.library([flip_flop()], corners[0], template), "DFFR_X1")
    pins = dict(re.findall(r"^    pin \((\w+)\) \{\n(.*?)^    \}", text, flags=re.MULTILINE | re.DOTALL))
    for pin, body in pins.items():
        print(f"{pin}: clock {'clock : true;' in body}")
        assert ("      clock : true;\n" in body) == (pin == "CLK")


def test_state_reads_back_as_written(tmp_path, template):
    paths = liberty.write_all([*other_recipes(), flip_flop()], tmp_path, template, LIMITS)
    for path in paths:
        cell = liberty.read(path)["cells"]["DFFR_X1"]
        print(f"{path.name}: {cell}")
        assert cell["state"] == STATE
        assert cell["pins"]["Q"] == {"direction": "output", "function": "IQ"}


def test_state_leaves_the_other_cells_as_they_were(corners, template):
    for corner in corners:
        alone = liberty.library(other_recipes(), corner, template)
        beside = liberty.library([*other_recipes(), flip_flop()], corner, template)
        print(f"{corner['name']}: {len(alone)} and {len(beside)} characters")
        assert beside.replace(cell_text(beside, "DFFR_X1"), "") == alone


def test_cells_without_state_read_back_without_one(written, logic):
    plain = [module.NAME for module in logic if getattr(module, "STATE", None) is None]
    for path in written:
        text = path.read_text()
        cells = liberty.read(path)["cells"]
        print(f"{path.name}: states {[cells[name]['state'] for name in plain]}")
        for name in plain:
            body = cell_text(text, name)
            assert "ff (" not in body and "clock :" not in body
            assert cells[name]["state"] is None


@pytest.mark.parametrize("changes, words", BAD_STATES, ids=[words for _, words in BAD_STATES])
def test_writer_refuses_a_bad_state_entry(tmp_path, changes, words):
    assert_refused([flip_flop(**changes)], tmp_path, LIMITS, "DFFR_X1", words)


def test_writer_refuses_a_state_that_is_not_a_table(tmp_path):
    recipe = flip_flop()
    recipe.STATE = ["IQ", "IQN"]
    assert_refused([recipe], tmp_path, LIMITS, "DFFR_X1", "STATE ['IQ', 'IQN'] is not a table")


def test_writer_refuses_a_function_naming_an_unknown_state(tmp_path):
    assert_refused([flip_flop(function="IQX")], tmp_path, LIMITS, "DFFR_X1", "names IQX", "STATE name")


# Refused recipes and corners

def test_writer_refuses_a_function_naming_a_pin_not_in_pins(tmp_path):
    inverter = copy(next(module for module in recipes() if module.NAME == "INV_X1"), FUNCTION={"Y": "!B"})
    assert_refused([inverter], tmp_path, LIMITS, "INV_X1", "names B")


def test_writer_refuses_a_function_for_an_output_not_in_pins(tmp_path):
    inverter = copy(next(module for module in recipes() if module.NAME == "INV_X1"), FUNCTION={"Z": "!A"})
    assert_refused([inverter], tmp_path, LIMITS, "INV_X1", "Z")


def test_writer_refuses_a_function_with_an_unclosed_parenthesis(tmp_path):
    inverter = copy(next(module for module in recipes() if module.NAME == "INV_X1"), FUNCTION={"Y": "!(A"})
    assert_refused([inverter], tmp_path, LIMITS, "INV_X1", "'!(A'")


def test_writer_refuses_an_output_without_a_function(tmp_path):
    inverter = next(module for module in recipes() if module.NAME == "INV_X1")
    inverter = copy(inverter, PINS={**inverter.PINS, "Z": "output"})
    assert_refused([inverter], tmp_path, LIMITS, "INV_X1", "Z has no FUNCTION")


def test_writer_refuses_a_cell_with_pins_but_no_function(tmp_path):
    inverter = copy(next(module for module in recipes() if module.NAME == "INV_X1"), FUNCTION={})
    assert_refused([inverter], tmp_path, LIMITS, "INV_X1", "no FUNCTION")


@pytest.mark.parametrize("key", ["vdd", "temp"])
def test_writer_refuses_a_corner_without_vdd_or_temp(tmp_path, key):
    limits = limits_without(tmp_path, rf"^{key} = .*\n")
    assert_refused(recipes(), tmp_path, limits, f"no {key}")


def test_writer_refuses_a_corner_whose_vdd_is_text(tmp_path):
    limits = limits_without(tmp_path, r"^vdd = (.*)$", r'vdd = "\1"')
    assert_refused(recipes(), tmp_path, limits, "vdd", "not a number")


def test_writer_refuses_a_missing_limits_file(tmp_path):
    assert_refused(recipes(), tmp_path, tmp_path / "nokit.limits.toml", "nokit.limits.toml")


# Reader

def test_reader_takes_the_minimal_case():
    library = liberty.read(CASES / "minimal.lib")
    print(library)
    assert library["cells"]["INV_X1"]["pins"]["Y"] == {"direction": "output", "function": "!A"}


def test_reader_takes_the_flip_flop_case():
    cell = liberty.read(CASES / "flip_flop.lib")["cells"]["DFFR_X1"]
    print(cell)
    assert cell["state"] == STATE
    assert cell["pins"]["Q"] == {"direction": "output", "function": "IQ"}


def test_every_garbled_case_is_listed_and_says_what_is_wrong():
    files = sorted(path.name for path in CASES.glob("*.lib"))
    print(f"{len(files)} case files")
    assert sorted(GARBLED) == [name for name in files if name not in GOOD]
    for name in files:
        first = (CASES / name).read_bytes().splitlines()[0]
        print(f"{name}: {first.decode(errors='replace')}")
        assert first.startswith(b"/* ") and first.endswith(b" */")


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_reader_refuses_a_garbled_file(name):
    path = CASES / name
    with pytest.raises(LibertyError) as caught:
        liberty.read(path)
    print(f"refused: {caught.value}")
    assert str(path) in str(caught.value)
    assert GARBLED[name] in str(caught.value)


def test_reader_refuses_a_missing_file(tmp_path):
    path = tmp_path / "gravel_nokit.lib"
    with pytest.raises(LibertyError) as caught:
        liberty.read(path)
    print(f"refused: {caught.value}")
    assert str(path) in str(caught.value)


# Constraint and pulse tables against their index

CONSTRAINT_INDEX = {"constraint_slews": [3e-11, 2e-10, 1e-9, 2e-9], "constraint_clock_slews": [3e-11, 2e-10, 1e-9]}


def test_constraint_templates_are_named_by_their_index():
    assert liberty.constraint_templates(CONSTRAINT_INDEX) == {
        "constraint": "constraint_4x3", "pulse": "pulse_4", "clock_pulse": "pulse_clock_3"}


def test_a_constraint_table_of_the_index_shape_is_written():
    measured = {"constraints": {"setup": {"rise": [[1e-11] * 3] * 4}}, "constraint_pins": {"setup": ["D"]}}
    lines = liberty.constraint_groups(measured, "D", "CLK", CONSTRAINT_INDEX)
    assert "        rise_constraint (constraint_4x3) {" in lines


@pytest.mark.parametrize("rows", [[[1e-11] * 3] * 3, [[1e-11] * 4] * 4, [[1e-11] * 3] * 3 + [[1e-11] * 2]])
def test_a_constraint_table_of_another_shape_than_its_index_is_refused(rows):
    measured = {"constraints": {"hold": {"fall": rows}}, "constraint_pins": {"hold": ["D"]}}
    with pytest.raises(LibertyError, match="hold fall_constraint of D is .*, not 4 by 3 as its index"):
        liberty.constraint_groups(measured, "D", "CLK", CONSTRAINT_INDEX)


def test_a_pulse_table_of_another_length_than_its_index_is_refused():
    with pytest.raises(LibertyError, match="min_pulse_width fall_constraint of RESET_B is 1 by 3, not 1 by 4"):
        liberty.pulse_group("RESET_B", None, [1e-10] * 3, "pulse_4", 4)
