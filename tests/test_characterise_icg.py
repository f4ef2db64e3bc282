"""Clock gate characterisation unit tests"""

import re
import subprocess
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from wadegate import ngspice
from wadegate.characterise import __main__ as main
from wadegate.characterise import cells, clock_gate, corners, latch, liberty, liberty_read, load_index, verilog
from wadegate.characterise.arcs import ArcTables, CharacteriseError
from wadegate.characterise.cells import CLOCK_SLEWS, SLEWS
from wadegate.characterise.latch import Boundary, Case, LatchArc, SearchError, Side

ROOT = Path(__file__).resolve().parents[1]
TT = corners.Corner("tt_025C_1v80", "tt", 1.8, 1.2, 25.0)
GATE_CELL = cells.describe("wg_icgrx_1")
PROBED = replace(GATE_CELL, loads=load_index.loads_to(0.156))
NETLIST = ROOT / "cells" / "icgrx" / "wg_icgrx_1.spice"
PORTS = ["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"]
CASES = ROOT / "tests" / "cases" / "verilog"


# description

def test_clock_gate_is_described():
    assert isinstance(GATE_CELL, cells.ClockGateCell)
    assert GATE_CELL.inputs == ("CLK", "GATE") and GATE_CELL.outputs == ("GCLK",)
    assert GATE_CELL.receivers == ("GATE",)
    assert GATE_CELL.functions == {"GCLK": "(CLK&IQ)"} and GATE_CELL.latch_enable == "!CLK"
    assert GATE_CELL.inverted == "IQN"
    assert GATE_CELL.swing("GATE", 1.8, 1.2) == 1.2 and GATE_CELL.swing("CLK", 1.8, 1.2) == 1.8


def test_unknown_cell_names_the_clock_gate_among_the_known():
    with pytest.raises(cells.NotCharacterised, match="wg_icgrx_1"):
        cells.describe("nokit_icg_1")


def test_deck_wires_every_port_of_the_netlist():
    from wadegate.benches import subckt_ports
    assert subckt_ports(NETLIST.read_text(), "wg_icgrx_1") == PORTS
    lines = latch.deck(GATE_CELL, TT, "* header", str(NETLIST), PORTS).splitlines()
    assert "xdut clk gate 0 0 vpwr vpwr gclk wg_icgrx_1" in lines
    assert "vclk clk 0 pwl(0 0 1 0)" in lines and "cgclk gclk 0 0.0005p" in lines


# states

def state(text):
    """CLK, GATE and GCLK levels from three digits."""
    return tuple(zip(("CLK", "GATE", "GCLK"), map(int, text)))


def test_leakage_states_are_clk_gate_and_stored_enable():
    states = clock_gate.leakage_states(GATE_CELL)
    whens = [liberty.when(dict(found)) for found in states]
    print(whens)
    assert states == [state(text) for text in ("000", "010", "100", "101", "110", "111")]
    assert whens[3] == "CLK&!GATE&GCLK" and len(set(whens)) == 6


def test_clk_low_state_starts_at_its_levels():
    start, edges, ready = clock_gate.making(GATE_CELL, state("010"))
    assert dict(start) == {"CLK": 0, "GATE": 1} and edges == [] and ready == latch.START


@pytest.mark.parametrize("text, moves", [("101", True), ("110", True), ("111", False), ("100", False)])
def test_clk_high_state_stores_then_moves_gate(text, moves):
    levels = dict(state(text))
    start, edges, ready = clock_gate.making(GATE_CELL, state(text), 2e-9)
    assert dict(start) == {"CLK": 0, "GATE": levels["GCLK"]}
    assert [edge.pin for edge in edges] == ["CLK", "GATE"][:1 + moves]
    assert edges[0].time - edges[0].ramp / 2 == pytest.approx(latch.START)
    assert ready == pytest.approx(edges[0].time + latch.STATE_SETTLE / 5 + 2e-9)


def test_gclk_high_with_clk_low_is_no_state():
    with pytest.raises(CharacteriseError, match="no state"):
        clock_gate.making(GATE_CELL, state("001"))


def work_on(session=None, cell=PROBED):
    return clock_gate.Characteriser(cell, TT, latch.Figures(session) if session is not None else None)


def test_cases_are_clk_edges_with_the_enable_stored_one():
    arc = LatchArc("CLK", "GCLK", "combinational")
    assert work_on().cases() == [Case(arc, "rise", "CLK", state("010"), state("111"), True, "ar1"),
                                 Case(arc, "fall", "CLK", state("111"), state("010"), True, "af1"),
                                 Case(arc, "fall", "CLK", state("101"), state("000"), True, "af0")]
    assert arc.sense == "positive_unate"


