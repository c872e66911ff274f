# Tests of the constraint search and its pass rule
import pytest

from gravel.char import search
from gravel.char.search import SearchError


# Pass rule, just past each limit

@pytest.mark.parametrize("ratio, passes", [(1.09, True), (1.11, False)])
def test_push_out_limit(ratio, passes):
    assert search.within_push_out(ratio * 250e-12, 250e-12) is passes


def test_push_out_refuses_an_early_delay_that_is_not_above_zero():
    with pytest.raises(SearchError, match="early-data delay"):
        search.within_push_out(1e-12, 0.0)


@pytest.mark.parametrize("target", [0.0, 1.2])
@pytest.mark.parametrize("share, passes", [(0.09, True), (0.11, False)])
def test_end_within_a_tenth_of_the_rail(target, share, passes):
    final = target + share * 1.2 if target == 0 else target - share * 1.2
    assert search.ends_right(final, target, 1.2) is passes


@pytest.mark.parametrize("share, passes", [(0.09, True), (0.11, False)])
def test_hold_within_a_tenth_of_the_rail(share, passes):
    assert search.stays(share * 1.08, 1.08) is passes


# Search

@pytest.mark.parametrize("threshold", [37.3e-12, -21.6e-12, 0.4e-12, 250e-12])
@pytest.mark.parametrize("guess", [0.0, 40e-12, -100e-12])
def test_least_passing_brackets_and_bisects_to_the_resolution(threshold, guess):
    found = search.least_passing(lambda time: time >= threshold, guess)
    assert found.value >= threshold
    assert found.value - threshold <= search.RESOLUTION
    assert found.failing < threshold
    assert found.value - found.failing <= search.RESOLUTION


def test_a_guess_from_the_neighbour_takes_about_four_runs():
    found = search.least_passing(lambda time: time >= 52.5e-12, 55e-12)
    assert found.runs <= 5


def test_a_search_with_no_bracket_stops():
    with pytest.raises(SearchError, match="no bracket within 12 runs"):
        search.least_passing(lambda time: False, 0.0, most=12)


def test_a_failing_trial_stops_the_search():
    def trial(time):
        raise SearchError("ngspice failed")

    with pytest.raises(SearchError, match="ngspice failed"):
        search.least_passing(trial, 0.0)


def test_grid_order_takes_each_point_beside_one_taken_before():
    order = search.grid_order(3, 3)
    assert sorted(order) == [(row, column) for row in range(3) for column in range(3)]
    for index, (row, column) in enumerate(order[1:], 1):
        assert any(abs(row - before[0]) + abs(column - before[1]) == 1 for before in order[:index])
    # The middle comes as soon as three points around a corner of it are known
    assert order[:4] == [(0, 0), (0, 1), (1, 0), (1, 1)]


# Worst over states

@pytest.mark.parametrize("values", [(12e-12, 30e-12), (30e-12, 12e-12), (-5e-12, -40e-12), (-40e-12, -5e-12)])
def test_worst_takes_the_greater_in_either_order(values):
    assert search.worst(values) == max(values)


@pytest.mark.parametrize("values", [(), (12e-12, None)])
def test_worst_refuses_a_missing_value(values):
    with pytest.raises(SearchError, match="has no value"):
        search.worst(values, "setup")
