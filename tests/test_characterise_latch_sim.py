"""Latch characterisation against direct simulations"""

import functools
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from wadegate.benches import subckt_ports
from wadegate.characterise import corners, liberty_read
from wadegate.characterise.cells import CLOCK_SLEWS, SLEWS
from wadegate.ngspice import run_deck

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "wg_dlrx2_1.spice"
LIBERTY = ROOT / "lib" / "wg__tt_025C_1v80.lib"
TT = corners.corner_named("tt_025C_1v80", ROOT / "signoff" / "wg.limits.toml")

# a factor of 2 or a swapped D edge lies far outside these
SETUP_PERCENT = 5
SETUP_PS = 10
DELAY_PERCENT = 2
DELAY_PS = 1
ENERGY_PERCENT = 2
STEP_PERCENT = 1       # table against 1 ps steps at the lightest load
STEP_FLOOR = 0.5e-3    # ns

pytestmark = pytest.mark.sim


@functools.cache
def netlist() -> Path:
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; run make extract first")
    return EXTRACTED


@pytest.fixture(scope="module")
def cell():
    """wg_dlrx2_1 in the committed tt Liberty, which make views wrote from the extracted netlist."""
    return liberty_read.read(LIBERTY).child("cell", "wg_dlrx2_1")


def constraint(cell, pin: str, kind: str, edge: str) -> np.ndarray:
    """A constraint table in ps, GATE slews by D slews."""
    for timing in cell.child("pin", pin).children("timing"):
        if timing.attributes.get("timing_type", "").strip('"') == kind:
            table = liberty_read.table(timing.children(f"{edge}_constraint")[0])
            assert table.index_1 == list(CLOCK_SLEWS) and table.index_2 == list(SLEWS)
            return np.array(table.values) * 1000
    pytest.fail(f"pin {pin} has no {kind} timing")


def delay(cell, output: str, related: str, edge: str) -> liberty_read.Table:
    """A delay table in ns, slews by loads (pF)."""
    for timing in cell.child("pin", output).children("timing"):
        if timing.attributes.get("related_pin", "").strip('"') == related:
            table = liberty_read.table(timing.children(f"cell_{edge}")[0])
            assert table.index_1 == list(SLEWS) and len(table.index_2) == 7
            return table
    pytest.fail(f"pin {output} has no timing from {related}")


def direct_deck(lines: list[str]) -> str:
    path = netlist()
    ports = subckt_ports(path.read_text(), "wg_dlrx2_1")
    nets = {"D0": "d0", "D1": "d1", "GATE": "g", "VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd",
            "Q0": "q0", "Q1": "q1"}
    return "\n".join(["* wg_dlrx2_1 by hand", corners.header(TT), f".include {path}", "vdd vdd 0 1.8",
                      *lines, "xdut " + " ".join(nets[port] for port in ports) + " wg_dlrx2_1", ".end", ""])


def ramp(start: float, first: float, second: float, slew_ns: float) -> str:
    """A pwl source going from `first` to `second`, half way at `start` seconds."""
    length = slew_ns * 1e-9 / 0.6
    return (f"pwl(0 {first} {start - length / 2:.6g} {first} {start + length / 2:.6g} {second} "
            f"100n {second})")


# The kit's criterion: setup lets the D-to-Q delay grow 10% over an early D's,
# and hold lets the stored Q move 10% of VDDH.
DEGRADE = 1.10
MOVE = 0.1 * 1.8
GATE_TIME = 2.5e-9
STOP = 5.5e-9


