"""Static current bench tests"""

import re
from dataclasses import replace

import pytest

from wadegate.benches import BenchError, Corner, instance, main, subckt_ports
from wadegate.benches.cells import Cell, UnknownCell, combinational, lookup
from wadegate.benches.static import (Case, cases, check_states, deck, figures, measure, merged,
                                     supply_currents, waveforms, worst)

INVERTER = lookup("wg_rxinv_1")
RXNOR = lookup("wg_rxnor2_1")

# A two-input receiver, described here only to exercise the per-input figure
NOR = Cell(name="wg_testnor2", receivers=("A", "B"), outputs=("Y",),
           logic=combinational(lambda v: {"Y": int(not (v["A"] or v["B"]))}))


@pytest.fixture
def corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt wg_rxinv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    return Corner(name="tt_025C_1v80", vdd=1.8, vddl=1.2, temp=25, header=header,
                  netlist=netlist, run_dir=tmp_path / "run")


# cases

def test_inverter_has_one_case_per_level():
    found = cases(INVERTER)
    assert [(case.at_level, case.level) for case in found] == [(("A",), 1.0), (("A",), 0.95)]


def test_nor_has_every_receiver_subset():
    found = cases(NOR)
    assert len(found) == 6
    assert {case.at_level for case in found} == {("A", "B"), ("A",), ("B",)}


def test_rxnor2_cases_hold_every_receiver_set_at_both_levels(corner):
    found = cases(RXNOR)
    print([case.describe() for case in found])
    assert sorted((case.at_level, case.level) for case in found) == sorted(
        (subset, level) for subset in (("A", "B"), ("A",), ("B",)) for level in (1.0, 0.95))
    assert all(case.inputs == () and case.history == 0 for case in found)
    for case in found:
        traces = waveforms(RXNOR, case, corner)
        for name in ("A", "B"):
            level = case.level * corner.vddl if name in case.at_level else 0.0
            assert traces[name] == [(0.0, pytest.approx(level))]


def test_held_levels(corner):
    low = Case(history=0, inputs=(), at_level=("A",), level=0.95)
    assert waveforms(INVERTER, low, corner) == {"A": [(0.0, pytest.approx(1.14))]}
    one = Case(history=0, inputs=(), at_level=("B",), level=1.0)
    traces = waveforms(NOR, one, corner)
    assert traces["A"] == [(0.0, 0.0)] and traces["B"] == [(0.0, 1.2)]


def test_deck_gives_each_case_its_own_supply(corner):
    text, want = deck(INVERTER, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
                      cases(INVERTER), corner)
    print(text)
    assert "xdut0 a_0 0 0 vpwr0 vpwr0 y_0 wg_rxinv_1" in text
    assert "xdut1 a_1 0 0 vpwr1 vpwr1 y_1 wg_rxinv_1" in text
    assert "vh1 vpwr1 0 1.8" in text
    assert ".meas tran y_held1 find v(y_1) at=0.001" in text
    assert ".options method=gear" in text
    assert want == ["early0", "late0", "early1", "late1", "y_held0", "y_held1"]


def test_nets_of_similar_pins_stay_apart(corner):
    cell = Cell(name="wg_testand", receivers=("A", "A1"), outputs=("Y",),
                logic=combinational(lambda v: {"Y": v["A"] & v["A1"]}))
    all_cases = [held_case(("A", "A1"))] * 11
    text, _ = deck(cell, ["A", "A1", "VGND", "VNB", "VPB", "VPWR", "Y"], all_cases, corner)
    assert "xdut10 a_10 a1_10 " in text and "xdut0 a_0 a1_0 " in text


# ports

def test_ports_in_netlist_order_with_continuation():
    text = "* x\n.SUBCKT wg_rxinv_1 A VGND\n+ VNB VPB VPWR Y\nX0 Y A VGND VNB n\n.ends\n"
    assert subckt_ports(text, "wg_rxinv_1") == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_missing_subckt_fails():
    with pytest.raises(BenchError, match="no .subckt wg_rxinv_1"):
        subckt_ports(".subckt wg_other A Y\n.ends\n", "wg_rxinv_1")