def test_quiet_cases_are_the_closed_clock_and_every_gate_edge():
    found = [(case.label, case.pin, case.edge, case.before, case.after) for case in work_on().quiet_cases()]
    print(found)
    assert found == [("qcr", "CLK", "rise", state("000"), state("100")),
                     ("qcf", "CLK", "fall", state("100"), state("000")),
                     ("qgr00", "GATE", "rise", state("000"), state("010")),
                     ("qgf00", "GATE", "fall", state("010"), state("000")),
                     ("qgr10", "GATE", "rise", state("100"), state("110")),
                     ("qgf10", "GATE", "fall", state("110"), state("100")),
                     ("qgr11", "GATE", "rise", state("101"), state("111")),
                     ("qgf11", "GATE", "fall", state("111"), state("101"))]
    leaking = set(clock_gate.leakage_states(GATE_CELL))
    assert all({case.before, case.after} <= leaking for case in work_on().quiet_cases() + work_on().cases())


class NodeSession:
    """Writes a node file with GCLK high on each wrnodev and answers nothing else."""

    def __init__(self, run_dir):
        self.run_dir, self.batches = run_dir, []

    def ask(self, commands, want=(), ignore=()):
        self.batches.append(list(commands))
        for line in commands:
            if line.startswith("wrnodev "):
                (self.run_dir / line.split()[1]).write_text(".ic v(vpwr) = 1.8\n.ic v(clk) = 1.8\n.ic v(gclk) = 1.8\n")
        return {}


def test_gclk_high_case_runs_from_its_held_state(tmp_path):
    """A CLK fall starts with CLK high, in a deck of its own that sets GCLK high, so it waits for no
    set-up edge at any load; a CLK rise starts in the timing deck."""
    work = work_on(None)
    work.figures = latch.Figures(NodeSession(tmp_path), tmp_path, "* timing deck\nvh vpwr 0 1.8\n.end\n")
    fall = work.cases()[1]
    light, _ = work.trial_of(fall, "x", 0.1, 0.0005, 10.0)
    heavy, moved = work.trial_of(fall, "y", 0.1, 0.15, 10.0)
    assert light.held == heavy.held == fall.before and dict(heavy.start) == {"CLK": 1, "GATE": 1}
    assert heavy.edges == (moved,) and moved.time == light.edges[0].time
    assert moved.time - moved.ramp / 2 == pytest.approx(latch.START)
    assert (tmp_path / "held1.sp").read_text().splitlines()[-2:] == [".nodeset v(gclk)=1.8", ".end"]
    rise, _ = work.trial_of(work.cases()[0], "z", 0.1, 0.15, 10.0)
    assert rise.held is None and len(work.figures.circuits) == 2


# races through a stand-in ngspice

class TextSession:
    """Prints, for each measure of a batch, `printed[name]` as ngspice would, a failed measure's
    lines for a name it lacks and nothing for a name given as None, and checks them with the
    session's own output check."""

    def __init__(self, printed):
        self.printed, self.batches = printed, []

    def ask(self, commands, want=(), ignore=()):
        commands = list(commands)
        self.batches.append(commands)
        lines = []
        for line in commands:
            if not line.startswith("meas tran "):
                continue
            name = line.split()[2]
            if name in self.printed and self.printed[name] is None:
                continue
            if name in self.printed:
                lines.append(f"{name} = {self.printed[name]}")
            else:
                lines += [f"Error: measure  {name}  trig(TARG) : out of interval", f" {line} failed!"]
        return ngspice.parse_output("\n".join(lines), "wg_icgrx_1.sp", want, 0, None, ignore)


REFERENCE = 200e-12
REFERENCE_HIGH = 230e-12
SETTLE = 1e-9


def racer(printed):
    """A characteriser whose first run, the early GATE's reference, answers REFERENCE."""
    session = TextSession({"e_c1": 1.8, "d50_c1": REFERENCE, "d90_c1": REFERENCE_HIGH, **printed})
    return work_on(session), session


@pytest.mark.parametrize("delay, passes", [(1.0999 * REFERENCE, True), (1.1001 * REFERENCE, False)])
def test_setup_of_a_rise_holds_the_delay_to_ten_percent_over_an_early_gate(delay, passes):
    work, session = racer({"e_c2": 1.79, "d50_c2": delay})
    assert work.race("setup", True, 0.5, 0.1, 300.0, SETTLE) is passes
    assert len(session.batches) == 2


def test_setup_of_a_rise_not_taken_fails_without_a_delay():
    work, _ = racer({"e_c2": 0.01})
    assert work.race("setup", True, 0.5, 0.1, 100.0, SETTLE) is False


def test_setup_of_a_rise_at_the_new_level_without_a_delay_is_an_error():
    work, _ = racer({"e_c2": 1.79})
    with pytest.raises(CharacteriseError, match="no delay"):
        work.race("setup", True, 0.5, 0.1, 100.0, SETTLE)


@pytest.mark.parametrize("kind, rises", [("setup", False), ("hold", True)])
@pytest.mark.parametrize("highest, final, passes", [(0.179, 0.0, True), (0.181, 0.0, False),
                                                    (0.179, 0.181, False)])
def test_gclk_kept_low_within_ten_percent_of_vddh(kind, rises, highest, final, passes):
    work, _ = racer({"e_c2": final, "h_c2": highest})
    assert work.race(kind, rises, 0.5, 0.1, 50.0, SETTLE) is passes


@pytest.mark.parametrize("delay, lowest, passes", [(1.0999 * REFERENCE, 1.621, True),
                                                   (1.1001 * REFERENCE, 1.621, False),
                                                   (1.0999 * REFERENCE, 1.619, False)])
