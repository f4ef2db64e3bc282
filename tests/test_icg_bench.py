"""wg_icgrx_1 bench description tests"""

from pathlib import Path

import pytest

from wadegate.benches import Corner, static, subckt_ports, vddl_limit
from wadegate.benches.cells import Cell, clock_gate, lookup
from wadegate.characterise import corners
from wadegate.ngspice import run_deck

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "cells" / "icgrx" / "wg_icgrx_1.spice"
PORTS = ["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"]

CELL = lookup("wg_icgrx_1")


def vector(gate, clock):
    return {"GATE": gate, "CLK": clock}


# logic model

def test_output_unknown_only_while_clock_high_with_nothing_stored():
    logic = clock_gate("GATE", "CLK", "GCLK")
    assert logic(vector(1, 1), None) == ({"GCLK": None}, None)
    assert logic(vector(0, 0), None) == ({"GCLK": 0}, (0,))
    assert logic(vector(1, 0), None) == ({"GCLK": 0}, (1,))


@pytest.mark.parametrize("stored", [0, 1])
def test_latch_holds_while_clock_high(stored):
    logic = clock_gate("GATE", "CLK", "GCLK")
    for gate in (0, 1):
        assert logic(vector(gate, 1), (stored,)) == ({"GCLK": stored}, (stored,))


@pytest.mark.parametrize("stored", [0, 1])
def test_latch_follows_while_clock_low(stored):
    logic = clock_gate("GATE", "CLK", "GCLK")
    for gate in (0, 1):
        assert logic(vector(gate, 0), (stored,)) == ({"GCLK": 0}, (gate,))


def test_enable_edge_as_clock_rises_is_refused():
    with pytest.raises(ValueError, match="moves GATE, CLK together"):
        CELL.step(vector(0, 0), vector(1, 1), (0,))
    # GATE moving as CLK falls is no race: the latch opens either way
    outputs, state = CELL.step(vector(0, 1), vector(1, 0), (0,))
    assert outputs == {"GCLK": 0} and state == (1,)


# description

def test_pins_match_the_netlist():
    assert (CELL.receivers, CELL.inputs, CELL.outputs) == (("GATE",), ("CLK",), ("GCLK",))
    assert subckt_ports(NETLIST.read_text(), CELL.name) == PORTS


def test_state_names_are_checked():
    with pytest.raises(ValueError, match="not one bit for each of"):
        Cell(name="wg_bad", receivers=("GATE",), inputs=("CLK",), outputs=("GCLK",),
             logic=clock_gate("GATE", "CLK", "GCLK"), sequences=CELL.sequences,
             histories=CELL.histories, state_names=("en", "en_n"))


# VDDLLIMIT sequence

def steps():
    sequence = CELL.drive_sequence()
    return list(zip(sequence, CELL.expected(sequence)))


def test_sequence_and_expected_output():
    for applied, outputs in steps():
        print(applied, outputs)
    assert [(applied["GATE"], applied["CLK"], outputs["GCLK"]) for applied, outputs in steps()] == [
        (1, 0, 0), (1, 1, 1), (0, 1, 1), (0, 0, 0), (0, 1, 0), (1, 1, 0), (1, 0, 0), (1, 1, 1),
        (1, 0, 0), (0, 0, 0), (1, 0, 0), (1, 1, 1), (1, 0, 0), (0, 0, 0), (0, 1, 0)]


def test_one_input_moves_per_step():
    sequence = CELL.drive_sequence()
    for before, after in zip(sequence, sequence[1:]):
        assert sum(before[name] != after[name] for name in ("GATE", "CLK")) == 1


def test_sequence_takes_holds_and_follows_both_values():
    taken, held, followed = set(), set(), set()
    pairs = steps()
    for (before, _), (after, outputs) in zip(pairs, pairs[1:]):
        if not before["CLK"] and after["CLK"]:
            assert outputs["GCLK"] == before["GATE"]
            taken.add(outputs["GCLK"])
        if before["CLK"] and after["CLK"] and before["GATE"] != after["GATE"]:
            assert outputs["GCLK"] != after["GATE"]
            held.add(outputs["GCLK"])
        if not before["CLK"] and not after["CLK"] and before["GATE"] != after["GATE"]:
            followed.add(after["GATE"])
    print(taken, held, followed)
    assert taken == held == followed == {0, 1}


# histories and the static cases

def test_histories_leave_clock_low_and_high_with_both_values_stored():
    left = set()
    for history in CELL.histories:
        _, state = CELL.replay(history)
        assert history[-1]["GATE"] == 1
        left.add((history[-1]["CLK"], state))
    print(left)
    assert left == {(1, (0,)), (1, (1,)), (0, (1,))}


def test_static_cases_hold_every_state():
    found = static.cases(CELL)
    held = set()
    for case in found:
        print(case.describe())
        assert case.at_level == ("GATE",)
        clock = dict(case.inputs)["CLK"]
        stored = dict(case.stored)["en"]
        assert dict(case.expects) == {"GCLK": stored if clock else 0}
        held.add((clock, stored if clock else 1, case.level))
    assert held == {(clock, stored, level) for level in (1.0, 0.95)
                    for clock, stored in ((0, 1), (1, 0), (1, 1))}


def test_static_description_names_the_stored_enable():
    texts = [case.describe() for case in static.cases(CELL)]
    assert "GATE at 0.95 VDDL, CLK 1, history 0 stored en 0, expects GCLK 0" in texts


# ngspice on the hand netlist

def tt_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(corners.header(corners.corner_named("tt_025C_1v80", ROOT / corners.LIMITS)))
    return Corner(name="tt_025C_1v80", vdd=1.8, vddl=1.2, temp=25, header=header,
                  netlist=NETLIST, run_dir=tmp_path)


@pytest.mark.sim
@pytest.mark.parametrize("millivolts, works", [(1200, True), (400, False)])
def test_hand_netlist_gates_at_the_stated_vddl_only(tmp_path, millivolts, works):
    corner = tt_corner(tmp_path)
    sequence = CELL.drive_sequence()
    text, labels = vddl_limit.deck(CELL, PORTS, sequence, corner, millivolts / 1000)
    print(f"running {len(sequence)} steps at {millivolts} mV in {tmp_path}")
    printed = run_deck(text, tmp_path, list(labels), name=f"vddl_{millivolts}mV")
    samples = {labels[label]: value for label, value in printed.items() if label in labels}
    misses = vddl_limit.judge(samples, CELL.expected(sequence), corner.vdd)
    print(misses)
    assert (not misses) is works
