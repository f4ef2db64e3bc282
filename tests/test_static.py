"""Static current bench tests"""

import re
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from wadegate.benches import BenchError, Corner, instance, main, subckt_ports
from wadegate.benches.cells import Cell, UnknownCell, combinational, lookup
from wadegate.benches.static import (NODES, SETTLE, Case, cases, check_converged, check_states,
                                     figures, hold_start, measure, merged, operating_point_deck,
                                     read_nodes, supply_currents, transient_deck, waveforms, worst)

INVERTER = lookup("wg_rxinv_1")
RXNOR = lookup("wg_rxnor2_1")
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
LATCH_PORTS = ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"]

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


def test_transient_deck_gives_each_case_its_own_supply(corner):
    text = transient_deck(INVERTER, PORTS, cases(INVERTER), corner)
    print(text)
    assert "xdut0 a_0 0 0 vpwr0 vpwr0 y_0 wg_rxinv_1" in text
    assert "xdut1 a_1 0 0 vpwr1 vpwr1 y_1 wg_rxinv_1" in text
    assert "vh1 vpwr1 0 1.8" in text
    assert "va_1 a_1 0 pwl(0 1.14)" in text
    assert f"wrnodev {NODES}" in text
    assert "method=gear" not in text and ".meas" not in text


def test_operating_point_deck_holds_the_levels_and_sets_free_nodes(corner):
    nodes = {"vpwr0": 1.8, "a_0": 1.2, "xdut0.rx": 1e-07, "y_0": 4.7e-07,
             "vpwr1": 1.8, "a_1": 1.14, "xdut1.rx": 2e-07, "y_1": 5e-07}
    text, want = operating_point_deck(INVERTER, PORTS, cases(INVERTER), corner, nodes)
    print(text)
    assert "va_0 a_0 0 1.2\n" in text and "va_1 a_1 0 1.14\n" in text
    assert "pwl" not in text
    assert re.findall(r"^\.nodeset v\((\S+)\)=(\S+)$", text, re.M) == [
        ("xdut0.rx", "1e-07"), ("y_0", "4.7e-07"), ("xdut1.rx", "2e-07"), ("y_1", "5e-07")]
    assert "\nop\n" in text and "let idd1 = -i(vh1)" in text and "let y_held1 = v(y_1)" in text
    assert text.index(".nodeset") < text.index(".control")
    assert want == ["idd0", "y_held0", "idd1", "y_held1"]


def test_nets_of_similar_pins_stay_apart(corner):
    cell = Cell(name="wg_testand", receivers=("A", "A1"), outputs=("Y",),
                logic=combinational(lambda v: {"Y": v["A"] & v["A1"]}))
    all_cases = [held_case(("A", "A1"))] * 11
    text = transient_deck(cell, ["A", "A1", "VGND", "VNB", "VPB", "VPWR", "Y"], all_cases, corner)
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

def test_currents_come_from_the_operating_point():
    assert supply_currents({"idd0": 9.6e-12, "idd1": 53.39e-12}, 2) == [9.6e-12, 53.39e-12]


def test_missing_current_fails():
    with pytest.raises(BenchError, match="no idd1"):
        supply_currents({"idd0": 1e-12}, 2)


# node voltages after the transient