def q0_after_d0(rising: bool, gate_slew: float, data_slew: float, data_time: float | None, folder: Path,
                name: str) -> dict:
    """Q0's end level, extremes and last half-swing crossing after D0 moves at `data_time`, GATE falling
    at GATE_TIME, or staying high when `data_time` is None."""
    old, new = (0.0, 1.2) if rising else (1.2, 0.0)
    edge = "rise" if rising else "fall"
    moved = GATE_TIME - 1e-9 if data_time is None else data_time
    gate = "vg g 0 1.8" if data_time is None else f"vg g 0 {ramp(GATE_TIME, 1.8, 0.0, gate_slew)}"
    lines = [f"vd0 d0 0 {ramp(moved, old, new, data_slew)}", "vd1 d1 0 0", gate, "cq0 q0 0 0.5f", "cq1 q1 0 0.5f",
             ".control", "set num_threads=1", f"tran 1p {STOP:.6g} 0 1p",
             f"meas tran qend find v(q0) at={STOP:.6g}", f"meas tran qmax max v(q0) from=0 to={STOP:.6g}",
             f"meas tran qmin min v(q0) from=0 to={STOP:.6g}",
             f"meas tran delay trig v(d0) val=0.6 {edge}=1 targ v(q0) val=0.9 {edge}=last", ".endc"]
    # a D edge that Q never follows leaves the delay measure without a crossing
    return run_deck(direct_deck(lines), folder, ["qend", "qmax", "qmin"], name=name,
                    ignore=[r"^error: measure\s+delay\s", r"^meas tran delay .*failed!$"])


def setup_met(rising: bool, gate_slew: float, data_slew: float, setup_ps: float, reference: float,
              folder: Path) -> bool:
    printed = q0_after_d0(rising, gate_slew, data_slew, GATE_TIME - setup_ps * 1e-12, folder,
                          f"setup_{setup_ps:.0f}")
    taken = abs(printed["qend"] - (1.8 if rising else 0.0)) < 0.18
    return taken and printed["delay"] <= DEGRADE * reference


def hold_met(rising: bool, gate_slew: float, data_slew: float, hold_ps: float, folder: Path) -> bool:
    printed = q0_after_d0(rising, gate_slew, data_slew, GATE_TIME + hold_ps * 1e-12, folder,
                          f"hold_{hold_ps:.0f}")
    if rising:
        return printed["qend"] < 0.18 and printed["qmax"] <= MOVE
    return printed["qend"] > 1.62 and 1.8 - printed["qmin"] <= MOVE


def between_grid_slews(table: np.ndarray) -> tuple[int, float, float]:
    """GATE at 0.5 ns and D half way between the grid's 0.28 and 0.65 ns, across the receiver's bend."""
    j, i = CLOCK_SLEWS.index(0.5), 4
    return j, (SLEWS[i] + SLEWS[i + 1]) / 2, (table[j, i] + table[j, i + 1]) / 2


def margin(value: float) -> float:
    return max(SETUP_PERCENT / 100 * abs(value), SETUP_PS)


@pytest.mark.parametrize("rising", [True, False])
def test_setup_between_data_slews_against_a_direct_simulation(cell, tmp_path, rising):
    """The criterion must hold with D one margin earlier than the interpolated setup and fail one margin
    later, so the simulated boundary lies within the margin of the table."""
    edge = "rise" if rising else "fall"
    table = constraint(cell, "D0", "setup_falling", edge)
    j, data_slew, interpolated = between_grid_slews(table)
    allowed = margin(interpolated)
    reference = q0_after_d0(rising, CLOCK_SLEWS[j], data_slew, None, tmp_path, "early")["delay"]
    earlier = setup_met(rising, CLOCK_SLEWS[j], data_slew, interpolated + allowed, reference, tmp_path)
    later = setup_met(rising, CLOCK_SLEWS[j], data_slew, interpolated - allowed, reference, tmp_path)
    print(f"setup of D0 {edge} at GATE {CLOCK_SLEWS[j]} ns, D {data_slew:.4f} ns: {interpolated:.1f} ps "
          f"from the table, {allowed:.1f} ps allowed (early D to Q {reference * 1e12:.1f} ps); met at "
          f"{interpolated + allowed:.1f} ps: {earlier}, at {interpolated - allowed:.1f} ps: {later}; "
          f"grid row {table[j]}")
    assert earlier, "setup not met with D a margin earlier than the table"
    assert not later, "setup still met with D a margin later than the table"


