# Tests of the second methods for the flip-flop's setup search and CLK energy
import pytest

from gravel.char import handcheck
from gravel.char.handcheck import CheckError

PS = 1e-12


def scan_of(boundary, start=-10, stop=10):
    """Fails below boundary, passes at and above it, in 2 ps steps."""
    return [(step * 2 * PS, step * 2 * PS >= boundary) for step in range(start, stop + 1)]


@pytest.mark.parametrize("found, agrees", [(2.9 * PS, True), (-0.9 * PS, True), (3.1 * PS, False), (-1.1 * PS, False)])
def test_scan_boundary_within_2_ps_of_the_search(found, agrees):
    # The scan fails at 0 and passes at 2 ps, so its boundary is 1 ps
    verdict, text = handcheck.scan_agrees(scan_of(1 * PS), found)
    print(text)
    assert verdict is agrees


def test_two_boundaries_disagree():
    scan = scan_of(1 * PS)
    scan[15] = (scan[15][0], False)
    verdict, text = handcheck.scan_agrees(scan, 1 * PS)
    assert not verdict and "3 pass/fail boundaries" in text


def test_a_scan_that_passes_below_its_boundary_disagrees():
    scan = [(offset, not passed) for offset, passed in scan_of(1 * PS)]
    verdict, text = handcheck.scan_agrees(scan, 1 * PS)
    assert not verdict and "passes below" in text


@pytest.mark.parametrize("scan", [[], [(0.0, True)], [(2 * PS, False), (0.0, True)]])
def test_a_short_or_unordered_scan_fails(scan):
    with pytest.raises(CheckError):
        handcheck.scan_agrees(scan, 0.0)


@pytest.mark.parametrize("scale, agrees", [(1.0, True), (1.29, True), (1 / 1.29, True), (2.0, False), (0.5, False),
                                           (1.31, False), (1 / 1.31, False)])
def test_energy_against_charge_catches_a_doubled_or_halved_figure(scale, agrees):
    vdd, capacitance, charge = 1.2, 1.8e-15, 18e-15
    stated = scale * (capacitance * vdd ** 2 + vdd * charge) - capacitance * vdd ** 2
    verdict, ratio = handcheck.energy_agrees(stated, capacitance, charge, vdd)
    assert verdict is agrees
    assert ratio == pytest.approx(scale)


@pytest.mark.parametrize("values", [(0.0, 1e-15, 1e-15), (1e-15, 0.0, 1e-15), (1e-15, 1e-15, -1e-15)])
def test_energy_check_refuses_a_missing_figure(values):
    with pytest.raises(CheckError):
        handcheck.energy_agrees(*values, 1.2)


def test_missing_characterisation_fails(tmp_path, capsys):
    assert handcheck.main(["--out", str(tmp_path)]) == 1
    assert "run make char" in capsys.readouterr().err


# The scanned entry, found by its slew

def test_the_scanned_entry_is_found_by_its_slew_in_either_place():
    assert handcheck.entry_of([0.03e-9, 0.2e-9, 1e-9], 0.2e-9) == 1
    assert handcheck.entry_of([0.03e-9, 0.05e-9, 0.12e-9, 0.2e-9, 1e-9], 0.2e-9) == 3


@pytest.mark.parametrize("index", [[0.03e-9, 0.25e-9, 1e-9], [0.2e-9, 0.2e-9]])
def test_an_index_without_the_scanned_slew_once_fails(index):
    with pytest.raises(handcheck.CheckError, match="not once"):
        handcheck.entry_of(index, 0.2e-9)