def test_hold_of_a_fall_leaves_the_gclk_pulse_within_both_limits(delay, lowest, passes):
    work, session = racer({"e_c2": 1.8, "d50_c2": delay, "l_c2": lowest})
    assert work.race("hold", False, 0.5, 0.1, 50.0, SETTLE) is passes

    # the droop is read from the early GATE's 90% point stretched by 10%
    clock = pwl_edges(session.batches[1], "clk")[0]
    low = [line for line in session.batches[1] if line.startswith("meas tran l_c2 ")][0]
    assert float(re.search(r"from=(\S+)", low).group(1)) == pytest.approx(clock + 1.1 * REFERENCE_HIGH, abs=1e-15)


def test_hold_of_a_fall_without_gclk_fails():
    work, _ = racer({"e_c2": 0.0, "l_c2": 0.0})
    assert work.race("hold", False, 0.5, 0.1, -400.0, SETTLE) is False


def pwl(commands, pin):
    line = [line for line in commands if line.startswith(f"alter @v{pin}[pwl]")][0]
    values = [float(word) for word in line[line.index("[ ") + 2:line.rindex(" ]")].split()]
    return list(zip(values[::2], values[1::2]))


def pwl_edges(commands, pin):
    """Half-swing times of every edge of one source."""
    points = pwl(commands, pin)
    swing = max(value for _, value in points)
    times = []
    half = swing / 2
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 < half <= v1 or v0 > half >= v1:
            times.append(t0 + (half - v0) * (t1 - t0) / (v1 - v0))
    return times


@pytest.mark.parametrize("kind, sign", [("setup", -1), ("hold", 1)])
@pytest.mark.parametrize("rises", [True, False])
@pytest.mark.parametrize("gate_slew, clock_slew", [(SLEWS[0], CLOCK_SLEWS[-1]), (SLEWS[-1], CLOCK_SLEWS[0])])
def test_race_puts_the_gate_edge_the_gap_before_or_after_clk(kind, sign, rises, gate_slew, clock_slew):
    work, session = racer({"e_c2": 0.0, "h_c2": 0.0, "d50_c2": REFERENCE, "l_c2": 1.8})
    try:
        work.race(kind, rises, clock_slew, gate_slew, 120.0, SETTLE)
    except CharacteriseError:
        pass
    commands = session.batches[1]
    gate, clock = pwl(commands, "gate"), pwl(commands, "clk")
    (gate_time,), (clock_time,) = pwl_edges(commands, "gate"), pwl_edges(commands, "clk")
    assert (gate_time - clock_time) * 1e12 == pytest.approx(sign * 120.0, abs=1e-3)
    assert gate[0][1] == (0.0 if rises else 1.2) and gate[-1][1] == pytest.approx(1.2 if rises else 0.0)
    assert clock[0][1] == 0.0 and clock[-1][1] == pytest.approx(1.8)

    # both ramps start at START or later, at their full length
    assert min(moment for moment, value in gate if value != gate[0][1]) >= latch.START - 1e-15
    assert min(moment for moment, value in clock if value != 0.0) >= latch.START - 1e-15


def test_hold_runs_a_whole_settle_past_the_gate_ramp():
    work, session = racer({"e_c2": 0.0, "h_c2": 0.0})
    work.race("hold", True, 0.01, 1.5, 100.0, SETTLE)
    stop = float([line for line in session.batches[1] if line.startswith("tran ")][0].split()[2])
    gate_end = max(t for t, v in pwl(session.batches[1], "gate") if v < 1.2 - 1e-9)
    assert stop >= gate_end + SETTLE


@pytest.mark.parametrize("kind, rises", [("setup", True), ("setup", False), ("hold", True), ("hold", False)])
def test_every_race_runs_long_enough_for_the_latch_to_fall_one_way(kind, rises):
    work, session = racer({"e_c2": 0.0, "h_c2": 0.0, "l_c2": 0.0})
    work.race(kind, rises, 0.01, 0.01, -300.0, SETTLE)
    stop = float([line for line in session.batches[1] if line.startswith("tran ")][0].split()[2])
    clock, = pwl_edges(session.batches[1], "clk")
    assert stop >= clock + clock_gate.RESOLVE and clock_gate.RESOLVE == 10e-9


def test_pulse_runs_long_enough_for_the_latch_to_fall_one_way():
    work, session = racer({"e_c2": 0.0, "h_c2": 0.0})
    work.pulse_passes(False, 0.01, 400.0, SETTLE)
    stop = float([line for line in session.batches[1] if line.startswith("tran ")][0].split()[2])
    assert stop >= pwl_edges(session.batches[1], "clk")[2] + clock_gate.RESOLVE


