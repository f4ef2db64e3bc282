"""Timing run of a routed block"""

from pathlib import Path

import pytest

from wadegate.block import timing

CASES = Path(__file__).parent / "cases" / "timing"
LIBERTY = CASES / "cells.lib"
NETLIST = CASES / "block.v"
SPEF = CASES / "block.spef"


def run(tmp_path, sdc="good.sdc", netlist=NETLIST, spef=SPEF, libraries=(LIBERTY,)):
    sta = timing.check_inputs(netlist, spef, CASES / sdc, [("case", libraries)])
    return timing.run_corner(sta, "case", [str(path) for path in libraries], netlist, "tblock",
                             CASES / sdc, spef, tmp_path / "case")


def variant(tmp_path, old, new):
    """The test block with one line changed."""
    text = NETLIST.read_text()
    assert old in text
    path = tmp_path / "variant.v"
    path.write_text(text.replace(old, new))
    return path


def slack(corner, min_max, pin):
    [item] = [item for item in corner.timed if item.min_max == min_max and item.pin == pin]
    return item.slack


# figures worked by hand from the fixed delays of cells.lib
def test_good_block_passes_with_figures_by_hand(tmp_path):
    corner = run(tmp_path)
    print("\n".join(timing.report([corner])))
    assert corner.failures() == []

    # Y: period 10 less output delay 1, input delay 1 and tbuf 1
    assert slack(corner, "max", "Y") == pytest.approx(7.0, abs=1e-4)
    # Q: GCLK at 0.3 plus G to Q 0.4, against an output delay of 1
    assert slack(corner, "min", "Q") == pytest.approx(1.7, abs=1e-4)
    assert corner.worst("min").pin == "Q"

    # D arrives at 2.0, the latch opens at 0.3, pulse 5.0 less setup 0.2
    worst = corner.worst("max")
    assert (worst.pin, worst.slack, worst.latch) == ("u_lat/D", 0.0, True)
    other = corner.worst("max", latches=False)
    # Q: D at 2.0 plus D to Q 0.5, against 10 less an output delay of 1
    assert (other.pin, other.slack) == ("Q", pytest.approx(6.5, abs=1e-4))
    assert "outside latches    6.5000 ns at Q" in "\n".join(timing.report([corner]))
    # enable: next CLK edge at 10 less setup 0.15, against 1.0 + 1.0
    assert slack(corner, "max", "u_icg/GATE") == pytest.approx(7.85, abs=1e-4)
    [borrow] = corner.borrows
    assert (borrow.pin, borrow.actual, borrow.most) == ("u_lat/D", pytest.approx(1.7), pytest.approx(4.8))
    assert borrow.margin == pytest.approx(3.1)

    # u_a/Y: 0.1 ns + 20 ns/pF x (10 fF load + 1 fF wire)
    transition = corner.worst_limit("max_transition")
    assert (transition.pin, transition.value, transition.limit) == ("u_a/Y", pytest.approx(0.32), 1.5)
    capacitance = corner.worst_limit("max_capacitance")
    assert (capacitance.pin, capacitance.value) == ("u_a/Y", pytest.approx(0.011))

    # every endpoint and check pin timed both ways
    checked = sorted({item.pin for item in corner.timed if item.check_pin})
    assert checked == ["u_icg/GATE", "u_lat/D"]
    assert len(corner.timed) == 10


@pytest.mark.parametrize("sdc, kind, pin, figure", [
    ("setup_yz.sdc", "max", "Z", -2.0),
    ("setup_zy.sdc", "max", "Y", -2.0),
    ("hold_yz.sdc", "min", "Z", -2.0),
    ("hold_zy.sdc", "min", "Y", -2.0),
])
def test_worst_path_violation_is_named_in_either_order(tmp_path, sdc, kind, pin, figure):
    corner = run(tmp_path, sdc)
    worst = corner.worst(kind)
    assert (worst.pin, worst.slack) == (pin, pytest.approx(figure, abs=1e-4))
    check = timing.CHECKS[kind]
    failures = corner.failures()
    assert f"{check} violated at {pin}: slack -2.0000 ns" in failures
    assert sum(1 for failure in failures if failure.startswith(f"{check} violated")) == 2
    report = timing.report([corner])
    assert f"worst slack   -2.0000 ns at {pin} " in "\n".join(report)
    assert report[-1] == "timing FAIL at case"


