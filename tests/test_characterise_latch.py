"""Latch characterisation unit tests"""

import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from wadegate import ngspice
from wadegate.benches import subckt_ports
from wadegate.characterise import cells, corners, latch, liberty, liberty_read, load_index
from wadegate.characterise.arcs import ArcTables, CharacteriseError, Probed, check_index
from wadegate.characterise.cells import SLEWS
from wadegate.characterise.latch import Boundary, Case, Edge, LatchArc, SearchError, Side, find_boundary
from wadegate.ngspice import NgspiceRunError, Session

ROOT = Path(__file__).resolve().parents[1]
TT = corners.Corner("tt_025C_1v80", "tt", 1.8, 1.2, 25.0)
LATCH = cells.describe("wg_dlrx2_1")
PROBED = replace(LATCH, loads=load_index.loads_to(0.176))
NETLIST = ROOT / "tests" / "cases" / "latch" / "wg_dlrx2_1.spice"
PORTS = ["D0", "D1", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q0", "Q1"]


# description

def test_latch_is_described():
    assert isinstance(LATCH, cells.LatchCell)
    assert LATCH.inputs == ("D0", "D1", "GATE")
    assert LATCH.outputs == ("Q0", "Q1")
    assert LATCH.functions == {"Q0": "IQ0", "Q1": "IQ1"}
    assert LATCH.swing("D1", 1.8, 1.2) == 1.2 and LATCH.swing("GATE", 1.8, 1.2) == 1.8


def test_leakage_states_cover_open_and_closed_latches():
    states = latch.leakage_states(LATCH)
    whens = [liberty.when(dict(state)) for state in states]
    print(whens)
    assert len(states) == 4 + 16 == len(set(states))
    assert "GATE&D0&!D1&Q0&!Q1" in whens
    assert "!GATE&D0&!D1&Q0&Q1" in whens
    assert all(dict(state)["Q0"] == dict(state)["D0"] for state in states if dict(state)["GATE"])


# side states

PINS = ("GATE", "D0", "D1", "Q0", "Q1")

# label, pin, output, edge, state before, state after (GATE D0 D1 Q0 Q1), no other output moving
ARC_CASES = """
ad0r0 D0 Q0 rise 10000 11010 1
ad0r1 D0 Q0 rise 10101 11111 1
ad0f0 D0 Q0 fall 11010 10000 1
ad0f1 D0 Q0 fall 11111 10101 1
ad1r0 D1 Q1 rise 10000 10101 1
ad1r1 D1 Q1 rise 11010 11111 1
ad1f0 D1 Q1 fall 10101 10000 1
ad1f1 D1 Q1 fall 11111 11010 1
gq00100 GATE Q0 fall 00010 10000 1
gq00101 GATE Q0 fall 00011 10000 0
gq00110 GATE Q0 fall 00110 10101 0
gq00111 GATE Q0 fall 00111 10101 1
gq01000 GATE Q0 rise 01000 11010 1
gq01001 GATE Q0 rise 01001 11010 0
gq01010 GATE Q0 rise 01100 11111 0
gq01011 GATE Q0 rise 01101 11111 1
gq10001 GATE Q1 fall 00001 10000 1
gq10010 GATE Q1 rise 00100 10101 1
gq10101 GATE Q1 fall 00011 10000 0
gq10110 GATE Q1 rise 00110 10101 0
gq11001 GATE Q1 fall 01001 11010 0
gq11010 GATE Q1 rise 01100 11111 0
gq11101 GATE Q1 fall 01011 11010 1
gq11110 GATE Q1 rise 01110 11111 1
"""

# edges that move no output
QUIET_CASES = """
qd0r0 D0 - rise 00000 01000 1
qd0r1 D0 - rise 00010 01010 1
qd0f0 D0 - fall 01000 00000 1
qd0f1 D0 - fall 01010 00010 1
qd1r0 D1 - rise 00000 00100 1
qd1r1 D1 - rise 00001 00101 1
qd1f0 D1 - fall 00100 00000 1
qd1f1 D1 - fall 00101 00001 1
qgr00 GATE - rise 00000 10000 1
qgf00 GATE - fall 10000 00000 1
qgr01 GATE - rise 00101 10101 1
qgf01 GATE - fall 10101 00101 1
qgr10 GATE - rise 01010 11010 1
qgf10 GATE - fall 11010 01010 1
qgr11 GATE - rise 01111 11111 1
qgf11 GATE - fall 11111 01111 1
"""


def state(levels, pins=PINS):
    return tuple((pin, int(level)) for pin, level in zip(pins, levels))


def listed_cases(table):
    found = []
    for row in table.split("\n"):
        if row:
            label, pin, output, edge, before, after, alone = row.split()
            kind = "rising_edge" if pin == "GATE" else "combinational"
            arc = None if output == "-" else LatchArc(pin, output, kind)
            found.append(Case(arc, edge, pin, state(before), state(after), alone == "1", label))
    return found


def test_latch_cases_cover_every_data_edge_and_every_gate_edge_that_moves_its_output():
    found = latch.Characteriser(LATCH, TT, None).cases()
    print([case.label for case in found])
    assert len(found) == 8 + 16
    assert found == listed_cases(ARC_CASES)


def test_one_bit_latch_cases_cover_both_edges_of_d_and_gate():
    one = cells.LatchCell("nokit_dlatch_1", (cells.Bit("D", "Q", "IQ"),), "GATE", LATCH.loads, False)
    found = latch.Characteriser(one, TT, None).cases()
    pins = ("GATE", "D", "Q")
    expected = {("D", "rise", state("100", pins), state("111", pins), True),
                ("D", "fall", state("111", pins), state("100", pins), True),
                ("GATE", "fall", state("001", pins), state("100", pins), True),
                ("GATE", "rise", state("010", pins), state("111", pins), True)}
    assert {(case.pin, case.edge, case.before, case.after, case.alone) for case in found} == expected


# search

def threshold(limit):
    return lambda point: point >= limit


def probed(search: Boundary) -> dict:
    return dict(search.runs)


@pytest.mark.parametrize("limit", [-700.0, -3.0, 0.0, 1.0, 159.0, 612.0])
@pytest.mark.parametrize("seed_error", [0.0, 0.4, -6.0, 25.0, -300.0])
def test_search_finds_the_least_passing_picosecond(limit, seed_error):
    search = find_boundary(threshold(limit), limit + seed_error, step=2.0)
    runs = probed(search)
    assert search.value == limit
    assert runs[limit] is True and runs[limit - 1] is False
    assert len(search.runs) <= 2 * np.log2(max(abs(seed_error), 1)) + 4


@pytest.mark.parametrize("seed", [160.0, 159.0])
def test_search_from_a_seed_on_either_side_takes_two_or_three_runs(seed):
    search = find_boundary(threshold(160.0), seed)
    print(search.runs)
    assert search.value == 160.0 and len(search.runs) <= 3


@pytest.mark.parametrize("passes, answers", [
    (lambda x: x >= 150 or 100 <= x < 120, {150.0, 100.0}),
    (lambda x: x >= 150 and not 170 <= x < 175, {150.0, 175.0}),
])
def test_non_monotonic_passing_still_gives_a_true_boundary(passes, answers):
    search = find_boundary(passes, 160.0, step=4.0)
    runs = probed(search)
    print(search.runs)
    assert search.value in answers
    assert runs[search.value] is True and runs[search.value - 1] is False


def test_boundary_just_inside_the_window_end():
    search = find_boundary(threshold(-9.0), 5.0, step=4.0, window=(-10.0, 10.0))
    assert search.value == -9.0 and probed(search)[-10.0] is False


@pytest.mark.parametrize("limit", [-10.0, -11.0])
def test_boundary_at_or_past_the_window_end_fails(limit):
    with pytest.raises(SearchError, match="window end at -10"):
        find_boundary(threshold(limit), 5.0, step=4.0, window=(-10.0, 10.0))


def test_boundary_past_the_upper_window_end_fails():
    with pytest.raises(SearchError, match="fails up to the window end at 10"):
        find_boundary(threshold(11.0), 5.0, window=(-10.0, 10.0))


def test_seed_outside_the_window_fails():
    with pytest.raises(SearchError, match="outside the window"):
        find_boundary(threshold(0.0), 20.0, window=(-10.0, 10.0))


def test_search_stops_after_its_run_count():
    with pytest.raises(SearchError, match="after 6 runs"):
        find_boundary(threshold(3000.0), 0.0, window=(-1e6, 1e6), most=6)


def test_a_failed_simulation_ends_the_search():
    def passes(point):
        if point < 100:
            raise NgspiceRunError("wg_dlrx2_1.sp", "Error: timestep too small")
        return True

    with pytest.raises(NgspiceRunError, match="timestep"):
        find_boundary(passes, 120.0, step=8.0)


def test_a_garbled_answer_ends_the_search():
    with pytest.raises(TypeError, match="not True or False"):
        find_boundary(lambda point: 0.9, 120.0)


# seeds

def test_setup_seeds_follow_the_data_delay_and_the_row_before():
    delay = np.array([0.30, 0.31, 0.33, 0.36, 0.42, 0.55, 0.80])
    table = np.zeros((3, 7))
    assert latch.predict(table, 0, 0, delay, None) == (150.0, 8.0)
    table[0, :3] = [160.0, 171.0, 190.0]
    assert latch.predict(table, 0, 2, delay, None) == pytest.approx((191.0, 1.0))
    assert latch.predict(table, 1, 0, delay, None) == (160.0, 8.0)
    table[1, :2] = [48.0, 60.0]
    assert latch.predict(table, 1, 1, delay, None) == pytest.approx((48.0 + 11.0, 1.0))

    # the row above's step of 19 ps, scaled by 12 over 11 from the step before
    assert latch.predict(table, 1, 2, delay, None) == pytest.approx((60.0 + 19.0 * 12.0 / 11.0, 1.0))


@pytest.mark.parametrize("found,ratio", [(100.0, 2.0), (53.0, 0.5)])
def test_setup_seed_scales_the_row_above_by_at_most_two_either_way(found, ratio):
    table = np.zeros((2, 7))
    table[0, :3] = [160.0, 171.0, 190.0]
    table[1, :2] = [48.0, found]
    assert latch.predict(table, 1, 2, np.zeros(7), None)[0] == pytest.approx(found + 19.0 * ratio)


def test_setup_seed_takes_the_row_above_as_it_is_where_that_row_is_flat():
    table = np.zeros((2, 7))
    table[0, :3] = [160.0, 161.0, 190.0]
    table[1, :2] = [48.0, 80.0]
    assert latch.predict(table, 1, 2, np.zeros(7), None)[0] == pytest.approx(80.0 + 29.0)


def test_later_bit_follows_the_first_bit_moved_by_their_last_difference():
    first = 100.0 + np.arange(21.0).reshape(3, 7)
    table = np.full((3, 7), np.nan)
    assert latch.predict(table, 0, 0, np.zeros(7), first) == (100.0, 1.0)
    table[2, 4] = first[2, 4] + 3.0
    assert latch.predict(table, 2, 5, np.zeros(7), first) == (first[2, 5] + 3.0, 1.0)
    table[1, 0] = first[1, 0] - 2.0
    assert latch.mirror(table, np.zeros((3, 7)), 2, 0, first) == (first[2, 0] - 2.0, 1.0)


def test_hold_seed_follows_the_trend_of_the_window():
    setups = np.array([[137.0, 143.0, 160.0], [26.0, 32.0, 48.0]])
    holds = np.full((2, 3), np.nan)
    holds[0, :2] = [-134.0, -139.0]
    assert latch.mirror(holds, setups, 0, 1) == (3.0 - 143.0, 1.0)

    # windows of 3 and 4 ps suggest 5
    assert latch.mirror(holds, setups, 0, 2) == (5.0 - 160.0, 1.0)
    holds[0, 2] = -155.0
    assert latch.mirror(holds, setups, 1, 0) == (3.0 - 26.0, 1.0)
    assert latch.mirror(holds, setups, 0, 0) == (-137.0, 8.0)


# waveforms

def test_edge_is_centred_on_its_half_swing_time():
    edge = Edge("D0", 1e-9, 0.6)
    points = latch.waveform(0, [edge], 1.2, 5e-9)
    assert latch.RAMP_PIECES == 4
    assert np.allclose(points, [(0.0, 0.0), (0.5e-9, 0.0), (0.75e-9, 0.3), (1e-9, 0.6), (1.25e-9, 0.9),
                                (1.5e-9, 1.2), (5e-9, 1.2)], rtol=1e-9, atol=1e-15)


@pytest.mark.parametrize("step,points", [(0.26e-9, 7), (0.25e-9, 4)])
def test_ramp_is_cut_only_where_the_step_could_cross_it_in_fewer_than_four(step, points):
    """A 1 ns ramp takes its quarter breakpoints under a step just over a quarter of it, and none
    under a step of exactly a quarter."""
    assert len(latch.waveform(0, [Edge("D0", 1e-9, 0.6)], 1.2, 5e-9, step)) == points


def test_ramps_that_touch_share_their_breakpoint():
    """A ramp that ends where the next one starts gives one point there, not two."""
    rise, fall = Edge("GATE", 1e-9, 0.6), Edge("GATE", 2e-9, 0.6)
    times = [moment for moment, _ in latch.waveform(0, [rise, fall], 1.8, 5e-9)]
    assert times == sorted(set(times)) and len(times) == 2 + 2 * 5 - 1


def test_pulse_narrower_than_its_ramps_does_not_reach_the_rail():
    ramp = 1.5e-9 / 0.6
    rise, fall = Edge("GATE", 3e-9, 1.5), Edge("GATE", 3.5e-9, 1.5)
    points = dict(latch.waveform(0, [rise, fall], 1.8, 10e-9))
    peak = max(points.values())
    print(points)
    assert peak == pytest.approx(1.8 * 0.5e-9 / ramp)
    times = sorted(points)
    assert times[1] * 1e9 == pytest.approx((3e-9 - ramp / 2) * 1e9)
    assert times[-2] * 1e9 == pytest.approx((3.5e-9 + ramp / 2) * 1e9)
    assert times[1] * 1e9 != pytest.approx((3e-9 - ramp / 2) * 1e6)
    assert points[times[1]] == pytest.approx(0.0, abs=1e-12) and points[times[-2]] == pytest.approx(0.0, abs=1e-12)


def test_edge_before_time_zero_is_refused():
    with pytest.raises(CharacteriseError, match="does not fit"):
        latch.waveform(1, [Edge("GATE", 0.1e-9, 1.5)], 1.8, 5e-9)


def test_trial_drives_every_input_and_caps_the_step():
    trial = latch.Trial("x1", (("D0", 0), ("D1", 1), ("GATE", 1)),
                        (Edge("D0", 1e-9, 0.1), Edge("GATE", 1.2e-9, 0.01)), 0.001, 4e-9)
    lines = latch.trial_commands(LATCH, TT, trial, ["meas tran e_x1 find v(q0) at=3.999e-09"])
    print("\n".join(lines))
    assert lines[1] == "alter @vd1[pwl] = [ 0 1.2 4e-09 1.2 ]"
    assert lines[0].startswith("alter @vd0[pwl] = [ 0 0 ")
    assert "tran 1e-11 4e-09 0 1e-11" in lines and lines[-1] == "destroy all"
    assert "alter cq0 1e-15" in lines and "alter cq1 1e-15" in lines


def test_deck_refuses_a_netlist_with_other_ports():
    with pytest.raises(Exception, match="do not match"):
        latch.deck(LATCH, TT, "* header", "/x.spice",
                   ["D0", "D1", "CLK", "VGND", "VNB", "VPB", "VPWR", "Q0", "Q1"])


def test_deck_wires_every_port_of_the_netlist():
    ports = subckt_ports(NETLIST.read_text(), "wg_dlrx2_1")
    assert ports == PORTS
    lines = latch.deck(LATCH, TT, "* header", str(NETLIST), ports).splitlines()
    assert "xdut d0 d1 gate 0 0 vpwr vpwr q0 q1 wg_dlrx2_1" in lines
    assert lines[-1] == ".end"


@pytest.mark.parametrize("ports,message", [(PORTS[:-1], r"no net for \[\], no port for \['Q1'\]"),
                                           (PORTS + ["CLK"], r"no net for \['CLK'\], no port for \[\]")])
def test_deck_refuses_a_netlist_with_a_port_missing_or_extra(ports, message):
    with pytest.raises(Exception, match=message):
        latch.deck(LATCH, TT, "* header", str(NETLIST), ports)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="missing"):
        latch.characterise(LATCH, TT, "* header", tmp_path / "wg_dlrx2_1.spice", tmp_path,
                           lambda *args, **keys: pytest.fail("no session without a netlist"))


