"""Clock-gate glitch bench tests"""

import shutil
import subprocess
from pathlib import Path

import pytest

from wadegate.benches import BenchError, Corner, main
from wadegate.benches.cells import lookup
from wadegate.benches.glitch import (HALF_PERIOD, MIN_CLEARANCE, SETTLE, Window, count, deck,
                                     events, labels, measure, plan)
from wadegate.characterise import corners
from wadegate.ngspice import run_deck

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "cells" / "icgrx" / "wg_icgrx_1.spice"
WRONG_PHASE = ROOT / "tests" / "faults" / "icg_latch_wrong_phase.patch"
PORTS = "CLK GATE VGND VNB VPB VPWR GCLK"

CELL = lookup("wg_icgrx_1")
VDD = 1.8


@pytest.fixture
def corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt wg_icgrx_1 {PORTS}\n.ends\n")
    return Corner(name="tt_025C_1v80", vdd=VDD, vddl=1.2, temp=25, header=header,
                  netlist=netlist, run_dir=tmp_path / "run")


# plan

def test_windows_follow_the_logic_model(corner):
    bench = plan(CELL, corner)
    for window in bench.windows:
        print(window.describe())
    clock_edges = [when for when, kind in events() if kind == "clock"]
    for window in bench.windows:
        high = any(edge <= window.start < edge + HALF_PERIOD for edge in clock_edges[::2])
        if not high:
            assert window.level == 0
    # stored 1 in the first high phase, stored 0 in the second
    first, second = (HALF_PERIOD * phase for phase in (1, 3))
    assert [window.level for window in bench.windows
            if first <= window.start < first + HALF_PERIOD] == [1] * 5
    assert [window.level for window in bench.windows
            if second <= window.start < second + HALF_PERIOD] == [0] * 5


