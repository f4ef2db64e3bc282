"""VDDLLIMIT bench tests"""

import re

import pytest

from wadegate.benches import BenchError, Corner, main
from wadegate.benches.cells import lookup
from wadegate.benches.vddl_limit import (LOAD, FailsAtStated, find_limit, judge, measure,
                                         within_rail)
from wadegate.characterise import liberty_read
from wadegate.ngspice import FigureError, NgspiceRunError, parse_output

INVERTER = lookup("wg_rxinv_1")
RXNOR = lookup("wg_rxnor2_1")

LOAD_RELATIVE = 0.05


def threshold(limit_mv):
    return lambda millivolts: millivolts >= limit_mv


def probed(search):
    return dict(search.runs)


# search at the ends and in the middle

def test_limit_in_the_middle():
    search = find_limit(threshold(690), 1200)
    print("runs", search.runs)
    assert search.limit_mv == 690
    assert search.works_below is False
    assert probed(search)[680] is False
    assert len(search.runs) == 8


def test_limit_at_the_stated_vddl():
    search = find_limit(threshold(1200), 1200)
    assert search.limit_mv == 1200
    assert search.works_below is False
    assert probed(search)[1190] is False


def test_limit_at_the_floor_runs_the_point_below():
    search = find_limit(threshold(300), 1200)
    assert search.limit_mv == 300
    assert search.works_below is False
    assert search.runs[-2:] == [(300, True), (290, False)]
    assert len(search.runs) == 9


def test_limit_below_the_floor_shows_in_works_below():
    search = find_limit(lambda millivolts: True, 1200)
    assert search.limit_mv == 300
    assert search.works_below is True
    assert search.runs[-1] == (290, True)


def test_limit_one_step_above_the_floor():
    search = find_limit(threshold(310), 1200)
    assert search.limit_mv == 310
    assert search.works_below is False
    assert search.runs[-1] == (300, False)
    assert len(search.runs) == 8


def test_fails_at_the_stated_vddl():
    with pytest.raises(FailsAtStated, match="stated VDDL of 1.20 V"):
        find_limit(threshold(1210), 1200)


@pytest.mark.parametrize("limit_mv", range(310, 1201, 10))
def test_every_limit_on_the_grid(limit_mv):
    search = find_limit(threshold(limit_mv), 1200)
    assert search.limit_mv == limit_mv
    assert search.works_below is False
    bisection = [millivolts for millivolts, _ in search.runs[1:] if millivolts > 300]
    assert 6 <= len(bisection) <= 7
    assert len(search.runs) <= 9
    assert all(isinstance(millivolts, int) and millivolts % 10 == 0
               for millivolts, _ in search.runs)


def test_run_count_at_the_ss_corner():
    search = find_limit(threshold(650), 1000)
    assert search.limit_mv == 650
    assert len(search.runs) <= 8


# a cell that works, fails, then works again as VDDL drops

@pytest.mark.parametrize("works, limit_mv", [
    (lambda mv: mv >= 800 or 400 <= mv < 600, 800),
    (lambda mv: mv >= 1000 or 700 <= mv <= 760, 700),
])
def test_non_monotonic_cell_gives_a_true_boundary(works, limit_mv):
    search = find_limit(works, 1200)
    runs = probed(search)
    print("runs", search.runs)
    assert search.limit_mv == limit_mv
    assert runs[limit_mv] is True and runs[limit_mv - 10] is False
    assert search.works_below is False


# a failed or garbled run ends the search

def test_a_failed_run_ends_the_search():
    def works(millivolts):
        if millivolts < 800:
            raise NgspiceRunError("vddl_750mV.sp", "Error: no convergence")
        return True

    with pytest.raises(NgspiceRunError):
        find_limit(works, 1200)


def test_a_garbled_run_ends_the_search():
    def works(millivolts):
        parse_output("y_end0 = failed\n", "vddl.sp", want=["y_end0"])
        return True

    with pytest.raises(FigureError):
        find_limit(works, 1200)


def test_an_answer_that_is_not_a_verdict_ends_the_search():
    with pytest.raises(TypeError):
        find_limit(lambda millivolts: None, 1200)


def test_stated_vddl_off_the_grid_is_refused():
    with pytest.raises(ValueError):
        find_limit(threshold(700), 1205)


# output within 10% of its rail

@pytest.mark.parametrize("value, bit, vdd, good", [
    (0.179, 0, 1.8, True), (0.181, 0, 1.8, False),
    (1.621, 1, 1.8, True), (1.619, 1, 1.8, False),
    (0.159, 0, 1.6, True), (0.161, 0, 1.6, False),
    (1.441, 1, 1.6, True), (1.439, 1, 1.6, False),
])
def test_within_rail(value, bit, vdd, good):
    assert within_rail(value, bit, vdd) is good


def test_judge_reports_each_miss():
    expected = [{"Y": 1}, {"Y": 0}, {"Y": 1}, {"Y": 0}]
    samples = {("Y", 0): 1.621, ("Y", 1): 0.181, ("Y", 2): 1.619, ("Y", 3): 0.179}
    misses = judge(samples, expected, 1.8)
    assert len(misses) == 2
    assert "end of step 1" in misses[0] and "end of step 2" in misses[1]


def test_judge_skips_unknown_outputs():
    assert judge({("Q", 0): 0.9}, [{"Q": None}], 1.8) == []


def test_judge_needs_every_sample():
    with pytest.raises(BenchError, match="no sample of Y"):
        judge({}, [{"Y": 0}], 1.8)


