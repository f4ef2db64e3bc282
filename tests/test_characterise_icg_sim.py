"""Clock gate characterisation against direct simulations"""

import functools
from pathlib import Path

import numpy as np
import pytest

from wadegate.benches import subckt_ports
from wadegate.characterise import corners, liberty_read
from wadegate.characterise.cells import CLOCK_SLEWS, SLEWS
from wadegate.ngspice import run_deck

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "wg_icgrx_1.spice"
LIBERTY = ROOT / "lib" / "wg__tt_025C_1v80.lib"
TT = corners.corner_named("tt_025C_1v80", ROOT / "signoff" / "wg.limits.toml")

# a factor of 2 or a swapped GATE edge lies far outside these
CONSTRAINT_PERCENT = 5
CONSTRAINT_PS = 10
STEP_PERCENT = 1       # table against 1 ps steps at the fastest slew and lightest load
STEP_FLOOR = 0.5e-3    # ns

# the kit's criterion, as the characteriser applies it
DEGRADE = 1.10
MOVE = 0.1

# Runs go on 11 ns past CLK, so a latch that closed half-charged has fallen one way.
CLOCK_TIME = 3e-9
STOP = 14e-9

pytestmark = pytest.mark.sim


@functools.cache
def netlist() -> Path:
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; run make extract first")
    return EXTRACTED


@pytest.fixture(scope="module")
def cell():
    """wg_icgrx_1 in the committed tt Liberty, which make views wrote from the extracted netlist."""
    return liberty_read.read(LIBERTY).child("cell", "wg_icgrx_1")


def constraint(cell, kind: str, edge: str) -> np.ndarray:
    """A GATE constraint table in ps, CLK slews by GATE slews."""
    for timing in cell.child("pin", "GATE").children("timing"):
        if timing.attributes.get("timing_type", "").strip('"') == kind:
            table = liberty_read.table(timing.children(f"{edge}_constraint")[0])
            assert table.index_1 == list(CLOCK_SLEWS) and table.index_2 == list(SLEWS)
            return np.array(table.values) * 1000
    pytest.fail(f"pin GATE has no {kind} timing")


def arc_table(cell, name: str) -> liberty_read.Table:
    timing, = cell.child("pin", "GCLK").children("timing")
    return liberty_read.table(timing.children(name)[0])


def ramp(start: float, first: float, second: float, slew_ns: float) -> str:
    """A pwl source going from `first` to `second`, half way at `start` seconds."""
    length = slew_ns * 1e-9 / 0.6
    return (f"pwl(0 {first} {start - length / 2:.6g} {first} {start + length / 2:.6g} {second} "
            f"100n {second})")


def between_grid_slews(table: np.ndarray) -> tuple[float, float, float]:
    """CLK at 0.5 ns and GATE half way between the grid's 0.28 and 0.65 ns, across the receiver's bend."""
    j, i = CLOCK_SLEWS.index(0.5), 4
    return CLOCK_SLEWS[j], (SLEWS[i] + SLEWS[i + 1]) / 2, (table[j, i] + table[j, i + 1]) / 2