def write_nodes(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


RECORDED = "* Recorded at simulation time: 2e-08\n"


def test_nodes_are_read_with_comments_skipped(tmp_path):
    path = write_nodes(tmp_path / NODES, "* Intermediate Transient Solution\n" + RECORDED +
                                         ".ic v(vpwr0) = 1.8\n"
                                         ".ic v(xdut0.rx) = 1.09098e-07\n.ic v(y_0) = 4.71731e-07\n"
                                         ".ic v(y_1) = 0\n")
    nodes = read_nodes(INVERTER, cases(INVERTER), path)
    assert nodes == {"vpwr0": 1.8, "xdut0.rx": 1.09098e-07, "y_0": 4.71731e-07, "y_1": 0.0}


@pytest.mark.parametrize("text, message", [
    (None, f"ngspice wrote no {NODES}"),
    ("", f"{NODES} is not recorded at the end of the transient \\(2e-08 s\\): no time given"),
    (".ic v(y_0) = 0\n.ic v(y_1) = 0\n", "no time given"),
    ("* Recorded at simulation time: 0\n.ic v(y_0) = 0\n.ic v(y_1) = 0\n",
     "not recorded at the end .*: \\* Recorded at simulation time: 0$"),
    ("* Recorded at simulation time: 2.1e-08\n.ic v(y_0) = 0\n.ic v(y_1) = 0\n", "not recorded"),
    ("* Recorded at simulation time: soon\n.ic v(y_0) = 0\n.ic v(y_1) = 0\n", "not recorded"),
    (RECORDED, f"{NODES}: no node voltages"),
    (RECORDED + ".ic v(y_0) = 0\n.ic v(y_1) = nan\n", f"{NODES}: not a node voltage: '.ic v\\(y_1\\) = nan'"),
    (RECORDED + ".ic v(y_0) = 0\n.ic v(y_1) = 1.8 V\n", "not a node voltage"),
    (RECORDED + ".ic v(y_0) = 0\nv(y_1) = 0\n", "not a node voltage: 'v\\(y_1\\) = 0'"),
    (RECORDED + ".ic v(y_0) = 0\n.ic v(xdut1.rx) = 0\n", f"{NODES} holds no voltage of y_1"),
])
def test_missing_or_garbled_nodes_fail(tmp_path, text, message):
    path = tmp_path / NODES
    if text is not None:
        write_nodes(path, text)
    with pytest.raises(BenchError, match=message):
        read_nodes(INVERTER, cases(INVERTER), path)


# convergence of the operating point

@pytest.mark.parametrize("line", [
    "Note: Starting dynamic gmin stepping",
    "Warning: Dynamic gmin stepping failed",
    "Note: Starting true gmin stepping",
    "Note: Starting source stepping",
    "Note: Transient op started",
    "Note: Transient op finished successfully",
])
def test_operating_point_reached_by_a_fallback_is_refused(tmp_path, line):
    log = write_nodes(tmp_path / "static_op.log", f"Doing analysis at TEMP = 25\n{line}\nidd0 = 1e-11\n")
    with pytest.raises(BenchError, match=f"did not converge .*{re.escape(repr(line))}"):
        check_converged(log)


def test_operating_point_converged_directly(tmp_path):
    check_converged(write_nodes(tmp_path / "static_op.log", "Doing analysis at TEMP = 25\n"
                                                            "idd0 = 1e-11\nNote: Simulation executed "
                                                            "from .control section\n"))


def test_missing_operating_point_log_fails(tmp_path):
    with pytest.raises(BenchError, match="ngspice left no static_op.log"):
        check_converged(tmp_path / "static_op.log")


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


# bench around a stand-in runner

def node_text(cell, all_cases):
    """A node file that puts each output at its expected rail."""
    stop = hold_start(cell) + SETTLE
    lines = ["* Intermediate Transient Solution", f"* Recorded at simulation time: {stop:g}"]
    for index, case in enumerate(all_cases):
        lines.append(f".ic v(vpwr{index}) = 1.8")
        for name, bit in case.expects:
            lines.append(f".ic v({name.lower()}_{index}) = {1.8 * bit:g}")
    return "\n".join(lines + [""])


def stand_in(cell, currents, held=None, log="Doing analysis at TEMP = 25\n", nodes=True):
    """Stand in for both ngspice runs: the node file of the transient, then the operating point."""
    all_cases = merged(cases(cell))
    calls = []

    def runner(text, run_dir, want, name):
        calls.append(name)
        run_dir.mkdir(parents=True, exist_ok=True)
        if name == "static":
            assert ".control" in text and f"wrnodev {NODES}" in text and want == []
            if nodes:
                (run_dir / NODES).write_text(node_text(cell, all_cases))
            return {}
        assert name == "static_op" and "\nop\n" in text
        (run_dir / f"{name}.log").write_text(log)
        printed = {f"idd{index}": current for index, current in enumerate(currents)}
        for index, case in enumerate(all_cases):
            for output, bit in case.expects:
                printed[f"{output.lower()}_held{index}"] = 1.8 * bit
        printed.update(held or {})
        assert sorted(printed) == sorted(want)
        return printed

    runner.calls = calls
    return runner


def test_measure_with_a_stand_in_runner(corner):
    runner = stand_in(INVERTER, [9.6e-12, 53.4e-12])
    values = measure(INVERTER, corner, runner=runner)
    assert runner.calls == ["static", "static_op"]
    assert values["idd_na"] == pytest.approx(0.0096)
    assert values["idd_low_na"] == pytest.approx(0.0534)


def test_stale_node_file_is_not_read(corner):
    write_nodes(corner.run_dir / NODES, node_text(INVERTER, merged(cases(INVERTER))))
    with pytest.raises(BenchError, match=f"ngspice wrote no {NODES}"):
        measure(INVERTER, corner, runner=stand_in(INVERTER, [1e-12, 1e-12], nodes=False))


def test_measure_refuses_a_fallback_operating_point(corner):
    runner = stand_in(INVERTER, [9.6e-12, 53.4e-12],
                      log="Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n"
                          "Note: Source stepping completed\n")
    with pytest.raises(BenchError, match="did not converge .*gmin stepping failed"):
        measure(INVERTER, corner, runner=runner)


# bench around a stand-in ngspice

@pytest.fixture
def static_ngspice(fake_signoff, monkeypatch, tmp_path):
    """tests/cases/static_ngspice.py on PATH in place of ngspice, with the SIGNOFF_* variables set.

    The returned function takes the node file that the transient writes (None
    for none) and what the operating point prints.
    """
    fake_signoff("")
    folder = tmp_path / "static_bin"
    folder.mkdir()
    executable = folder / "ngspice"
    source = (Path(__file__).parent / "cases" / "static_ngspice.py").read_text()
    executable.write_text(f"#!{sys.executable}\n{source}")
    executable.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")

    def set_output(nodes, printed):
        if nodes is not None:
            (tmp_path / "nodes.txt").write_text(nodes)
            monkeypatch.setenv("FAKE_NODES", str(tmp_path / "nodes.txt"))
        (tmp_path / "op.txt").write_text(printed)
        monkeypatch.setenv("FAKE_OP_OUTPUT", str(tmp_path / "op.txt"))

    return set_output


GOOD_NODES = RECORDED + ".ic v(vpwr0) = 1.8\n.ic v(y_0) = 0\n.ic v(vpwr1) = 1.8\n.ic v(y_1) = 0\n"
GOOD_OP = "idd0 = 9.6e-12\ny_held0 = 2e-09\nidd1 = 5.34e-11\ny_held1 = 2e-09\n"


def test_stand_in_ngspice_run_prints_the_figures(capsys, static_ngspice):
    static_ngspice(GOOD_NODES, GOOD_OP)
    assert main("static", measure, ["wg_rxinv_1"]) == 0
    captured = capsys.readouterr()
    print(captured.err)
    assert "idd_na = 0.0096\nidd_low_na = 0.0534\n" in captured.out


@pytest.mark.parametrize("nodes, output, message", [
    (None, GOOD_OP, f"ngspice wrote no {NODES}"),
    (RECORDED + ".ic v(y_0) = 0\n.ic v(y_1) = ?\n", GOOD_OP, "not a node voltage"),
    (GOOD_NODES, "", "figure 'idd0' was not printed"),
    (GOOD_NODES, "idd0 = 9.6e-12\ny_held0 = 0\nidd1 = failed\ny_held1 = 0\n", "not a number"),
    (GOOD_NODES, "idd0 = 9.6e-12\ny_held0 = 0\nidd1 = 5e-11\n", "'y_held1' was not printed"),
    (GOOD_NODES, "Error: no such vector vh0#branch\n", "no such vector"),
    (GOOD_NODES, "Warning: source stepping failed\nError: Transient op failed, timestep too small\n",
     "Transient op failed"),
    (GOOD_NODES, "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n" + GOOD_OP,
     "did not converge"),
])
def test_bad_ngspice_output_fails_the_bench(capsys, static_ngspice, nodes, output, message):
    static_ngspice(nodes, output)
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


# run length

def transient_stop(text):
    runs = [line.split() for line in text.splitlines() if line.startswith("tran ")]
    assert len(runs) == 1
    return round(float(runs[0][2]) * 1e9, 4), round(float(runs[0][1]) * 1e9, 4)


def test_transient_ends_20_ns_after_the_held_vector(corner):
    text = transient_deck(INVERTER, PORTS, cases(INVERTER), corner)
    assert transient_stop(text) == (20.0, 1.0)


def test_transient_follows_the_history(corner):
    text = transient_deck(LATCH, LATCH_PORTS, cases(LATCH), corner)
    # the last history ends at 30 ns with the held vector
    assert transient_stop(text) == (50.0, 1.0)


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
    return stand_in(LATCH, currents, held)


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
    with pytest.raises(BenchError, match="case 1 .*expects Q 1.* holds Q at 1.619 V"):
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
    kept = merged(cases(LATCH))
    text = transient_deck(LATCH, LATCH_PORTS, kept, latch_corner)
    assert len([line for line in text.splitlines() if line.startswith("xdut")]) == 6
    text, _ = operating_point_deck(LATCH, LATCH_PORTS, kept, latch_corner,
                                   {f"q_{index}": 0.0 for index in range(6)})
    assert len([line for line in text.splitlines() if line.startswith("xdut")]) == 6


def test_operating_point_holds_the_last_vector_of_a_history(latch_corner):
    # history 1 starts with D and GATE at 0, so its first levels would differ on both pins
    case = Case(history=1, inputs=(("GATE", 1),), at_level=("D",), level=0.95)
    text, _ = operating_point_deck(LATCH, LATCH_PORTS, [case], latch_corner, {"q_0": 1.8})
    print(text)
    assert "vd_0 d_0 0 1.14\n" in text and "vgate_0 gate_0 0 1.8\n" in text