def test_port_without_a_net_fails():
    with pytest.raises(BenchError, match="no net for port"):
        instance("dut", INVERTER, ["A", "VGND", "Y", "EXTRA"],
                 {"A": "a", "VGND": "0", "Y": "y"})


# currents

def test_currents_change_sign_and_must_settle():
    figures_printed = {"early0": -9.6e-12, "late0": -9.6e-12,
                       "early1": -53.4e-12, "late1": -53.39e-12}
    assert supply_currents(figures_printed, 2) == [9.6e-12, 53.39e-12]


def test_unsettled_current_fails():
    with pytest.raises(BenchError, match="case 0 has not settled"):
        supply_currents({"early0": -1.0e-12, "late0": -1.2e-12}, 1)


def test_missing_current_fails():
    with pytest.raises(BenchError, match="no late1"):
        supply_currents({"early0": -1e-12, "late0": -1e-12, "early1": -1e-12}, 2)


# worst state and per-input figure

def held_case(at_level, level=1.0, history=0):
    return Case(history=history, inputs=(), at_level=at_level, level=level)


@pytest.mark.parametrize("first, second", [(0.3e-9, 0.5e-9), (0.5e-9, 0.3e-9)])
def test_worst_state_in_either_order(first, second):
    results = [(held_case(("A",), history=0), first), (held_case(("A",), history=1), second)]
    value, case = worst(INVERTER, results, 1.0, per_input=False)
    assert value == 0.5e-9
    assert case.history == (0 if first > second else 1)


def test_worst_ignores_the_other_level():
    results = [(held_case(("A",), 1.0), 0.2e-9), (held_case(("A",), 0.95), 0.9e-9)]
    assert worst(INVERTER, results, 1.0, per_input=False)[0] == 0.2e-9
    assert worst(INVERTER, results, 0.95, per_input=False)[0] == 0.9e-9


def test_per_input_division():
    results = [(held_case(("A", "B")), 1.0e-9), (held_case(("A",)), 0.8e-9),
               (held_case(("B",)), 0.3e-9)]
    assert worst(NOR, results, 1.0, per_input=False)[0] == 1.0e-9
    value, case = worst(NOR, results, 1.0, per_input=True)
    assert value == 0.8e-9 and case.at_level == ("A",)
    results[1] = (held_case(("A",)), 0.4e-9)
    value, case = worst(NOR, results, 1.0, per_input=True)
    assert value == 0.5e-9 and case.at_level == ("A", "B")


def test_figures_in_nanoamperes():
    results = [(held_case(("A",), 1.0), 9.6e-12), (held_case(("A",), 0.95), 53.4e-12)]
    values = figures(INVERTER, results)
    assert values == {"idd_na": pytest.approx(0.0096), "idd_low_na": pytest.approx(0.0534),
                      "idd_per_input_na": pytest.approx(0.0096),
                      "idd_per_input_low_na": pytest.approx(0.0534)}


def test_no_case_at_a_level_fails():
    with pytest.raises(BenchError, match="no case at 0.95 VDDL"):
        worst(INVERTER, [(held_case(("A",), 1.0), 1e-12)], 0.95, per_input=False)


# bench around a fake ngspice

def test_measure_with_a_fake_simulator(corner):
    def runner(text, run_dir, want, name):
        return {"early0": -9.6e-12, "late0": -9.6e-12,
                "early1": -53.4e-12, "late1": -53.4e-12, "y_held0": 0.0, "y_held1": 0.0}

    values = measure(INVERTER, corner, runner=runner)
    assert values["idd_na"] == pytest.approx(0.0096)
    assert values["idd_low_na"] == pytest.approx(0.0534)


@pytest.mark.parametrize("output, message", [
    ("", "figure 'early0' was not printed"),
    ("early0 = -1e-12\nlate0 = failed\n", "not a number"),
    ("early0 = -1e-12\nlate0 = -1e-12\nearly1 = -1e-12\n", "'late1' was not printed"),
    ("Error: no such vector vh0#branch\n", "no such vector"),
])
def test_bad_ngspice_output_fails_the_bench(capsys, output, message, fake_signoff):
    fake_signoff(output)
    status = main("static", measure, ["wg_rxinv_1"])
    captured = capsys.readouterr()
    print(captured.err)
    assert status == 1
    assert message in captured.err
    assert "idd_na" not in captured.out


