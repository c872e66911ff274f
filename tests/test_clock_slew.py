# CLK slew bench tests

import pytest

from conftest import ROOT, extracted_netlist
from gravel.char import clock_slew, decks, pool
from gravel.char.clock_slew import Case, SearchError
from gravel.char.decks import DeckError
from gravel.char.measure import MeasureError
from gravel.char.pool import RunError

CASES = ROOT / "tests" / "cases" / "char"
VDD = 1.2
SLEW = 0.2e-9


def write_wave(path, timing, vdd, q_points):
    """A wrdata file of CLK, D and Q, Q given as (time, level) points and held between them."""
    times = sorted({0.0, *(time for time, _ in q_points), *(time for time, _ in timing["clock"]),
                    timing["stop"] * 1.01})

    def level_at(points, moment):
        value = points[0][1]
        for time, level in points:
            if time <= moment:
                value = level
        return value

    lines = ["time v(clk) v(d) v(q)"]
    for moment in times:
        lines.append(f"{moment:.9e} {level_at(timing['clock'], moment):.6e} {level_at(timing['d'], moment):.6e} "
                     f"{level_at(q_points, moment):.6e}")
    path.write_text("\n".join(lines) + "\n")


def bench(tmp_path, edge, excursion_share=0.0, takes_d=True):
    """The measurement of one bench on a made-up Q that moves off its held level mid-window."""
    timing = clock_slew.plan(SLEW, 0.0, VDD, edge)
    held, new = timing["held"] * VDD, timing["new"] * VDD
    away = -1 if timing["held"] else 1
    middle = (timing["watch_start"] + timing["watch_end"]) / 2
    q_points = [(0.0, held), (middle, held + away * excursion_share * VDD), (middle + 1e-10, held),
                (timing["watch_end"] + 1e-10, new if takes_d else held)]
    write_wave(tmp_path / "bench.txt", timing, VDD, q_points)
    context = {"vdd": VDD, "data": "bench.txt", **{key: timing[key] for key in
                                                  ("held", "new", "watch_start", "watch_end", "stop")}}
    return clock_slew.measure_race(tmp_path / "bench.sp", "", context)


def stand_in(thresholds, calls=None):
    """A pass function that passes a case at every slew up to its threshold."""
    def passes(requests):
        if calls is not None:
            calls.append(len(requests))
        return [slew <= thresholds[case] for case, slew in requests]
    return passes


# The reach rule, just inside and just past its limit, on both levels of Q

@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("share, reaches", [(0.09, False), (0.11, True)])
def test_q_excursion_at_the_reach_limit(tmp_path, edge, share, reaches):
    result = bench(tmp_path, edge, share)
    print(f"D {edge}, Q {share} of the supply off its held level: {result}")
    assert result["reaches"] is reaches
    assert result["excursion"] == pytest.approx(share)
    assert (result["clock_to_q"] is None) is reaches


def test_bench_places_the_offsets_from_ramp_start_to_end():
    ramp = SLEW / 0.6
    starts = []
    for offset in (-0.5, 0.5):
        timing = clock_slew.plan(SLEW, offset, VDD, "rise")
        fall, end = timing["clock"][3][0], timing["clock"][4][0]
        data = timing["d"][1][0] + clock_slew.EDGE / 2
        starts.append(data)
        print(f"offset {offset}: CLK falls {fall:g} to {end:g} s, D's 50 % at {data:g} s")
        assert end - fall == pytest.approx(ramp)
    assert starts == pytest.approx([fall, end])
    assert clock_slew.OFFSETS[0] == -0.5 and clock_slew.OFFSETS[-1] == 0.5


@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_watch_against_clock_to_q_at_its_limit(share, passes):
    clock_to_q = share * clock_slew.WATCH / clock_slew.WATCH_MARGIN
    if passes:
        clock_slew.check_watch(clock_to_q)
    else:
        with pytest.raises(SearchError, match=f"under {clock_slew.WATCH_MARGIN} times"):
            clock_slew.check_watch(clock_to_q)


