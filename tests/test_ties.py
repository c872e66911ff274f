# Tie resistance bench (src/gravel/ties.py)
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import KIT, ROOT
from gravel import ties
from gravel.ties import TieError

CASES = ROOT / "tests" / "cases" / "ties"
BOUNDS = {"substrate_tie_ohm": 3000, "well_tie_ohm": 10, "substrate_return_pct": 99, "well_return_pct": 99}


@pytest.fixture(scope="module")
def corner(tmp_path_factory):
    """A typical-corner header and an ngspice start-up file that loads the PDK's compact models."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    models = KIT / "libs.tech" / "ngspice"
    if not models.is_dir():
        pytest.fail(f"the PDK's ngspice folder {models} does not exist")
    folder = tmp_path_factory.mktemp("corner")
    header = folder / "header.spice"
    header.write_text(f".lib {models}/models/cornerMOSlv.lib mos_tt\n.temp 25\n.param vdd=1.2\n")
    start = folder / "init"
    start.mkdir()
    lines = ["set num_threads=1"] + [f"osdi {path}" for path in sorted((models / "osdi").glob("*.osdi"))]
    (start / ".spiceinit").write_text("\n".join(lines) + "\n")
    return header, os.environ | {"SPICE_USERINIT_DIR": str(start)}


def measured(case, corner, tmp_path):
    header, env = corner
    return dict(ties.run("ROW", CASES / case, header, tmp_path, env=env))


# Measurement against hand-calculated networks

def test_ties_just_past_the_bounds_read_past_them(corner, tmp_path):
    figures = measured("row_rc.spice", corner, tmp_path)
    print(figures)
    assert figures["substrate_tie_ohm"] == pytest.approx(3001, rel=1e-4)
    assert figures["well_tie_ohm"] == pytest.approx(10.01, rel=1e-4)
    assert figures["substrate_tie_ohm"] > BOUNDS["substrate_tie_ohm"]
    assert figures["well_tie_ohm"] > BOUNDS["well_tie_ohm"]
    assert figures["substrate_return_pct"] == pytest.approx(100, abs=1e-3)
    assert figures["well_return_pct"] == pytest.approx(100, abs=1e-3)


def test_ties_just_within_the_bounds_read_within_them(corner, tmp_path):
    figures = measured("row_rc_within.spice", corner, tmp_path)
    print(figures)
    assert figures["substrate_tie_ohm"] == pytest.approx(2999, rel=1e-4)
    assert figures["well_tie_ohm"] == pytest.approx(9.99, rel=1e-4)
    assert figures["substrate_tie_ohm"] < BOUNDS["substrate_tie_ohm"]
    assert figures["well_tie_ohm"] < BOUNDS["well_tie_ohm"]


def test_a_body_with_a_second_path_returns_just_under_the_bound(corner, tmp_path):
    figures = measured("row_leaky_body.spice", corner, tmp_path)
    print(figures)
    tie, leak = 1 / 3001, 1 / 270e3
    assert figures["substrate_return_pct"] == pytest.approx(100 * tie / (tie + leak), abs=1e-3)
    assert figures["substrate_return_pct"] < BOUNDS["substrate_return_pct"]
    assert figures["substrate_tie_ohm"] == pytest.approx(1 / (tie + leak), rel=1e-4)
    assert figures["well_return_pct"] == pytest.approx(100, abs=1e-3)


def test_the_deck_keeps_one_ngspice_thread_and_the_corner_supply(corner, tmp_path):
    measured("row_rc.spice", corner, tmp_path)
    deck = (tmp_path / "ties.sp").read_text()
    assert "set num_threads=1" in deck
    assert "vsupply_vdd vdd 0 {vdd}" in deck


# Netlists that must be refused

@pytest.mark.parametrize("case, says", [
    ("row_c.spice", 'parasitics = "rc"'),
    ("row_no_pmos.spice", "no sg13_lv_pmos"),
    ("row_three_nodes.spice", "X0 has 3 nodes"),
    ("row_no_ends.spice", "no .ends"),
    ("row_twice.spice", "defines ROW 2 times"),
])
def test_netlist_refused(case, says):
    with pytest.raises(TieError, match=re.escape(says)):
        ports, elements = ties.read_subcircuit((CASES / case).read_text(), "ROW")
        ties.bodies("ROW", ports, elements)


def test_missing_subcircuit_is_refused():
    with pytest.raises(TieError, match="no subcircuit TAP_INV_X1_FILL1"):
        ties.read_subcircuit((CASES / "row_rc.spice").read_text(), "TAP_INV_X1_FILL1")


def test_missing_netlist_is_refused(corner, tmp_path):
    header, env = corner
    with pytest.raises(TieError, match="netlist .* does not exist"):
        ties.run("ROW", tmp_path / "none.spice", header, tmp_path, env=env)


def test_missing_header_is_refused(tmp_path):
    with pytest.raises(TieError, match="header .* does not exist"):
        ties.run("ROW", CASES / "row_rc.spice", tmp_path / "none.spice", tmp_path)


def test_header_without_models_fails_the_run(corner, tmp_path):
    _, env = corner
    header = tmp_path / "bare.spice"
    header.write_text(".temp 25\n.param vdd=1.2\n")
    with pytest.raises(TieError, match="ngspice failed"):
        ties.run("ROW", CASES / "row_rc.spice", header, tmp_path, env=env)


# ngspice logs that must be refused

def found_in_row_rc():
    ports, elements = ties.read_subcircuit((CASES / "row_rc.spice").read_text(), "ROW")
    return ties.bodies("ROW", ports, elements)


@pytest.mark.parametrize("case, says", [
    ("log_missing_value.log", "no probe1_pin_lifted"),
    ("log_garbled_value.log", "no probe0_lifted"),
    ("log_no_current.log", "drew 0 A"),
])
def test_log_refused(case, says):
    with pytest.raises(TieError, match=says):
        ties.figures(found_in_row_rc(), (CASES / case).read_text())


def test_command_without_signoff_settings_stops():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["PYTHONPATH"] = str(ROOT / "src")
    done = subprocess.run([sys.executable, "-m", "gravel.ties", "ROW"], env=env, capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode == 2
    assert "SIGNOFF_NETLIST" in done.stderr
    assert " = " not in done.stdout