def test_missing_environment_fails(monkeypatch, capsys, fake_signoff):
    fake_signoff("")
    monkeypatch.delenv("SIGNOFF_HEADER")
    assert main("static", measure, ["wg_rxinv_1"]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_unknown_cell_fails(capsys, fake_signoff):
    fake_signoff("")
    assert main("static", measure, ["wg_nosuch_1"]) == 2
    assert "no bench description for cell 'wg_nosuch_1'" in capsys.readouterr().err
    with pytest.raises(UnknownCell, match="known cells: wg_dlrx2_1, wg_icgrx_1, wg_rxinv_1, wg_rxnor2_1"):
        lookup("wg_nosuch_1")


# a latch, to exercise state histories

def latch(vector, state):
    if vector["GATE"]:
        state = vector["D"]
    return {"Q": state}, state


LATCH = Cell(name="wg_testlatch", receivers=("D",), inputs=("GATE",), outputs=("Q",),
             logic=latch,
             sequences=(({"D": 1, "GATE": 1}, {"D": 1, "GATE": 0}, {"D": 0, "GATE": 0}),),
             histories=(({"D": 0, "GATE": 1}, {"D": 0, "GATE": 0}),
                        ({"D": 0, "GATE": 0}, {"D": 1, "GATE": 1}, {"D": 1, "GATE": 0})))


def test_latch_cases_cover_histories_and_gate_states():
    found = cases(LATCH)
    assert len(found) == 8
    assert {(case.history, case.inputs) for case in found} == {
        (history, (("GATE", gate),)) for history in (0, 1) for gate in (0, 1)}


def test_latch_cases_keep_or_follow():
    # Reopening the latch as D moves is no race, whichever edge comes first.
    for case in cases(LATCH):
        stored = 0 if case.history == 0 else 1
        gate = dict(case.inputs)["GATE"]
        print(case.describe())
        assert case.stored == (("Q", stored),)
        assert case.expects == (("Q", 1 if gate else stored),)


def picoseconds(trace):
    return [(round(time * 1e12), round(value, 6)) for time, value in trace]


def test_histories_end_together_before_the_hold(corner):
    held = Case(history=0, inputs=(("GATE", 0),), at_level=("D",), level=0.95)
    traces = waveforms(LATCH, held, corner)
    print(traces)
    assert picoseconds(traces["GATE"]) == [(0, 1.8), (20000, 1.8), (20100, 0.0)]
    assert picoseconds(traces["D"]) == [(0, 0.0), (30000, 0.0), (30100, 1.14)]
    stored = Case(history=1, inputs=(("GATE", 0),), at_level=("D",), level=1.0)
    traces = waveforms(LATCH, stored, corner)
    assert picoseconds(traces["D"]) == [(0, 0.0), (10000, 0.0), (10100, 1.2)]
    assert picoseconds(traces["GATE"])[-2:] == [(20000, 1.8), (20100, 0.0)]


# settling windows

WINDOW_LINE = re.compile(r"\.meas tran (early|late)(\d+) avg i\(vh(\d+)\) from=(\S+) to=(\S+)")


def microseconds(text):
    return round(float(text) * 1e6, 4)


def settling_windows(text):
    """Each case's two averaging windows and the run's stop, in microseconds, from the deck."""
    found = {}
    for line in text.splitlines():
        match = WINDOW_LINE.fullmatch(line)
        if match:
            window, index, supply, start, end = match.groups()
            assert index == supply and (window, int(index)) not in found
            found[(window, int(index))] = (microseconds(start), microseconds(end))
    runs = [line.split() for line in text.splitlines() if line.startswith(".tran ")]
    assert len(runs) == 1
    return found, microseconds(runs[0][2])


def test_settling_windows_are_the_last_two_100_us_of_a_1_ms_hold(corner):
    text, _ = deck(INVERTER, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], cases(INVERTER), corner)
    found, stop = settling_windows(text)
    print(found, stop)
    assert stop == 1000.0
    assert found == {("early", 0): (800.0, 900.0), ("late", 0): (900.0, 1000.0),
                     ("early", 1): (800.0, 900.0), ("late", 1): (900.0, 1000.0)}


