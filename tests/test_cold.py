# Cold slow bench tests
import copy
import json

import pytest

from conftest import ROOT
from gravel.study import cold
from gravel.study.cold import ColdError

CASES = ROOT / "tests" / "cases" / "cold"


def case(name):
    return json.loads((CASES / name).read_text())


def rows_by_arc(rows):
    return {(row["cell"], row["pin"], row["when"], row["edge"]): row for row in rows}


def compared(hot=None, cold_data=None):
    return cold.compare(hot or case("hot.json"), cold_data or case("cold.json"), "hot.json", "cold.json")


# Corners

def test_cold_corner_is_the_locked_slow_corner_at_minus_40():
    corner = cold.cold_corner(cold.hot_corner())
    print(corner)
    assert corner == {"name": "cold_1p08V_m40C", "process": "ss", "vdd": 1.08, "temp": -40,
                      "res": "wcs", "cap": "wcs"}


def test_corner_name_follows_the_library_names():
    assert cold.corner_name("slow", 1.08, 125) == "slow_1p08V_125C"
    assert cold.corner_name("typ", 1.2, 25) == "typ_1p20V_25C"
    assert cold.corner_name("cold", 1.08, -40) == "cold_1p08V_m40C"


# Comparison

@pytest.mark.parametrize("factor, slower", [(1.001, 1), (1.0, 0), (0.999, 0)])
def test_point_just_past_equality(factor, slower):
    figures = cold.table_figures([[100e-12]], [[100e-12 * factor]], [1e-11], [1e-15])
    print(f"factor {factor}: {figures}")
    assert figures["slower"] == slower
    assert figures["worst"]["ratio"] == pytest.approx(factor, rel=1e-9)


def test_cases_count_the_delay_1_001_times_hot_and_not_0_999():
    row = rows_by_arc(compared())[("INV_X1", "A", None, "rise")]
    print(row["delay"])
    assert row["delay"]["slower"] == 1
    assert row["delay"]["points"] == 4
    assert row["delay"]["worst"]["ratio"] == pytest.approx(1.001, rel=1e-9)
    assert (row["delay"]["worst"]["slew"], row["delay"]["worst"]["load"]) == (1e-11, 1e-15)
    assert row["slew"]["slower"] == 0


@pytest.mark.parametrize("cold_row, column", [([102e-12, 105e-12], 1), ([105e-12, 102e-12], 0)])
def test_worst_ratio_in_either_order(cold_row, column):
    loads = [1e-15, 1e-14]
    figures = cold.table_figures([[100e-12, 100e-12]], [cold_row], [1e-11], loads)
    print(figures["worst"])
    assert figures["slower"] == 2
    assert figures["worst"]["ratio"] == pytest.approx(1.05)
    assert figures["worst"]["load"] == loads[column]


@pytest.mark.parametrize("delay, slew", [([[102e-12, 100e-12], [105e-12, 100e-12]], 5e-11),
                                         ([[105e-12, 100e-12], [102e-12, 100e-12]], 2e-11)])
def test_worst_ratio_takes_the_arc_own_slew_index(delay, slew):
    cold_data = case("cold.json")
    cold_data["cells"]["DFFR_X1"]["arcs"][0]["rise"]["delay"] = delay
    row = rows_by_arc(compared(cold_data=cold_data))[("DFFR_X1", "CLK", None, "rise")]
    print(row["delay"]["worst"])
    assert row["delay"]["worst"]["ratio"] == pytest.approx(1.05)
    assert (row["delay"]["worst"]["slew"], row["delay"]["worst"]["load"]) == (slew, 1e-15)


def test_arc_with_one_edge_gives_one_row():
    rows = rows_by_arc(compared())
    print(sorted(rows, key=str))
    assert ("DFFR_X1", "RESET_B", "!CLK", "fall") in rows
    assert ("DFFR_X1", "RESET_B", "!CLK", "rise") not in rows
    assert len(rows) == 6
    slew = rows[("DFFR_X1", "RESET_B", "!CLK", "fall")]["slew"]
    assert slew["slower"] == 1
    assert slew["worst"]["ratio"] == pytest.approx(1.1)
    assert (slew["worst"]["slew"], slew["worst"]["load"]) == (1e-10, 1e-14)


def test_summary_counts_arcs_slower_cold_anywhere():
    counts = cold.summary(compared())
    print(counts)
    assert counts == {"arcs": 4, "slower": 3, "slower_delay": 2, "slower_slew": 1}