class SessionStandIn:
    opened = []

    def __init__(self, text, run_dir, name=None):
        self.text, self.run_dir, self.name = text, run_dir, name
        self.opened.append(self)

    def __enter__(self):
        return self

    def __exit__(self, *error):
        return False


def test_characterise_runs_every_step_in_one_session(tmp_path, monkeypatch):
    leakage_calls = []

    def leakage(work, *args):
        leakage_calls.append(args)
        return [(latch.leakage_states(LATCH)[0], 0.5)]

    # stub every step that runs ngspice
    monkeypatch.setattr(SessionStandIn, "opened", [])
    monkeypatch.setattr(latch, "probe", lambda work: load_index.LoadSearch(0.16, [(0.0005, 0.2), (0.16, 1.5)]))
    monkeypatch.setattr(latch, "check_index", lambda *args: None)
    steps = latch.Characteriser
    monkeypatch.setattr(steps, "timing", lambda work: ([], [], {}))
    monkeypatch.setattr(steps, "settle_time", lambda work, sides: 1e-9)
    monkeypatch.setattr(steps, "constraints", lambda work, sides, settle, slews: ({}, {}, np.zeros(3), 0, {}))
    monkeypatch.setattr(steps, "leakage", leakage)
    monkeypatch.setattr(steps, "energies", lambda work, sides, quiet: ([], {}))
    monkeypatch.setattr(steps, "capacitance", lambda work, sides, quiet: {})

    results = latch.characterise(LATCH, TT, "* header", NETLIST, tmp_path, SessionStandIn)
    session, = SessionStandIn.opened
    assert session.name == "wg_dlrx2_1" and "xdut d0 d1 gate 0 0 vpwr vpwr q0 q1 wg_dlrx2_1" in session.text
    assert leakage_calls == [(session, tmp_path.resolve(), "* header", str(NETLIST.resolve()), PORTS)]
    assert results.loads == load_index.index_past(0.16) and results.leakage[0][1] == 0.5


# the kit's criterion

REFERENCE = 400e-12


@pytest.mark.parametrize("delay,passes", [(REFERENCE, True), (1.0999 * REFERENCE, True),
                                          (1.1001 * REFERENCE, False), (3 * REFERENCE, False), (None, True)])
def test_setup_takes_a_delay_at_most_ten_percent_over_an_early_edge(delay, passes):
    if delay is None:
        assert latch.degraded(None, REFERENCE)
        return
    assert latch.taken(1.78, delay, REFERENCE, 1.8, 1.8) is passes
    assert latch.degraded(delay, REFERENCE) is not passes


@pytest.mark.parametrize("final,passes", [(1.63, True), (1.61, False), (0.1, False)])
def test_setup_needs_the_output_at_its_new_level(final, passes):
    assert latch.taken(final, REFERENCE, REFERENCE, 1.8, 1.8) is passes


def test_setup_without_a_delay_fails_when_the_level_was_not_taken():
    assert latch.taken(0.05, None, REFERENCE, 1.8, 1.8) is False


def test_setup_at_the_new_level_without_a_delay_is_an_error():
    with pytest.raises(CharacteriseError, match="no delay"):
        latch.taken(1.79, None, REFERENCE, 1.8, 1.8)


@pytest.mark.parametrize("reference", [0.0, -1e-12, float("nan")])
def test_a_reference_that_is_no_delay_is_an_error(reference):
    with pytest.raises(CharacteriseError, match="not a positive delay"):
        latch.degraded(1e-10, reference)


@pytest.mark.parametrize("moved,passes", [(0.0, True), (0.1799, True), (0.1801, False), (0.9, False)])
def test_hold_lets_the_stored_output_move_at_most_ten_percent_of_vddh(moved, passes):
    assert latch.kept(0.02, moved, 0.0, 1.8) is passes


def test_hold_needs_the_output_back_at_its_old_level():
    assert latch.kept(0.2, 0.05, 0.0, 1.8) is False
    assert latch.kept(1.75, 0.05, 1.8, 1.8) is True


def test_failed_measure_lines_of_that_measure_alone_are_expected():
    from wadegate.ngspice import parse_output
    text = (ROOT / "tests" / "cases" / "ngspice" / "meas_last_failed.txt").read_text()
    with pytest.raises(NgspiceRunError, match="measure  de"):
        parse_output(text, "race.sp", ["dd"])
    with pytest.raises(NgspiceRunError, match="measure  de"):
        parse_output(text, "race.sp", ["dd"], ignore=latch.failed_measure("d"))
    found = parse_output(text, "race.sp", ["dd"], ignore=latch.failed_measure("de"))
    assert list(found) == ["dd"]
    assert found["dd"] * 1e9 == pytest.approx(0.6935673)
    assert found["dd"] * 1e9 != pytest.approx(0.6935673e-3)


WINDOW_PS = 5


def constraint_tables(path, cell_name, kind):
    cell = liberty_read.read(path).child("cell", cell_name)
    found = {}
    for pin in cell.children("pin"):
        for timing in pin.children("timing"):
            if timing.attributes.get("timing_type", "").strip('"') == kind:
                for edge in ("rise", "fall"):
                    found[(pin.name, edge)] = np.array(
                        liberty_read.table(timing.children(f"{edge}_constraint")[0]).values) * 1000
    return found


def window_misses(setups, holds, least=WINDOW_PS):
    """Grid points at which setup plus hold is under `least` ps."""
    if setups.keys() != holds.keys() or not setups:
        raise ValueError(f"setup tables {sorted(setups)} and hold tables {sorted(holds)} do not pair up")
    return {key: np.argwhere(setups[key] + holds[key] < least).tolist() for key in setups
            if np.any(setups[key] + holds[key] < least)}