@pytest.mark.parametrize("rising", [True, False])
def test_hold_between_data_slews_against_a_direct_simulation(cell, tmp_path, rising):
    """The criterion must hold with D one margin later than the interpolated hold and fail one margin
    earlier."""
    edge = "rise" if rising else "fall"
    table = constraint(cell, "D0", "hold_falling", edge)
    j, data_slew, interpolated = between_grid_slews(table)
    allowed = margin(interpolated)
    later = hold_met(rising, CLOCK_SLEWS[j], data_slew, interpolated + allowed, tmp_path)
    earlier = hold_met(rising, CLOCK_SLEWS[j], data_slew, interpolated - allowed, tmp_path)
    print(f"hold of D0 {edge} at GATE {CLOCK_SLEWS[j]} ns, D {data_slew:.4f} ns: {interpolated:.1f} ps "
          f"from the table, {allowed:.1f} ps allowed; met at {interpolated + allowed:.1f} ps: {later}, "
          f"at {interpolated - allowed:.1f} ps: {earlier}; grid row {table[j]}")
    assert later, "hold not met with D a margin later than the table"
    assert not earlier, "hold still met with D a margin earlier than the table"


def gate_delay(data1: int, stored1: int, load: float, folder: Path) -> float:
    """GATE rising to Q0 rising at the middle grid slew and the given load (pF), with bit 1 at the given levels."""
    slew = SLEWS[3]
    lines = [f"vd0 d0 0 {ramp(0.6e-9, 0.0, 1.2, 0.05)}",
             f"vd1 d1 0 {ramp(0.6e-9, 1.2 * stored1, 1.2 * data1, 0.05)}",
             f"vg g 0 pwl(0 1.8 0.1n 1.8 0.2n 0 3n 0 {3e-9 + slew * 1e-9 / 0.6:.6g} 1.8 100n 1.8)",
             f"cq0 q0 0 {load * 1e-12:.6g}", f"cq1 q1 0 {load * 1e-12:.6g}",
             ".control", "set num_threads=1", "tran 1p 6n 0 1p",
             "meas tran d trig v(g) val=0.9 td=2n rise=1 targ v(q0) val=0.9 rise=1", ".endc"]
    return run_deck(direct_deck(lines), folder, ["d"], name=f"gate_{data1}{stored1}")["d"] * 1e9


def test_gate_to_q_delay_at_a_grid_point_is_the_slowest_side_state(cell, tmp_path):
    table = delay(cell, "Q0", "GATE", "rise")
    stated, load = table.values[3][3], table.index_2[3]
    delays = {(data1, stored1): gate_delay(data1, stored1, load, tmp_path) for data1 in (0, 1) for stored1 in (0, 1)}
    print(f"GATE to Q0 rise at {SLEWS[3]} ns, {load * 1e3:.2f} fF: {stated * 1e3:.2f} ps in the table; "
          + ", ".join(f"D1={d} Q1={q}: {value * 1e3:.2f} ps" for (d, q), value in delays.items()))
    slowest = max(delays.values())
    assert abs(stated - slowest) <= max(DELAY_PERCENT / 100 * slowest, DELAY_PS * 1e-3)


def energy_table(cell, output: str, related: str, edge: str) -> liberty_read.Table:
    for power in cell.child("pin", output).children("internal_power"):
        if power.attributes.get("related_pin", "").strip('"') == related:
            return liberty_read.table(power.children(f"{edge}_power")[0])
    pytest.fail(f"pin {output} has no internal power from {related}")


def data_edge_at_heavy_load(level: int, load: float, folder: Path) -> dict:
    """D0 rising at the fastest grid slew into `load` (pF) with GATE high and bit 1 at `level`, at 1 ps steps."""
    start, stop = 0.2e-9, 14e-9
    ramp_time = SLEWS[0] * 1e-9 / 0.6
    lines = [f"vd0 d0 0 {ramp(start, 0.0, 1.2, SLEWS[0])}", f"vd1 d1 0 {1.2 * level}", "vg g 0 1.8",
             f"cq0 q0 0 {load * 1e-12:.6g}", f"cq1 q1 0 {load * 1e-12:.6g}",
             ".control", "set num_threads=1", f"tran 1p {stop:.6g} 0 1p",
             "meas tran d trig v(d0) val=0.6 rise=1 targ v(q0) val=0.9 rise=1",
             "meas tran t trig v(q0) val=0.36 rise=1 targ v(q0) val=1.44 rise=1",
             f"meas tran q integ i(vdd) from={start - ramp_time / 2:.6g} to={stop - 1e-12:.6g}",
             f"meas tran qend find v(q0) at={stop - 1e-12:.6g}", ".endc"]
    return run_deck(direct_deck(lines), folder, ["d", "t", "q", "qend"], name=f"heavy_{level}")