@pytest.mark.parametrize("sdc, kind, pin, figure", [
    ("transition_ab.sdc", "max_transition", "u_b/A", 2.0),
    ("transition_ba.sdc", "max_transition", "u_a/A", 2.0),
    ("capacitance_yz.sdc", "max_capacitance", "u_b/Y", 0.066),
    ("capacitance_zy.sdc", "max_capacitance", "u_a/Y", 0.066),
])
def test_worst_limit_violation_is_named_in_either_order(tmp_path, sdc, kind, pin, figure):
    corner = run(tmp_path, sdc)
    worst = corner.worst_limit(kind)
    assert (worst.pin, worst.value) == (pin, pytest.approx(figure, abs=1e-4))
    violated = [failure for failure in corner.failures() if failure.startswith(f"{kind} violated")]
    assert len(violated) == 2 and violated[0].startswith(f"{kind} violated at {pin}")


def test_missing_input_delay_on_clock_gate_enable_fails(tmp_path):
    corner = run(tmp_path, "no_input_delay.sdc")
    failures = corner.failures()
    assert "1 input port missing set_input_delay: E" in failures
    assert "clock-gate enable u_icg/GATE is reached by no timed setup path" in failures
    assert "clock-gate enable u_icg/GATE is reached by no timed hold path" in failures


# the block's own constraints on the latch array's ports
BLOCK_SDC = Path(__file__).resolve().parent.parent / "block" / "constraint.sdc"
WE0_DELAY = "set_input_delay  [expr {$period * 0.2}] -clock clk [get_ports WE0]\n"


def latch_group_liberty(tmp_path):
    """cells.lib with the clock gate's state held in a latch group, as the library's writer puts it."""
    text = LIBERTY.read_text()
    statetable = """    statetable ("CLK GATE", "IQ") {
      table : "L L : - : L, L H : - : H, H - : - : N";
    }
    pin (IQ) { direction : internal; internal_node : "IQ"; }
"""
    assert statetable in text and 'state_function : "CLK & IQ";' in text
    text = text.replace(statetable, '    latch (IQ, IQN) { enable : "!CLK"; data_in : "GATE"; }\n')
    path = tmp_path / "latch_group.lib"
    path.write_text(text.replace('state_function : "CLK & IQ";', 'function : "CLK & IQ";'))
    return path


def run_array(tmp_path, drop=None, liberty=LIBERTY):
    """The stand-in array under block/constraint.sdc, its clock propagated as the flow leaves it."""
    text = BLOCK_SDC.read_text()
    if drop is not None:
        assert text.count(drop) == 1
        text = text.replace(drop, "")
    sdc = tmp_path / "array.sdc"
    sdc.write_text(text + "set_propagated_clock [get_clocks clk]\n")
    netlist, spef = CASES / "array.v", CASES / "array.spef"
    sta = timing.check_inputs(netlist, spef, sdc, [("case", [liberty])])
    corner = timing.run_corner(sta, "case", [str(liberty)], netlist, "wg_latch_array", sdc, spef,
                               tmp_path / "array")
    print("\n".join(timing.report([corner])))
    return corner