# Listed miss, kept so that it shows: with the 1.25 um pull-up, a falling D0 at
# tt at the fastest GATE and slowest D slew has a window of 4 ps (setup 1042 ps,
# hold -1038 ps). Its D-to-Q delay is long there, and 10% of it lets the setup
# edge come close to the capture boundary.
LISTED_MISSES = {("tt_025C_1v80", ("D0", "fall")): [[0, 6]]}


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60"])
def test_setup_and_hold_leave_a_window_at_every_grid_point(corner):
    path = ROOT / "lib" / f"wg__{corner}.lib"
    setups = constraint_tables(path, "wg_dlrx2_1", "setup_falling")
    holds = constraint_tables(path, "wg_dlrx2_1", "hold_falling")
    for key in setups:
        total = setups[key] + holds[key]
        print(f"{corner} {key}: setup plus hold {total.min():.1f} to {total.max():.1f} ps")
    listed = {key: points for (where, key), points in LISTED_MISSES.items() if where == corner}
    for key, points in listed.items():
        print(f"{corner} {key}: listed miss at grid points {points}")
    assert len(setups) == 4 and window_misses(setups, holds) == listed


def test_window_check_sees_a_point_just_short():
    setups = {("D0", "rise"): np.array([[100.0, 50.0], [20.0, 10.0]])}
    holds = {("D0", "rise"): np.array([[-95.0, -45.0], [-15.1, -5.0]])}
    assert window_misses(setups, holds) == {("D0", "rise"): [[1, 0]]}
    holds[("D0", "rise")][1, 0] = -15.0
    assert window_misses(setups, holds) == {}


def test_window_check_needs_paired_tables():
    with pytest.raises(ValueError, match="do not pair up"):
        window_misses({("D0", "rise"): np.zeros((1, 1))}, {("D0", "fall"): np.zeros((1, 1))})
    with pytest.raises(ValueError, match="do not pair up"):
        window_misses({}, {})


def test_constraint_groups_state_the_kit_criterion():
    text = liberty.library_text(TT, [latch_results()], {"wg_dlrx2_1": 30.0})
    cell = liberty_read.parse(text).child("cell", "wg_dlrx2_1")
    stated = {(pin.name, timing.attributes["timing_type"].strip('"')):
              timing.attributes.get("violation_delay_degrade_pct")
              for pin in cell.children("pin") for timing in pin.children("timing")
              if timing.attributes["timing_type"].strip('"') in ("setup_falling", "hold_falling", "min_pulse_width")}
    print(stated)
    assert len(stated) == 5 and all(float(value) == 10 for value in stated.values())


# worst side state

def side(case, delay, transition, energy):
    found = Side(case)
    found.delay, found.transition, found.energy = (np.full((7, 7), value) for value in (delay, transition, energy))
    return found


ARC = LatchArc("GATE", "Q0", "rising_edge")
ALONE = Case(ARC, "rise", "GATE", (), (), True, "alone")
TOGETHER = Case(ARC, "rise", "GATE", (), (), False, "together")


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_side_state_gives_delay_and_slew_in_either_order(order):
    sides = [side(ALONE, 0.20, 0.05, 0.004), side(TOGETHER, 0.22, 0.06, 0.009)]
    delay, transition, energy = latch.worst(sides[::1 - 2 * order])
    assert np.all(delay == 0.22) and np.all(transition == 0.06)
    assert np.all(energy == 0.004)


@pytest.mark.parametrize("first,second", [(0.004, 0.005), (0.005, 0.004)])
def test_energy_is_the_largest_lone_side_state_in_either_order(first, second):
    other = Case(ARC, "rise", "GATE", (("D1", 1),), (), True, "alone1")
    delay, _, energy = latch.worst([side(ALONE, 0.2, 0.05, first), side(other, 0.2, 0.05, second)])
    assert np.all(energy == 0.005)


def test_worst_needs_a_lone_side_state_and_every_point():
    with pytest.raises(CharacteriseError, match="no side state"):
        latch.worst([side(TOGETHER, 0.2, 0.05, 0.004)])
    hole = side(ALONE, 0.2, 0.05, 0.004)
    hole.delay[2, 3] = np.nan
    with pytest.raises(CharacteriseError, match="not run"):
        latch.worst([hole])


def test_spread_is_a_share_of_the_slowest():
    assert latch.spread_at([0.2, 0.25, 0.24]) == pytest.approx(0.2)


# runs through a stand-in session

class FakeSession:
    """Answers every wanted figure from `answer(name)`, leaving out `drop`, and writes a node file of
    `nodes` into `run_dir` on each wrnodev."""

    def __init__(self, answer, drop=None, run_dir=None, nodes=None):
        self.answer, self.drop, self.batches, self.ignored = answer, drop, [], []
        self.run_dir, self.nodes = run_dir, nodes or {"vpwr": 1.8, "gate": 0.0, "xdut.m0": 1.8, "q0": 1.8}

    def ask(self, commands, want=(), ignore=()):
        self.batches.append(list(commands))
        self.ignored.append(list(ignore))
        for line in commands:
            if line.startswith("wrnodev "):
                (self.run_dir / line.split()[1]).write_text(
                    "".join(f".ic v({node}) = {value}\n" for node, value in self.nodes.items()))
        return {name.lower(): self.answer(name) for name in want if name.lower() != self.drop}


TIMING_DECK = "* characterisation of wg_dlrx2_1 at tt_025C_1v80\nvh vpwr 0 1.8\n.end\n"


def holding(answer, run_dir, **options):
    """Figures on a stand-in session that can make decks for held states in `run_dir`."""
    return latch.Figures(FakeSession(answer, run_dir=run_dir, **options), run_dir, TIMING_DECK)


class PrintingSession:
    """Prints, for each measure of a batch, the value that `printed` holds for it, and nothing for
    those it lacks, as ngspice does for a measure that finds no crossing."""

    def __init__(self, printed):
        self.printed, self.batches, self.ignored = printed, [], []

    def ask(self, commands, want=(), ignore=()):
        commands = list(commands)
        self.batches.append(commands)
        self.ignored.append(list(ignore))
        names = [line.split()[2] for line in commands if line.startswith("meas tran ")]
        found = {name: self.printed[name] for name in names if name in self.printed}
        missing = [name for name in want if name not in found]
        if missing:
            raise CharacteriseError(f"stand-in: no {missing}")
        return found


def racer(printed):
    session = PrintingSession(printed)
    return latch.Characteriser(PROBED, TT, latch.Figures(session)), session


BIT0 = PROBED.bits[0]


@pytest.mark.parametrize("delay,passes", [(440e-12, True), (441e-12, False)])
def test_setup_race_holds_the_delay_to_an_early_edge(delay, passes):
    work, session = racer({"e_c1": 1.8, "d_c1": 400e-12, "e_c2": 1.79, "d_c2": delay})
    assert work.race(BIT0, True, "setup", 0.5, 0.1, 150.0, 1e-9) is passes
    reference, race = session.batches
    assert not any("v(gate)" in line for line in reference if line.startswith("alter"))
    assert any(line.startswith("alter @vgate[pwl]") and "1.8" in line for line in race)
    assert session.ignored[1] == latch.failed_measure("d_c2")


def test_setup_reference_runs_once_for_each_edge_and_slew():
    work, session = racer({"e_c1": 1.8, "d_c1": 400e-12, "e_c2": 1.8, "d_c2": 420e-12,
                           "e_c3": 1.8, "d_c3": 500e-12})
    assert work.race(BIT0, True, "setup", 0.5, 0.1, 150.0, 1e-9)
    assert not work.race(BIT0, True, "setup", 0.5, 0.1, 90.0, 1e-9)
    assert len(session.batches) == 3


def test_setup_race_not_taken_fails_without_a_delay():
    work, _ = racer({"e_c1": 1.8, "d_c1": 400e-12, "e_c2": 0.01})
    assert work.race(BIT0, True, "setup", 0.5, 0.1, -50.0, 1e-9) is False


def test_early_edge_that_is_not_taken_is_an_error():
    work, _ = racer({"e_c1": 0.3, "d_c1": 400e-12})
    with pytest.raises(CharacteriseError, match="did not follow an early D0"):
        work.race(BIT0, True, "setup", 0.5, 0.1, 150.0, 1e-9)


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("rises", [True, False])
@pytest.mark.parametrize("data_slew", [SLEWS[0], SLEWS[-1]])
def test_d_ramp_starts_after_start_at_its_full_length(kind, rises, data_slew):
    old, new = (0.0, 1.8) if rises else (1.8, 0.0)
    work, session = racer({"e_c1": new, "d_c1": 400e-12, "e_c2": new if kind == "setup" else old,
                           "d_c2": 400e-12, "h_c2": old, "l_c2": old})
    work.race(BIT0, rises, kind, 0.5, data_slew, 100.0, 1e-9)

    # D0 of the reference run and of the race, between its rails
    assert len(session.batches) == 2
    before, after = (0.0, 1.2) if rises else (1.2, 0.0)
    for batch in session.batches:
        points = pwl(batch, "d0")
        ramp_start = max(time for time, value in points if value == before)
        ramp_end = min(time for time, value in points if value == after)
        assert ramp_start >= latch.START
        assert ramp_end - ramp_start == pytest.approx(data_slew * 1e-9 / latch.SLEW_SPAN, abs=2e-15)


@pytest.mark.parametrize("highest,passes", [(0.179, True), (0.181, False)])
def test_hold_race_lets_a_rising_d_lift_the_stored_low_by_ten_percent(highest, passes):
    work, session = racer({"e_c1": 1.8, "d_c1": 400e-12, "e_c2": 0.0, "h_c2": highest, "l_c2": -0.02})
    assert work.race(BIT0, True, "hold", 0.5, 0.1, 20.0, 1e-9) is passes
    assert len(session.batches) == 2


@pytest.mark.parametrize("lowest,passes", [(1.621, True), (1.619, False)])
def test_hold_race_lets_a_falling_d_pull_the_stored_high_by_ten_percent(lowest, passes):
    work, _ = racer({"e_c1": 0.0, "d_c1": 400e-12, "e_c2": 1.8, "h_c2": 1.82, "l_c2": lowest})
    assert work.race(BIT0, False, "hold", 0.5, 0.1, 20.0, 1e-9) is passes


@pytest.mark.parametrize("delay,passes", [(330e-12, True), (331e-12, False)])
def test_pulse_holds_the_gate_delay_to_an_open_gate(delay, passes):
    work, session = racer({"e_c1": 1.8, "d_c1": 300e-12, "e_c2": 1.8, "d_c2": delay})
    assert work.pulse_passes(BIT0, True, 0.5, 200.0, 1e-9) is passes
    open_gate, pulse = session.batches
    gate = [line for line in open_gate if line.startswith("alter @vgate[pwl]")][0]
    assert len([line for line in pulse if line.startswith("alter @vgate[pwl]")]) == 1
    assert len(gate.split()) < len([line for line in pulse if line.startswith("alter @vgate[pwl]")][0].split())