def test_data_edge_at_the_heaviest_load_against_one_picosecond_steps(cell, tmp_path):
    """At the fastest D slew and the heaviest load the characteriser steps 20 ps between the ramp's
    breakpoints, so its delay, transition and energy there are checked against 1 ps steps. The energy
    leaves out the load's C VDDH^2, as the Liberty does; leakage over the run is under 1 aJ at tt."""
    delays = delay(cell, "Q0", "D0", "rise")
    transitions = liberty_read.table([timing for timing in cell.child("pin", "Q0").children("timing")
                                      if timing.attributes.get("related_pin", "").strip('"') == "D0"][0]
                                     .children("rise_transition")[0])
    energies = energy_table(cell, "Q0", "D0", "rise")
    load = delays.index_2[-1]
    runs = [data_edge_at_heavy_load(level, load, tmp_path) for level in (0, 1)]
    for found in runs:
        assert abs(found["qend"] - 1.8) < 0.018
    simulated_delay = max(found["d"] for found in runs) * 1e9
    simulated_transition = max(found["t"] for found in runs) * 1e9
    simulated_energy = max(-found["q"] * 1.8 - load * 1e-12 * 1.8 ** 2 for found in runs) * 1e12
    stated = delays.values[0][-1], transitions.values[0][-1], energies.values[0][-1]
    print(f"D0 to Q0 rise at {SLEWS[0]} ns, {load * 1e3:.2f} fF: delay {stated[0] * 1e3:.2f} against "
          f"{simulated_delay * 1e3:.2f} ps, transition {stated[1] * 1e3:.2f} against {simulated_transition * 1e3:.2f} ps, "
          f"energy {stated[2] * 1e3:.3f} against {simulated_energy * 1e3:.3f} fJ")
    assert abs(stated[0] - simulated_delay) <= DELAY_PERCENT / 100 * simulated_delay
    assert abs(stated[1] - simulated_transition) <= DELAY_PERCENT / 100 * simulated_transition
    assert abs(stated[2] - simulated_energy) <= ENERGY_PERCENT / 100 * abs(simulated_energy)


def test_opensta_and_yosys_read_the_library(tmp_path):
    for tool in ("sta", "yosys"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {LIBERTY}\nexit\n")
    sta = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    print(sta.stdout, sta.stderr)
    said = sta.stdout + sta.stderr
    assert sta.returncode == 0 and "Warning" not in said and "Error" not in said
    yosys = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {LIBERTY}"], capture_output=True, text=True)
    print(yosys.stdout, yosys.stderr)
    assert yosys.returncode == 0 and "Warning" not in yosys.stdout + yosys.stderr


def test_data_edge_at_the_lightest_load_against_one_picosecond_steps(cell, tmp_path):
    """At the lightest load Q0 rises in tens of ps, so the table's step must be fine against that edge."""
    delays = delay(cell, "Q0", "D0", "rise")
    transitions = liberty_read.table([timing for timing in cell.child("pin", "Q0").children("timing")
                                      if timing.attributes.get("related_pin", "").strip('"') == "D0"][0]
                                     .children("rise_transition")[0])
    load = delays.index_2[0]
    runs = [data_edge_at_heavy_load(level, load, tmp_path) for level in (0, 1)]
    simulated_delay = max(found["d"] for found in runs) * 1e9
    simulated_transition = max(found["t"] for found in runs) * 1e9
    stated = delays.values[0][0], transitions.values[0][0]
    print(f"D0 to Q0 rise at {SLEWS[0]} ns, {load * 1e3:.2f} fF: delay {stated[0] * 1e3:.2f} against "
          f"{simulated_delay * 1e3:.2f} ps, transition {stated[1] * 1e3:.2f} against {simulated_transition * 1e3:.2f} ps")
    assert abs(stated[0] - simulated_delay) <= max(STEP_PERCENT / 100 * simulated_delay, STEP_FLOOR)
    assert abs(stated[1] - simulated_transition) <= max(STEP_PERCENT / 100 * simulated_transition, STEP_FLOOR)