# Search and the least over offsets and supplies

def test_bisection_converges_on_a_known_threshold():
    case = Case(VDD, "fall", 0.0)
    threshold = 123.4e-12
    calls = []
    found = clock_slew.search([case], stand_in({case: threshold}, calls))[case]
    print(f"threshold {threshold:g} s: largest pass {found['slew']:g} s, least fail {found['failing']:g} s, "
          f"{len(calls)} rounds")
    assert not found["limited"]
    assert threshold / (1 + clock_slew.RESOLUTION) <= found["slew"] <= threshold < found["failing"]
    assert found["failing"] / found["slew"] <= 1 + clock_slew.RESOLUTION
    assert len(calls) <= clock_slew.STEPS + 2


@pytest.mark.parametrize("slews", [(150e-12, 400e-12), (400e-12, 150e-12)])
def test_least_over_supplies_in_either_order(slews):
    cases = [Case(1.08, "fall", 0.0), Case(1.32, "fall", 0.0)]
    found = clock_slew.search(cases, stand_in(dict(zip(cases, slews))))
    rows, supplies, worst = clock_slew.summarise(found)
    print(f"thresholds {slews}: supplies {supplies}")
    assert worst["slew"] == min(found[case]["slew"] for case in cases)
    assert worst["slew"] == pytest.approx(min(slews), rel=clock_slew.RESOLUTION)
    assert worst is supplies[cases[slews.index(min(slews))].vdd]


@pytest.mark.parametrize("slews", [(150e-12, 400e-12), (400e-12, 150e-12)])
def test_worst_offset_is_the_least_in_either_order(slews):
    cases = [Case(VDD, "rise", -0.5), Case(VDD, "rise", 0.25)]
    found = clock_slew.search(cases, stand_in(dict(zip(cases, slews))))
    rows, _, worst = clock_slew.summarise(found)
    print(f"thresholds {slews}: rows {rows}")
    assert len(rows) == 1
    assert rows[0]["offset"] == cases[slews.index(min(slews))].offset
    assert worst["slew"] == pytest.approx(min(slews), rel=clock_slew.RESOLUTION)


@pytest.mark.parametrize("slews", [(150e-12, 400e-12), (400e-12, 150e-12)])
def test_least_over_d_edges_in_either_order(slews):
    cases = [Case(VDD, "rise", 0.0), Case(VDD, "fall", 0.0)]
    found = clock_slew.search(cases, stand_in(dict(zip(cases, slews))))
    _, supplies, _ = clock_slew.summarise(found)
    assert supplies[VDD]["edge"] == cases[slews.index(min(slews))].edge


def test_pass_at_the_largest_slew_is_a_labelled_lower_bound():
    case = Case(VDD, "rise", 0.0)
    found = clock_slew.search([case], stand_in({case: 1.0}))
    rows, _, worst = clock_slew.summarise(found)
    text = clock_slew.slew_text(worst)
    print(text)
    assert worst["limited"] and worst["slew"] == clock_slew.LARGEST
    assert rows[0]["offset"] is None
    assert text.startswith("at least")


def test_one_failing_case_makes_the_bound_a_real_one():
    cases = [Case(VDD, "rise", 0.0), Case(VDD, "fall", 0.0)]
    found = clock_slew.search(cases, stand_in({cases[0]: 1.0, cases[1]: 0.5e-9}))
    _, _, worst = clock_slew.summarise(found)
    assert not worst["limited"] and worst["slew"] < 0.5e-9


def test_fail_at_the_fastest_slew_is_an_error():
    case = Case(VDD, "fall", -0.5)
    with pytest.raises(SearchError, match="D reaches Q at the fastest slew"):
        clock_slew.search([case], stand_in({case: clock_slew.FASTEST / 2}))