def pwl(commands, pin):
    """Points of one input's source, in s and V to the nearest mV.

    The waveform rounds its ramp ends to 1 fs, so a level after a ramp can
    miss its rail by a few ppm of the swing.
    """
    line = [line for line in commands if line.startswith(f"alter @v{pin}[pwl]")][0]
    values = [float(word) for word in line[line.index("[ ") + 2:line.rindex(" ]")].split()]
    return [(time, round(value, 3)) for time, value in zip(values[::2], values[1::2])]


def levels(points):
    """The rail levels that a source visits in turn; points part way along a ramp are left out."""
    rails = {0.0, max(value for _, value in points)}
    visited = [value for _, value in points if value in rails]
    return [value for number, value in enumerate(visited) if number == 0 or value != visited[number - 1]]


@pytest.mark.parametrize("rises", [True, False])
def test_pulse_stores_the_old_level_before_the_gate_opens(rises):
    old, new = (0, 1) if rises else (1, 0)
    work, session = racer({"e_c1": new * 1.8, "d_c1": 300e-12, "e_c2": new * 1.8, "d_c2": 330e-12,
                           "e_c3": new * 1.8, "d_c3": 331e-12})
    assert work.pulse_passes(BIT0, rises, 0.01, 200.0, 1e-9) is True
    assert work.pulse_passes(BIT0, rises, 0.01, 180.0, 1e-9) is False

    # GATE closes, D0 moves to the new level, then the pulse
    gate, data = pwl(session.batches[1], "gate"), pwl(session.batches[1], "d0")
    print(gate, data)
    assert levels(gate) == [1.8, 0.0, 1.8, 0.0]
    assert levels(data) == [old * 1.2, new * 1.2] and levels(pwl(session.batches[1], "d1")) == [0.0]
    closed = min(time for time, value in gate if value == 0.0)
    rising = next(number for number, (time, value) in enumerate(gate) if time > closed and value > 0.0)
    assert closed <= max(time for time, value in data if value == old * 1.2)
    assert min(time for time, value in data if value == new * 1.2) <= gate[rising - 1][0]


@pytest.mark.parametrize("limits", [(120.0, 135.0), (135.0, 120.0)])
def test_worst_level_of_the_other_bits_takes_the_larger_boundary_in_either_order(limits):
    work, _ = racer({})
    work.race = lambda bit, rises, kind, gate, data, gap, settle, others=0: gap >= limits[others]
    level, values, runs = work.worst_level("setup", BIT0, True, 0.5, 0.01, 100.0, 8.0, 1e-9)
    assert values == list(limits) and values[level] == 135.0 and runs > 2


def test_constraint_table_runs_every_data_slew_at_the_worse_level():
    work, _ = racer({})
    tried = []

    def race(bit, rises, kind, gate, data, gap, settle, others=0):
        tried.append((gate, data, others))
        return gap >= 100.0 + 10 * others + 50 * data

    work.race = race
    table, runs, levels = work.table("hold", BIT0, False, lambda table, j, i: (90.0, 4.0), 1e-9, (0.01, 0.5, 1.5))
    assert table.shape == (3, 3) and np.allclose(table, [[111.0, 135.0, 185.0]] * 3)
    assert {others for gate, data, others in tried if data != 0.01} == {1}


def test_pulse_width_search_starts_at_100_ps_with_a_16_ps_step(monkeypatch):
    work, _ = racer({})
    work.table = lambda kind, bit, rises, seed_of, settle, slews: (np.zeros((3, len(slews))), 0, [])
    searches = []

    def search(passes, seed, step, window, *rest):
        searches.append((seed, step, window))
        return Boundary(120.0 + len(searches), [(seed, True)])

    monkeypatch.setattr(latch, "find_boundary", search)
    sides = [side(Case(LatchArc(bit.data, bit.output, "combinational"), edge, bit.data, (), (), True, "a"),
                  0.3, 0.05, 0.0) for bit in PROBED.bits for edge in ("rise", "fall")]
    _, _, pulse, runs, _ = work.constraints(sides, 1e-9)
    print(searches)
    assert searches[0] == (100.0, 16.0, latch.PULSE_WINDOW)
    assert runs == len(searches) == 12 and np.allclose(pulse, [0.124, 0.128, 0.132])


def test_second_bit_searches_start_from_the_first_bits_answers(monkeypatch):
    work, _ = racer({})
    seeds = []

    def table(kind, bit, rises, seed_of, settle, slews):
        seeds.append((kind, bit.data, rises, seed_of(np.zeros((3, len(slews))), 0, 0)))
        found = np.full((3, len(slews)), {"D0": 100.0, "D1": 200.0}[bit.data] * (1 if rises else 2))
        return found * (1 if kind == "setup" else -1), 0, []

    work.table = table
    monkeypatch.setattr(latch, "find_boundary", lambda passes, seed, step, window, *rest: Boundary(120.0, []))
    sides = [side(Case(LatchArc(bit.data, bit.output, "combinational"), edge, bit.data, (), (), True, "a"),
                  0.3, 0.05, 0.0) for bit in PROBED.bits for edge in ("rise", "fall")]
    work.constraints(sides, 1e-9)
    print(seeds)
    assert seeds == [("setup", "D0", True, (150.0, 8.0)), ("hold", "D0", True, (-100.0, 8.0)),
                     ("setup", "D1", True, (100.0, 1.0)), ("hold", "D1", True, (-100.0, 1.0)),
                     ("setup", "D0", False, (150.0, 8.0)), ("hold", "D0", False, (-200.0, 8.0)),
                     ("setup", "D1", False, (200.0, 1.0)), ("hold", "D1", False, (-200.0, 1.0))]


def test_one_bit_latch_tries_one_level_of_the_other_bits():
    one = cells.LatchCell("nokit_dlatch_1", (cells.Bit("D", "Q", "IQ"),), "GATE", LATCH.loads, False)
    work = latch.Characteriser(one, TT, latch.Figures(PrintingSession({})))
    assert work.other_levels() == (0,)
    assert one.receivers == () and one.swing("D", 1.8, 1.2) == 1.8
    two = latch.Characteriser(LATCH, TT, latch.Figures(PrintingSession({})))
    assert two.other_levels() == (0, 1)


def settled_answer(levels, charge=-2e-15, input_charge=-3e-15, start=None):
    """Outputs at `start` (all low unless given) before the edge and at `levels` at the end, with the
    VDDH current at zero leakage at both ends."""
    first = start or {output: 0 for output in levels}

    def answer(name):
        kind = name.split("_")[0]
        if kind in ("e", "o"):
            return (levels if kind == "e" else first)[name.rsplit("_", 1)[1].upper()] * 1.8
        return {"d": 1e-10, "t": 3e-11, "q": charge, "qi": input_charge, "ib": 0.0, "ie": 0.0}[kind]
    return answer


def data_case():
    before = latch.state_of(LATCH, {"GATE": 1, "D0": 0, "D1": 0, "Q0": 0, "Q1": 0})
    after = latch.state_of(LATCH, {"GATE": 1, "D0": 1, "D1": 0, "Q0": 1, "Q1": 0})
    return Case(LatchArc("D0", "Q0", "combinational"), "rise", "D0", before, after, True, "ad0r0")


def test_case_runs_every_point_in_one_batch():
    work = latch.Characteriser(PROBED, TT, latch.Figures(FakeSession(settled_answer({"Q0": 1, "Q1": 0}))))
    grid = [((i, j), slew, load) for i, slew in enumerate(SLEWS) for j, load in enumerate(PROBED.loads)]
    found = work.run_case(data_case(), grid)
    assert found.delay.shape == (7, 7) and np.all(found.delay == pytest.approx(0.1))
    assert work.figures.transients == 49 and len(work.figures.session.batches) == 1
    assert found.rising == 1
    assert f"alter cq0 {PROBED.loads[-1] * 1e-12:.6g}" in work.figures.session.batches[0]


def test_missing_figure_fails():
    session = FakeSession(settled_answer({"Q0": 1, "Q1": 0}), drop="t_ad0r0_3_4_q0")
    work = latch.Characteriser(PROBED, TT, latch.Figures(session))
    with pytest.raises(CharacteriseError, match="t_ad0r0_3_4_q0"):
        work.run_case(data_case(), [((3, 4), SLEWS[3], PROBED.loads[4])])


def test_unsettled_output_fails():
    work = latch.Characteriser(PROBED, TT, latch.Figures(FakeSession(settled_answer({"Q0": 0.98, "Q1": 0}))))
    with pytest.raises(CharacteriseError, match="not settled"):
        work.run_case(data_case(), [((0, 0), SLEWS[0], PROBED.loads[0])])


class ChargeFigures:
    """Answers the supply charge of a case at the middle point, -1 fC unless `charges` names it."""

    transients = 0

    def __init__(self, charges):
        self.charges, self.asked = charges, []

    def __getitem__(self, name):
        self.asked.append(name)
        kind, label = name.split("_", 1)
        assert kind == "q" and label.endswith("_3_3"), name
        return self.charges.get(label[:-4], -1e-15)


def test_timing_takes_the_slowest_side_states_and_the_costliest_lone_one():
    slow = {("ad0r1", (0, 0)): 0.4, ("ad0r0", (3, 3)): 0.4, ("gq01001", (0, 0)): 0.5, ("gq01001", (3, 3)): 0.5,
            ("gq11101", (0, 0)): 0.5, ("gq10101", (3, 3)): 0.5}
    figures = ChargeFigures({"gq01011": -9e-15, "gq10001": -5e-15, "gq11001": -20e-15,
                             "qd0r1": -4e-15, "qd1f1": -3e-15, "qgr11": -6e-15, "qgf01": -2e-15})
    work = latch.Characteriser(PROBED, TT, figures)
    runs = []

    def run_cases(cases, points, measure_output=True):
        runs.append(([case.label for case in cases], len(points), measure_output))
        found = []
        for case in cases:
            side = Side(case)
            side.delay = np.full((7, 7), np.nan)
            for index, _, _ in points:
                side.trials.append((index, latch.Trial(f"{cases[0].label}_{index[0]}_{index[1]}", (), (), 0.0, 0.0)))
                side.delay[index] = slow.get((case.label, index), 0.2)
            found.append(side)
        return found

    learned = []
    work.run_cases = run_cases
    work.learn_settles = lambda cases: learned.append([case.label for case in cases])
    sides, quiet, _ = work.timing()
    assert learned == [[case.label for case in listed_cases(ARC_CASES) + listed_cases(QUIET_CASES)]]

    # Equal delays and charges go to the first case of a group.
    chosen = ["ad0r0", "ad0r1", "ad0f0", "ad1r0", "ad1f0", "gq00100", "gq01001", "gq01011",
              "gq10001", "gq10101", "gq11101", "gq10010"]
    print([found.case.label for found in sides], runs)
    surveyed = [[case.label for case in group] for group in latch.unique_runs(listed_cases(ARC_CASES)).values()]
    assert len(surveyed) == 20 and sum(len(group) for group in surveyed) == 24
    assert runs[:20] == [(group, 2, True) for group in surveyed]
    assert [found.case.label for found in sides] == chosen
    grouped = [[case.label for case in group] for group in
               latch.unique_runs([found.case for found in sides]).values()]
    assert runs[20:20 + len(grouped)] == [(group, 49, True) for group in grouped]
    assert [found.case for found in quiet] == listed_cases(QUIET_CASES)
    surveyed_quiet = runs[20 + len(grouped):36 + len(grouped)]
    assert surveyed_quiet == [([case.label], 1, False) for case in listed_cases(QUIET_CASES)]
    costliest = ["qd0r1", "qd0f0", "qd1r0", "qd1f1", "qgr11", "qgf01"]
    assert runs[36 + len(grouped):] == [([label], 6, False) for label in costliest]
    for found in quiet:
        assert len(found.trials) == (7 if found.case.label in costliest else 1)


