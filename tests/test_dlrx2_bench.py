"""wg_dlrx2_1 bench description tests"""

import re
from itertools import product
from pathlib import Path

import pytest

from wadegate.benches import Corner, subckt_ports
from wadegate.benches import static, vddl_limit
from wadegate.benches.cells import latches, lookup
from wadegate.characterise import corners
from wadegate.ngspice import run_deck

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "cells" / "dlrx2" / "wg_dlrx2_1.spice"
PORTS = ["D0", "D1", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q0", "Q1"]

CELL = lookup("wg_dlrx2_1")
BITS = {"Q0": "D0", "Q1": "D1"}


def vector(d0, d1, gate):
    return {"D0": d0, "D1": d1, "GATE": gate}


# logic model

def test_nothing_known_before_the_first_store():
    logic = latches(BITS, "GATE")
    outputs, state = logic(vector(1, 0, 0), None)
    assert outputs == {"Q0": None, "Q1": None} and state is None


def test_follows_while_open_and_holds_while_closed():
    logic = latches(BITS, "GATE")
    outputs, state = logic(vector(1, 0, 1), None)
    assert outputs == {"Q0": 1, "Q1": 0}
    outputs, state = logic(vector(0, 1, 1), state)
    assert outputs == {"Q0": 0, "Q1": 1}
    outputs, state = logic(vector(0, 1, 0), state)
    outputs, state = logic(vector(1, 0, 0), state)
    assert outputs == {"Q0": 0, "Q1": 1}


def test_model_follows_each_bit_alone():
    logic = latches(BITS, "GATE")
    for d0, d1 in product((0, 1), repeat=2):
        outputs, _ = logic(vector(d0, d1, 1), (1 - d0, 1 - d1))
        assert outputs == {"Q0": d0, "Q1": d1}


# description

def test_pins_match_the_netlist():
    print(CELL)
    assert CELL.receivers == ("D0", "D1")
    assert CELL.inputs == ("GATE",)
    assert CELL.outputs == ("Q0", "Q1")
    assert subckt_ports(NETLIST.read_text(), CELL.name) == PORTS


def test_every_vector_drives_exactly_the_inputs():
    for sequence in CELL.sequences + CELL.histories:
        for applied in sequence:
            assert set(applied) == {"D0", "D1", "GATE"}
            assert set(applied.values()) <= {0, 1}


def test_a_data_edge_as_gate_falls_is_refused():
    with pytest.raises(ValueError, match="moves D0, GATE together"):
        CELL.step(vector(0, 1, 1), vector(1, 1, 0), (0, 1))
    outputs, _ = CELL.step(vector(0, 1, 0), vector(1, 1, 1), (0, 1))
    assert outputs == {"Q0": 1, "Q1": 1}


# VDDLLIMIT sequence

def steps():
    sequence = CELL.drive_sequence()
    return list(zip(sequence, CELL.expected(sequence)))


def test_sequence_and_expected_outputs():
    for applied, outputs in steps():
        print(applied, outputs)
    assert [(tuple(applied.values()), tuple(outputs.values())) for applied, outputs in steps()] == [
        ((0, 1, 1), (0, 1)), ((1, 0, 1), (1, 0)), ((1, 0, 0), (1, 0)), ((0, 1, 0), (1, 0)),
        ((0, 1, 1), (0, 1)), ((0, 1, 0), (0, 1)), ((1, 0, 0), (0, 1)), ((1, 0, 1), (1, 0)),
        ((0, 1, 1), (0, 1))]
    assert vddl_limit.STEP == 10e-9


@pytest.mark.parametrize("output", ["Q0", "Q1"])
def test_each_bit_captures_keeps_and_follows(output):
    data = BITS[output]
    captured, kept, followed = set(), set(), set()
    pairs = steps()
    for (before, _), (after, outputs) in zip(pairs, pairs[1:]):
        assert outputs[output] is not None
        if before["GATE"] and not after["GATE"]:
            assert after[data] == before[data], "D moves as GATE falls"
            captured.add(outputs[output])
        if not before["GATE"] and not after["GATE"] and after[data] != before[data]:
            assert after[data] != outputs[output]
            kept.add(outputs[output])
        if before["GATE"] and after["GATE"] and after[data] != before[data]:
            assert outputs[output] == after[data]
            followed.add(after[data])
    print(output, captured, kept, followed)
    assert captured == kept == followed == {0, 1}


# histories and the static cases

def test_histories_store_every_pair_and_close_the_gate():
    stored = []
    for history in CELL.histories:
        outputs, state = CELL.replay(history)
        assert history[-1]["GATE"] == 0
        assert history[-2]["GATE"] == 1
        assert {name: history[-1][name] for name in ("D0", "D1")} == \
            {name: history[-2][name] for name in ("D0", "D1")}
        stored.append(state)
    assert sorted(stored) == sorted(product((0, 1), repeat=2))


def test_static_cases_walk_every_stored_pair_and_gate_level():
    found = static.cases(CELL)
    walked = set()
    for case in found:
        print(case.describe())
        gate = dict(case.inputs)["GATE"]
        held = {name: int(name in case.at_level) for name in ("D0", "D1")}
        stored = dict(case.stored)
        expects = dict(case.expects)
        if gate:
            assert expects == {"Q0": held["D0"], "Q1": held["D1"]}
        else:
            assert expects == stored
        assert set(case.grounded) == {"D0", "D1"} - set(case.at_level)
        walked.add((tuple(stored.values()), gate, case.at_level, case.level))
    assert len(found) == len(walked) == 4 * 2 * 3 * 2
    assert {subset for _, _, subset, _ in walked} == {("D0", "D1"), ("D0",), ("D1",)}


def test_description_says_what_was_held_and_stored():
    texts = [case.describe() for case in static.cases(CELL)]
    assert ("D0 at 0.95 VDDL, D1 at 0, GATE 0, history 1 stored Q0 0 Q1 1, "
            "expects Q0 0 Q1 1") in texts
    assert ("D1 at 1.00 VDDL, D0 at 0, GATE 1, history 2 stored Q0 1 Q1 0, "
            "expects Q0 0 Q1 1") in texts


def test_static_waveforms_close_the_gate_before_the_hold(tmp_path):
    corner = fake_corner(tmp_path)
    case = next(case for case in static.cases(CELL)
                if case.history == 2 and dict(case.inputs)["GATE"] == 0
                and case.at_level == ("D1",) and case.level == 1.0)
    traces = static.waveforms(CELL, case, corner)
    print(traces)
    times = {name: [round(time * 1e12) for time, _ in trace] for name, trace in traces.items()}
    last, level = traces["GATE"][-1]
    assert last * 1e9 == pytest.approx(10.1) and last * 1e9 != pytest.approx(10.1e-3) and level == 0.0
    assert times["D0"] == [0, 20000, 20100] and traces["D0"][-1][1] == 0.0
    assert times["D1"] == [0, 20000, 20100] and traces["D1"][-1][1] == pytest.approx(1.2)


# benches around a fake ngspice

def fake_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt wg_dlrx2_1 {' '.join(PORTS)}\n.ends\n")
    return Corner(name="tt_025C_1v80", vdd=1.8, vddl=1.2, temp=25, header=header,
                  netlist=netlist, run_dir=tmp_path / "run")


def test_static_bench_prints_the_state_of_the_worst_case(tmp_path, capsys):
    all_cases = static.merged(static.cases(CELL))
    worst = next(index for index, case in enumerate(all_cases) if case.describe().startswith(
        "D0 at 1.00 VDDL, D1 at 0, GATE 0, history 2"))

    def runner(text, run_dir, want, name):
        run_dir.mkdir(parents=True, exist_ok=True)
        if name == "static":
            stop = static.hold_start(CELL) + static.SETTLE
            (run_dir / static.NODES).write_text(f"* Recorded at simulation time: {stop:g}\n" + "".join(
                f".ic v({output.lower()}_{index}) = {1.8 * bit:g}\n"
                for index, case in enumerate(all_cases) for output, bit in case.expects))
            return {}
        (run_dir / f"{name}.log").write_text("Doing analysis at TEMP = 25\n")
        figures = {}
        for index, case in enumerate(all_cases):
            figures[f"idd{index}"] = 0.5e-9 if index == worst else 0.1e-9
            for output, bit in case.expects:
                figures[f"{output.lower()}_held{index}"] = 1.8 * bit
        assert sorted(figures) == sorted(want)
        return figures

    values = static.measure(CELL, fake_corner(tmp_path), runner=runner)
    err = capsys.readouterr().err
    print(err)
    assert values["idd_na"] == pytest.approx(0.1)
    assert values["idd_per_input_na"] == pytest.approx(0.5)
    assert ("idd_per_input: 0.5 nA with D0 at 1.00 VDDL, D1 at 0, GATE 0, history 2 "
            "stored Q0 1 Q1 0, expects Q0 1 Q1 0") in err


def latch_runner(limit_mv):
    """Stand in for ngspice: the latches store correctly only at or above the limit."""
    expected = CELL.expected(CELL.drive_sequence())

    def runner(text, run_dir, want, name):
        millivolts = int(re.search(r"vddl_(\d+)mV", name).group(1))
        values = {}
        for label in want:
            output, step = re.fullmatch(r"(q\d)_end(\d+)", label).groups()
            bit = expected[int(step)][output.upper()]
            if millivolts < limit_mv:
                bit = 1 - bit
            values[label] = 1.8 * bit
        return values
    return runner


def test_vddl_limit_with_a_fake_simulator(tmp_path):
    figures = vddl_limit.measure(CELL, fake_corner(tmp_path), runner=latch_runner(660))
    assert figures == {"vddl_limit_v": 0.66, "margin_v": pytest.approx(0.54), "works_below": 0.0}


def test_vddl_limit_deck_moves_data_only_while_gate_is_steady(tmp_path):
    corner = fake_corner(tmp_path)
    text, labels = vddl_limit.deck(CELL, PORTS, CELL.drive_sequence(), corner, 0.9)
    print(text)
    edges = {}
    for name in ("d0", "d1", "gate"):
        numbers = [float(word) for word in
                   re.search(rf"^v{name} {name} 0 pwl\((.*)\)$", text, re.M).group(1).split()]
        edges[name] = {round(time * 1e12) for time in numbers[2::4]}
    print(edges)
    assert edges["gate"] == {10000 * step for step in (2, 4, 5, 7)}
    assert not edges["gate"] & (edges["d0"] | edges["d1"])
    assert len(labels) == 2 * len(CELL.drive_sequence())


# ngspice on the hand netlist

@pytest.mark.sim
@pytest.mark.parametrize("millivolts, works", [(1200, True), (500, False)])
def test_hand_netlist_stores_at_the_stated_vddl_only(tmp_path, millivolts, works):
    header = tmp_path / "header.spice"
    header.write_text(corners.header(corners.corner_named("tt_025C_1v80", ROOT / corners.LIMITS)))
    corner = Corner(name="tt_025C_1v80", vdd=1.8, vddl=1.2, temp=25, header=header,
                    netlist=NETLIST, run_dir=tmp_path)
    sequence = CELL.drive_sequence()
    text, labels = vddl_limit.deck(CELL, PORTS, sequence, corner, millivolts / 1000)
    print(f"running {len(sequence)} steps at {millivolts} mV in {tmp_path}")
    printed = run_deck(text, tmp_path, list(labels), name=f"vddl_{millivolts}mV")
    samples = {labels[label]: value for label, value in printed.items() if label in labels}
    misses = vddl_limit.judge(samples, CELL.expected(sequence), corner.vdd)
    print(misses)
    assert (not misses) is works
