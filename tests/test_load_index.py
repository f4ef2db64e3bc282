"""Load probe and load index tests"""

import math

import numpy as np
import pytest

from wadegate.characterise import load_index
from wadegate.characterise.arcs import ArcTables
from wadegate.characterise.cells import Arc
from wadegate.characterise.load_index import LoadError, find_load, index_past, loads_to
from wadegate.ngspice import NgspiceRunError


def straight(crossing, light=0.3):
    """A transition (ns) that grows in a straight line from `light` to 1.5 ns at `crossing` pF."""
    return lambda load: light + (1.5 - light) * load / crossing


def bracket(search, limit=1.5):
    """The closest pair of probed loads on either side of the limit."""
    below = max(load for load, value in search.runs if value <= limit)
    above = min(load for load, value in search.runs if value > limit)
    return below, above


# search

@pytest.mark.parametrize("crossing", [0.0006, 0.003, 0.0152, 0.0333, 0.16, 0.2, 0.9])
def test_search_finds_the_load_within_its_tolerance(crossing):
    search = find_load(straight(crossing))
    below, above = bracket(search)
    print(f"{crossing * 1e3} fF: found {search.load * 1e3:.3f} fF in {len(search.runs)} runs, "
          f"between {below * 1e3:.3f} and {above * 1e3:.3f} fF")
    assert below <= crossing * (1 + 1e-12) and crossing < above <= below * (1 + load_index.TOLERANCE)
    assert search.load == pytest.approx(crossing, rel=1e-9)


@pytest.mark.parametrize("crossing", [0.0006, 0.003, 0.0152, 0.16, 0.9])
def test_search_of_a_straight_transition_takes_few_runs(crossing):
    growth_steps = math.ceil(math.log(crossing / load_index.LIGHTEST, load_index.GROWTH))
    search = find_load(straight(crossing))
    print(f"{crossing * 1e3} fF: {len(search.runs)} runs, {growth_steps} to grow past it")
    assert len(search.runs) <= growth_steps + 1 + 3


@pytest.mark.parametrize("shape", [lambda x: x ** 0.5, lambda x: x ** 2, lambda x: math.exp(4 * (x - 1)),
                                   lambda x: 1 + math.log(x) / 3])
def test_search_of_a_bent_transition_ends_within_the_run_count(shape):
    crossing = 0.05
    search = find_load(lambda load: 1.5 * shape(load / crossing))
    below, above = bracket(search)
    print(f"{len(search.runs)} runs, between {below * 1e3:.3f} and {above * 1e3:.3f} fF")
    assert below <= crossing < above <= below * (1 + load_index.TOLERANCE)
    assert len(search.runs) <= load_index.MOST_RUNS


@pytest.mark.parametrize("lightest_transition", [1.5, 1.4999])
def test_lightest_load_at_or_just_under_the_limit_is_taken(lightest_transition):
    search = find_load(lambda load: lightest_transition + (load - load_index.LIGHTEST) * 100)
    assert search.runs[0] == (load_index.LIGHTEST, lightest_transition)
    assert search.load == pytest.approx(load_index.LIGHTEST, rel=load_index.TOLERANCE)


def test_lightest_load_just_over_the_limit_is_refused():
    with pytest.raises(LoadError, match="1.501 ns at the lightest load 0.0005 pF, over the 1.5 ns"):
        find_load(lambda load: 1.501 + load)


@pytest.mark.parametrize("offset", [0.0, 1e-9])
def test_transition_exactly_at_the_limit_is_not_past_it(offset):
    """A load whose transition equals the limit is the lower end of the bracket, one just over is the upper."""
    crossing = 0.008     # the third load of the growth, 0.5 fF times 4 squared
    search = find_load(lambda load: 1.5 + offset + (load - crossing) * 100 if load >= crossing else 0.3 + load * 100)
    below, above = bracket(search)
    if offset:
        assert above == pytest.approx(crossing) and below < crossing
    else:
        assert below >= crossing and above > below