def test_cases_that_need_one_transient_share_it(tmp_path):
    """A GATE rise that moves both outputs is a case of each output's arc; both are measured in one run."""
    both = [case for case in latch.Characteriser(LATCH, TT, None).cases() if case.label in ("gq01010", "gq11010")]
    assert len(both) == 2 and latch.physics(both[0]) == latch.physics(both[1])
    work = latch.Characteriser(PROBED, TT, holding(settled_answer({"Q0": 1, "Q1": 1}), tmp_path))
    first, second = work.run_cases(both, [((0, 0), SLEWS[0], PROBED.loads[0])])
    assert work.figures.transients == 2 and work.figures.circuits == [None, both[0].before]
    assert first.trials == second.trials and first.rising == second.rising == 2
    asked = work.figures.session.batches[-1]
    assert any(line.startswith("meas tran d_gq01010_0_0_q0 ") for line in asked)
    assert any(line.startswith("meas tran d_gq01010_0_0_q1 ") for line in asked)
    with pytest.raises(CharacteriseError, match="different runs"):
        work.run_cases([both[0], data_case()], [((0, 0), SLEWS[0], PROBED.loads[0])])


# runs from the operating point of their start state

def gate_case(label="gq01001"):
    return next(case for case in latch.Characteriser(LATCH, TT, None).cases() if case.label == label)


def test_run_with_gate_high_starts_at_its_levels_in_the_timing_deck():
    work = latch.Characteriser(PROBED, TT, None)
    trial, moved = work.trial_of(data_case(), "x", SLEWS[2], PROBED.loads[0], 10.0)
    assert dict(trial.start) == {"D0": 0, "D1": 0, "GATE": 1} and trial.edges == (moved,)
    assert moved.time - moved.ramp / 2 == pytest.approx(latch.START) and trial.held is None


def test_held_state_runs_from_a_deck_that_sets_its_nodes(tmp_path):
    work = latch.Characteriser(PROBED, TT, holding(settled_answer({"Q0": 1, "Q1": 0}), tmp_path))
    case = gate_case()
    trial, moved = work.trial_of(case, "x", SLEWS[2], PROBED.loads[0], 10.0)
    assert trial.held == case.before and trial.edges == (moved,)
    assert dict(trial.start) == {pin: dict(case.before)[pin] for pin in LATCH.inputs}
    making, source = work.figures.session.batches
    assert any(line.startswith("wrnodev held1.nodes") for line in making)
    assert source == ["source held1.sp"] and work.figures.loaded == case.before
    deck = (tmp_path / "held1.sp").read_text().splitlines()
    print(deck)
    assert deck == ["* held state 1, characterisation of wg_dlrx2_1 at tt_025C_1v80", "vh vpwr 0 1.8",
                    ".nodeset v(xdut.m0)=1.8", ".nodeset v(q0)=1.8", ".end"]

    # the same state again makes no second deck
    again, _ = work.trial_of(case, "y", SLEWS[0], PROBED.loads[0], 10.0)
    assert again.held == case.before and len(work.figures.session.batches) == 2


def test_held_state_without_a_run_folder_fails():
    work = latch.Characteriser(PROBED, TT, latch.Figures(FakeSession(settled_answer({"Q0": 1, "Q1": 0}))))
    with pytest.raises(CharacteriseError, match="no run folder"):
        work.trial_of(gate_case(), "x", SLEWS[2], PROBED.loads[0], 10.0)


def test_held_state_whose_node_file_is_garbled_fails(tmp_path):
    figures = holding(settled_answer({"Q0": 1, "Q1": 0}), tmp_path, nodes={"xdut.m0": "high"})
    with pytest.raises(CharacteriseError, match="held1.nodes"):
        latch.Characteriser(PROBED, TT, figures).trial_of(gate_case(), "x", SLEWS[2], PROBED.loads[0], 10.0)


def test_deck_switches_count_circuits_from_the_newest(tmp_path):
    figures = latch.Figures(FakeSession(None), tmp_path, TIMING_DECK)
    first, second = (("GATE", 0), ("Q0", 0)), (("GATE", 0), ("Q0", 1))
    figures.load(first, {})
    figures.load(second, {"xdut.m0": 0.0})
    assert figures.switch(second) == []
    assert figures.switch(None) == ["setcirc 3"] and figures.switch(first) == ["setcirc 2"]
    assert figures.switch(second) == ["setcirc 1"] and figures.loaded == second
    with pytest.raises(CharacteriseError, match="no circuit for the held state"):
        figures.switch((("GATE", 1),))


def test_deck_for_a_held_state_needs_a_timing_deck(tmp_path):
    with pytest.raises(CharacteriseError, match="no timing deck"):
        latch.Figures(FakeSession(None), tmp_path, "* title\nvh vpwr 0 1.8\n").load((("GATE", 0),), {})
    with pytest.raises(CharacteriseError, match="no timing deck"):
        latch.Figures(FakeSession(None)).load((("GATE", 0),), {})


@pytest.mark.parametrize("first,passes", [(0.0179, True), (0.0181, False), (1.7821, True), (1.7819, False)])
def test_output_must_start_within_one_percent_of_its_start_level(first, passes):
    level = int(first > 0.9)
    work = latch.Characteriser(PROBED, TT, latch.Figures(FakeSession(None)))
    work.figures.printed["o_x_q0"] = first
    trial = latch.Trial("x", (), (), 0.0, 5e-9)
    if passes:
        work.check_start(trial, {"Q0": level})
    else:
        with pytest.raises(CharacteriseError, match="Q0 is at .* V before its edge, not in its start state"):
            work.check_start(trial, {"Q0": level})


def test_run_measures_supply_and_outputs_at_both_ends():
    trial = latch.Trial("x", (("D0", 0),), (Edge("D0", 0.2e-9, 0.12),), 0.01, 5e-9)
    measured = latch.Measured()
    latch.charge_measures(measured, trial, trial.edges[0], LATCH)
    start = 0.2e-9 - 0.12e-9 / 0.6 / 2
    assert f"meas tran ib_x avg i(vh) from=0 to={start:.6g}" in measured.lines
    assert f"meas tran ie_x avg i(vh) from={trial.end - 0.5e-9:.6g} to={trial.end:.6g}" in measured.lines
    assert f"meas tran o_x_q1 find v(q1) at={start:.6g}" in measured.lines


# settle times

def ladder_answer(late):
    """A VDDH current of 1 nA in every window, but 30 nA in the windows of `late` (label, measure)."""
    def answer(name):
        kind, label = name.split("_", 1)
        if kind == "e":
            return 0.0
        return -30e-9 if (label, kind) in late else -1e-9
    return answer


def test_settle_runs_take_each_distinct_edge_at_the_fastest_slew_and_lightest_load(tmp_path):
    work = latch.Characteriser(PROBED, TT, holding(ladder_answer({("s0", "w6")}), tmp_path))
    work.check_end = lambda trial, expected: None
    cases = [gate_case("gq01010"), gate_case("gq11010"), data_case()]
    work.learn_settles(cases)
    assert work.settles == pytest.approx({latch.physics(cases[0]): 4e-9, latch.physics(cases[2]): 0.5e-9})
    runs = [line for batch in work.figures.session.batches for line in batch if line.startswith("tran ")]
    assert len(runs) == 3 and runs[-1].split()[1] == f"{latch.SEARCH_STEP:.6g}"
    assert any(line.startswith("setcirc 2") for line in work.figures.session.batches[-1])


def test_settle_run_still_late_at_the_ladder_end_names_its_case(tmp_path):
    work = latch.Characteriser(PROBED, TT, holding(ladder_answer({("s0", "w31")}), tmp_path))
    work.check_end = lambda trial, expected: None
    with pytest.raises(CharacteriseError, match=r"settle run s0 \(ad0r0\): the VDDH current is still"):
        work.learn_settles([data_case()])


@pytest.mark.parametrize("lead,settle", [(2.5e-9, 4e-9), (4e-9, 2.5e-9)])
def test_table_run_tail_starts_from_the_longer_of_the_lead_and_its_settle_time(lead, settle):
    work = latch.Characteriser(PROBED, TT, None, 10.0, lead)
    work.settles = {latch.physics(data_case()): settle}
    trial, moved = work.trial_of(data_case(), "x", SLEWS[0], 0.05, 10.0)
    assert trial.stop - moved.time - moved.ramp / 2 == pytest.approx(4e-9 + 6.5 * 10.0 * 0.05e-9, rel=1e-12)
    with pytest.raises(CharacteriseError, match="wg_dlrx2_1: no settle run for case gq01001"):
        work.trial_of(gate_case(), "y", SLEWS[0], 0.05, 10.0)


@pytest.mark.parametrize("which,current,passes", [("ib", 9.9e-9, True), ("ib", 10.1e-9, False),
                                                  ("ie", -9.9e-9, True), ("ie", 10.1e-9, False)])
def test_energy_refuses_a_run_whose_supply_is_not_at_leakage(which, current, passes):
    """The leakage is 1 nA; the supply at either end may stray 10 nA from it."""
    work = latch.Characteriser(LATCH, TT, latch.Figures(FakeSession(None)))
    trial = latch.Trial("x", (("D0", 0), ("D1", 0), ("GATE", 1)), (Edge("D0", 1e-9, 0.6),), 0.01, 5e-9)
    work.figures.printed.update({"q_x": -1e-15, "ib_x": -1e-9, "ie_x": -1e-9})
    work.figures.printed[f"{which}_x"] = -(1e-9 + current)
    before, after = (("A", 0),), (("A", 1),)
    work.leak_currents = {before: 1e-9, after: 1e-9}
    if passes:
        work.energy(trial, "D0", before, after, 0)
    else:
        with pytest.raises(CharacteriseError, match="before its edge" if which == "ib" else "at its end"):
            work.energy(trial, "D0", before, after, 0)


class ProbeSession:
    """Answers the probe's runs: each output's transition is `transition(load, output rises)` in ns, and
    every output ends at the level of its case, less `short` volts."""

    def __init__(self, transition, short=0.0, delays=None):
        self.transition, self.short, self.batches = transition, short, []
        self.delays = delays or {}
        self.after = {case.label: dict(case.after) for case in latch.Characteriser(LATCH, TT, None).cases()}

    def ask(self, commands, want=(), ignore=()):
        self.batches.append(list(commands))
        load = None
        for line in commands:
            if line.startswith("alter cq0 "):
                load = float(line.split()[2]) * 1e12
        figures = {}
        for name in want:
            kind, step, label, output = name.lower().split("_")
            level = self.after[label][output.upper()]
            delay = self.delays.get((int(step[1:]), label), 1e-10)
            figures[name.lower()] = {"d": delay, "t": self.transition(load, level == 1) * 1e-9,
                                     "e": level * 1.8 - self.short * level}[kind]
        return figures