def test_reference_runs_once_for_each_clock_slew():
    work, session = racer({"e_c2": 0.0, "h_c2": 0.0, "e_c3": 0.0, "h_c3": 0.0,
                           "e_c4": 1.8, "d50_c4": REFERENCE, "d90_c4": REFERENCE_HIGH, "e_c5": 0.0, "h_c5": 0.0})
    work.race("hold", True, 0.5, 0.1, 10.0, SETTLE)
    work.race("hold", True, 0.5, 0.3, 10.0, SETTLE)
    work.race("hold", True, 1.5, 0.1, 10.0, SETTLE)
    assert len(session.batches) == 5

    # the early GATE: CLK rises once with GATE high throughout
    assert pwl(session.batches[0], "gate") == [(0.0, 1.2), (pytest.approx(pwl(session.batches[0], "gate")[1][0]), 1.2)]
    assert len(pwl_edges(session.batches[0], "clk")) == 1 and len(pwl_edges(session.batches[3], "clk")) == 1


def test_early_gate_that_gclk_does_not_follow_is_an_error():
    session = TextSession({"e_c1": 0.3, "d50_c1": REFERENCE, "d90_c1": REFERENCE_HIGH})
    with pytest.raises(CharacteriseError, match="GCLK did not follow a CLK rise"):
        work_on(session).race("setup", True, 0.5, 0.1, 100.0, SETTLE)


def test_failed_measure_that_the_criterion_needs_fails_naming_it():
    work, _ = racer({"e_c2": 0.0})
    with pytest.raises(ngspice.NgspiceRunError, match="measure  h_c2 "):
        work.race("hold", True, 0.5, 0.1, 10.0, SETTLE)


def test_missing_answer_fails_naming_it():
    work, _ = racer({"e_c2": 0.0, "h_c2": None})
    with pytest.raises(ngspice.FigureError, match="'h_c2' was not printed"):
        work.race("hold", True, 0.5, 0.1, 10.0, SETTLE)


def test_garbled_answer_fails_naming_it():
    work, _ = racer({"e_c2": 0.0, "h_c2": "nan(garbled)"})
    with pytest.raises(ngspice.FigureError, match="'h_c2' is not a number"):
        work.race("hold", True, 0.5, 0.1, 10.0, SETTLE)


def test_missing_reference_fails_naming_it():
    session = TextSession({"e_c1": 1.8, "d50_c1": REFERENCE, "d90_c1": None})
    with pytest.raises(ngspice.FigureError, match="'d90_c1' was not printed"):
        work_on(session).race("setup", True, 0.5, 0.1, 100.0, SETTLE)


# pulse width

@pytest.mark.parametrize("delay, passes", [(1.0999 * REFERENCE, True), (1.1001 * REFERENCE, False)])
def test_low_pulse_that_takes_a_one_keeps_the_delay(delay, passes):
    work, session = racer({"e_c2": 1.8, "d50_c2": delay})
    assert work.pulse_passes(True, 0.01, 400.0, SETTLE) is passes
    clock, gate = pwl_edges(session.batches[1], "clk"), pwl_edges(session.batches[1], "gate")

    # CLK rises to store 0, GATE rises while CLK is high, then the low pulse
    assert len(clock) == 3 and len(gate) == 1 and clock[0] < gate[0] < clock[1]
    assert (clock[2] - clock[1]) * 1e12 == pytest.approx(400.0, abs=1e-3)
    measure = [line for line in session.batches[1] if line.startswith("meas tran d50_c2 ")][0]
    assert float(re.search(r"td=(\S+)", measure).group(1)) == pytest.approx(clock[1], abs=1e-15)


@pytest.mark.parametrize("highest, passes", [(0.179, True), (0.181, False)])
def test_low_pulse_that_takes_a_zero_keeps_gclk_low_after_it(highest, passes):
    work, session = racer({"e_c2": 0.0, "h_c2": highest})
    assert work.pulse_passes(False, 0.01, 400.0, SETTLE) is passes
    clock = pwl_edges(session.batches[1], "clk")
    measure = [line for line in session.batches[1] if line.startswith("meas tran h_c2 ")][0]
    assert float(re.search(r"from=(\S+)", measure).group(1)) == pytest.approx(clock[2], abs=1e-15)
    assert pwl(session.batches[1], "gate")[0][1] == 1.2


# searches

def test_constraint_tables_search_every_point_and_take_the_larger_pulse(monkeypatch):
    work = work_on(TextSession({}))
    limits = {("setup", True): 300.0, ("hold", True): -250.0, ("setup", False): 280.0, ("hold", False): -270.0}
    tried = []

    def race(kind, rises, clock_slew, gate_slew, gap, settle):
        tried.append((kind, rises, clock_slew, gate_slew))
        return gap >= limits[(kind, rises)] + 100 * clock_slew + 10 * gate_slew

    work.race = race
    work.pulse_passes = lambda rises, slew, width, settle: width >= (200.0 if rises else 230.0) + 100 * slew
    setup, hold, pulse, runs, _ = work.constraints([], SETTLE, (0.01, 0.5, 1.5))
    expected = np.array(CLOCK_SLEWS)[:, None] * 100 + np.array([0.01, 0.5, 1.5]) * 10
    assert np.allclose(setup[("GATE", "rise")] * 1000, np.round(300.0 + expected + 0.4999))
    assert np.allclose(hold[("GATE", "fall")] * 1000, np.round(-270.0 + expected + 0.4999))
    assert np.allclose(pulse * 1000, np.ceil(230.0 + np.array(CLOCK_SLEWS) * 100))
    assert runs > len(tried)
    assert {(kind, rises) for kind, rises, _, _ in tried} == set(limits)
    assert len({(kind, rises, clock, gate) for kind, rises, clock, gate in tried}) == 4 * 9