def test_enable_toggles_in_every_kind_of_phase(corner):
    bench = plan(CELL, corner)
    toggles = {}
    for window in bench.windows:
        if window.after.startswith("GATE"):
            phase = int(window.start // HALF_PERIOD)
            clock = phase % 2
            toggles.setdefault((clock, window.level), []).append(window.start)
    print(toggles)
    assert len(toggles[(1, 1)]) >= 3 and len(toggles[(1, 0)]) >= 3 and len(toggles[(0, 0)]) >= 3


def test_settling_skipped_only_after_clock_edges(corner):
    bench = plan(CELL, corner)
    edges = {round(when * 1e12): kind for when, kind in events()}
    for window, following in zip(bench.windows, bench.windows[1:]):
        kind = edges[round(window.end * 1e12)]
        gap = following.start - window.end
        assert gap == pytest.approx(SETTLE if kind == "clock" else 0.0, abs=1e-15)
    assert SETTLE == 1e-9


def test_toggles_clear_the_clock_edges():
    found = events()
    clocks = [0.0] + [when for when, kind in found if kind == "clock"] + [9 * HALF_PERIOD]
    for when, kind in found:
        if kind == "enable":
            assert min(abs(when - edge) for edge in clocks) >= MIN_CLEARANCE * (1 - 1e-9)


def test_toggle_near_a_clock_edge_is_refused(corner):
    with pytest.raises(BenchError, match="from a CLK edge, closer than 3.0 ns"):
        plan(CELL, corner, phases=((0, 0), (1, 5)), half_period=15e-9)
    plan(CELL, corner, phases=((0, 0), (1, 4)), half_period=15e-9)


def test_deck_measures_each_window_both_ways(corner):
    bench = plan(CELL, corner)
    text, want = deck(CELL, PORTS.split(), corner, bench)
    print(text)
    assert "xdut clk gate 0 0 vpwr vpwr gclk wg_icgrx_1" in text
    assert ".meas tran high0 max v(gclk) from=0 to=1.5e-08" in text
    assert ".meas tran low1 min v(gclk) from=1.6e-08 to=1.8e-08" in text
    assert len(want) == 2 * len(bench.windows)


# counting

def window(level, index=1):
    return Window(index * 1e-9, (index + 1) * 1e-9, level, "a test edge")


def figures_for(windows, strays):
    """Stand-in ngspice figures: each window at its rail, with the given (high, low) overrides."""
    values = {}
    for index, each in enumerate(windows):
        high, low = strays.get(index, (each.level * VDD, each.level * VDD))
        values[labels(index)[0]], values[labels(index)[1]] = high, low
    return values


@pytest.mark.parametrize("level, high, low, glitch", [
    (0, 0.179, 0.0, False), (0, 0.181, 0.0, True),
    (1, 1.8, 1.621, False), (1, 1.8, 1.619, True),
    (0, 0.0, -0.181, True), (1, 1.981, 1.8, True),
])
def test_threshold_on_each_side(level, high, low, glitch):
    windows = [window(0, 0), window(level)]
    found, largest = count(windows, figures_for(windows, {1: (high, low)}), VDD)
    print(found, largest)
    assert bool(found) is glitch
    assert largest[0] == 1


def test_every_glitch_is_counted():
    windows = [window(0, 0), window(1, 1), window(0, 2), window(1, 3), window(0, 4)]
    values = figures_for(windows, {1: (1.8, 0.9), 2: (1.2, 0.0), 4: (0.5, 0.0)})
    found, _ = count(windows, values, VDD)
    assert [index for index, _ in found] == [1, 2, 4]


@pytest.mark.parametrize("first, second", [(0.5, 0.3), (0.3, 0.5)])
def test_largest_excursion_in_either_order(first, second):
    windows = [window(0, 0), window(0, 1), window(1, 2)]
    values = figures_for(windows, {1: (first, 0.0), 2: (VDD, VDD - second)})
    found, largest = count(windows, values, VDD)
    assert len(found) == 2
    assert largest == (1 if first > second else 2, pytest.approx(0.5))


def test_unsettled_start_fails():
    windows = [window(0, 0), window(1)]
    with pytest.raises(BenchError, match="does not start settled"):
        count(windows, figures_for(windows, {0: (0.9, 0.0)}), VDD)


def test_missing_measure_fails():
    windows = [window(0, 0), window(1)]
    values = figures_for(windows, {})
    del values["low1"]
    with pytest.raises(BenchError, match="ngspice printed no low1 for window 1"):
        count(windows, values, VDD)


def test_measure_with_a_stand_in_runner(corner):
    def runner(text, run_dir, want, name):
        bench = plan(CELL, corner)
        values = figures_for(bench.windows, {3: (VDD, 0.2), 12: (0.4, 0.0)})
        assert sorted(values) == sorted(want)
        return values

    assert measure(CELL, corner, runner=runner) == {
        "glitches": 2, "worst_excursion_mv": pytest.approx(1600)}


@pytest.mark.parametrize("output, message", [
    ("", "figure 'high0' was not printed"),
    ("high0 = 0.001\nlow0 = garbled\n", "figure 'low0' is not a number"),
])
def test_bad_ngspice_output_fails_the_bench(capsys, fake_signoff, monkeypatch, tmp_path,
                                            output, message):
    fake_signoff(output)
    netlist = tmp_path / "icg.spice"
    netlist.write_text(f".subckt wg_icgrx_1 {PORTS}\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    status = main("glitch", measure, ["wg_icgrx_1"])
    captured = capsys.readouterr()
    print(captured.err)
    assert status == 1
    assert message in captured.err
    assert "glitches" not in captured.out


def test_a_cell_that_is_not_a_clock_gate_is_refused(corner):
    with pytest.raises(BenchError, match="wg_dlrx2_1 is not a clock gate"):
        plan(lookup("wg_dlrx2_1"), corner)


# ngspice on the schematic and on a copy with the latch phases swapped

def schematic(tmp_path, fault):
    if not fault:
        return NETLIST
    copy = tmp_path / "copy"
    (copy / "cells" / "icgrx").mkdir(parents=True)
    shutil.copy(NETLIST, copy / "cells" / "icgrx")
    print(f"applying {WRONG_PHASE.name} in {copy}")
    subprocess.run(["git", "apply", "--include=cells/icgrx/wg_icgrx_1.spice", str(WRONG_PHASE)],
                   cwd=copy, check=True)
    return copy / "cells" / "icgrx" / "wg_icgrx_1.spice"


@pytest.mark.sim
@pytest.mark.parametrize("fault", [False, True])
def test_glitches_on_the_schematic(tmp_path, fault):
    header = tmp_path / "header.spice"
    header.write_text(corners.header(corners.corner_named("tt_025C_1v80", ROOT / corners.LIMITS)))
    corner = Corner(name="tt_025C_1v80", vdd=1.8, vddl=1.2, temp=25, header=header,
                    netlist=schematic(tmp_path, fault), run_dir=tmp_path / "run")
    figures = measure(CELL, corner, runner=run_deck)
    print(figures)
    if fault:
        assert figures["glitches"] >= 1
    else:
        assert figures["glitches"] == 0


def direct_excursion(netlist, header, run_dir):
    """GCLK's shortfall from VDDH over 16 to 18 ns in a deck of its own: GATE held at VDDL,
    CLK rising at 15 ns, the bench's first high phase up to its first GATE toggle."""
    text = "\n".join([
        "* clock gate, first CLK rise with the enable at 1",
        f".include {header}", f".include {netlist}",
        ".options gmin=1e-15 abstol=1e-15",
        f"vh vpwr 0 {VDD}", "vgate gate 0 1.2",
        f"vclk clk 0 pwl(0 0 15n 0 15.1n {VDD})",
        "cload gclk 0 2.3f",
        "xdut clk gate 0 0 vpwr vpwr gclk wg_icgrx_1",
        ".control", "tran 10p 18n",
        "meas tran gclk_max max v(gclk) from=16n to=18n",
        "meas tran gclk_min min v(gclk) from=16n to=18n",
        ".endc", ".end", ""])
    found = run_deck(text, run_dir, ["gclk_max", "gclk_min"], name="direct")
    return max(VDD - found["gclk_min"], found["gclk_max"] - VDD)


@pytest.mark.sim
@pytest.mark.parametrize("fault", [False, True])
def test_first_high_window_against_a_deck_of_its_own(tmp_path, fault):
    header = tmp_path / "header.spice"
    header.write_text(corners.header(corners.corner_named("tt_025C_1v80", ROOT / corners.LIMITS)))
    netlist = schematic(tmp_path, fault)
    corner = Corner(name="tt_025C_1v80", vdd=VDD, vddl=1.2, temp=25, header=header,
                    netlist=netlist, run_dir=tmp_path / "run")

    # the bench's window from 1 ns after the first CLK rise
    bench = plan(CELL, corner)
    index = next(number for number, window in enumerate(bench.windows)
                 if abs(window.start - (HALF_PERIOD + SETTLE)) < 1e-12)
    assert bench.windows[index].level == 1
    ports = PORTS.split()
    text, want = deck(CELL, ports, corner, bench)
    printed = run_deck(text, tmp_path / "bench", want, name="glitch")
    high, low = (printed[label] for label in labels(index))
    stray = max(VDD - low, high - VDD)

    direct = direct_excursion(netlist, header, tmp_path / "direct")
    print(f"window {index}: bench {stray * 1000:.1f} mV, own deck {direct * 1000:.1f} mV")
    if fault:
        assert stray > 0.1 * VDD and direct > 0.1 * VDD
        assert stray == pytest.approx(direct, rel=0.1)
    else:
        assert stray < 0.1 * VDD and direct < 0.1 * VDD