def test_probe_runs_every_data_edge_with_gate_high_at_the_slowest_slew():
    session = ProbeSession(lambda load, rises: 0.2 + load * 8)
    found = latch.probe(latch.Characteriser(LATCH, TT, latch.Figures(session)))
    print(found)
    assert found.load == pytest.approx(0.1625, rel=1e-6)
    assert len(session.batches) == len(found.runs) <= load_index.MOST_RUNS
    first = session.batches[0]
    assert sum(line.startswith("tran ") for line in first) == 8
    assert all(re.fullmatch(r"alter @vgate\[pwl\] = \[ 0 1\.8 \S+ 1\.8 \]", line)
               for line in first if "@vgate" in line)
    ramp = SLEWS[-1] * 1e-9 / 0.6
    assert any(f"{latch.START + ramp:.12g} 1.2" in line for line in first if line.startswith("alter @vd0"))


@pytest.mark.parametrize("rise,fall", [(8, 4), (4, 8)])
def test_probe_follows_the_slower_output_edge_in_either_order(rise, fall):
    session = ProbeSession(lambda load, rises: 0.2 + load * (rise if rises else fall))
    found = latch.probe(latch.Characteriser(LATCH, TT, latch.Figures(session)))
    assert found.load == pytest.approx(0.1625, rel=1e-6)


@pytest.mark.parametrize("fall,rise", [(1.9e-9, 1.5e-9), (1.5e-9, 1.9e-9)])
def test_probe_keeps_the_longest_delay_of_its_first_step(fall, rise):
    delays = {(1, "ad0f0"): fall, (1, "ad1r1"): rise, (2, "ad0f0"): 5e-9}
    work = latch.Characteriser(LATCH, TT, latch.Figures(ProbeSession(lambda load, rises: 0.2 + load * 8,
                                                                      delays=delays)))
    latch.probe(work)
    assert work.lead == 1.9e-9


def test_probe_of_a_latch_that_never_reaches_the_limit_says_so():
    session = ProbeSession(lambda load, rises: 0.3)
    with pytest.raises(CharacteriseError, match="wg_dlrx2_1 at tt_025C_1v80: the slowest transition does not grow"):
        latch.probe(latch.Characteriser(LATCH, TT, latch.Figures(session)))


def test_unsettled_probe_run_fails():
    session = ProbeSession(lambda load, rises: 0.2 + load * 8, short=0.05)
    with pytest.raises(CharacteriseError, match="run p1_ad0r0: Q0 is at 1.750 V .* not settled"):
        latch.probe(latch.Characteriser(LATCH, TT, latch.Figures(session)))


def test_index_check_names_the_latch_its_corner_and_the_output():
    tables = latch_results(slowest=1.45).arcs
    outputs = {bit.output: [found for found in tables if found.arc.output == bit.output] for bit in PROBED.bits}
    with pytest.raises(CharacteriseError, match="wg_dlrx2_1 at tt_025C_1v80: wg_dlrx2_1 Q0: the slowest transition "
                                                "is 1.450 ns at the index end 0.176 pF"):
        check_index("wg_dlrx2_1", TT, outputs, PROBED.loads)
    check_index("wg_dlrx2_1", TT, {name: [found for found in latch_results().arcs if found.arc.output == name]
                                   for name in ("Q0", "Q1")}, PROBED.loads)


@pytest.mark.parametrize("first,second", [(-3e-15, -4e-15), (-4e-15, -3e-15)])
def test_capacitance_takes_the_larger_side_state_in_either_order(first, second):
    work = latch.Characteriser(PROBED, TT, latch.Figures(FakeSession(settled_answer({"Q0": 1, "Q1": 0}))))
    case = data_case()
    other = Case(case.arc, "rise", "D0", case.before, case.after, True, "ad0r1")
    middle = [((3, 3), SLEWS[3], PROBED.loads[3])]
    sides = []
    for found, charge in ((case, first), (other, second)):
        work.figures.session.answer = settled_answer({"Q0": 1, "Q1": 0}, input_charge=charge)
        sides.append(work.run_case(found, middle))
    assert work.capacitance(sides, [])[("D0", "rise")] == pytest.approx(4e-15 / 1.2 * 1e12)


@pytest.mark.parametrize("first,second", [(-2e-15, -5e-15), (-5e-15, -2e-15)])
def test_quiet_energy_takes_the_larger_stored_level_in_either_order(first, second, tmp_path):
    work = latch.Characteriser(PROBED, TT, holding(settled_answer({"Q0": 0, "Q1": 0}), tmp_path))
    quiet = []
    for own, charge in ((0, first), (1, second)):
        levels = {"GATE": 0, "D0": 0, "D1": 0, "Q0": own, "Q1": 0}
        before = latch.state_of(LATCH, levels)
        after = latch.state_of(LATCH, {**levels, "D0": 1})
        work.leak_currents[before] = work.leak_currents[after] = 0.0
        work.figures.session.answer = settled_answer({"Q0": own, "Q1": 0}, charge=charge, start={"Q0": own, "Q1": 0})
        points = [((i, 3), slew, PROBED.loads[3]) for i, slew in enumerate(SLEWS)]
        quiet.append(work.run_case(Case(None, "rise", "D0", before, after, True, f"qd0r{own}"), points, False))
    _, energies = work.energies([], quiet)
    assert energies[("D0", "rise")] == pytest.approx(np.full(7, 5e-15 * 1.8e12))


def test_energy_of_a_rising_output_drops_the_load_and_leakage():
    """Hand figure: the supply gives C V plus 1 fC, and 1 nA leaks for the whole run."""
    work = latch.Characteriser(LATCH, TT, latch.Figures(FakeSession(None)))
    trial = latch.Trial("x", (("D0", 0), ("D1", 0), ("GATE", 1)), (Edge("D0", 1e-9, 0.6),), 0.01, 5e-9)
    work.figures.printed["q_x"] = -(10e-15 * 1.8 + 1e-15 + 1e-9 * (trial.end - 0.5e-9))
    work.figures.printed.update({"ib_x": -1e-9, "ie_x": -1e-9})
    before, after = (("A", 0),), (("A", 1),)
    work.leak_currents = {before: 1e-9, after: 1e-9}
    assert work.energy(trial, "D0", before, after, 1) == pytest.approx(1.8e-3, rel=1e-6)
    assert work.energy(trial, "D0", before, after, 0) == pytest.approx(1.8e-3 + 10e-15 * 1.8 ** 2 * 1e12)
    with pytest.raises(CharacteriseError, match="no leakage run"):
        work.energy(trial, "D0", (("A", 2),), after, 0)


# Liberty

def latch_results(corner=TT, slowest=1.6):
    """wg_dlrx2_1 whose output transition grows to `slowest` ns at the index end."""
    arcs = []
    for bit in PROBED.bits:
        for pin, kind in ((bit.data, "combinational"), ("GATE", "rising_edge")):
            tables = ArcTables(LatchArc(pin, bit.output, kind))
            for edge in ("rise", "fall"):
                tables.delay[edge] = 0.2 + np.arange(49.0).reshape(7, 7) / 100
                tables.transition[edge] = np.tile(np.linspace(0.1, slowest, 7), (7, 1))
                tables.energy[edge] = np.full((7, 7), 0.002)
            arcs.append(tables)
    constraint = {(pin, edge): np.arange(21.0).reshape(3, 7) / 100 - 0.05 for pin in ("D0", "D1")
                  for edge in ("rise", "fall")}
    hold = {key: -value for key, value in constraint.items()}
    quiet = {(pin, edge): np.full(7, 0.001) for pin in LATCH.inputs for edge in ("rise", "fall")}
    capacitance = {(pin, edge): 0.002 for pin in LATCH.inputs for edge in ("rise", "fall")}
    leakage = [(state, 0.01 * number) for number, state in enumerate(latch.leakage_states(LATCH))]
    return latch.LatchResults(PROBED, corner, arcs, quiet, capacitance, leakage, constraint, hold,
                              np.array([0.09, 0.4, 1.1]))


def test_latch_liberty_text(tmp_path):
    text = liberty.library_text(TT, [latch_results()], {"wg_dlrx2_1": 30.0})
    path = tmp_path / "wg.lib"
    path.write_text(text)
    cell = liberty_read.read(path).child("cell", "wg_dlrx2_1")
    latches = [(group.arguments, group.attributes) for group in cell.children("latch")]
    print(latches)
    assert [arguments for arguments, _ in latches] == [["IQ0", "IQN0"], ["IQ1", "IQN1"]]
    assert latches[1][1]["enable"].strip('"') == "GATE" and latches[1][1]["data_in"].strip('"') == "D1"
    gate = cell.child("pin", "GATE")
    assert gate.attributes["clock"].strip('"') == "true"
    width = gate.children("timing")[0]
    assert width.attributes["timing_type"].strip('"') == "min_pulse_width"
    assert width.children("rise_constraint")[0].name == "wg_pulse"
    assert cell.child("pin", "Q1").attributes["function"].strip('"') == "IQ1"
    kinds = {tuple(timing.attributes[key].strip('"') for key in ("related_pin", "timing_type", "timing_sense"))
             for timing in cell.child("pin", "Q0").children("timing")}
    assert kinds == {("D0", "combinational", "positive_unate"), ("GATE", "rising_edge", "non_unate")}
    d1 = cell.child("pin", "D1")
    assert d1.attributes["input_signal_level"].strip('"') == "VDDL"
    types = [timing.attributes["timing_type"].strip('"') for timing in d1.children("timing")]
    assert types == ["setup_falling", "hold_falling"]
    whens = [group.attributes["when"].strip('"') for group in cell.children("leakage_power")]
    assert "!GATE&D0&!D1&Q0&Q1" in whens and len(whens) == 20


def test_latch_outputs_carry_the_probed_load_index():
    text = liberty.library_text(TT, [latch_results()], {"wg_dlrx2_1": 30.0})
    cell = text[text.index('cell ("wg_dlrx2_1")'):]
    indices = set(re.findall(r'index_2\("([^"]*)"\)', cell[cell.index('pin ("Q0")'):]))
    print(indices)
    assert indices == {", ".join(f"{load:.10f}" for load in PROBED.loads)}
    # 1.5 ns lies 0.6 of the way from 1.35 ns at the sixth load to 1.6 ns at the last
    expected = PROBED.loads[5] + 0.6 * (PROBED.loads[6] - PROBED.loads[5])
    assert text.count(f"max_capacitance : {liberty.number(expected)};") == 2


def test_latch_output_whose_index_ends_before_its_max_capacitance_is_refused():
    with pytest.raises(ValueError, match="wg_dlrx2_1 Q0: the slowest transition is 1.400 ns at the index end "
                                         "0.176 pF, so it never reaches the 1.5 ns limit inside its index"):
        liberty.library_text(TT, [latch_results(slowest=1.4)], {"wg_dlrx2_1": 30.0})