@pytest.mark.parametrize("rising, falling", [(200.0, 230.0), (230.0, 200.0)])
def test_pulse_width_is_the_larger_of_either_new_enable_in_either_order(rising, falling):
    work = work_on(TextSession({}))
    work.race = lambda kind, rises, clock_slew, gate_slew, gap, settle: gap >= 0
    work.pulse_passes = lambda rises, slew, width, settle: width >= (rising if rises else falling)
    _, _, pulse, _, _ = work.constraints([], SETTLE, (0.01,))
    assert np.allclose(pulse, 0.230)


def test_first_setup_search_starts_from_the_receiver_guess(monkeypatch):
    work = work_on(TextSession({}))
    searches = []

    def search(passes, seed, step, window=latch.WINDOW, *rest):
        searches.append((seed, step, window))
        return Boundary(100.0, [(seed, True)])

    monkeypatch.setattr(clock_gate, "find_boundary", search)
    work.constraints([], SETTLE)
    first_guess = (0.3 + 0.25 * SLEWS[0] / latch.SLEW_SPAN) * 1000 / 2
    print(searches[:3])
    assert searches[0] == (pytest.approx(first_guess), 8.0, latch.WINDOW)
    assert searches[1][0] == pytest.approx(100.0 + 250 * (SLEWS[1] - SLEWS[0]) / latch.SLEW_SPAN)
    assert searches[21] == (-100.0, 8.0, latch.WINDOW)
    assert searches[-6] == (100.0, 16.0, latch.PULSE_WINDOW)
    assert len(searches) == 4 * 21 + 6


def test_a_search_that_finds_no_boundary_fails():
    work = work_on(TextSession({}))
    work.race = lambda *args: True
    with pytest.raises(SearchError, match="window end"):
        work.constraints([], SETTLE, (0.01,))


@pytest.mark.parametrize("order", [1, -1])
def test_settle_time_is_four_delays_and_five_transitions_or_a_nanosecond(order):
    def side(delay, transition):
        found = Side(work_on().cases()[0])
        found.delay, found.transition = np.full((7, 7), delay), np.full((7, 7), transition)
        return found

    assert work_on().settle_time([side(0.1, 0.02), side(0.08, 0.02)][::order]) == pytest.approx(1e-9)
    assert work_on().settle_time([side(0.2, 0.12), side(0.3, 0.02)][::order]) == pytest.approx(1.4e-9)


# one session for every step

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
        return [(state("000"), 0.5)]

    monkeypatch.setattr(SessionStandIn, "opened", [])
    monkeypatch.setattr(latch, "probe", lambda work: load_index.LoadSearch(0.14, [(0.0005, 0.2), (0.14, 1.5)]))
    monkeypatch.setattr(latch, "check_index", lambda *args: None)
    steps = clock_gate.Characteriser
    monkeypatch.setattr(steps, "timing", lambda work: ([], [], {}))
    monkeypatch.setattr(steps, "settle_time", lambda work, sides: 1e-9)
    monkeypatch.setattr(steps, "constraints", lambda work, sides, settle, slews: ({}, {}, np.zeros(3), 0, {}))
    monkeypatch.setattr(steps, "leakage", leakage)
    monkeypatch.setattr(steps, "energies", lambda work, sides, quiet: ([], {}))
    monkeypatch.setattr(steps, "capacitance", lambda work, sides, quiet: {})

    results = clock_gate.characterise(GATE_CELL, TT, "* header", NETLIST, tmp_path, SessionStandIn)
    session, = SessionStandIn.opened
    assert session.name == "wg_icgrx_1" and "xdut clk gate 0 0 vpwr vpwr gclk wg_icgrx_1" in session.text
    assert leakage_calls == [(session, tmp_path.resolve(), "* header", str(NETLIST.resolve()), PORTS)]
    assert isinstance(results, clock_gate.ClockGateResults)
    assert results.loads == load_index.index_past(0.14) and results.leakage[0][1] == 0.5


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="missing"):
        clock_gate.characterise(GATE_CELL, TT, "* header", tmp_path / "wg_icgrx_1.spice", tmp_path,
                                lambda *args, **keys: pytest.fail("no session without a netlist"))


def test_command_sends_the_clock_gate_to_its_characteriser(tmp_path, monkeypatch):
    called = []
    monkeypatch.setattr(clock_gate, "characterise", lambda cell, *args: called.append(cell.name) or "done")
    monkeypatch.setattr(latch, "characterise", lambda *args: pytest.fail("the latch characteriser ran"))
    assert main.job(GATE_CELL, TT, tmp_path, tmp_path) == "done" and called == ["wg_icgrx_1"]


# energy of the closed gate