# bench around a fake ngspice

@pytest.fixture
def corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt wg_rxinv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    return Corner(name="tt_025C_1v80", vdd=1.8, vddl=1.2, temp=25, header=header,
                  netlist=netlist, run_dir=tmp_path / "run")


def inverter_runner(limit_mv):
    """Stand in for ngspice: Y is low enough only at or above the limit."""
    def runner(text, run_dir, want, name):
        millivolts = int(re.search(r"vddl_(\d+)mV", name).group(1))
        low = 0.05 if millivolts >= limit_mv else 0.5
        ramp = re.search(r"^va a 0 pwl\((.*)\)$", text, re.M).group(1).split()
        assert float(ramp[-1]) == pytest.approx(millivolts / 1000)
        values = {}
        for label in want:
            step = int(label.rsplit("end", 1)[1])
            values[label] = low if step % 2 else 1.79
        return values
    return runner


def test_measure_with_a_fake_simulator(corner):
    figures = measure(INVERTER, corner, runner=inverter_runner(690))
    assert figures == {"vddl_limit_v": 0.69, "margin_v": pytest.approx(0.51),
                       "works_below": 0.0}


def test_measure_fails_at_the_stated_vddl(corner):
    with pytest.raises(FailsAtStated):
        measure(INVERTER, corner, runner=inverter_runner(1300))


@pytest.mark.parametrize("output, message", [
    ("", "figure 'y_end0' was not printed"),
    ("y_end0 = failed\n", "not a number"),
    ("Error: unknown subckt: xdut a 0 0 vpwr vpwr y wg_rxinv_1\n", "unknown subckt"),
])
def test_bad_ngspice_output_fails_the_bench(capsys, output, message, fake_signoff):
    fake_signoff(output)
    status = main("vddl_limit", measure, ["wg_rxinv_1"])
    captured = capsys.readouterr()
    print(captured.err)
    assert status == 1
    assert message in captured.err
    assert "vddl_limit_v" not in captured.out


def test_unknown_cell_fails(capsys, fake_signoff):
    fake_signoff("")
    status = main("vddl_limit", measure, ["wg_nosuch_1"])
    error = capsys.readouterr().err
    assert status == 2
    assert "no bench description for cell 'wg_nosuch_1'" in error


# vectors and expected outputs

def test_inverter_sees_every_vector_after_a_transition():
    sequence = INVERTER.drive_sequence()
    assert sequence == [{"A": 0}, {"A": 1}, {"A": 0}, {"A": 1}]
    assert INVERTER.expected(sequence) == [{"Y": 1}, {"Y": 0}, {"Y": 1}, {"Y": 0}]


def test_rxnor2_sees_every_vector_after_a_transition():
    sequence = RXNOR.drive_sequence()
    expected = RXNOR.expected(sequence)
    print("sequence", sequence)
    print("expected", expected)
    truth = {(0, 0): 1, (1, 0): 0, (0, 1): 0, (1, 1): 0}
    reached = {(sequence[step]["A"], sequence[step]["B"]) for step in range(1, len(sequence))
               if sequence[step] != sequence[step - 1]}
    assert reached == set(truth)
    assert all(set(vector) == {"A", "B"} for vector in sequence)
    assert expected == [{"Y": truth[(vector["A"], vector["B"])]} for vector in sequence]


def test_unknown_state_is_not_judged():
    def latch(vector, state):
        if vector["GATE"]:
            state = vector["D"]
        return {"Q": state}, state

    from wadegate.benches.cells import Cell
    cell = Cell(name="wg_testlatch", receivers=("D",), inputs=("GATE",), outputs=("Q",),
                logic=latch,
                sequences=(({"D": 1, "GATE": 0}, {"D": 1, "GATE": 1}, {"D": 1, "GATE": 0},
                            {"D": 0, "GATE": 0}),),
                histories=(({"D": 0, "GATE": 1},),))
    expected = cell.expected(cell.drive_sequence())
    assert expected == [{"Q": None}, {"Q": 1}, {"Q": 1}, {"Q": 1}]
    assert judge({("Q", 0): 0.9, ("Q", 1): 1.7, ("Q", 2): 1.7, ("Q", 3): 1.7},
                 expected, 1.8) == []


# output load against the kit's inv_1 input

def kit_inverter_input(path):
    return liberty_read.pin_capacitance(liberty_read.read(path), "sky130_fd_sc_hd__inv_1", "A")


def matches_load(load, reference):
    return abs(load - reference) <= LOAD_RELATIVE * reference


def test_load_is_one_kit_inverter_input(kit_liberty):
    reference = kit_inverter_input(kit_liberty)
    print(f"LOAD {LOAD * 1e15:.4g} fF against inv_1 pin A {reference * 1e15:.4g} fF in {kit_liberty}")
    assert reference * 1e15 == pytest.approx(2.302)
    assert reference * 1e15 != pytest.approx(2.302e-3)
    assert matches_load(LOAD, reference)


@pytest.mark.parametrize("load, good", [
    (1.049, True), (1.051, False), (0.951, True), (0.949, False), (2.0, False), (0.5, False),
])
def test_load_tolerance(load, good):
    assert matches_load(load * 2.302e-15, 2.302e-15) is good


def test_missing_kit_liberty_fails(tmp_path):
    with pytest.raises(liberty_read.LibertyError, match="not found"):
        kit_inverter_input(tmp_path / "sky130_fd_sc_hd__tt_025C_1v80.lib")