def test_constraint_tables_have_three_clock_rows_of_seven_data_slews():
    text = liberty.library_text(TT, [latch_results()], {"wg_dlrx2_1": 30.0})
    template = text[text.index('lu_table_template ("wg_constraint")'):]
    template = template[:template.index("}")]
    assert "variable_1 : related_pin_transition;" in template
    assert "variable_2 : constrained_pin_transition;" in template
    start = text.index('rise_constraint ("wg_constraint")')
    block = text[start:text.index(");", text.index("values(", start))]
    rows = block[block.index("values("):].split("\\")
    print(block)
    assert 'index_1("0.0100000000, 0.5000000000, 1.5000000000")' in block
    assert len(rows) == 3 and all(len(re.findall(r"-?\d+\.\d+", row)) == 7 for row in rows)
    assert rows[0].strip().startswith('values("-0.0500000000, -0.0400000000')


def test_receiver_only_library_has_no_sequential_templates():
    from test_characterise import small_results
    text = liberty.library_text(TT, [small_results()], {"wg_rxinv_1": 5.0})
    assert "wg_constraint" not in text and "wg_pulse" not in text


def test_latch_liberty_misses_no_figure():
    results = latch_results()
    del results.hold[("D1", "fall")]
    with pytest.raises(KeyError):
        liberty.library_text(TT, [results], {"wg_dlrx2_1": 30.0})


# persistent session

PIPE = '''
import sys
for line in sys.stdin:
    words = line.split()
    if not words:
        continue
    if words[0] == "echo":
        print(" ".join(words[1:]), flush=True)
    elif words[:2] == ["meas", "tran"]:
        print(f"{words[2]} = 1.5e-10", flush=True)
    elif words[0] == "flood":
        for number in range(int(words[1])):
            print(f"line {number}", flush=True)
    elif words[0] == "broken":
        print("Error: no such vector v(qq)", flush=True)
    elif words[0] == "quit":
        sys.exit(0)
    elif words[0] == "die":
        sys.exit(3)
'''


@pytest.fixture
def pipe_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    executable = folder / "ngspice"
    executable.write_text(f"#!{sys.executable}\n{PIPE}")
    executable.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
    return tmp_path / "run"


def test_session_answers_each_batch(pipe_ngspice):
    with Session("* deck\n.end\n", pipe_ngspice, name="cell") as session:
        first = session.ask(["meas tran d_a1 trig", "meas tran t_a1 trig"], ["d_a1", "t_a1"])
        second = session.ask(["meas tran d_a2 trig"], ["d_a2"])
    assert first == {"d_a1": 1.5e-10, "t_a1": 1.5e-10} and second == {"d_a2": 1.5e-10}
    assert (pipe_ngspice / "cell.sp").read_text().startswith("* deck")
    assert (pipe_ngspice / ".spiceinit").is_file()


def test_session_fails_on_an_error_line(pipe_ngspice):
    with pytest.raises(NgspiceRunError, match="no such vector"):
        with Session("* deck\n", pipe_ngspice) as session:
            session.ask(["broken"])


def test_session_passes_only_the_error_lines_it_expects(pipe_ngspice):
    with Session("* deck\n", pipe_ngspice) as session:
        assert session.ask(["broken", "meas tran d_a1 trig"], ["d_a1"], [r"no such vector v\(qq\)"]) == \
            {"d_a1": 1.5e-10}
    with pytest.raises(NgspiceRunError, match="no such vector"):
        with Session("* deck\n", pipe_ngspice) as session:
            session.ask(["broken"], [], [r"no such vector v\(q0\)"])


def test_session_fails_on_a_missing_figure(pipe_ngspice):
    with pytest.raises(Exception, match="d_b1"):
        with Session("* deck\n", pipe_ngspice) as session:
            session.ask(["echo nothing"], ["d_b1"])


def test_session_fails_when_ngspice_ends(pipe_ngspice):
    with pytest.raises(NgspiceRunError, match="ended during batch 2 with status 3"):
        with Session("* deck\n", pipe_ngspice) as session:
            session.ask(["die"])


def test_session_stops_a_flood_by_count(pipe_ngspice):
    with pytest.raises(NgspiceRunError, match="count guard"):
        with Session("* deck\n", pipe_ngspice, max_output_lines=50) as session:
            session.ask(["flood 200"])


# command line

def test_area_comes_from_the_layout():
    from wadegate.characterise.__main__ import cell_areas
    assert cell_areas(["wg_dlrx2_1"]) == {"wg_dlrx2_1": pytest.approx(7.82 * 5.44, rel=1e-12)}
    with pytest.raises(cells.NotCharacterised, match="no layout generator for wg_nosuch_1"):
        cell_areas(["wg_nosuch_1"])


def test_latch_description_agrees_with_the_benches():
    from wadegate.benches.cells import lookup
    for name, described in cells.LATCHES.items():
        bench = lookup(name)
        assert described.receivers == bench.receivers
        assert described.outputs == bench.outputs
        assert (described.enable,) == bench.inputs


def test_session_that_cannot_load_its_deck_fails_and_ends(pipe_ngspice, tmp_path):
    executable = tmp_path / "bin" / "ngspice"
    executable.write_text(f"#!{sys.executable}\nprint('Error: unknown subckt wg_dlrx2_1', flush=True)\n")
    with pytest.raises(NgspiceRunError, match="unknown subckt"):
        Session("* deck\n", pipe_ngspice)


@pytest.mark.parametrize("transition_ps,step_ps", [(99.0, 10.0), (101.0, 10.1), (150.0, 15.0), (249.0, 24.9),
                                                   (251.0, 25.0)])
def test_table_step_is_a_tenth_of_the_expected_transition_within_its_limits(transition_ps, step_ps):
    load = 0.01
    slope = transition_ps * 1e-3 / load
    assert latch.table_step(slope, load) * 1e12 == pytest.approx(step_ps, rel=1e-9)


def test_table_step_before_the_probe_is_the_short_one():
    assert latch.table_step(None, 0.2) == latch.STEP_CAP == 10e-12


@pytest.mark.parametrize("slope", [0.0, -5.0, float("nan"), float("inf")])
def test_table_step_refuses_a_slope_that_is_no_growth(slope):
    with pytest.raises(CharacteriseError, match="not a positive number"):
        latch.table_step(slope, 0.01)


STEPPED = Probed(1e-9, ((0.0005, 0.028, 0.020), (0.004, 0.09, 0.06), (0.032, 0.4, 0.3), (0.15, 1.6, 1.2)))


def test_table_step_follows_the_probed_transition_of_its_edge():
    """Hand figures: 15% of 28 ps at the lightest load is 4.2 ps; 0.4 ns rise at 32 fF caps at 25 ps."""
    assert latch.table_step(10.0, 0.0005, STEPPED, "rise") * 1e12 == pytest.approx(4.2)
    assert latch.table_step(10.0, 0.0005, STEPPED, "fall") * 1e12 == pytest.approx(3.0)
    assert latch.table_step(10.0, 0.0005, STEPPED, None) == latch.table_step(10.0, 0.0005, STEPPED, "fall")
    assert latch.table_step(10.0, 0.032, STEPPED, "rise") == latch.LONGEST_STEP
    assert latch.table_step(10.0, 0.004, STEPPED, "fall") * 1e12 == pytest.approx(9.0)
    swapped = Probed(1e-9, tuple((load, fall, rise) for load, rise, fall in STEPPED.runs))
    assert latch.table_step(10.0, 0.004, swapped, "rise") == latch.table_step(10.0, 0.004, STEPPED, "fall")
    assert latch.table_step(10.0, 0.0005, Probed(1e-9, ((0.0005, 0.005, 0.005),)), "rise") == latch.LEAST_STEP
    just_capped = Probed(1e-9, ((0.0005, 0.028, 0.020), (0.1, 25e-3 / latch.TABLE_SHARE * 1.01, 0.1)))
    assert latch.table_step(10.0, 0.1, just_capped, "rise") == latch.LONGEST_STEP


def test_table_runs_take_the_probed_step_of_their_edge():
    work = latch.Characteriser(PROBED, TT, latch.Figures(FakeSession(settled_answer({"Q0": 1, "Q1": 0}))), 10.0,
                               0.0, STEPPED)
    work.run_case(data_case(), [((0, 0), SLEWS[0], 0.0005), ((0, 6), SLEWS[0], 0.15)])
    assert tran_steps(work.figures.session.batches[0]) == pytest.approx([4.2e-12, 25e-12])


@pytest.mark.parametrize("rise,fall", [(8, 4), (4, 8)])
def test_probe_keeps_each_output_edge_in_its_runs(rise, fall):
    work = latch.Characteriser(LATCH, TT, latch.Figures(ProbeSession(
        lambda load, rises: 0.2 + load * (rise if rises else fall))))
    found = latch.probe(work)
    assert [run[0] for run in work.probed.runs] == [load for load, _ in found.runs]
    for load, rising, falling in work.probed.runs:
        assert rising == pytest.approx(0.2 + load * rise) and falling == pytest.approx(0.2 + load * fall)


def tran_steps(commands):
    return [float(line.split()[1]) for line in commands if line.startswith("tran ")]


def test_table_runs_take_their_step_from_the_load_and_searches_their_own():
    work = latch.Characteriser(PROBED, TT, latch.Figures(FakeSession(settled_answer({"Q0": 1, "Q1": 0}))), 10.0)
    work.run_case(data_case(), [((0, 0), SLEWS[0], 0.0005), ((0, 6), SLEWS[0], 0.15)])
    assert tran_steps(work.figures.session.batches[0]) == [10e-12, 25e-12]
    racing, session = racer({"e_c1": 1.8, "d_c1": 400e-12, "e_c2": 0.0, "h_c2": 0.01, "l_c2": -0.01})
    racing.race(BIT0, True, "hold", 0.5, 0.1, 20.0, 1e-9)
    assert [tran_steps(batch) for batch in session.batches] == [[latch.SEARCH_STEP]] * 2


def test_probe_steps_grow_with_the_transition_it_has_seen():
    session = ProbeSession(lambda load, rises: 0.02 + load * 10)
    latch.probe(latch.Characteriser(LATCH, TT, latch.Figures(session)))
    first, second, *rest = [set(tran_steps(batch)) for batch in session.batches]
    assert first == {latch.STEP_CAP} and second == {latch.STEP_CAP}
    assert rest[-1] == {latch.LONGEST_STEP}


