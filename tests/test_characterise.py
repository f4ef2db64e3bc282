"""Characteriser unit tests"""

from dataclasses import replace
import sys
from pathlib import Path

import numpy as np
import pytest
import re

from wadegate.benches.cells import Cell, combinational, lookup
from wadegate.characterise import arcs, cells, corners, liberty, load_index
from wadegate.characterise.arcs import ArcTables, CharacteriseError, Results, Run
from wadegate.characterise.cells import Arc, LibertyCell
from wadegate.ngspice import NgspiceError, PdkError

ROOT = Path(__file__).resolve().parents[1]
TT = corners.Corner("tt_025C_1v80", "tt", 1.8, 1.2, 25.0)
SS = corners.Corner("ss_100C_1v60", "ss", 1.6, 1.0, 100.0)
LOADS_TO_15FF = load_index.loads_to(0.015)


def liberty_eval(function, vector):
    """Evaluate a Liberty function of &, | and ! in Python."""
    text = function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(eval(text, {}, dict(vector)))


# corners

FS = corners.Corner("fs_100C_1v80", "fs", 1.8, 1.2, 100.0)


def test_corners_come_from_the_locked_limits():
    found = corners.read_corners(ROOT / "signoff" / "wg.limits.toml")
    print([corner.name for corner in found])
    assert found == [TT, SS, FS]


def test_liberty_corners_are_those_with_a_lib():
    found = corners.liberty_corners(ROOT / "signoff" / "wg.toml", ROOT / "signoff" / "wg.limits.toml")
    print([corner.name for corner in found])
    assert found == [TT, SS]


def liberty_config(tmp_path, names):
    path = tmp_path / "wg.toml"
    path.write_text("".join(f'[[corner]]\nname = "{name}"\nlib = ["lib/{name}.lib"]\n' for name in names))
    return path


def test_liberty_corners_keep_the_limits_order(tmp_path):
    config = liberty_config(tmp_path, ["ss_100C_1v60", "tt_025C_1v80"])
    found = corners.liberty_corners(config, ROOT / "signoff" / "wg.limits.toml")
    assert found == [TT, SS]


def test_liberty_corner_unknown_to_the_limits_fails(tmp_path):
    config = liberty_config(tmp_path, ["tt_025C_1v80", "nokit_corner"])
    with pytest.raises(corners.CornerError, match="nokit_corner"):
        corners.liberty_corners(config, ROOT / "signoff" / "wg.limits.toml")


def test_configuration_without_liberty_corners_fails(tmp_path):
    config = tmp_path / "wg.toml"
    config.write_text('[[corner]]\nname = "tt_025C_1v80"\n')
    with pytest.raises(corners.CornerError, match="no \\[\\[corner\\]\\] a Liberty"):
        corners.liberty_corners(config, ROOT / "signoff" / "wg.limits.toml")


def test_missing_or_garbled_configuration_fails(tmp_path):
    with pytest.raises(corners.CornerError, match="missing"):
        corners.liberty_corners(tmp_path / "none.toml", ROOT / "signoff" / "wg.limits.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\n")
    with pytest.raises(corners.CornerError, match="garbled.toml"):
        corners.liberty_corners(garbled, ROOT / "signoff" / "wg.limits.toml")


def test_missing_corner_file_fails(tmp_path):
    with pytest.raises(corners.CornerError, match="missing"):
        corners.read_corners(tmp_path / "none.toml")