def test_closed_clock_energy_is_vddh_charge_less_leakage():
    """Hand figure: a closed CLK rise draws 2 fC from VDDH over a run that leaks 1 nA throughout,
    so 3.6 fJ is left; no output rises, so no load's C V^2 comes off."""
    work = work_on(TextSession({}))
    trial = latch.Trial("x", (("CLK", 0), ("GATE", 0)), (latch.Edge("CLK", 1e-9, 0.6),), 0.01, 5e-9)
    work.figures.printed["q_x"] = -(2e-15 + 1e-9 * (trial.end - 0.5e-9))
    work.figures.printed.update({"ib_x": -1e-9, "ie_x": -1e-9})
    work.leak_currents = {state("000"): 1e-9, state("100"): 1e-9}
    assert work.energy(trial, "CLK", state("000"), state("100"), 0) == pytest.approx(3.6e-3, rel=1e-6)


# leakage through a stand-in session

class LeakageSession:
    """Writes each state's node file from its `when` and answers the operating point from the sourced
    deck's nodesets, as the latch's leakage tests do."""

    def __init__(self, run_dir, currents):
        self.run_dir, self.currents, self.batches = run_dir, currents, []

    def ask(self, commands, want=(), ignore=()):
        commands = list(commands)
        self.batches.append(commands)
        states = clock_gate.leakage_states(GATE_CELL)
        for line in commands:
            if line.startswith("wrnodev "):
                name = line.split()[1]
                level = dict(states[int(re.search(r"\d+", name).group())])["GCLK"] * 1.8
                (self.run_dir / name).write_text(f".ic v(vpwr) = 1.8\n.ic v(gclk) = {level}\n")
        sourced = [line.split()[1] for line in commands if line.startswith("source ")]
        if not sourced:
            return {}
        deck = (self.run_dir / sourced[0]).read_text()
        nodeset = dict(re.findall(r"^\.nodeset v\((\S+)\)=(\S+)$", deck, re.MULTILINE))
        printed = []
        for line in commands:
            found = re.fullmatch(r"let (\S+) = (-i\(v\.(x\d+)\.vh\)|v\((\S+)\))", line)
            if found:
                name, _, instance, node = found.groups()
                value = self.currents.get(instance) if instance else nodeset.get(node)
                if value is not None:
                    printed.append(f"{name} = {value}")
        return ngspice.parse_output("\n".join(printed), "leakage.sp", want, 0, None, ignore)


def test_leakage_runs_every_state_with_gate_at_vddl(tmp_path):
    states = clock_gate.leakage_states(GATE_CELL)
    session = LeakageSession(tmp_path, {f"x{number}": (number + 1) * 1e-12 for number in range(6)})
    results = work_on(session).leakage(session, tmp_path, "* header", "/kit/wg_icgrx_1.spice", PORTS)
    assert [found for found, _ in results] == states
    assert [value for _, value in results] == pytest.approx([(n + 1) * 1.8e-3 for n in range(6)])
    deck = (tmp_path / "leakage.sp").read_text()
    assert "vgate gate 0 1.2" in deck and "vclk clk 0 1.8" in deck and "vgate gate 0 0" in deck
    assert len(session.batches) == 7


def test_leakage_answer_missing_names_it(tmp_path):
    session = LeakageSession(tmp_path, {f"x{number}": 1e-12 for number in range(6) if number != 4})
    with pytest.raises(ngspice.FigureError, match="leak_4"):
        work_on(session).leakage(session, tmp_path, "* header", "/kit/wg_icgrx_1.spice", PORTS)


# Liberty

def results(corner=TT):
    arcs = []
    tables = ArcTables(LatchArc("CLK", "GCLK", "combinational"))
    for edge in ("rise", "fall"):
        tables.delay[edge] = 0.1 + np.arange(49.0).reshape(7, 7) / 100
        tables.transition[edge] = np.tile(np.linspace(0.02, 1.6, 7), (7, 1))
        tables.energy[edge] = np.full((7, 7), 0.006)
    arcs.append(tables)
    setup = {("GATE", edge): np.arange(21.0).reshape(3, 7) / 100 + 0.3 for edge in ("rise", "fall")}
    hold = {key: -value + 0.02 for key, value in setup.items()}
    quiet = {(pin, edge): np.full(7, 0.001) for pin in ("CLK", "GATE") for edge in ("rise", "fall")}
    capacitance = {(pin, edge): 0.002 for pin in ("CLK", "GATE") for edge in ("rise", "fall")}
    leakage = [(found, 0.01 * (number + 1)) for number, found in enumerate(clock_gate.leakage_states(GATE_CELL))]
    return clock_gate.ClockGateResults(PROBED, corner, arcs, quiet, capacitance, leakage, setup, hold,
                                       np.array([0.3, 0.7, 1.6]))


def library(tmp_path):
    path = tmp_path / "wg__tt_025C_1v80.lib"
    path.write_text(liberty.library_text(TT, [results()], {"wg_icgrx_1": 12.5}))
    return path


def unquoted(group, name):
    return group.attributes[name].strip('"')