def test_transition_that_never_grows_fails():
    with pytest.raises(LoadError, match="does not grow with the load: 0.400 ns at 0.0005 pF, 0.400 ns"):
        find_load(lambda load: 0.4)


def test_transition_that_falls_with_the_load_fails():
    with pytest.raises(LoadError, match="does not grow"):
        find_load(lambda load: 0.4 - load)


def test_transition_that_levels_off_under_the_limit_fails_by_run_count():
    calls = []

    def levelling(load):
        calls.append(load)
        return 1.49 * load / (load + 0.001)

    with pytest.raises(LoadError, match=f"after {load_index.MOST_RUNS} runs"):
        find_load(levelling)
    assert len(calls) == load_index.MOST_RUNS


def test_search_stops_after_its_run_count():
    with pytest.raises(LoadError, match="after 3 runs"):
        find_load(straight(0.5), most=3)


def test_a_failed_run_ends_the_search():
    calls = []

    def failing(load):
        calls.append(load)
        if load > 0.005:
            raise NgspiceRunError("wg_rxinv_1.sp", "Error: timestep too small")
        return 0.3 + load

    with pytest.raises(NgspiceRunError, match="timestep"):
        find_load(failing)
    assert calls == [0.0005, 0.002, 0.008]


@pytest.mark.parametrize("answer", [float("nan"), float("inf"), None, "1.2", True])
def test_a_garbled_transition_ends_the_search(answer):
    with pytest.raises(LoadError, match="not a number"):
        find_load(lambda load: answer)


@pytest.mark.parametrize("rise_crossing,fall_crossing", [(0.01, 0.03), (0.03, 0.01)])
def test_search_of_the_slowest_of_two_edges_follows_the_slower_in_either_order(rise_crossing, fall_crossing):
    rise, fall = straight(rise_crossing), straight(fall_crossing, 0.1)
    search = find_load(lambda load: max(rise(load), fall(load)))
    assert search.load == pytest.approx(0.01, rel=1e-9)


# index

@pytest.mark.parametrize("found", [0.0031, 0.0152, 0.16])
def test_index_rises_in_equal_ratios_from_half_a_femtofarad_past_the_found_load(found):
    loads = index_past(found)
    ratios = np.diff(np.log(loads))
    print(loads)
    assert len(loads) == 7 and loads[0] == 0.0005
    assert np.allclose(ratios, ratios[0], rtol=1e-4)
    assert loads[-1] == pytest.approx(found * load_index.MARGIN, rel=1e-5)
    assert loads[-1] > found * (1 + load_index.TOLERANCE)


@pytest.mark.parametrize("end", [0.0005, 0.0004, float("nan"), float("inf")])
def test_index_that_cannot_rise_from_its_first_load_is_refused(end):
    with pytest.raises(LoadError, match="must end above"):
        loads_to(end)


def test_index_end_past_the_search_bracket_holds_the_crossing():
    """The index ends past every load that the search left above the limit."""
    for crossing in (0.0007, 0.0091, 0.0152, 0.171):
        search = find_load(straight(crossing))
        _, above = bracket(search)
        assert index_past(search.load)[-1] > above


# max_capacitance

def transition_tables(rise_row, fall_row):
    tables = ArcTables(Arc("A", "Y", (), True))
    tables.transition["rise"] = np.tile(rise_row, (7, 1)).astype(float)
    tables.transition["fall"] = np.tile(fall_row, (7, 1)).astype(float)
    return tables


LOADS = (1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0)
SLOW = (0.5, 1.0, 1.4, 1.6, 2.0, 2.5, 3.0)
FAST = (0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8)


@pytest.mark.parametrize("rise,fall", [(SLOW, FAST), (FAST, SLOW)])
def test_max_capacitance_follows_the_slower_edge_in_either_order(rise, fall):
    value = load_index.max_capacitance([transition_tables(rise, fall)], LOADS, "wg_test Y", limit=1.5)
    assert value == pytest.approx(3.5)