@pytest.mark.parametrize("kind,gap", [("setup", 150.0), ("setup", -50.0), ("hold", 20.0), ("hold", 300.0)])
def test_race_ends_a_quarter_settle_after_the_later_of_the_gate_edge_and_the_latest_allowed_crossing(kind, gap):
    """Hand figures: D at 0.1 ns slew, GATE at 0.5 ns, a 400 ps early-D delay and a 1 ns settle."""
    work, session = racer({"e_c1": 1.8, "d_c1": 400e-12, "e_c2": 1.8, "d_c2": 400e-12, "h_c2": 1.8, "l_c2": 1.7})
    work.race(BIT0, True, kind, 0.5, 0.1, gap, 1e-9)
    data_ramp, gate_ramp = 0.1e-9 / 0.6, 0.5e-9 / 0.6
    offset = gap * 1e-12 if kind == "setup" else -gap * 1e-12
    data_time = latch.START + max(data_ramp / 2, gate_ramp / 2 - offset)
    latest = max(data_time + data_ramp / 2 + 440e-12, data_time + offset + gate_ramp / 2)
    stop = float(session.batches[1][[line.startswith("tran ") for line in session.batches[1]].index(True)].split()[2])
    assert 0 <= stop - (latest + 0.25e-9) < latch.SEARCH_STEP


def test_pulse_seeds_follow_the_first_bit_and_half_the_gate_ramp():
    widths = {}
    assert latch.pulse_seed(widths, 0, 0, True) == (100.0, 16.0)
    widths[(0, 0, True)] = 190.0
    assert latch.pulse_seed(widths, 0, 0, False) == (190.0, 4.0)
    widths[(0, 0, False)] = 185.0
    assert latch.pulse_seed(widths, 0, 1, False) == (185.0, 1.0)
    ramps = [slew * 1000 / 0.6 for slew in cells.CLOCK_SLEWS]
    assert latch.pulse_seed(widths, 1, 0, True) == pytest.approx((190.0 + (ramps[1] - ramps[0]) / 2, 8.0))


def test_pulse_run_ends_a_quarter_settle_after_its_closing_edge_or_the_latest_crossing():
    """Hand figures: a 0.01 ns GATE slew, a 300 ps open-GATE delay and a 1 ns settle."""
    work, _ = racer({})
    ramp = 0.01e-9 / 0.6
    for width, latest in ((200.0, 330e-12), (600.0, 600e-12 + ramp / 2)):
        trial, _, _, _ = work.pulse_trial(BIT0, True, 0.01, width, 1e-9, 300e-12)
        opening = trial.edges[-2].time
        assert trial.edges[-1].time == pytest.approx(opening + width * 1e-12, rel=1e-12)
        assert trial.stop == pytest.approx(opening + latest + 0.25e-9, rel=1e-12)
    with pytest.raises(CharacteriseError, match="open GATE's delay"):
        work.pulse_trial(BIT0, True, 0.01, 200.0, 1e-9)


def test_tail_is_its_output_transitions_past_a_nanosecond():
    """Hand figures: 14.5 ps per fF into 100 fF is a 1.45 ns transition, and 6.5 of them are 9.425 ns.
    Before the probe has a slope, 0.06 ns per fF into 100 fF is 6 ns."""
    assert latch.tail(0.1, 14.5) == pytest.approx(1e-9 + 9.425e-9, rel=1e-12)
    assert latch.tail(0.1) == pytest.approx(7e-9, rel=1e-12)


def test_tail_starts_from_a_delay_longer_than_a_nanosecond():
    """Hand figures: a 1.94 ns lead and 6.5 transitions of 0.145 ns end 2.8825 ns after the edge."""
    assert latch.tail(0.01, 14.5, 1.94e-9) == pytest.approx(1.94e-9 + 0.9425e-9, rel=1e-12)
    assert latch.tail(0.01, 14.5, 0.99e-9) == latch.tail(0.01, 14.5)
    assert latch.tail(0.01, 14.5, 1.01e-9) == pytest.approx(latch.tail(0.01, 14.5) + 0.01e-9, rel=1e-12)
    assert latch.tail(0.1, None, 2e-9) == pytest.approx(8e-9, rel=1e-12)


def test_table_runs_take_the_probed_lead():
    work = latch.Characteriser(PROBED, TT, None, 10.0, 2.5e-9)
    case = data_case()
    trial, moved = work.trial_of(case, "lead", SLEWS[0], PROBED.loads[0], 10.0)
    assert trial.stop == pytest.approx(moved.time + moved.ramp / 2 + latch.tail(PROBED.loads[0], 10.0, 2.5e-9),
                                       rel=1e-12)
    assert trial.stop - moved.time > 2.5e-9


def test_table_runs_end_by_the_probed_slope():
    work = latch.Characteriser(PROBED, TT, latch.Figures(FakeSession(settled_answer({"Q0": 1, "Q1": 0}))), 10.0)
    found = work.run_case(data_case(), [((0, 6), SLEWS[0], 0.15)])
    trial = found.trials[0][1]
    ramp = SLEWS[0] * 1e-9 / 0.6
    assert trial.stop == pytest.approx(latch.START + ramp + 1e-9 + 6.5 * 10.0 * 0.15 * 1e-9, rel=1e-12)


@pytest.mark.parametrize("slower", [0, 1])
def test_probe_keeps_the_slower_level_of_each_output_edge_after_its_first_run(slower):
    """The other bit's level adds 1 ps to the transition at level `slower` only."""
    class LevelSession(ProbeSession):
        def ask(self, commands, want=(), ignore=()):
            figures = super().ask(commands, want, ignore)
            for name in figures:
                if name.startswith("t_") and name.split("_")[2].endswith(str(slower)):
                    figures[name] += 1e-12
            return figures

    session = LevelSession(lambda load, rises: 0.2 + load * 8)
    latch.probe(latch.Characteriser(LATCH, TT, latch.Figures(session)))
    labels = [{line.split()[2].split("_")[2] for line in batch if line.startswith("meas tran t_")}
              for batch in session.batches]
    assert labels[0] == {f"ad{bit}{edge}{level}" for bit in (0, 1) for edge in "rf" for level in (0, 1)}
    assert all(found == {f"ad{bit}{edge}{slower}" for bit in (0, 1) for edge in "rf"} for found in labels[1:])


def quiet_side(label, points):
    found = Side(Case(None, "rise", "D0", (), (), True, label))
    found.delay = np.full((7, 7), np.nan)
    found.trials = [((i, 3), latch.Trial(f"{label}_{i}_3", (), (), 0.0, 0.0)) for i in points]
    return found


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_quiet_energy_is_the_larger_side_where_both_ran_and_the_costliest_elsewhere(order):
    sides = [quiet_side("qd0r0", [3]), quiet_side("qd0r1", range(7))]
    sides = [sides[k] for k in order]
    work = latch.Characteriser(PROBED, TT, None)
    work.energy = lambda trial, *rest: {"qd0r0_3_3": 0.5}.get(trial.label, 0.1 + int(trial.label.split("_")[1]))
    _, energies = work.energies([], sides)
    assert np.allclose(energies[("D0", "rise")], [0.1, 1.1, 2.1, 3.1, 4.1, 5.1, 6.1])
    work.energy = lambda trial, *rest: 9.0 if trial.label == "qd0r0_3_3" else 0.2
    assert work.energies([], sides)[1][("D0", "rise")][3] == 9.0


def test_quiet_slews_that_no_run_covered_fail():
    work = latch.Characteriser(PROBED, TT, None)
    work.energy = lambda trial, *rest: 1.0
    with pytest.raises(CharacteriseError, match="no run covered"):
        work.energies([], [quiet_side("qd0r0", [3]), quiet_side("qd0r1", [0, 1, 2, 3, 4, 5])])


# leakage through a stand-in session

class LeakageSession:
    """Stands in for ngspice in the leakage step, in `run_dir`.

    A transient's ``wrnodev FILE`` writes the node levels of the state that
    the file's number names. An operating point answers each ``let`` of an
    output level from the ``.nodeset`` lines of the sourced deck, and each
    supply current from `currents`, by instance; the printed lines go through
    the session's own output check, so a name it cannot answer is missing.
    """

    def __init__(self, run_dir, currents, levels=None):
        self.run_dir, self.currents, self.batches, self.sourced = run_dir, currents, [], []
        self.levels = levels or {}

    def ask(self, commands, want=(), ignore=()):
        commands = list(commands)
        self.batches.append(commands)
        for line in commands:
            if line.startswith("wrnodev "):
                name = line.split()[1]
                state = dict(latch.leakage_states(LATCH)[int(re.search(r"\d+", name).group())])
                nodes = {output.lower(): self.levels.get((name, output), 1.8 * state[output])
                         for output in LATCH.outputs}
                text = "".join(f".ic v({node}) = {value}\n" for node, value in {"vpwr": 1.8, **nodes,
                                                                                 "xdut.n1": 0.4}.items())
                (self.run_dir / name).write_text(text)
        sourced = [line.split()[1] for line in commands if line.startswith("source ")]
        if not sourced:
            return {}
        deck = (self.run_dir / sourced[0]).read_text()
        self.sourced.append(deck)
        nodeset = dict(re.findall(r"^\.nodeset v\((\S+)\)=(\S+)$", deck, re.MULTILINE))
        printed = []
        for line in commands:
            found = re.fullmatch(r"let (\S+) = (-i\(v\.(x\d+)\.vh\)|v\((\S+)\))", line)
            if not found:
                continue
            name, _, instance, node = found.groups()
            value = self.currents.get(instance) if instance else nodeset.get(node)
            if value is not None and f'echo "{name} = $&{name}"' in commands:
                printed.append(f"{name} = {value}")
        return ngspice.parse_output("\n".join(printed), "leakage.sp", want, 0, None, ignore)


STATES = latch.leakage_states(LATCH)


def leakage_run(tmp_path, currents, levels=None):
    session = LeakageSession(tmp_path, currents, levels)
    work = latch.Characteriser(PROBED, TT, latch.Figures(session))
    return work.leakage(session, tmp_path, "* header", "/kit/wg_dlrx2_1.spice", PORTS), session


def test_leakage_gives_one_figure_for_each_state(tmp_path):
    currents = {f"x{number}": (number + 1) * 1e-12 for number in range(len(STATES))}
    results, session = leakage_run(tmp_path, currents)
    assert [state for state, _ in results] == STATES
    assert [value for _, value in results] == pytest.approx([(n + 1) * 1e-12 * 1.8e9 for n in range(len(STATES))])

    # one transient per state, then the operating point of all of them
    assert len(session.batches) == len(STATES) + 1
    assert sorted(path.name for path in tmp_path.glob("state*.nodes")) == sorted(
        f"state{number}.nodes" for number in range(len(STATES)))
    deck = (tmp_path / "leakage.sp").read_text()
    assert session.sourced == [deck] and ".include /kit/wg_dlrx2_1.spice" in deck
    assert deck.count(".subckt state") == len(STATES) and ".nodeset v(x19.xdut.n1)=0.4" in deck
    assert ".nodeset v(x0.vpwr)" not in deck


def test_leakage_answer_missing_names_it(tmp_path):
    currents = {f"x{number}": 1e-12 for number in range(len(STATES)) if number != 7}
    with pytest.raises(ngspice.FigureError, match="leak_7"):
        leakage_run(tmp_path, currents)


def test_leakage_state_lost_at_the_operating_point_fails(tmp_path):
    currents = {f"x{number}": 1e-12 for number in range(len(STATES))}
    with pytest.raises(CharacteriseError, match=r"lost its state \(Q1 at 0\.900 V\)"):
        leakage_run(tmp_path, currents, {("state5.nodes", "Q1"): 0.9})