def test_clock_gate_liberty_attributes(tmp_path):
    cell = liberty_read.read(library(tmp_path)).child("cell", "wg_icgrx_1")
    assert unquoted(cell, "clock_gating_integrated_cell") == "latch_posedge"
    assert unquoted(cell, "cell_footprint") == "wg_icgrx_1"
    group, = cell.children("latch")
    assert group.arguments == ["IQ", "IQN"]
    assert unquoted(group, "enable") == "!CLK" and unquoted(group, "data_in") == "GATE"
    clock, enable, gated = (cell.child("pin", name) for name in ("CLK", "GATE", "GCLK"))
    assert unquoted(clock, "clock_gate_clock_pin") == "true" and unquoted(clock, "clock") == "true"
    assert unquoted(enable, "clock_gate_enable_pin") == "true" and unquoted(enable, "clock") == "false"
    assert unquoted(gated, "clock_gate_out_pin") == "true" and unquoted(gated, "function") == "(CLK&IQ)"
    assert unquoted(enable, "input_signal_level") == "VDDL" and unquoted(enable, "input_voltage") == "wg_receiver"
    assert "input_signal_level" not in clock.attributes


def test_clock_gate_timing_groups(tmp_path):
    path = library(tmp_path)
    cell = liberty_read.read(path).child("cell", "wg_icgrx_1")
    arc, = cell.child("pin", "GCLK").children("timing")
    assert [unquoted(arc, key) for key in ("related_pin", "timing_sense", "timing_type")] == \
        ["CLK", "positive_unate", "combinational"]
    kinds = {unquoted(timing, "timing_type"): timing for timing in cell.child("pin", "GATE").children("timing")}
    assert list(kinds) == ["setup_rising", "hold_rising"]
    for kind, timing in kinds.items():
        assert unquoted(timing, "related_pin") == "CLK" and float(timing.attributes["violation_delay_degrade_pct"]) == 10
        table = liberty_read.table(timing.children("rise_constraint")[0])
        assert table.index_1 == list(CLOCK_SLEWS) and table.index_2 == list(SLEWS)
    assert liberty_read.table(kinds["hold_rising"].children("fall_constraint")[0]).values[0][0] == pytest.approx(-0.28)
    width, = cell.child("pin", "CLK").children("timing")
    assert unquoted(width, "timing_type") == "min_pulse_width" and unquoted(width, "related_pin") == "CLK"
    assert not width.children("rise_constraint")
    assert liberty_read.table(width.children("fall_constraint")[0]).values[0] == pytest.approx([0.3, 0.7, 1.6])


def test_clock_power_is_that_of_the_closed_gate(tmp_path):
    cell = liberty_read.read(library(tmp_path)).child("cell", "wg_icgrx_1")
    power, = cell.child("pin", "CLK").children("internal_power")
    assert unquoted(power, "when") == "!GATE"
    assert not cell.child("pin", "GATE").children("internal_power")[0].attributes.get("when")
    whens = [unquoted(group, "when") for group in cell.children("leakage_power")]
    assert whens == ["!CLK&!GATE&!GCLK", "!CLK&GATE&!GCLK", "CLK&!GATE&!GCLK", "CLK&!GATE&GCLK",
                     "CLK&GATE&!GCLK", "CLK&GATE&GCLK"]


def test_clock_gate_library_has_the_sequential_templates(tmp_path):
    text = library(tmp_path).read_text()
    assert 'lu_table_template ("wg_constraint")' in text and 'lu_table_template ("wg_pulse")' in text


def test_clock_gate_liberty_misses_no_figure():
    found = results()
    del found.hold[("GATE", "rise")]
    with pytest.raises(KeyError):
        liberty.library_text(TT, [found], {"wg_icgrx_1": 12.5})


def tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not on PATH")


def test_opensta_reads_the_clock_gate_without_a_warning(tmp_path):
    tool("sta")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library(tmp_path)}\nreport_lib_cell wg__tt_025C_1v80/wg_icgrx_1\nexit\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                          text=True, timeout=60)
    said = done.stdout + done.stderr
    print(said)
    assert done.returncode == 0 and "Warning" not in said and "Error" not in said
    assert "CLK -> GCLK" in said and "setup" in said and "width" in said


def test_yosys_reads_the_clock_gate_in_full_with_its_function(tmp_path):
    tool("yosys")
    path = library(tmp_path)
    for command in (f"read_liberty -lib {path}",
                    f"read_liberty {path}; select -assert-count 2 t:$_DLATCH_P_; select -assert-count 1 t:$_AND_"):
        done = subprocess.run(["yosys", "-q", "-p", command], capture_output=True, text=True, timeout=60)
        print(command, done.stdout, done.stderr)
        assert done.returncode == 0 and "warning" not in (done.stdout + done.stderr).lower()


# Verilog

CLOCK_GATE_LIB = CASES / "clock_gate.lib"


def test_clock_gate_case_is_the_writer_output(tmp_path):
    """The committed case is what the Liberty writer makes of results()."""
    assert library(tmp_path).read_text() == CLOCK_GATE_LIB.read_text()


def test_clock_gate_model_matches_golden(tmp_path):
    written, = verilog.write_models(CLOCK_GATE_LIB, tmp_path)
    assert written.read_text() == (CASES / "wg_icgrx_1.v").read_text()