def test_largest_slew_below_the_fastest_is_an_error():
    case = Case(VDD, "fall", 0.0)
    with pytest.raises(SearchError, match="not above the fastest"):
        clock_slew.search([case], stand_in({case: 1.0}), largest=clock_slew.FASTEST)


def test_bisection_stops_by_count():
    case = Case(VDD, "fall", 0.0)
    with pytest.raises(SearchError, match="after 3 steps"):
        clock_slew.search([case], stand_in({case: 100e-12}), steps=3)


# Missing and garbled input, failed runs

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(DeckError, match="extracted netlist is missing"):
        clock_slew.bound(tmp_path / "DFFR_X1.spice", tmp_path)


def test_netlist_without_the_cell_fails():
    with pytest.raises(DeckError, match="has no subcircuit DFFR_X1"):
        clock_slew.bound(CASES / "no_subckt.spice", "unused")


def test_garbled_output_line_fails(tmp_path):
    (tmp_path / "bench.txt").write_text("time v(clk) v(d) v(q)\n0 0 0 0\n1e-9 0 0 x0.1\n")
    context = {"vdd": VDD, "data": "bench.txt", **{key: 0.0 for key in
                                                  ("held", "new", "watch_start", "watch_end", "stop")}}
    with pytest.raises(MeasureError, match=r"bench.txt:3: cannot parse"):
        clock_slew.measure_race(tmp_path / "bench.sp", "", context)


def test_missing_output_fails(tmp_path):
    context = {"vdd": VDD, "data": "none.txt", "held": 0, "new": 1, "watch_start": 0.0, "watch_end": 1e-9,
               "stop": 2e-9}
    with pytest.raises(MeasureError, match="cannot be read"):
        clock_slew.measure_race(tmp_path / "bench.sp", "", context)


def test_q_that_never_takes_d_fails(tmp_path):
    with pytest.raises(MeasureError, match="Q does not take D"):
        bench(tmp_path, "fall", takes_d=False)


def test_failed_run_stops_the_bench_with_the_deck(tmp_path):
    netlist = tmp_path / "DFFR_X1.spice"
    netlist.write_text(".subckt DFFR_X1 CLK D RESET_B Q VDD VSS\nx1 d q no_such_cell\n.ends\n")
    with pytest.raises(RunError, match=r"\.sp: ngspice"):
        clock_slew.bound(netlist, tmp_path, workers=1, supplies=(VDD,), edges=("rise",))


# The real cell

@pytest.fixture(scope="module")
def dffr_netlist():
    return extracted_netlist("DFFR_X1")


def test_real_bench_on_one_supply_and_edge(tmp_path, dffr_netlist):
    result = clock_slew.bound(dffr_netlist, tmp_path, workers=2, supplies=(1.32,), edges=("fall",))
    print(f"bound {result['bound']:g} s, limited {result['limited']}, {result['runs']} runs, "
          f"{result['cpu_seconds']:.1f} s CPU")
    assert len(result["rows"]) == 1 and len(result["supplies"]) == 1
    assert clock_slew.FASTEST <= result["bound"] <= clock_slew.LARGEST
    assert result["runs"] >= len(clock_slew.OFFSETS) and result["cpu_seconds"] > 0
    assert 0 < result["clock_to_q"] < clock_slew.WATCH / clock_slew.WATCH_MARGIN


def test_real_race_shows_at_a_very_slow_clk_fall(tmp_path, dffr_netlist):
    case = Case(1.32, "fall", -0.5)
    text, context = clock_slew.deck("slow", case, 100e-9, dffr_netlist)
    (tmp_path / ".spiceinit").write_text(decks.spiceinit())
    log, cpu = pool.run_deck(tmp_path, "slow", text)
    result = clock_slew.measure_race(tmp_path / "slow.sp", log, context)
    print(f"CLK fall of 100 ns at 1.32 V, D falling at the ramp's start: {result}, {cpu:.1f} s CPU")
    assert result["reaches"]