def test_garbled_corner_file_fails(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("[[corner]\nname = ")
    with pytest.raises(corners.CornerError, match="bad.toml"):
        corners.read_corners(path)


def test_corner_without_vddl_fails(tmp_path):
    path = tmp_path / "novddl.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n')
    with pytest.raises(corners.CornerError, match="params"):
        corners.read_corners(path)


def test_unknown_corner_fails():
    with pytest.raises(corners.CornerError, match="ff_n40C_1v95"):
        corners.corner_named("ff_n40C_1v95", ROOT / "signoff" / "wg.limits.toml")


def fake_kit(tmp_path, body):
    library = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text(body)
    return str(tmp_path)


def test_model_section_becomes_absolute_includes(tmp_path):
    root = fake_kit(tmp_path, ".lib ss\n.param corner_factor=1\n.include corners/ss.spice\n.endl ss\n"
                              ".lib tt\n.include corners/tt.spice\n.endl tt\n")
    lines = corners.model_includes("tt", root)
    assert lines == [f".include {tmp_path}/sky130A/libs.tech/combined/corners/tt.spice"]
    assert corners.model_includes("ss", root)[0] == ".param corner_factor=1"


def test_other_model_set_with_quoted_includes(tmp_path):
    library = tmp_path / "sky130A" / "libs.tech" / "ngspice" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text('.lib tt\n.param mc_mm_switch=0\n.include "corners/tt.spice"\n.endl tt\n')
    lines = corners.model_includes("tt", str(tmp_path), Path("sky130A", "libs.tech", "ngspice", "sky130.lib.spice"))
    assert lines == [".param mc_mm_switch=0", f".include {library.parent}/corners/tt.spice"]


def test_model_section_without_end_fails(tmp_path):
    root = fake_kit(tmp_path, ".lib tt\n.include corners/tt.spice\n")
    with pytest.raises(PdkError, match="no complete .lib tt"):
        corners.model_includes("tt", root)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(PdkError, match="not found"):
        corners.model_includes("tt", str(tmp_path))


def test_header_sets_temperature_and_levels(tmp_path):
    root = fake_kit(tmp_path, ".lib ss\n.include a.spice\n.endl ss\n")
    text = corners.header(SS, root)
    assert ".temp 100" in text and ".param vdd=1.6" in text and ".param vddl=1" in text


# cells and arcs

@pytest.mark.parametrize("name", sorted(cells.FUNCTIONS))
def test_function_matches_the_bench_logic(name):
    described = cells.describe(name)
    for vector in described.vectors():
        for output, function in described.functions.items():
            assert liberty_eval(function, vector) == described.outputs_of(vector)[output], vector


def test_inverter_has_one_negative_arc_and_no_quiet_edge():
    described = cells.describe("wg_rxinv_1")
    assert described.arcs() == [Arc("A", "Y", (), negative=True)]
    assert described.quiet_edges() == []


def test_nor_arcs_need_the_other_input_low():
    described = cells.describe("wg_rxnor2_1")
    assert described.arcs() == [Arc("A", "Y", (("B", 0),), True), Arc("B", "Y", (("A", 0),), True)]
    assert [(edge.pin, edge.side) for edge in described.quiet_edges()] == [("A", (("B", 1),)),
                                                                          ("B", (("A", 1),))]


def test_receiver_swing():
    described = cells.describe("wg_rxinv_1")
    assert described.swing("A", 1.8, 1.2) == 1.2


def test_unknown_cell_fails():
    with pytest.raises(cells.NotCharacterised, match="nokit_inv_1"):
        cells.describe("nokit_inv_1")


def test_descriptions_have_no_load_index_until_probed():
    assert cells.describe("wg_rxinv_1").loads == () and cells.describe("wg_dlrx2_1").loads == ()
    with pytest.raises(CharacteriseError, match="wg_rxinv_1 has no load index"):
        arcs.runs_of(cells.describe("wg_rxinv_1"))


# runs and deck

def test_ramp_spans_the_slew_over_sixty_percent():
    run = Run("x", "A", True, (), 0.6, 0.001, "Y", False)
    assert run.ramp * 1e9 == pytest.approx(1.0)
    assert run.ramp * 1e9 != pytest.approx(1e-3)


def test_run_stops_later_for_a_larger_load():
    light = Run("x", "A", True, (), 0.01, 0.0005, "Y", False)
    heavy = Run("x", "A", True, (), 0.01, 0.02, "Y", False)
    later = (heavy.stop - light.stop) * 1e9
    assert later == pytest.approx(arcs.TAIL_PER_FARAD * 0.0195e-12 * 1e9)
    assert later != pytest.approx(arcs.TAIL_PER_FARAD * 0.0195e-12 * 1e6)


def test_step_is_a_fifth_of_a_fast_ramp_and_never_over_10_ps():
    steps = [Run("x", "A", True, (), slew, 0.001, "Y", False).step * 1e12 for slew in cells.SLEWS]
    print(steps)
    assert [round(step, 3) for step in steps] == [3.333, 7.684, 10.0, 10.0, 10.0, 10.0, 10.0]


# steps and tails from the probe

PROBED = arcs.Probed(0.7e-9, ((0.0005, 0.035, 0.024), (0.002, 0.05, 0.03), (0.008, 0.11, 0.057),
                               (0.032, 0.35, 0.16)))


def test_probe_prediction_follows_its_runs():
    """Hand figures: half way from 8 to 32 fF is 230 ps, and 64 fF lies 320 ps past 32 fF's 350 ps."""
    assert PROBED.transition(0.02) * 1e12 == pytest.approx(230.0)
    assert PROBED.transition(0.064) * 1e12 == pytest.approx(670.0)
    assert PROBED.transition(0.0005) * 1e12 == pytest.approx(35.0)
    shuffled = arcs.Probed(0.7e-9, tuple(reversed(PROBED.runs)))
    assert shuffled.transition(0.02) == PROBED.transition(0.02)
    assert shuffled.transition(0.064) == PROBED.transition(0.064)


def test_probe_prediction_of_each_edge_and_the_slower_one():
    """Hand figures: the fall is 108.5 ps half way from 8 to 32 fF; the slower edge is the rise."""
    assert PROBED.transition(0.02, "fall") * 1e12 == pytest.approx(108.5)
    assert PROBED.transition(0.02, "rise") == PROBED.transition(0.02)
    swapped = arcs.Probed(0.7e-9, tuple((load, fall, rise) for load, rise, fall in PROBED.runs))
    assert swapped.transition(0.02) == PROBED.transition(0.02)
    assert swapped.transition(0.02, "rise") == PROBED.transition(0.02, "fall")


def test_probe_prediction_with_one_run_goes_through_zero():
    assert arcs.Probed(1e-9, ((0.01, 0.2, 0.1),)).transition(0.02) * 1e12 == pytest.approx(400.0)


def test_probe_prediction_without_runs_fails():
    with pytest.raises(CharacteriseError, match="no run to predict"):
        arcs.Probed(1e-9, ()).transition(0.01)


def test_step_is_a_tenth_of_the_predicted_transition_under_the_other_caps():
    light = Run("x", "A", True, (), 0.122, 0.0005, "Y", True, PROBED)
    heavy = Run("x", "A", True, (), 0.122, 0.032, "Y", True, PROBED)
    falling = Run("x", "A", True, (), 0.122, 0.008, "Y", False, PROBED)
    rising = Run("x", "A", True, (), 0.122, 0.008, "Y", True, PROBED)
    quiet = Run("x", "A", True, (), 0.122, 0.008, None, None, PROBED)
    fast = Run("x", "A", True, (), 0.01, 0.032, "Y", True, PROBED)
    assert light.step * 1e12 == pytest.approx(3.5)
    assert heavy.step == arcs.STEP_CAP
    assert falling.step * 1e12 == pytest.approx(5.7)
    assert rising.step == arcs.STEP_CAP
    assert quiet.step == falling.step
    assert fast.step * 1e12 == pytest.approx(0.01 / 0.6 / 5 * 1e3)
    tiny = Run("x", "A", True, (), 0.122, 0.0005, "Y", True, arcs.Probed(0.7e-9, ((0.0005, 0.005, 0.005),)))
    assert tiny.step == arcs.LEAST_STEP


def test_table_run_ends_its_transitions_past_the_lead():
    """Hand figures: 1 ns (the lead of 0.7 ns is shorter) plus 6.5 times 350 ps is 3.275 ns past the ramp."""
    run = Run("x", "A", True, (), 0.6, 0.032, "Y", False, PROBED)
    assert (run.stop - arcs.START - run.ramp) * 1e9 == pytest.approx(3.275)
    slow = Run("x", "A", True, (), 0.6, 0.032, "Y", False, arcs.Probed(2.5e-9, PROBED.runs))
    assert (slow.stop - arcs.START - slow.ramp) * 1e9 == pytest.approx(4.775)
    edge = Run("x", "A", True, (), 0.6, 0.032, "Y", False, arcs.Probed(1.01e-9, PROBED.runs))
    assert (edge.stop - run.stop) * 1e12 == pytest.approx(10.0)


@pytest.mark.parametrize("lead,settle", [(2.5e-9, 6e-9), (6e-9, 2.5e-9)])
def test_table_run_waits_for_the_longer_of_the_lead_and_the_settle_time(lead, settle):
    """Hand figures: 6 ns plus 6.5 times 350 ps is 8.275 ns past the ramp, whichever of the two is 6 ns."""
    run = Run("x", "A", True, (), 0.6, 0.032, "Y", False, arcs.Probed(lead, PROBED.runs), settle)
    assert (run.stop - arcs.START - run.ramp) * 1e9 == pytest.approx(8.275)


def test_settle_run_goes_on_for_the_span_at_the_step_cap():
    run = Run("x", "A", True, (), 0.01, 0.0005, "Y", False, PROBED, settling=True)
    assert run.stop - arcs.START - run.ramp == pytest.approx(arcs.SETTLE_SPAN)
    assert run.step == arcs.STEP_CAP


def test_table_runs_take_the_settle_time_of_their_own_edge(netlist):
    described = replace(cells.describe("wg_rxnor2_1"), loads=LOADS_TO_15FF)
    settles = tuple(((arc.pin, arc.side, rises), (2 + number + rises) * 1e-9)
                    for number, arc in enumerate(described.arcs()) for rises in (True, False))
    settles += tuple(((edge.pin, edge.side, rises), 9e-9) for edge in described.quiet_edges()
                     for rises in (True, False))
    probed = replace(PROBED, settles=settles)
    timed, quiet = arcs.runs_of(described, probed)
    found = {(run.pin, run.side, run.rises): run.settle for run in timed + quiet}
    assert found == dict(settles)
    with pytest.raises(CharacteriseError, match="no settle run for B rise"):
        arcs.runs_of(described, replace(PROBED, settles=settles[:2]))


def test_settle_runs_take_every_edge_at_the_fastest_slew_and_lightest_load():
    described = replace(cells.describe("wg_rxnor2_1"), loads=LOADS_TO_15FF)
    runs = arcs.settle_runs(described, PROBED)
    assert len(runs) == 2 * (len(described.arcs()) + len(described.quiet_edges())) == 8
    assert {(run.slew, run.load, run.settling) for run in runs} == {(cells.SLEWS[0], LOADS_TO_15FF[0], True)}
    lines, names = arcs.run_commands(runs[0], described, TT, LOADS_TO_15FF[0])
    assert names == [f"w{number}_s0r" for number in range(len(arcs.SETTLE_LADDER))] + ["wf_s0r"]
    ramp_end = arcs.START + runs[0].ramp
    assert f"meas tran w0_s0r avg i(vh) from={ramp_end:.6g} to={ramp_end + 0.5e-9:.6g}" in lines
    assert f"meas tran wf_s0r avg i(vh) from={runs[0].end - 2e-9:.6g} to={runs[0].end:.6g}" in lines


# VDDH settled

@pytest.mark.parametrize("excess", [9.99e-9, -9.99e-9])
def test_supply_just_inside_its_tolerance_passes(excess):
    arcs.supply_settled("a0r_0_0", 3e-9 + excess, 3e-9, "at its end")


@pytest.mark.parametrize("excess", [10.01e-9, -10.01e-9, 1e-5])
def test_supply_just_past_its_tolerance_fails(excess):
    with pytest.raises(CharacteriseError, match=r"run a0r_0_0: VDDH draws .* nA at its end, against 3.000 nA "
                                                r"of leakage, not settled"):
        arcs.supply_settled("a0r_0_0", 3e-9 + excess, 3e-9, "at its end")


@pytest.mark.parametrize("drawn,leakage", [(float("nan"), 1e-9), (1e-9, float("inf"))])
def test_supply_that_is_no_number_fails(drawn, leakage):
    with pytest.raises(CharacteriseError, match="not two numbers"):
        arcs.supply_settled("a0r_0_0", drawn, leakage, "at its end")


def test_run_measures_the_supply_before_its_edge_and_at_its_end():
    run = Run("a0f_2_3", "A", False, (), 0.05, 0.002, "Y", True)
    lines, names = arcs.measures(run, cells.describe("wg_rxinv_1"), TT)
    assert "meas tran ib_a0f_2_3 avg i(vh) from=0 to=1e-10" in lines
    assert f"meas tran ie_a0f_2_3 avg i(vh) from={run.end - 0.5e-9:.6g} to={run.end:.6g}" in lines
    assert {"ib_a0f_2_3", "ie_a0f_2_3"} <= set(names)


def test_supply_checks_compare_each_end_with_its_own_state():
    """A falling A starts at A=1 and ends at A=0; a current of either state at the wrong end fails."""
    run = Run("a0f_0_0", "A", False, (), 0.01, 0.0005, "Y", True)
    currents = {1: 3e-9, 0: 40e-9}

    def leakage(vector):
        return currents[vector["A"]]

    arcs.check_supply(run, {"ib_a0f_0_0": -3e-9, "ie_a0f_0_0": -40e-9}, leakage)
    with pytest.raises(CharacteriseError, match="before its edge"):
        arcs.check_supply(run, {"ib_a0f_0_0": -40e-9, "ie_a0f_0_0": -40e-9}, leakage)
    with pytest.raises(CharacteriseError, match="at its end"):
        arcs.check_supply(run, {"ib_a0f_0_0": -3e-9, "ie_a0f_0_0": -3e-9}, leakage)
    with pytest.raises(CharacteriseError, match="ie_a0f_0_0"):
        arcs.check_supply(run, {"ib_a0f_0_0": -3e-9}, leakage)


# settle times

LADDER = (1, 2, 3, 4)


def test_settle_time_is_the_ladder_time_after_the_last_late_window():
    """Half of 10 nA is the bound: 5.1 nA is late, 4.9 nA is not, in either sense."""
    assert arcs.settle_time([30e-9, 5.1e-9, 4.9e-9, 0.0], 0.0, LADDER) == pytest.approx(3e-9)
    assert arcs.settle_time([30e-9, -5.1e-9, -4.9e-9, 0.0], 0.0, LADDER) == pytest.approx(3e-9)
    assert arcs.settle_time([4.9e-9, 4.9e-9, 4.9e-9, 0.0], 0.0, LADDER) == pytest.approx(1e-9)


@pytest.mark.parametrize("means,expected", [([30e-9, 0.0, 6e-9, 0.0], 4e-9), ([6e-9, 30e-9, 0.0, 0.0], 3e-9)])
def test_settle_time_takes_the_last_late_window_whatever_comes_first(means, expected):
    assert arcs.settle_time(means, 0.0, LADDER) == pytest.approx(expected)


def test_settle_time_measures_from_the_final_level():
    assert arcs.settle_time([30e-9, 26e-9, 21e-9, 20e-9], 20e-9, LADDER) == pytest.approx(3e-9)


def test_current_still_late_at_the_ladder_end_fails():
    with pytest.raises(CharacteriseError, match=r"still 6.0 nA from its final level 4 ns after the edge"):
        arcs.settle_time([30e-9, 0.0, 0.0, 6e-9], 0.0, LADDER)


@pytest.mark.parametrize("means,final", [([1e-9, 1e-9, 1e-9], 0.0), ([1e-9, float("nan"), 0.0, 0.0], 0.0),
                                         ([0.0] * 4, float("nan"))])
def test_garbled_settle_ladder_fails(means, final):
    with pytest.raises(CharacteriseError, match="do not fit a ladder"):
        arcs.settle_time(means, final, LADDER)


def test_learned_settles_are_keyed_by_edge_and_name_a_missing_window():
    described = replace(cells.describe("wg_rxinv_1"), loads=LOADS_TO_15FF)
    runs = arcs.settle_runs(described, PROBED)
    printed = {f"w{number}_{run.label}": -1e-9 for run in runs for number in range(len(arcs.SETTLE_LADDER))}
    printed.update({f"wf_{run.label}": -1e-9 for run in runs})
    printed["w5_s0f"] = -20e-9
    learned = dict(arcs.learn_settles(runs, printed))
    assert learned == pytest.approx({("A", (), True): 0.5e-9, ("A", (), False): 3.5e-9})
    del printed["w5_s0f"]
    with pytest.raises(CharacteriseError, match="w5_s0f"):
        arcs.learn_settles(runs, printed)


# transient stops

@pytest.mark.parametrize("step,stop,expected", [(1e-11, 1.4445e-8, "1.445e-08"), (1e-11, 1.4440e-8, "1.444e-08"),
                                                (3.33333e-12, 1.4445e-8, "1.44466522e-08"),
                                                (2e-11, 1.0000000001e-8, "1e-08")])
def test_transient_ends_on_its_step_grid(step, stop, expected):
    words = arcs.tran_command(step, stop).split()
    assert words[2] == expected and words[1] == words[4] == f"{step:.6g}"
    assert float(words[2]) >= stop - 1e-18


@pytest.mark.parametrize("step,stop", [(0.0, 1e-8), (1e-11, -1e-9), (float("nan"), 1e-8)])
def test_transient_of_no_length_fails(step, stop):
    with pytest.raises(CharacteriseError, match="no transient"):
        arcs.tran_command(step, stop)


@pytest.mark.parametrize("first,second", [(3e-10, 2e-10), (2e-10, 3e-10)])
def test_probe_keeps_the_longest_delay_of_its_first_step(netlist, tmp_path, first, second):
    described = cells.describe("wg_rxinv_1")

    class Uneven(FakeSession):
        def ask(self, commands, want=()):
            figures = super().ask(commands, want)
            for name in figures:
                if name.startswith("d_p1_0r"):
                    figures[name] = first
                elif name.startswith("d_p1_0f"):
                    figures[name] = second
                elif name.startswith("d_p2"):
                    figures[name] = 9e-9
            return figures

    found, probed = arcs.probe(described, TT, Uneven())
    assert probed.lead == 3e-10
    assert [run[0] for run in probed.runs] == [load for load, _ in found.runs]
    assert [max(run[1:]) for run in probed.runs] == [value for _, value in found.runs]


def test_table_runs_carry_the_probe(netlist, tmp_path):
    described = replace(cells.describe("wg_rxinv_1"), loads=LOADS_TO_15FF)
    probed = replace(PROBED, settles=((("A", (), True), 1e-9), (("A", (), False), 2e-9)))
    timed, quiet = arcs.runs_of(described, probed)
    assert {run.probed for run in timed} == {probed}
    steps = {round(run.step * 1e12, 3) for run in timed if run.slew == cells.SLEWS[-1]}
    print(sorted(steps))
    assert min(steps) == pytest.approx(2.4) and max(steps) == 10.0


def test_runs_cap_the_step_and_measure_each_point():
    described = replace(cells.describe("wg_rxinv_1"), loads=LOADS_TO_15FF)
    timed, quiet = arcs.runs_of(described)
    assert len(timed) == 2 * 49 and not quiet
    lines, want = [], []
    for run in timed:
        commands, names = arcs.run_commands(run, described, TT, described.loads[arcs.MIDDLE])
        lines += commands
        want += names
    steps = [(words[1], words[4]) for words in (line.split() for line in lines) if words[0] == "tran"]
    assert steps == [(f"{run.step:.6g}", f"{run.step:.6g}") for run in timed]
    assert {step for step, _ in steps} == {"3.33333e-12", "7.68353e-12", "1e-11"}
    assert "meas tran d_a0r_3_4 trig v(a) val=0.6 rise=1 targ v(y) val=0.9 fall=1" in lines
    assert "meas tran t_a0f_0_0 trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1" in lines
    assert f"alter cy {described.loads[4] * 1e-12:.6g}" in lines
    assert len(want) == 2 * 49 * 7


def test_circuit_has_every_pin_and_no_commands():
    text = arcs.circuit(cells.describe("wg_rxinv_1"), TT, "* header", "/x/cell.spice",
                        ["A", "VGND", "VNB", "VPB", "VPWR", "Y"])
    print(text)
    assert "va a 0 pulse(" in text and "cy y 0 0.0005p" in text and "xdut a 0 0 vpwr vpwr y wg_rxinv_1" in text
    assert ".control" not in text and text.rstrip().endswith(".end")


def test_leakage_takes_one_operating_point_per_vector():
    lines, want = arcs.leakage_commands(cells.describe("wg_rxinv_1"), TT, [{"A": 0}, {"A": 1}])
    assert lines[0] == arcs.LEAKAGE_OPTIONS and lines.count("op") == 2 and want == ["leak_0", "leak_1"]
    assert "alter @va[pulse] = [ 1.2 1.2 1e-10 1e-09 1e-09 1 2 ]" in lines


def printed_for(run, charge, extra=None):
    figures = {f"q_{run.label}": -charge, "leak_0": 0.0, "leak_1": 0.0}
    figures.update(extra or {})
    return figures


def no_leakage(vector):
    return 0.0


def test_energy_of_a_rising_output_drops_the_load():
    """Hand figure: the supply gives C V plus 1 fC, so 1 fC times VDDH is left."""
    run = Run("a0f_0_0", "A", False, (), 0.01, 0.01, "Y", True)
    charge = 10e-15 * 1.8 + 1e-15
    value = arcs.energy(run, printed_for(run, charge), TT, no_leakage)
    assert value == pytest.approx(1.8e-3, rel=1e-6)


def test_energy_of_a_falling_output_keeps_everything():
    run = Run("a0r_0_0", "A", True, (), 0.01, 0.01, "Y", False)
    value = arcs.energy(run, printed_for(run, 1e-15), TT, no_leakage)
    assert value == pytest.approx(1.8e-3, rel=1e-6)


def test_energy_drops_leakage_of_each_state():
    run = Run("a0r_0_0", "A", True, (), 0.6, 0.0005, "Y", False)
    currents = {0: 1e-9, 1: 3e-9}

    def leakage(vector):
        return currents[vector["A"]]

    expected = (1e-15 - 1e-9 * run.middle - 3e-9 * (run.end - run.middle)) * 1.8e12
    assert arcs.energy(run, printed_for(run, 1e-15), TT, leakage) == pytest.approx(expected)


def test_missing_measurement_fails():
    run = Run("a0r_0_0", "A", True, (), 0.01, 0.01, "Y", False)
    with pytest.raises(CharacteriseError, match="q_a0r_0_0"):
        arcs.energy(run, {}, TT, no_leakage)


def test_unsettled_output_fails():
    run = Run("a0f_6_6", "A", False, (), 1.5, 0.02, "Y", True)
    with pytest.raises(CharacteriseError, match="not settled"):
        arcs.check_settled(run, {"e_a0f_6_6": 1.7}, TT)
    arcs.check_settled(run, {"e_a0f_6_6": 1.79}, TT)


class FakeSession:
    """Stands in for a pipe-mode ngspice session of one gate.

    Each run's load and output edge are read from its commands. Its output
    transition is `transition(load, output rises)` in ns, and its output ends
    settled. `values` replaces the figures of a kind and label prefix, such as
    ("qi", "a0r"), and `drop` leaves one figure out.
    """

    def __init__(self, transition=None, values=None, drop=None, leak=1e-11):
        self.transition = transition or (lambda load, rises: 0.1 + load * 100)
        self.values, self.drop, self.leak = values or {}, drop, leak
        self.batches, self.deck = [], None

    def __call__(self, deck, run_dir, name):
        self.deck = deck
        return self

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return None

    def ask(self, commands, want=()):
        self.batches.append(list(commands))
        loads, rising, load = {}, {}, None
        for line in commands:
            words = line.split()
            if words[:2] == ["alter", "cy"]:
                load = float(words[2]) * 1e12
            elif words[:2] == ["meas", "tran"]:
                label = words[2].lower().partition("_")[2]
                loads[label] = load
                if words[2].startswith("t_"):
                    rising[label] = "rise=1" in line
        figures = {}
        for name in want:
            kind, _, label = name.lower().partition("_")
            if kind == "t":
                value = self.transition(loads[label], rising[label]) * 1e-9
            elif kind == "e":
                value = 1.8 if rising[label] else 0.0
            elif kind.startswith("w"):
                value = -self.leak
            else:
                value = {"d": 1e-10, "q": -1e-15, "qi": -4e-15, "leak": self.leak, "ib": -self.leak,
                         "ie": -self.leak}[kind]
            figures[name.lower()] = self.values.get((kind, label.split("_")[0]), value)
        figures.pop(self.drop, None)
        return figures


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "wg_rxinv_1.spice"
    path.write_text(".subckt wg_rxinv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    return path


def test_characterise_with_a_fake_simulator(netlist, tmp_path):
    described = cells.describe("wg_rxinv_1")
    session = FakeSession()
    results = arcs.characterise(described, TT, "* header", netlist, tmp_path / "run", session)
    tables = results.arcs[0]
    assert tables.delay["rise"].shape == (7, 7)
    assert np.all(tables.delay["fall"] == pytest.approx(0.1))
    assert results.capacitance[("A", "rise")] == pytest.approx(4e-15 / 1.2 * 1e12)
    assert [value for _, value in results.leakage] == pytest.approx([1e-11 * 1.8e9] * 2)
    assert ".control" not in session.deck and "wg_rxinv_1" in session.deck


def test_characterise_probes_the_load_index_first(netlist, tmp_path):
    """A transition of 0.1 ns plus 100 ns per pF reaches 1.5 ns at 14 fF."""
    session = FakeSession()
    results = arcs.characterise(cells.describe("wg_rxinv_1"), TT, "* header", netlist, tmp_path / "run", session)
    print(results.loads)
    assert results.loads == results.cell.loads
    assert results.loads[0] == 0.0005
    assert results.loads[-1] == pytest.approx(0.014 * load_index.MARGIN, rel=load_index.TOLERANCE)
    probes = [batch for batch in session.batches if any("meas tran t_p" in line for line in batch)]
    assert session.batches[:len(probes)] == probes and len(probes) <= load_index.MOST_RUNS
    assert all("alter @va[pulse] = [ 0 1.2 1e-10 2.5e-09 2.5e-09 1 2 ]" in batch for batch in probes)
    maximum = liberty.max_capacitance(liberty.worst_per_pin(results, "Y"), results.loads, "wg_rxinv_1 Y")
    assert maximum == pytest.approx(0.014, rel=1e-6) and maximum < results.loads[-1]


@pytest.mark.parametrize("rise,fall", [(200, 50), (50, 200)])
def test_probe_follows_the_slower_output_edge_in_either_order(netlist, tmp_path, rise, fall):
    """The slower edge grows by 200 ns per pF, so it reaches 1.5 ns at 7 fF."""
    session = FakeSession(lambda load, rises: 0.1 + load * (rise if rises else fall))
    results = arcs.characterise(cells.describe("wg_rxinv_1"), TT, "* header", netlist, tmp_path / "run", session)
    assert results.loads[-1] == pytest.approx(0.007 * load_index.MARGIN, rel=load_index.TOLERANCE)


def test_cell_that_never_reaches_the_limit_in_the_probe_says_so(netlist, tmp_path):
    session = FakeSession(lambda load, rises: 0.4)
    with pytest.raises(CharacteriseError, match="wg_rxinv_1 at tt_025C_1v80: the slowest transition does not "
                                                "grow with the load"):
        arcs.characterise(cells.describe("wg_rxinv_1"), TT, "* header", netlist, tmp_path / "run", session)


def test_cell_whose_tables_never_reach_the_limit_inside_the_index_says_so(netlist, tmp_path):
    """The probe's runs reach 1.5 ns, but the grid's runs, at the same loads, stay under it."""
    probing = {"on": True}

    def transition(load, rises):
        return 0.1 + load * 100 if probing["on"] else 0.1 + load * 50

    class Switching(FakeSession):
        def ask(self, commands, want=()):
            probing["on"] = any("meas tran t_p" in line for line in commands)
            return super().ask(commands, want)

    with pytest.raises(CharacteriseError, match=r"wg_rxinv_1 at tt_025C_1v80: wg_rxinv_1 Y: the slowest transition "
                                                r"is 0\.870 ns at the index end 0\.0154\d* pF, so it never reaches "
                                                r"the 1\.5 ns limit inside its index"):
        arcs.characterise(cells.describe("wg_rxinv_1"), TT, "* header", netlist, tmp_path / "run",
                          Switching(transition))


def test_cell_too_slow_at_the_lightest_load_says_so(netlist, tmp_path):
    session = FakeSession(lambda load, rises: 1.6 + load)
    with pytest.raises(CharacteriseError, match="wg_rxinv_1 at tt_025C_1v80: .* at the lightest load"):
        arcs.characterise(cells.describe("wg_rxinv_1"), TT, "* header", netlist, tmp_path / "run", session)


@pytest.mark.parametrize("dropped", ["d_a0r_2_5", "leak_1", "e_a0f_0_0", "t_p1_0r", "e_p2_0f"])
def test_characterise_fails_on_a_missing_figure(netlist, tmp_path, dropped):
    described = cells.describe("wg_rxinv_1")
    with pytest.raises(CharacteriseError, match=dropped):
        arcs.characterise(described, TT, "* header", netlist, tmp_path / "run", FakeSession(drop=dropped))


def test_unsettled_probe_run_fails(netlist, tmp_path):
    session = FakeSession(values={("e", "p3"): 0.9})
    with pytest.raises(CharacteriseError, match=r"run p3_0r \(A rise, slew 1.5 ns, load 0.008 pF\): Y is at 0.900 V .* not settled"):
        arcs.characterise(cells.describe("wg_rxinv_1"), TT, "* header", netlist, tmp_path / "run", session)


def test_characterise_fails_on_a_missing_netlist(tmp_path):
    described = cells.describe("wg_rxinv_1")
    with pytest.raises(CharacteriseError, match="missing"):
        arcs.characterise(described, TT, "* header", tmp_path / "none.spice", tmp_path, FakeSession())


def test_garbled_ngspice_output_fails(netlist, tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    executable = folder / "ngspice"
    executable.write_text(f"#!{sys.executable}\n" + (ROOT / "tests" / "cases" / "pipe_ngspice.py").read_text())
    executable.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
    monkeypatch.setenv("FAKE_PIPE_VALUE", "failed")
    with pytest.raises(NgspiceError, match="figure 'd_p1_0r' is not a number"):
        arcs.characterise(cells.describe("wg_rxinv_1"), TT, "* header", netlist, tmp_path / "run")


# worst picks

def two_side_states(first, second):
    """Two arcs of one pin whose delays are `first` and `second` everywhere."""
    tables = []
    for side, value in (((("B", 0),), first), ((("B", 1),), second)):
        arc = ArcTables(Arc("A", "Y", side, True))
        for edge in ("rise", "fall"):
            arc.delay[edge] = np.full((7, 7), value)
            arc.transition[edge] = np.full((7, 7), value * 2)
            arc.energy[edge] = np.full((7, 7), value * 3)
        tables.append(arc)
    described = LibertyCell(lookup("wg_rxinv_1"), {"Y": "(!A)"}, LOADS_TO_15FF)
    return Results(described, TT, tables, {}, {}, [])


@pytest.mark.parametrize("first,second", [(0.2, 0.3), (0.3, 0.2)])
def test_slowest_side_state_wins_in_either_order(first, second):
    merged = liberty.worst_per_pin(two_side_states(first, second), "Y")
    assert len(merged) == 1
    assert np.all(merged[0].delay["rise"] == 0.3)
    assert np.all(merged[0].transition["rise"] == pytest.approx(0.6))


def test_merging_leaves_the_results_alone():
    results = two_side_states(0.2, 0.3)
    liberty.worst_per_pin(results, "Y")
    assert np.all(results.arcs[0].delay["rise"] == 0.2)


def test_non_unate_arcs_are_refused():
    results = two_side_states(0.2, 0.3)
    results.arcs[1].arc = Arc("A", "Y", (("B", 1),), False)
    with pytest.raises(ValueError, match="not unate"):
        liberty.worst_per_pin(results, "Y")


# Liberty text

def small_results(corner=TT, loads=LOADS_TO_15FF, slowest=1.6):
    """The inverter with a transition that grows to `slowest` ns at the index end."""
    described = replace(cells.describe("wg_rxinv_1"), loads=loads)
    tables = ArcTables(Arc("A", "Y", (), True))
    for edge in ("rise", "fall"):
        tables.delay[edge] = np.arange(49.0).reshape(7, 7) / 100
        tables.transition[edge] = np.tile(np.linspace(0.1, slowest, 7), (7, 1))
        tables.energy[edge] = np.ones((7, 7)) * 0.001
    return Results(described, corner, [tables], {}, {("A", "rise"): 0.0036, ("A", "fall"): 0.0035},
                   [({"A": 0}, 0.2), ({"A": 1}, 45.0)])


def test_liberty_names_its_generator_and_corner():
    text = liberty.library_text(TT, [small_results()], {"wg_rxinv_1": 5.0048})
    first = text.splitlines()[0]
    assert "wadegate.characterise" in first
    assert 'library ("wg__tt_025C_1v80")' in text
    assert 'voltage_map ("VDDL", 1.2000000000);' in text
    assert "cell_leakage_power : 22.6000000000;" in text
    assert 'when : "!A";' in text and 'input_signal_level : "VDDL";' in text
    assert text.count("{") == text.count("}")


def test_liberty_refuses_a_cell_of_another_corner():
    with pytest.raises(ValueError, match="ss_100C_1v60"):
        liberty.library_text(TT, [small_results(SS)], {"wg_rxinv_1": 5.0048})


def test_liberty_tables_carry_their_own_load_index():
    first = small_results()
    second = small_results(loads=load_index.loads_to(0.004))
    second.cell = replace(second.cell, cell=lookup("wg_rxnor2_1"), functions={"Y": "(!A&!B)"})
    second.arcs.append(ArcTables(Arc("B", "Y", (), True), *(dict(getattr(second.arcs[0], field))
                                                           for field in ("delay", "transition", "energy"))))
    second.capacitance.update({("B", "rise"): 0.0036, ("B", "fall"): 0.0035})
    text = liberty.library_text(TT, [first, second], {"wg_rxinv_1": 5.0048, "wg_rxnor2_1": 6.3})
    for results in (first, second):
        block = text[text.index(f'cell ("{results.cell.name}")'):]
        block = block[:block.index("\n    cell (") if "\n    cell (" in block else len(block)]
        indices = re.findall(r"index_2\(\"([^\"]*)\"\)", block)
        print(results.cell.name, indices[0])
        assert len(indices) == 6 * len(results.arcs)
        assert set(indices) == {", ".join(f"{load:.10f}" for load in results.loads)}
        assert f"max_capacitance : {liberty.number(liberty.max_capacitance(results.arcs[:1], results.loads, 'Y'))}" \
            in block
    # template loads only size the tables, which each carry their own
    for name in ('lu_table_template ("wg_delay")', 'power_lut_template ("wg_power")'):
        template = text[text.index(name):]
        template = template[:template.index("}")]
        [loads] = re.findall(r"index_2\(\"([^\"]*)\"\)", template)
        assert len(loads.split(",")) == 7 and loads not in indices


def test_writer_refuses_an_output_whose_index_ends_before_its_max_capacitance():
    with pytest.raises(ValueError, match="wg_rxinv_1 Y: the slowest transition is 1.490 ns at the index end "
                                         "0.015 pF, so it never reaches the 1.5 ns limit inside its index"):
        liberty.library_text(TT, [small_results(slowest=1.49)], {"wg_rxinv_1": 5.0048})


def test_writer_takes_an_output_that_reaches_the_limit_at_its_index_end():
    text = liberty.library_text(TT, [small_results(slowest=1.5)], {"wg_rxinv_1": 5.0048})
    assert f"max_capacitance : {liberty.number(0.015)};" in text


def test_writer_refuses_tables_that_do_not_fit_their_index():
    results = small_results()
    results.cell = replace(results.cell, loads=results.loads[:6])
    with pytest.raises(ValueError, match="wg_rxinv_1 Y: the tables have 7 load columns but the index has 6"):
        liberty.library_text(TT, [results], {"wg_rxinv_1": 5.0048})
    with pytest.raises(ValueError, match=r"a cell_rise table of \(7, 7\) values does not fit its indices of \(7, 6\)"):
        liberty.Writer().table("cell_rise", "wg_delay", np.ones((7, 7)), cells.SLEWS, results.loads)


def test_liberty_tables_keep_slew_rows():
    text = liberty.library_text(TT, [small_results()], {"wg_rxinv_1": 5.0048})
    start = text.index('cell_rise ("wg_delay")')
    opening = text.index("values(", start)
    values = text[opening:text.index(");", opening)]
    assert values.splitlines()[1].strip().startswith('"0.0700000000, 0.0800000000')


NESTED = r"""cell ("wg_test") {
    area : 2.5000000000;
    pin ("Y") {
        cell_rise ("wg_delay") {
            index_1("0.0100000000, 0.5000000000");
            index_2("0.0010000000, 0.0020000000");
            values("1.0000000000, 2.0000000000", \
                "3.0000000000, 4.0000000000");
        }
    }
    dont_use : true;
}"""


def test_writer_indents_each_nested_group_one_step():
    out = liberty.Writer()
    out.open('cell ("wg_test")')
    out.attribute("area", 2.5)
    out.open('pin ("Y")')
    out.table("cell_rise", "wg_delay", [[1.0, 2.0], [3.0, 4.0]], (0.01, 0.5), (0.001, 0.002))
    out.close()
    out.attribute("dont_use", "true")
    out.close()
    print("\n".join(out.lines))
    assert "\n".join(out.lines) == NESTED and out.depth == 0


# worst side state of capacitance and quiet energy

def three_input_cell(logic):
    bench = Cell("wg_test_three", receivers=("A", "B", "C"), outputs=("Y",), logic=combinational(logic))
    return LibertyCell(bench, {"Y": "(!A&!B&!C)"})


@pytest.mark.parametrize("first,second", [(-4e-15, -6e-15), (-6e-15, -4e-15)])
def test_capacitance_takes_the_larger_side_state_in_either_order(first, second, tmp_path):
    xor = three_input_cell(lambda v: {"Y": v["A"] ^ v["B"] ^ v["C"]})
    assert [arc.pin for arc in xor.arcs()][:4] == ["A"] * 4
    netlist = tmp_path / "wg_test_three.spice"
    netlist.write_text(".subckt wg_test_three A B C VGND VNB VPB VPWR Y\n.ends\n")
    values = {("qi", "a0r"): first, ("qi", "a1r"): second}
    results = arcs.characterise(xor, TT, "* header", netlist, tmp_path / "run", FakeSession(values=values))
    assert results.capacitance[("A", "rise")] == pytest.approx(6e-15 / 1.2 * 1e12)


@pytest.mark.parametrize("first,second", [(-2e-15, -3e-15), (-3e-15, -2e-15)])
def test_quiet_energy_takes_the_larger_side_state_in_either_order(first, second, tmp_path):
    nor = three_input_cell(lambda v: {"Y": 1 - (v["A"] | v["B"] | v["C"])})
    pins = [(edge.pin, dict(edge.side)) for edge in nor.quiet_edges()]
    assert pins[:3] == [("A", {"B": 0, "C": 1}), ("A", {"B": 1, "C": 0}), ("A", {"B": 1, "C": 1})]
    netlist = tmp_path / "wg_test_three.spice"
    netlist.write_text(".subckt wg_test_three A B C VGND VNB VPB VPWR Y\n.ends\n")
    values = {("q", "q0r"): first, ("q", "q1r"): second, ("q", "q2r"): -1e-15}
    results = arcs.characterise(nor, TT, "* header", netlist, tmp_path / "run", FakeSession(values=values, leak=0.0))
    assert results.quiet[("A", "rise")] == pytest.approx(np.full(7, 3e-15 * 1.8e12))


def test_library_names_its_device_models():
    lines = liberty.library_text(TT, [small_results()], {"wg_rxinv_1": 5.0}).splitlines()
    print(lines[1])
    assert lines[0].startswith("/* Generated by wadegate.characterise")
    assert "libs.tech/combined" in lines[1] and "libs.tech/ngspice" in lines[1] and lines[1].endswith("*/")
    assert lines[2].startswith('library ("wg__tt_025C_1v80")')


# energy moves between two characterisations

def energy_results(moves=(), drop=None):
    """wg_rxnor2_1 with made-up energies, each listed entry scaled by 1 plus its percent."""
    described = replace(cells.describe("wg_rxnor2_1"), loads=LOADS_TO_15FF)
    tables = [ArcTables(arc, energy={"rise": np.full((7, 7), 1e-3), "fall": np.full((7, 7), -2e-3)})
              for arc in described.arcs()]
    quiet = {("A", "rise"): np.full(7, -3e-3), ("A", "fall"): np.full(7, 4e-3)}
    for where, index, percent in moves:
        table = quiet[where] if where in quiet else tables[where[0]].energy[where[1]]
        table[index] *= 1 + percent / 100
    if drop is not None:
        del tables[drop[0]].energy[drop[1]]
    return Results(described, TT, tables, quiet, {}, [])


@pytest.mark.parametrize("percent", [1.9, -1.9])
def test_energy_move_just_inside_the_limit_passes(percent):
    worst, where = arcs.largest_energy_move(energy_results(), energy_results([((1, "fall"), (2, 3), percent)]), 2)
    print(worst, where)
    assert worst == pytest.approx(1.9) and where == "B A=0 to Y fall, slew 2 load 3"


@pytest.mark.parametrize("moves", [
    [((0, "rise"), (0, 0), 2.1)],
    [((0, "fall"), (6, 6), -2.1)],
    [(("A", "rise"), 4, 2.1)],
])
def test_energy_move_just_past_the_limit_fails(moves):
    with pytest.raises(CharacteriseError, match="past the 2% limit"):
        arcs.largest_energy_move(energy_results(), energy_results(moves), 2)


@pytest.mark.parametrize("first,second", [(1.0, 1.5), (1.5, 1.0)])
def test_energy_move_picks_the_worst_entry_in_either_order(first, second):
    moves = [((0, "rise"), (1, 1), first), ((1, "rise"), (1, 1), second)]
    worst, where = arcs.largest_energy_move(energy_results(), energy_results(moves), 2)
    assert worst == pytest.approx(1.5)
    assert where == ("A B=0 to Y rise, slew 1 load 1" if first > second else "B A=0 to Y rise, slew 1 load 1")


@pytest.mark.parametrize("first,second", [(1.9, 2.1), (2.1, 1.9)])
def test_energy_move_past_the_limit_is_named_in_either_order(first, second):
    moves = [(("A", "fall"), 2, first), (("A", "rise"), 2, second)]
    expected = "quiet A fall, slew 2" if first > second else "quiet A rise, slew 2"
    with pytest.raises(CharacteriseError, match=f"energy {expected} moves 2.10%"):
        arcs.largest_energy_move(energy_results(), energy_results(moves), 2)


@pytest.mark.parametrize("before,after", [(None, (1, "fall")), ((0, "rise"), None)])
def test_energy_move_with_a_missing_table_fails(before, after):
    with pytest.raises(CharacteriseError, match="49 energy entries are in only one"):
        arcs.largest_energy_move(energy_results(drop=before), energy_results(drop=after), 2)


def test_energy_move_of_a_garbled_entry_fails():
    garbled = energy_results()
    garbled.quiet[("A", "rise")][0] = -np.inf
    with pytest.raises(CharacteriseError, match="not two numbers"):
        arcs.largest_energy_move(energy_results(), garbled, 2)


def test_energy_move_without_entries_fails():
    empty = energy_results()
    empty.arcs, empty.quiet = [], {}
    with pytest.raises(CharacteriseError, match="no energy entries"):
        arcs.largest_energy_move(empty, empty, 2)