@pytest.fixture(scope="module")
def direct(cell, tmp_path_factory):
    """One deck at 1 ps steps: an early GATE's CLK rise, a setup of a GATE rise and a hold of a GATE
    fall each just either side of the interpolated table, and a CLK rise at the fastest slew."""
    folder = tmp_path_factory.mktemp("icg_direct")
    load = arc_table(cell, "cell_rise").index_2[0]
    clock_slew, gate_slew, setup = between_grid_slews(constraint(cell, "setup_rising", "rise"))
    _, _, hold = between_grid_slews(constraint(cell, "hold_rising", "fall"))
    margins = {"setup": max(CONSTRAINT_PERCENT / 100 * abs(setup), CONSTRAINT_PS),
               "hold": max(CONSTRAINT_PERCENT / 100 * abs(hold), CONSTRAINT_PS)}

    # instance, CLK slew, GATE source
    instances = [("early", clock_slew, "1.2"), ("fast", SLEWS[0], "1.2"),
                 ("setup_pass", clock_slew, ramp(CLOCK_TIME - (setup + margins["setup"]) * 1e-12, 0, 1.2, gate_slew)),
                 ("setup_fail", clock_slew, ramp(CLOCK_TIME - (setup - margins["setup"]) * 1e-12, 0, 1.2, gate_slew)),
                 ("hold_pass", clock_slew, ramp(CLOCK_TIME + (hold + margins["hold"]) * 1e-12, 1.2, 0, gate_slew)),
                 ("hold_fail", clock_slew, ramp(CLOCK_TIME + (hold - margins["hold"]) * 1e-12, 1.2, 0, gate_slew))]
    path = netlist()
    ports = subckt_ports(path.read_text(), "wg_icgrx_1")
    lines = ["* wg_icgrx_1 by hand", corners.header(TT), f".include {path}", "vdd vdd 0 1.8"]
    for name, slew, gate in instances:
        nets = {"CLK": f"c_{name}", "GATE": f"g_{name}", "GCLK": f"o_{name}", "VGND": "0", "VNB": "0",
                "VPB": "vdd", "VPWR": "vdd"}
        lines += [f"vc_{name} c_{name} 0 {ramp(CLOCK_TIME, 0, 1.8, slew)}", f"vg_{name} g_{name} 0 {gate}",
                  f"co_{name} o_{name} 0 {load * 1e-12:.6g}",
                  f"x_{name} " + " ".join(nets[port] for port in ports) + " wg_icgrx_1"]
    lines += [".control", "set num_threads=1", f"tran 1p {STOP:.6g} 0 1p"]
    want = []
    for name, _, _ in instances:
        lines += [f"meas tran d_{name} trig v(c_{name}) val=0.9 rise=1 targ v(o_{name}) val=0.9 rise=last",
                  f"meas tran end_{name} find v(o_{name}) at={STOP - 1e-12:.6g}",
                  f"meas tran max_{name} max v(o_{name}) from=0 to={STOP - 1e-12:.6g}"]
        want += [f"end_{name}", f"max_{name}"]
    lines += ["meas tran high_early trig v(c_early) val=0.9 rise=1 targ v(o_early) val=1.62 rise=1",
              "meas tran t_fast trig v(o_fast) val=0.36 rise=1 targ v(o_fast) val=1.44 rise=1",
              f"let check = {CLOCK_TIME:.6g} + {DEGRADE} * high_early"]
    for name in ("hold_pass", "hold_fail"):
        lines.append(f"meas tran min_{name} min v(o_{name}) from=$&check to={STOP - 1e-12:.6g}")
        want.append(f"min_{name}")
    lines.append(".endc")
    deck = "\n".join(lines + [".end", ""])

    # a GATE that closes the gate leaves GCLK without a rising crossing
    ignore = [rf"^error: measure\s+d_{name}\s" for name, _, _ in instances]
    ignore += [rf"^meas tran d_{name} .*failed!$" for name, _, _ in instances]
    found = run_deck(deck, folder, want + ["d_early", "d_fast", "t_fast", "high_early"], name="icg_direct",
                     ignore=ignore)
    print({name: value for name, value in found.items()})
    return found, {"setup": setup, "hold": hold, "margins": margins, "gate_slew": gate_slew,
                   "clock_slew": clock_slew, "load": load}


def taken(found: dict, name: str) -> bool:
    """GCLK rose and ended high with a delay at most 10% over the early GATE's."""
    return found[f"end_{name}"] > 1.8 * (1 - MOVE) and found.get(f"d_{name}", np.inf) <= DEGRADE * found["d_early"]


def test_setup_between_gate_slews_against_a_direct_simulation(direct):
    found, stated = direct
    print(f"setup of GATE rise at CLK {stated['clock_slew']} ns, GATE {stated['gate_slew']:.4f} ns: "
          f"{stated['setup']:.1f} ps from the table; early GATE delay {found['d_early'] * 1e12:.1f} ps; "
          f"{stated['margins']['setup']:.1f} ps more gives {found.get('d_setup_pass', float('nan')) * 1e12:.1f} ps, "
          f"as much less gives {found.get('d_setup_fail', float('nan')) * 1e12:.1f} ps "
          f"(ending at {found['end_setup_fail']:.3f} V)")
    assert taken(found, "setup_pass")
    assert not taken(found, "setup_fail")


def test_hold_between_gate_slews_against_a_direct_simulation(direct):
    found, stated = direct
    print(f"hold of GATE fall at CLK {stated['clock_slew']} ns, GATE {stated['gate_slew']:.4f} ns: "
          f"{stated['hold']:.1f} ps from the table; {stated['margins']['hold']:.1f} ps later gives "
          f"{found.get('d_hold_pass', float('nan')) * 1e12:.1f} ps and a low of {found['min_hold_pass']:.3f} V, "
          f"as much earlier {found.get('d_hold_fail', float('nan')) * 1e12:.1f} ps and "
          f"{found['min_hold_fail']:.3f} V")
    assert taken(found, "hold_pass") and found["min_hold_pass"] >= 1.8 * (1 - MOVE)
    assert not (taken(found, "hold_fail") and found["min_hold_fail"] >= 1.8 * (1 - MOVE))


def test_clk_to_gclk_at_the_fastest_slew_against_one_picosecond_steps(cell, direct):
    found, stated = direct
    delay, transition = arc_table(cell, "cell_rise").values[0][0], arc_table(cell, "rise_transition").values[0][0]
    simulated_delay, simulated_transition = found["d_fast"] * 1e9, found["t_fast"] * 1e9
    print(f"CLK to GCLK rise at {SLEWS[0]} ns, {stated['load'] * 1e3:.2f} fF: delay {delay * 1e3:.2f} against "
          f"{simulated_delay * 1e3:.2f} ps, transition {transition * 1e3:.2f} against "
          f"{simulated_transition * 1e3:.2f} ps")
    assert abs(found["end_fast"] - 1.8) < 0.018
    assert abs(delay - simulated_delay) <= max(STEP_PERCENT / 100 * simulated_delay, STEP_FLOOR)
    assert abs(transition - simulated_transition) <= max(STEP_PERCENT / 100 * simulated_transition, STEP_FLOOR)