def test_clock_gate_model_takes_middle_entries(tmp_path):
    text = verilog.write_models(CLOCK_GATE_LIB, tmp_path)[0].read_text()
    print(text)
    assert "    always @* if (!CLK) IQ <= GATE;" in text and "    assign GCLK = CLK & IQ;" in text
    assert "        (CLK => GCLK) = (0.34, 0.34);" in text
    assert "        $setuphold(posedge CLK, posedge GATE, 0.4, -0.38);" in text
    assert "        $setuphold(posedge CLK, negedge GATE, 0.4, -0.38);" in text
    assert "        $width(negedge CLK, 0.7);" in text and "posedge CLK, 0" not in text


def variant(tmp_path, old, new):
    text = CLOCK_GATE_LIB.read_text()
    assert text.count(old) >= 1, old
    path = tmp_path / "variant.lib"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ('enable : "!CLK";', 'enable : "CLK";', 'enable "CLK" is not !CLK'),
    ('data_in : "GATE";', 'data_in : "CLK";', 'data_in "CLK" is not the enable pin GATE'),
    ('function : "(CLK&IQ)";', 'function : "(CLK|IQ)";', 'function "(CLK|IQ)" is not CLK&IQ'),
    ('clock_gate_enable_pin : "true";', '', "clock_gate_enable_pin on no pin"),
    ('clock_gating_integrated_cell : "latch_posedge";', 'clock_gating_integrated_cell : "latch_negedge";',
     '"latch_negedge" clock gate'),
    ('latch ("IQ","IQN")', 'latch ("IQ")', "must name its state and the inverse of it"),
    ('timing_type : "hold_rising";', 'timing_type : "hold_falling";', "timing_type 'hold_falling' is not supported"),
    ('timing_type : "min_pulse_width";', 'timing_type : "setup_rising";', "timing_type 'setup_rising' is not supported"),
])
def test_wrong_clock_gate_is_refused_naming_it(tmp_path, old, new, message):
    with pytest.raises(verilog.ModelError) as error:
        verilog.write_models(variant(tmp_path, old, new), tmp_path / "out")
    print(error.value)
    assert "cell 'wg_icgrx_1'" in str(error.value) and message in str(error.value)
    assert not (tmp_path / "out").exists()


def test_clock_gate_without_a_hold_table_is_refused(tmp_path):
    text = CLOCK_GATE_LIB.read_text()
    start = text.index('timing_type : "hold_rising";')
    start = text.index("rise_constraint", start)
    end = text.index("}", start) + 1
    path = tmp_path / "variant.lib"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(verilog.ModelError, match="hold_rising timing group has no rise_constraint table"):
        verilog.write_models(path, tmp_path / "out")


GATING_STEPS = [
    # CLK GATE applied, then GCLK once settled; GATE moves only while CLK is low or after it rose
    ("0 1", "0"), ("1 1", "1"), ("1 0", "1"), ("0 0", "0"), ("1 0", "0"), ("1 1", "0"), ("0 1", "0"),
    ("1 1", "1"), ("0 0", "0"),
]


@pytest.mark.parametrize("options", [[], ["-gspecify"]])
def test_icarus_gates_the_clock_with_the_enable_taken_while_it_was_low(tmp_path, options):
    for name in ("iverilog", "vvp"):
        tool(name)
    model, = verilog.write_models(CLOCK_GATE_LIB, tmp_path)
    body = "".join(f"        CLK = {clock}; #3 GATE = {gate};\n        #3 $display(\"%b%b %b\", CLK, GATE, GCLK);\n"
                   for clock, gate in (step.split() for step, _ in GATING_STEPS))
    bench = tmp_path / "testbench.v"
    bench.write_text("`timescale 1ns / 1ps\nmodule testbench;\n    reg CLK = 0, GATE = 0;\n    wire GCLK;\n"
                     "    supply1 vdd;\n    supply0 gnd;\n"
                     "    wg_icgrx_1 dut (.CLK(CLK), .GATE(GATE), .GCLK(GCLK), .VPWR(vdd), .VGND(gnd), "
                     ".VPB(vdd), .VNB(gnd));\n    initial begin\n" + body + "        $finish;\n    end\nendmodule\n")
    binary = tmp_path / "bench.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", *options, "-o", str(binary), str(bench), str(model)],
                              capture_output=True, text=True, timeout=60)
    assert compiled.returncode == 0, compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60)
    lines = [line for line in ran.stdout.splitlines() if re.fullmatch(r"[01]{2} [01x]", line)]
    print(ran.stdout)
    assert [line.split()[1] for line in lines] == [expected for _, expected in GATING_STEPS]


def test_yosys_reads_the_model_as_one_latch(tmp_path):
    tool("yosys")
    model, = verilog.write_models(CLOCK_GATE_LIB, tmp_path)
    done = subprocess.run(["yosys", "-q", "-p", f"read_verilog {model}; proc; select -assert-count 1 t:$dlatch"],
                          capture_output=True, text=True, timeout=60)
    print(done.stdout, done.stderr)
    assert done.returncode == 0 and "error" not in (done.stdout + done.stderr).lower()