@pytest.mark.parametrize("form", ["statetable", "latch group"])
def test_block_constraints_time_the_enable_by_hand(tmp_path, form):
    corner = run_array(tmp_path, liberty=LIBERTY if form == "statetable" else latch_group_liberty(tmp_path))
    assert corner.failures() == []
    assert corner.enables == ["u_cg0/GATE"]

    # WE0 at 2.0, against the next CLK rise at 10 less the setup of 0.15
    assert slack(corner, "max", "u_cg0/GATE") == pytest.approx(7.85, abs=1e-4)
    # WE0 at 2.0, against the same CLK rise at 0 plus the hold of 0.05
    assert slack(corner, "min", "u_cg0/GATE") == pytest.approx(1.95, abs=1e-4)
    # GCLK at 0.3 plus G to Q 0.4, against an output delay of 2
    assert slack(corner, "min", "WQ0[5]") == pytest.approx(2.7, abs=1e-4)
    # WD at 2.0 plus D to Q 0.5, against 10 less an output delay of 2
    assert slack(corner, "max", "WQ0[5]") == pytest.approx(5.5, abs=1e-4)
    assert len(corner.borrows) == 8

    text = "\n".join(timing.report([corner]))
    assert "clock-gate enable u_cg0/GATE: setup slack 7.8500 ns, hold slack 1.9500 ns" in text
    assert "rising clock gating-check end-point clocked by clk" in text
    assert "library setup time" in text and "library hold time" in text


@pytest.mark.parametrize("form", ["statetable", "latch group"])
def test_block_constraints_without_we0_input_delay_fail(tmp_path, form):
    liberty = LIBERTY if form == "statetable" else latch_group_liberty(tmp_path)
    corner = run_array(tmp_path, drop=WE0_DELAY, liberty=liberty)
    failures = corner.failures()
    assert "1 input port missing set_input_delay: WE0" in failures
    assert "clock-gate enable u_cg0/GATE is reached by no timed setup path" in failures
    assert "clock-gate enable u_cg0/GATE is reached by no timed hold path" in failures
    assert timing.report([corner])[-1] == "timing FAIL at case"


def test_missing_output_delay_fails(tmp_path):
    failures = run(tmp_path, "no_output_delay.sdc").failures()
    assert "1 unconstrained endpoint: Z" in failures
    assert "endpoint Z has no timed setup path" in failures


def test_latch_cut_by_false_path_fails(tmp_path):
    # check_setup says nothing here, so only the check-pin list catches it
    corner = run(tmp_path, "false_path_d.sdc")
    assert corner.gaps == []
    assert corner.failures() == [
        "latch D u_lat/D is reached by no timed setup path",
        "latch D u_lat/D is reached by no timed hold path"]


def test_missing_clock_fails(tmp_path):
    failures = run(tmp_path, "no_clock.sdc").failures()
    assert "1 unclocked register/latch pin: u_lat/G" in failures


def test_garbled_spef_fails(tmp_path):
    failures = run(tmp_path, spef=CASES / "garbled.spef").failures()
    assert any(failure.startswith("OpenSTA stopped:") and "garbled.spef" in failure for failure in failures)
    assert "the run ended before its last report" in failures


def test_unknown_cell_fails(tmp_path):
    netlist = variant(tmp_path, "tbuf u_b (.A(B), .Y(Z));", "tnand u_b (.A(B), .B(A), .Y(Z));")
    failures = run(tmp_path, netlist=netlist).failures()
    assert any("module tnand not found" in failure for failure in failures)


def test_missing_liberty_is_refused(tmp_path):
    with pytest.raises(timing.TimingError, match="nokit.lib: Liberty of corner case not found"):
        run(tmp_path, libraries=(LIBERTY, CASES / "nokit.lib"))


@pytest.mark.parametrize("name, label", [("netlist", "netlist"), ("spef", "SPEF"), ("sdc", "SDC")])
def test_missing_view_is_refused(tmp_path, name, label):
    views = {"netlist": NETLIST, "spef": SPEF, "sdc": CASES / "good.sdc"}
    views[name] = tmp_path / "absent"
    with pytest.raises(timing.TimingError, match=f"absent: {label} not found"):
        timing.check_inputs(views["netlist"], views["spef"], views["sdc"], [("case", [LIBERTY])])