@pytest.mark.parametrize("order", [1, -1])
def test_max_capacitance_follows_the_slower_arc_in_either_order(order):
    value = load_index.max_capacitance([transition_tables(FAST, FAST), transition_tables(SLOW, FAST)][::order],
                                       LOADS, "wg_test Y", limit=1.5)
    assert value == pytest.approx(3.5)


def test_max_capacitance_takes_the_slowest_input_slew():
    tables = transition_tables(FAST, FAST)
    tables.transition["rise"][6] = SLOW
    assert load_index.max_capacitance([tables], LOADS, "wg_test Y", limit=1.5) == pytest.approx(3.5)


def test_max_capacitance_just_inside_and_past_the_limit():
    assert load_index.max_capacitance([transition_tables(SLOW, FAST)], LOADS, "wg_test Y", limit=1.4) == 3.0
    assert load_index.max_capacitance([transition_tables(SLOW, FAST)], LOADS, "wg_test Y", limit=1.399) < 3.0


def test_max_capacitance_refuses_an_index_that_ends_before_it():
    with pytest.raises(ValueError, match="wg_test Y: the slowest transition is 0.800 ns at the index end 7 pF, "
                                         "so it never reaches the 1.5 ns limit inside its index"):
        load_index.max_capacitance([transition_tables(FAST, FAST)], LOADS, "wg_test Y", limit=1.5)


def test_max_capacitance_refuses_a_cell_too_slow_at_the_lightest_load():
    with pytest.raises(ValueError, match="wg_test Y: the output transition is 0.500 ns at the lightest load"):
        load_index.max_capacitance([transition_tables(SLOW, FAST)], LOADS, "wg_test Y", limit=0.4)
    assert load_index.max_capacitance([transition_tables(SLOW, FAST)], LOADS, "wg_test Y", limit=0.5) == 1.0


def test_max_capacitance_at_the_index_end_is_taken():
    assert load_index.max_capacitance([transition_tables(SLOW, FAST)], LOADS, "wg_test Y", limit=3.0) == 7.0


def test_max_capacitance_just_past_the_index_end_is_refused():
    with pytest.raises(LoadError, match="wg_test Y: the slowest transition is 3.000 ns at the index end 7 pF"):
        load_index.max_capacitance([transition_tables(SLOW, FAST)], LOADS, "wg_test Y", limit=3.001)


def test_max_capacitance_of_tables_that_do_not_fit_the_index_is_refused():
    with pytest.raises(LoadError, match="7 load columns but the index has 6"):
        load_index.max_capacitance([transition_tables(SLOW, FAST)], LOADS[:6], "wg_test Y")


# growth toward the crossing

def growth_runs(transition):
    search = find_load(transition)
    return [load for load, _ in search.runs]


def test_growth_aims_just_past_a_crossing_that_a_straight_line_puts_inside_the_next_step():
    """0.3 ns at no load and 1.5 ns at 30 fF: from the runs at 0.5 and 2 fF the line crosses past the
    fourfold step to 8 fF, so the load grows fourfold. From 2 and 8 fF it crosses inside the step to
    32 fF, so the next run aims 4% past the crossing."""
    loads = growth_runs(straight(0.03))
    print([round(load * 1e3, 4) for load in loads])
    assert loads[:3] == pytest.approx([0.0005, 0.002, 0.008], rel=1e-12)
    assert loads[3] == pytest.approx(0.03 * load_index.OVERSHOOT, rel=1e-9)


@pytest.mark.parametrize("crossing,expected", [(0.0024, 0.0025), (0.0025, 0.0025 * 1.04),
                                               (0.005, 0.005 * 1.04), (0.0076, 0.0076 * 1.04),
                                               (0.0078, 0.008)])
def test_growth_step_lies_between_a_quarter_more_and_fourfold(crossing, expected):
    """From runs at 0.5 and 2 fF the next load is 4% past the line's crossing, but at least 1.25
    times and at most 4 times the last load."""
    loads = growth_runs(straight(crossing))
    print([round(load * 1e3, 5) for load in loads])
    assert loads[2] == pytest.approx(expected, rel=1e-9)