def test_report_lists_only_arcs_slower_cold():
    run = {"command": "test", "commit": "0000000", "runs": 1, "cpu_s": 1.0, "clock_s": 1.0, "workers": 1}
    lines = cold.report_lines(compared(), case("hot.json")["corner"], case("cold.json")["corner"], run)
    print("\n".join(lines))
    table = [line for line in lines if line.startswith("| ") and "---" not in line][1:]
    assert len(table) == 3
    assert lines[-1].startswith("3 of 4 arcs are slower cold")


@pytest.mark.parametrize("side", ["hot", "cold"])
def test_arc_at_one_corner_only_fails(side):
    data = {"hot": case("hot.json"), "cold": case("cold.json")}
    del data[side]["cells"]["DFFR_X1"]["arcs"][1]
    with pytest.raises(ColdError, match=rf"DFFR_X1 RESET_B to Q when !CLK is in {'cold' if side == 'hot' else 'hot'}"):
        compared(data["hot"], data["cold"])


def test_cell_at_one_corner_only_fails():
    cold_data = case("cold.json")
    del cold_data["cells"]["INV_X1"]
    with pytest.raises(ColdError, match="INV_X1 A to Y is in hot.json only"):
        compared(cold_data=cold_data)


def test_edge_at_one_corner_only_fails():
    cold_data = case("cold.json")
    arc = cold_data["cells"]["DFFR_X1"]["arcs"][1]
    arc["rise"] = copy.deepcopy(arc["fall"])
    with pytest.raises(ColdError, match="edges fall in hot.json but rise, fall in cold.json"):
        compared(cold_data=cold_data)


def test_slew_index_that_differs_fails():
    cold_data = case("cold.json")
    cold_data["cells"]["DFFR_X1"]["arcs"][0]["slews"] = [2e-11, 6e-11]
    with pytest.raises(ColdError, match="index differs"):
        compared(cold_data=cold_data)


def test_arc_twice_fails():
    hot = case("hot.json")
    hot["cells"]["INV_X1"]["arcs"].append(copy.deepcopy(hot["cells"]["INV_X1"]["arcs"][0]))
    with pytest.raises(ColdError, match="appears twice"):
        compared(hot=hot)


def test_hot_delay_at_zero_fails():
    hot = case("hot.json")
    hot["cells"]["INV_X1"]["arcs"][0]["fall"]["delay"][1][1] = 0.0
    with pytest.raises(ColdError, match="INV_X1 A to Y: fall delay: hot value 0"):
        compared(hot=hot)


# Reading the hot corner

def test_missing_json_fails(tmp_path):
    path = tmp_path / "slow_1p08V_125C.json"
    with pytest.raises(ColdError, match=rf"{path}: is missing; run make char"):
        cold.read_corner(path)


def test_garbled_json_fails():
    with pytest.raises(ColdError, match="garbled.json: is not JSON .*make char"):
        cold.read_corner(CASES / "garbled.json")


@pytest.mark.parametrize("garble, message", [
    (lambda data: data.pop("index"), "has no index"),
    (lambda data: data["cells"]["INV_X1"]["arcs"][0]["rise"]["delay"][0].pop(), "rise delay: a row is not 2"),
    (lambda data: data["cells"]["INV_X1"]["arcs"][0]["fall"]["slew"][1].__setitem__(0, "7 ps"),
     "fall slew: a row is not 2"),
    (lambda data: data["cells"]["DFFR_X1"]["arcs"][0].__setitem__("slews", [2e-11]), "rise delay: not 1 rows"),
    (lambda data: data["cells"]["DFFR_X1"]["arcs"][2].pop("fall"), "has neither a rise nor a fall"),
    (lambda data: data["cells"]["DFFR_X1"]["arcs"][2].__setitem__("when", "CLK"), "neither null nor"),
    (lambda data: data.__setitem__("cells", {}), "has no cells"),
])
def test_json_of_the_wrong_shape_fails(tmp_path, garble, message):
    data = case("hot.json")
    garble(data)
    path = tmp_path / "slow_1p08V_125C.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ColdError, match=message) as caught:
        cold.read_corner(path)
    print(caught.value)
    assert "run make char" in str(caught.value)


def test_bench_stops_without_the_hot_json(tmp_path, capsys):
    assert cold.main(["--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert f"{tmp_path / 'char' / 'slow_1p08V_125C.json'}: is missing; run make char" in error
    assert not (tmp_path / "study").exists()


def test_bench_stops_on_a_hot_json_of_another_corner(tmp_path, capsys):
    hot = case("hot.json")
    hot["corner"]["temp"] = 110
    (tmp_path / "char").mkdir()
    (tmp_path / "char" / "slow_1p08V_125C.json").write_text(json.dumps(hot))
    assert cold.main(["--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "its corner is not slow_1p08V_125C" in error
    assert not (tmp_path / "study").exists()