def test_missing_sta_is_refused(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(timing.TimingError, match="missing tool: sta"):
        timing.check_inputs(NETLIST, SPEF, CASES / "good.sdc", [("case", [LIBERTY])])


@pytest.mark.parametrize("corners, message", [
    ([], "no corner given"),
    ([("tt", [LIBERTY]), ("tt", [LIBERTY])], "a corner is given twice"),
    ([("tt", [])], "corner tt has no Liberty file"),
])
def test_bad_corner_list_is_refused(corners, message):
    with pytest.raises(timing.TimingError, match=message):
        timing.check_inputs(NETLIST, SPEF, CASES / "good.sdc", corners)


def test_command_writes_report_and_passes(tmp_path):
    report = tmp_path / "timing.rpt"
    code = timing.main(["--netlist", str(NETLIST), "--spef", str(SPEF), "--sdc", str(CASES / "good.sdc"),
                        "--top", "tblock", "--corner", "one", str(LIBERTY), "--corner", "two", str(LIBERTY),
                        "--report", str(report), "--work", str(tmp_path / "work")])
    assert code == 0
    text = report.read_text()
    assert "corner one" in text and "corner two" in text
    assert text.splitlines()[-1].startswith("timing PASS at one, two")
    assert not (tmp_path / "timing.rpt.part").exists()


def test_command_takes_a_relative_run_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    code = timing.main(["--netlist", str(NETLIST), "--spef", str(SPEF), "--sdc", str(CASES / "good.sdc"),
                        "--top", "tblock", "--corner", "one", str(LIBERTY), "--work", "work"])
    assert code == 0
    assert (tmp_path / "work" / "one" / "sta.out").is_file()


def test_command_that_cannot_start_leaves_no_report(tmp_path):
    report = tmp_path / "timing.rpt"
    report.write_text("stale\n")
    code = timing.main(["--netlist", str(NETLIST), "--spef", str(SPEF), "--sdc", str(CASES / "good.sdc"),
                        "--top", "tblock", "--corner", "one", str(CASES / "nokit.lib"), "--report", str(report)])
    assert code == 2
    assert not report.exists()


def test_command_fails_on_one_failing_corner(tmp_path):
    code = timing.main(["--netlist", str(NETLIST), "--spef", str(SPEF), "--sdc", str(CASES / "setup_yz.sdc"),
                        "--top", "tblock", "--corner", "one", str(LIBERTY)])
    assert code == 1


# the reader, on lines written here
GOOD_LINES = [
    "wg-timing begin gaps",
    "wg-timing end gaps",
    "wg-timing path max Y 1.000000e-09 0 0",
    "wg-timing path min Y 0.000000e+00 0 0",
    "wg-timing begin max_transition",
    "| max slew",
    "| ",
    "| Pin      Limit      Slew     Slack",
    "| ---------------------------------",
    "| u_a/Y  1.500000  1.500000  0.000000 (MET)",
    "wg-timing end max_transition",
    "wg-timing begin max_capacitance",
    "| max capacitance",
    "| ",
    "| Pin      Limit       Cap     Slack",
    "| ---------------------------------",
    "| u_a/Y  0.050000  0.050000  0.000000 (MET)",
    "wg-timing end max_capacitance",
    "wg-timing done",
]


def replaced(old, new):
    return [new if line == old else line for line in GOOD_LINES]


def test_reader_passes_figures_on_their_limits():
    corner = timing.parse("case", GOOD_LINES)
    assert corner.failures() == []
    assert corner.worst("min").slack == 0.0


@pytest.mark.parametrize("old, new, failure", [
    ("wg-timing path min Y 0.000000e+00 0 0", "wg-timing path min Y -1.000000e-15 0 0",
     "hold violated at Y: slack -0.0000 ns"),
    ("| u_a/Y  1.500000  1.500000  0.000000 (MET)", "| u_a/Y  1.500000  1.500001  -0.000001 (VIOLATED)",
     "max_transition violated at u_a/Y: 1.5000 ns of 1.5000 ns"),
    ("| u_a/Y  0.050000  0.050000  0.000000 (MET)", "| u_a/Y  0.050000  0.050001  -0.000001 (VIOLATED)",
     "max_capacitance violated at u_a/Y: 50.00 fF of 50.00 fF"),
])
def test_reader_fails_just_past_each_limit(old, new, failure):
    assert timing.parse("case", replaced(old, new)).failures() == [failure]


@pytest.mark.parametrize("lines, failure", [
    (GOOD_LINES[:-1], "the run ended before its last report"),
    (GOOD_LINES[:3] + ["Warning: something else"] + GOOD_LINES[3:], "line 4 is not read: 'Warning: something else'"),
    (replaced("wg-timing path max Y 1.000000e-09 0 0", "wg-timing path max Y fast 0 0"),
     "line 3 is not read: 'wg-timing path max Y fast 0 0'"),
    (replaced("wg-timing path max Y 1.000000e-09 0 0", "wg-timing path max Y 1.0e-09 0"),
     "line 3 is not read: 'wg-timing path max Y 1.0e-09 0'"),
    (replaced("| u_a/Y  1.500000  1.500000  0.000000 (MET)", "| u_a/Y  1.500000  1.500000"),
     "max_transition line is not read: 'u_a/Y  1.500000  1.500000'"),
    (replaced("| u_a/Y  1.500000  1.500000  0.000000 (MET)", "| u_a/Y  1.500000  1.600000  -0.100000 (MET)"),
     "max_transition line has slack -0.100000 but says MET: 'u_a/Y  1.500000  1.600000  -0.100000 (MET)'"),
    (replaced("| max slew", "| min slew"), "the max_transition report has no max slew table"),
    (replaced("wg-timing end max_capacitance", "wg-timing end other"), "section max_capacitance is not closed"),
    ([line for line in GOOD_LINES if "max_capacitance" not in line and "capacitance" not in line
      and "Cap" not in line and "0.050000" not in line],
     "the max_capacitance report is missing"),
    (GOOD_LINES[:1] + ["| Warning: There are 2 odd things."] + GOOD_LINES[1:], "2 odd things"),
    (GOOD_LINES[:1] + ["| something else"] + GOOD_LINES[1:], "check_setup line is not read: 'something else'"),
    (GOOD_LINES[:-1] + ["wg-timing error Error: 1 bad"] + GOOD_LINES[-1:], "OpenSTA stopped: Error: 1 bad"),
    (GOOD_LINES + ["wg-timing path max Z 1.0e-09 0 0"], "line 20 is not read: 'wg-timing path max Z 1.0e-09 0 0'"),
])
def test_reader_fails_on_garbled_or_missing_lines(lines, failure):
    assert failure in timing.parse("case", lines).failures()


def test_reader_fails_without_timed_paths():
    lines = [line for line in GOOD_LINES if " path " not in line]
    assert timing.parse("case", lines).failures() == ["no setup path is timed", "no hold path is timed"]


def test_reader_fails_on_empty_limit_report():
    lines = [line for line in GOOD_LINES if "u_a/Y" not in line]
    lines = [line for line in lines if not line.startswith("| ")]
    failures = timing.parse("case", lines).failures()
    assert "no pin has a max_transition limit" in failures
    assert "no pin has a max_capacitance limit" in failures


BORROW = [
    "wg-timing path max u_lat/D 0.000000e+00 1 1",
    "wg-timing begin borrow u_lat/D",
    "| max time borrow                         4.800000",
    "| actual time borrow                      1.700000",
    "wg-timing end borrow u_lat/D",
    "wg-timing path min u_lat/D 1.000000e-09 0 1",
]


def test_reader_takes_borrowing_margin():
    corner = timing.parse("case", BORROW + GOOD_LINES)
    assert corner.failures() == []
    assert corner.least_margin().margin == pytest.approx(3.1)


@pytest.mark.parametrize("drop", ["max time borrow", "actual time borrow", "begin borrow"])
def test_reader_fails_on_latch_without_borrowing_figures(drop):
    lines = [line for line in BORROW if drop not in line]
    if drop == "begin borrow":
        lines = [line for line in lines if "end borrow" not in line]
    failures = timing.parse("case", lines + GOOD_LINES).failures()
    assert any("u_lat/D" in failure and "borrow" in failure for failure in failures)


ENABLE = [
    "wg-timing enable u_icg/GATE",
    "wg-timing path max u_icg/GATE 7.850000e-09 0 1",
    "wg-timing path min u_icg/GATE 1.950000e-09 0 1",
    "wg-timing begin enable u_icg/GATE",
    "|                                  7.8500   slack (MET)",
    "|                                  1.9500   slack (MET)",
    "wg-timing end enable u_icg/GATE",
]


def test_reader_takes_enable_slacks():
    corner = timing.parse("case", ENABLE + GOOD_LINES)
    assert corner.failures() == []
    assert corner.slack("max", "u_icg/GATE") == pytest.approx(7.85)
    assert corner.slack("min", "u_icg/GATE") == pytest.approx(1.95)
    assert "  clock-gate enable u_icg/GATE: setup slack 7.8500 ns, hold slack 1.9500 ns" in timing.report([corner])


@pytest.mark.parametrize("lines, failure", [
    (ENABLE[:3], "clock-gate enable u_icg/GATE has no path report"),
    (ENABLE[:5] + ENABLE[6:], "the path report of clock-gate enable u_icg/GATE gives 1 slacks, not 2"),
    (ENABLE[:1], "clock-gate enable u_icg/GATE is not among the check pins"),
    (ENABLE[1:], "path report of u_icg/GATE, which is no clock-gate enable"),
    (ENABLE[:2] + ["wg-timing path min u_icg/GATE none 0 1"] + ENABLE[3:],
     "clock-gate enable u_icg/GATE is reached by no timed hold path"),
    (ENABLE[:4] + [ENABLE[5], ENABLE[4]] + ENABLE[6:],
     "the setup path report of clock-gate enable u_icg/GATE gives slack 1.9500 ns against 7.8500 ns"),
    (ENABLE[:5] + ["|                                  1.9501   slack (MET)"] + ENABLE[6:],
     "the hold path report of clock-gate enable u_icg/GATE gives slack 1.9501 ns against 1.9500 ns"),
    (ENABLE[:1] + ["wg-timing path max u_icg/GATE -1.000000e-15 0 1"] + ENABLE[2:],
     "setup violated at u_icg/GATE: slack -0.0000 ns"),
    (ENABLE[:2] + ["wg-timing path min u_icg/GATE -1.000000e-15 0 1"] + ENABLE[3:],
     "hold violated at u_icg/GATE: slack -0.0000 ns"),
])
def test_reader_fails_on_enable_without_its_figures(lines, failure):
    assert failure in timing.parse("case", lines + GOOD_LINES).failures()


def test_reader_fails_on_latch_check_without_a_path():
    lines = ["wg-timing path max u_lat/D none 1 1"] + GOOD_LINES
    assert "line 1 is not read: 'wg-timing path max u_lat/D none 1 1'" in timing.parse("case", lines).failures()


@pytest.mark.parametrize("first, second", [(("A", "2.0"), ("B", "1.0")), (("A", "1.0"), ("B", "2.0"))])
def test_least_borrowing_margin_in_either_order(first, second):
    lines = []
    for pin, actual in (first, second):
        lines += [f"wg-timing path max {pin} 0.000000e+00 1 1",
                  f"wg-timing begin borrow {pin}",
                  "| max time borrow 4.0",
                  f"| actual time borrow {actual}",
                  f"wg-timing end borrow {pin}"]
    corner = timing.parse("case", lines + GOOD_LINES)
    least = corner.least_margin()
    assert (least.margin, least.actual) == (2.0, 2.0)
    assert least.pin == (first if first[1] == "2.0" else second)[0]


def test_unloaded_output_pin_needs_no_path(tmp_path):
    # a spare half-adder output or a CTS dummy load drives nothing
    netlist = variant(tmp_path, "tbuf u_b (.A(B), .Y(Z));", "tbuf u_b (.A(B), .Y(Z));\n  tbuf u_spare (.A(B), .Y());")
    corner = run(tmp_path, netlist=netlist)
    assert corner.failures() == []
    assert "u_spare/Y" not in {item.pin for item in corner.timed}
