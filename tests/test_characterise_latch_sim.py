"""Latch characterisation against direct simulations"""

import functools
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from wadegate.benches import subckt_ports
from wadegate.characterise import cells, corners, latch, liberty
from wadegate.characterise.cells import CLOCK_SLEWS, SLEWS
from wadegate.characterise.ngspice import run_deck

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "wg_dlrx2_1.spice"
SCHEMATIC = ROOT / "cells" / "dlrx2" / "wg_dlrx2_1.spice"
TT = corners.corner_named("tt_025C_1v80", ROOT / "signoff" / "wg.limits.toml")
LATCH = cells.describe("wg_dlrx2_1")

# a factor of 2 or a swapped D edge lies far outside these
SETUP_PERCENT = 5
SETUP_PS = 10
DELAY_PERCENT = 2
DELAY_PS = 1

pytestmark = pytest.mark.sim


@functools.cache
def netlist() -> Path:
    """The extracted netlist, or the schematic until the cell has a layout."""
    chosen = EXTRACTED if EXTRACTED.is_file() else SCHEMATIC
    if not chosen.is_file():
        pytest.fail(f"neither {EXTRACTED} nor {SCHEMATIC} exists")
    print(f"wg_dlrx2_1 netlist: {chosen.relative_to(ROOT)}")
    return chosen


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("latch")
    print(f"characterising wg_dlrx2_1 at tt in {folder}")
    return latch.characterise(LATCH, TT, corners.header(TT), netlist(), folder)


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


def stores_new_level(rising: bool, gate_slew: float, data_slew: float, setup_ps: float, folder: Path) -> bool:
    """Q0 ends near the new D when D0 moves `setup_ps` before GATE falls, both half way."""
    gate_time = 3e-9
    data_time = gate_time - setup_ps * 1e-12
    old, new = (0.0, 1.2) if rising else (1.2, 0.0)
    lines = [f"vd0 d0 0 {ramp(data_time, old, new, data_slew)}", "vd1 d1 0 0",
             f"vg g 0 {ramp(gate_time, 1.8, 0.0, gate_slew)}", "cq0 q0 0 0.5f", "cq1 q1 0 0.5f",
             ".control", "set num_threads=1", "tran 1p 7n 0 1p", "meas tran qend find v(q0) at=7n", ".endc"]
    printed = run_deck(direct_deck(lines), folder, ["qend"], name=f"setup_{setup_ps:.0f}")
    return abs(printed["qend"] - (1.8 if rising else 0.0)) < 0.18


def direct_setup(rising: bool, gate_slew: float, data_slew: float, guess: float, folder: Path) -> float:
    """Least setup in whole ps at which Q0 takes the new level, by bisection."""
    low, high = guess - 150, guess + 150
    assert not stores_new_level(rising, gate_slew, data_slew, low, folder)
    assert stores_new_level(rising, gate_slew, data_slew, high, folder)
    while high - low > 1:
        middle = round((low + high) / 2)
        if stores_new_level(rising, gate_slew, data_slew, middle, folder):
            high = middle
        else:
            low = middle
    return high


@pytest.mark.parametrize("rising", [True, False])
def test_setup_between_data_slews_against_a_direct_search(results, tmp_path, rising):
    """GATE at 0.5 ns and D half way between the grid's 0.28 and 0.65 ns, across the receiver's bend."""
    edge = "rise" if rising else "fall"
    table = results.setup[("D0", edge)] * 1000
    j, i = CLOCK_SLEWS.index(0.5), 4
    data_slew = (SLEWS[i] + SLEWS[i + 1]) / 2
    interpolated = (table[j, i] + table[j, i + 1]) / 2
    simulated = direct_setup(rising, CLOCK_SLEWS[j], data_slew, interpolated, tmp_path)
    allowed = max(SETUP_PERCENT / 100 * abs(simulated), SETUP_PS)
    print(f"setup of D0 {edge} at GATE {CLOCK_SLEWS[j]} ns, D {data_slew:.4f} ns: {interpolated:.1f} ps "
          f"from the table, {simulated:.0f} ps simulated, {allowed:.1f} ps allowed; grid row {table[j]}")
    assert abs(interpolated - simulated) <= allowed


def test_hold_mirrors_setup(results):
    """One D edge near the closing GATE is either taken or not, so hold sits near minus setup.

    The sum is at least the 1 ps grid. It grows by the other bit's effect on the
    shared clock inverters, because setup and hold each take the other bit's worse level.
    """
    for key, setup in results.setup.items():
        total = (setup + results.hold[key]) * 1000
        print(f"{key}: setup plus hold {total.min():.0f} to {total.max():.0f} ps")
        assert np.all(total >= 1) and np.all(total <= 25)


def gate_delay(data1: int, stored1: int, folder: Path) -> float:
    """GATE rising to Q0 rising at the middle grid slew and load, with bit 1 at the given levels."""
    slew, load = SLEWS[3], LATCH.loads[3]
    lines = [f"vd0 d0 0 {ramp(0.6e-9, 0.0, 1.2, 0.05)}",
             f"vd1 d1 0 {ramp(0.6e-9, 1.2 * stored1, 1.2 * data1, 0.05)}",
             f"vg g 0 pwl(0 1.8 0.1n 1.8 0.2n 0 3n 0 {3e-9 + slew * 1e-9 / 0.6:.6g} 1.8 100n 1.8)",
             f"cq0 q0 0 {load * 1e-12:.6g}", f"cq1 q1 0 {load * 1e-12:.6g}",
             ".control", "set num_threads=1", "tran 1p 6n 0 1p",
             "meas tran d trig v(g) val=0.9 td=2n rise=1 targ v(q0) val=0.9 rise=1", ".endc"]
    return run_deck(direct_deck(lines), folder, ["d"], name=f"gate_{data1}{stored1}")["d"] * 1e9


def test_gate_to_q_delay_at_a_grid_point_is_the_slowest_side_state(results, tmp_path):
    table = next(tables for tables in results.arcs if (tables.arc.pin, tables.arc.output) == ("GATE", "Q0"))
    stated = table.delay["rise"][3, 3]
    delays = {(data1, stored1): gate_delay(data1, stored1, tmp_path) for data1 in (0, 1) for stored1 in (0, 1)}
    print(f"GATE to Q0 rise at {SLEWS[3]} ns, {LATCH.loads[3] * 1e3:.2f} fF: {stated * 1e3:.2f} ps in the table; "
          + ", ".join(f"D1={d} Q1={q}: {value * 1e3:.2f} ps" for (d, q), value in delays.items()))
    slowest = max(delays.values())
    assert abs(stated - slowest) <= max(DELAY_PERCENT / 100 * slowest, DELAY_PS * 1e-3)


def test_opensta_and_yosys_read_the_library(results, tmp_path):
    for tool in ("sta", "yosys"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    path = tmp_path / "wg__tt_025C_1v80.lib"
    path.write_text(liberty.library_text(TT, [results], {"wg_dlrx2_1": 30.0}))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nexit\n")
    sta = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    print(sta.stdout, sta.stderr)
    said = sta.stdout + sta.stderr
    assert sta.returncode == 0 and "Warning" not in said and "Error" not in said
    yosys = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    print(yosys.stdout, yosys.stderr)
    assert yosys.returncode == 0 and "Warning" not in yosys.stdout + yosys.stderr