def test_settling_windows_follow_the_history(corner):
    text, _ = deck(LATCH, ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"], cases(LATCH), corner)
    found, stop = settling_windows(text)
    assert stop == 1000.03
    assert len(found) == 2 * len(cases(LATCH))
    for (window, _), placed in found.items():
        assert placed == ((800.03, 900.03) if window == "early" else (900.03, 1000.03))


# worst state as printed

def test_description_names_the_other_inputs():
    case = Case(history=1, inputs=(("GATE", 0),), at_level=("D",), level=0.95)
    assert case.describe() == "D at 0.95 VDDL, GATE 0"


def test_description_without_other_inputs():
    case = Case(history=0, inputs=(), at_level=("A", "B"), level=1.0)
    assert case.describe() == "A, B at 1.00 VDDL"


def test_description_names_grounded_inputs_and_state():
    case = Case(history=2, inputs=(("GATE", 0),), at_level=("D0",), level=0.95,
                grounded=("D1",), stored=(("Q0", 1), ("Q1", 0)),
                expects=(("Q0", 1), ("Q1", 0)))
    assert case.describe() == ("D0 at 0.95 VDDL, D1 at 0, GATE 0, history 2 stored "
                               "Q0 1 Q1 0, expects Q0 1 Q1 0")


def latch_runner(currents, held=None):
    def runner(text, run_dir, want, name):
        figures = {f"{window}{index}": -current for index, current in enumerate(currents)
                   for window in ("early", "late")}
        for index, case in enumerate(merged(cases(LATCH))):
            figures[f"q_held{index}"] = 1.8 * dict(case.expects)["Q"]
        figures.update(held or {})
        return figures
    return runner


@pytest.fixture
def latch_corner(corner):
    netlist = corner.run_dir.parent / "latch.spice"
    netlist.write_text(".subckt wg_testlatch D GATE Q VGND VNB VPB VPWR\n.ends\n")
    return replace(corner, netlist=netlist)


@pytest.mark.parametrize("worst_index, text", [
    (1, "D at 1.00 VDDL, GATE 1, history 0 stored Q 0, held state also reached by history 1, "
        "expects Q 1"),
    (2, "D at 1.00 VDDL, GATE 0, history 1 stored Q 1, expects Q 1"),
])
def test_worst_case_line_names_its_state(latch_corner, capsys, worst_index, text):
    currents = [0.2e-9] * len(merged(cases(LATCH)))
    currents[worst_index] = 0.5e-9
    currents[3 - worst_index] = 0.3e-9
    measure(LATCH, latch_corner, runner=latch_runner(currents))
    lines = capsys.readouterr().err.splitlines()
    print("\n".join(lines))
    assert f"idd: 0.5 nA with {text}" in lines
    assert f"idd_per_input: 0.5 nA with {text}" in lines


# outputs at the end of the hold

@pytest.mark.parametrize("value, good", [(1.621, True), (1.619, False)])
def test_output_just_inside_and_past_its_rail(latch_corner, value, good):
    runner = latch_runner([0.2e-9] * 6, {"q_held1": value})
    if good:
        measure(LATCH, latch_corner, runner=runner)
        return
    with pytest.raises(BenchError, match="case 1 .*expects Q 1.* ends with Q at 1.619 V"):
        measure(LATCH, latch_corner, runner=runner)


@pytest.mark.parametrize("value, good", [(0.179, True), (0.181, False)])
def test_stored_zero_just_inside_and_past_its_rail(latch_corner, value, good):
    runner = latch_runner([0.2e-9] * 6, {"q_held0": value})
    if good:
        measure(LATCH, latch_corner, runner=runner)
        return
    with pytest.raises(BenchError, match="case 0 .*stored Q 0, expects Q 0.* at 0.181 V"):
        measure(LATCH, latch_corner, runner=runner)


def test_missing_output_sample_fails():
    with pytest.raises(BenchError, match="ngspice printed no q_held1"):
        check_states(cases(LATCH)[:2], {"q_held0": 0.0}, 1.8)


# histories that do not combine with the held vector

def test_history_ending_open_is_refused():
    # GATE falls as the held vector moves D, so the stored bit is a race.
    cell = replace(LATCH, histories=(({"D": 0, "GATE": 1},),))
    with pytest.raises(BenchError, match="history 0 into the held vector: .*moves D, GATE together"):
        cases(cell)


def test_hold_that_leaves_an_output_unknown_is_refused():
    def forgetful(vector, state):
        return {"Q": vector["D"] if vector["GATE"] else None}, 1

    cell = Cell(name="wg_testforget", receivers=("D",), inputs=("GATE",), outputs=("Q",),
                logic=forgetful, sequences=(({"D": 1, "GATE": 1},),),
                histories=(({"D": 1, "GATE": 1}, {"D": 1, "GATE": 0}),))
    with pytest.raises(BenchError, match="history 0 with .* held leaves Q unknown"):
        cases(cell)


def test_cell_description_is_checked():
    with pytest.raises(ValueError, match="listed twice"):
        Cell(name="wg_bad", receivers=("A",), outputs=("A",), logic=latch)
    with pytest.raises(ValueError, match="does not drive exactly"):
        Cell(name="wg_bad", receivers=("D",), inputs=("GATE",), outputs=("Q",), logic=latch,
             sequences=(({"D": 1},),), histories=(({"D": 1, "GATE": 1},),))
    with pytest.raises(ValueError, match="both sequences and histories"):
        Cell(name="wg_bad", receivers=("D",), inputs=("GATE",), outputs=("Q",), logic=latch,
             sequences=(({"D": 1, "GATE": 1},),))
    with pytest.raises(ValueError, match="moves D, GATE together"):
        Cell(name="wg_bad", receivers=("D",), inputs=("GATE",), outputs=("Q",), logic=latch,
             sequences=(({"D": 1, "GATE": 1}, {"D": 0, "GATE": 0}),),
             histories=(({"D": 1, "GATE": 1},),))
    with pytest.raises(ValueError, match="history 0 stores nothing"):
        Cell(name="wg_bad", receivers=("D",), inputs=("GATE",), outputs=("Q",), logic=latch,
             sequences=(({"D": 1, "GATE": 1},),), histories=(({"D": 1, "GATE": 0},),))


# one instance of each held state

def test_open_latch_merges_every_history():
    kept = merged(cases(LATCH))
    for case in kept:
        print(case.describe())
    assert len(cases(LATCH)) == 8 and len(kept) == 6
    open_cases = [case for case in kept if dict(case.inputs)["GATE"] == 1]
    assert [(case.history, case.same_as) for case in open_cases] == [(0, (1,)), (0, (1,))]
    assert {case.level for case in open_cases} == {1.0, 0.95}


def grouped(*states):
    return merged([Case(history=index, inputs=(("GATE", 0),), at_level=("D",), level=1.0,
                        held_state=state) for index, state in enumerate(states)])


@pytest.mark.parametrize("states", [(0, 1), (1, 0)])
def test_unequal_states_stay_apart_in_either_order(states):
    kept = grouped(*states)
    assert [(case.history, case.held_state, case.same_as) for case in kept] == [
        (0, states[0], ()), (1, states[1], ())]


@pytest.mark.parametrize("states, expected", [
    ((1, 1, 0), [(0, 1, (1,)), (2, 0, ())]),
    ((0, 1, 1), [(0, 0, ()), (1, 1, (2,))]),
])
def test_equal_states_merge_in_either_order(states, expected):
    kept = grouped(*states)
    assert [(case.history, case.held_state, case.same_as) for case in kept] == expected


def test_equal_states_under_another_vector_stay_apart():
    other_level = replace(grouped(1)[0], history=1, level=0.95)
    other_input = replace(grouped(1)[0], history=2, inputs=(("GATE", 1),))
    kept = merged(grouped(1) + [other_level, other_input])
    assert [case.history for case in kept] == [0, 1, 2]
    assert all(case.same_as == () for case in kept)


def test_merged_deck_has_one_instance_per_held_state(latch_corner):
    text, _ = deck(LATCH, ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"],
                   merged(cases(LATCH)), latch_corner)
    assert len([line for line in text.splitlines() if line.startswith("xdut")]) == 6
