"""Characteriser against direct simulations and hand figures"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from wadegate.characterise import arcs, cells, corners, liberty, load_index
from wadegate.characterise.cells import SLEWS
from wadegate.ngspice import Session, run_deck

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "wg_rxinv_1.spice"
TT = corners.corner_named("tt_025C_1v80", ROOT / "signoff" / "wg.limits.toml")

ARC_PERCENT = 5
ARC_PS = 2
STEP_PERCENT = 1
# A probed load off by a factor of 2 moves the transition by about 70%.
PROBE_PERCENT = 3

pytestmark = pytest.mark.sim


def within(table, simulated, percent=ARC_PERCENT, floor=ARC_PS * 1e-3):
    return abs(table - simulated) <= max(percent / 100 * abs(simulated), floor)


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} is missing; run `make extract` first")
    folder = tmp_path_factory.mktemp("characterise")
    print(f"characterising wg_rxinv_1 at tt in {folder}")
    return arcs.characterise(cells.describe("wg_rxinv_1"), TT, corners.header(TT), NETLIST, folder)


def interpolate(table, slews, loads, slew, load):
    """Bilinear look-up, as a timer does between grid points."""
    i = int(np.clip(np.searchsorted(slews, slew) - 1, 0, len(slews) - 2))
    j = int(np.clip(np.searchsorted(loads, load) - 1, 0, len(loads) - 2))
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
            + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def direct(points, step, folder):
    """Delay and output transition of wg_rxinv_1 for each (A edge, slew ns, load pF), in ns."""
    ports = arcs.subckt_ports(NETLIST.read_text(), "wg_rxinv_1")
    nets = {"A": "a", "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr", "Y": "y"}
    lines = ["* wg_rxinv_1 direct runs", corners.header(TT), f".include {NETLIST}",
             "vh vpwr 0 1.8", "va a 0 0", "cy y 0 1f",
             "xdut " + " ".join(nets[port] for port in ports) + " wg_rxinv_1", ".control"]
    want = []
    for number, (rises, slew, load) in enumerate(points):
        ramp = slew * 1e-9 / 0.6
        first, second = (0, 1.2) if rises else (1.2, 0)
        stop = 0.1e-9 + ramp + 25e-9
        out = "fall" if rises else "rise"
        low, high = (0.8, 0.2) if rises else (0.2, 0.8)
        lines += [f"alter @va[pulse] = [ {first} {second} 0.1n {ramp:.6g} {ramp:.6g} 1 2 ]",
                  f"alter cy {load * 1e-12:.6g}",
                  f"tran {step:.3g} {stop:.6g} 0 {step:.3g}",
                  f"meas tran d{number} trig v(a) val=0.6 {'rise' if rises else 'fall'}=1 "
                  f"targ v(y) val=0.9 {out}=1",
                  f"meas tran t{number} trig v(y) val={low * 1.8:.3g} {out}=1 "
                  f"targ v(y) val={high * 1.8:.3g} {out}=1", "destroy all"]
        want += [f"d{number}", f"t{number}"]
    lines += [".endc", ".end", ""]
    printed = run_deck("\n".join(lines), folder, want, name="direct")
    return [(printed[f"d{n}"] * 1e9, printed[f"t{n}"] * 1e9) for n in range(len(points))]


def test_delay_between_grid_points_at_the_bend(results, tmp_path):
    """Every slew midpoint at light load, which takes in both sides of the sharpest bend."""
    loads = np.array(results.loads)
    slews = np.array(SLEWS)
    rise = results.arcs[0].delay["rise"]
    slopes = np.diff(rise[:, 0]) / np.diff(slews)
    bend = int(np.argmax(np.abs(np.diff(slopes)))) + 1
    load = (loads[0] + loads[1]) / 2
    middles = list((slews[:-1] + slews[1:]) / 2)
    print(f"sharpest bend of the rise delay at slew {slews[bend]} ns; checking every slew "
          f"midpoint at {load * 1e3:.3f} fF")
    assert any(low < slews[bend] < high for low, high in zip(middles, middles[1:]))

    points = [(rises, slew, load) for rises in (False, True) for slew in middles]
    simulated = direct(points, 1e-12, tmp_path)
    misses = []
    for (rises, slew, _), (delay, transition) in zip(points, simulated):
        edge = "fall" if rises else "rise"
        table_delay = interpolate(results.arcs[0].delay[edge], slews, loads, slew, load)
        table_slew = interpolate(results.arcs[0].transition[edge], slews, loads, slew, load)
        print(f"Y {edge} at slew {slew:.4f} ns: delay {table_delay * 1e3:.1f} ps from the table, "
              f"{delay * 1e3:.1f} ps simulated; transition {table_slew * 1e3:.1f} against "
              f"{transition * 1e3:.1f} ps")
        if not within(table_delay, delay) or not within(table_slew, transition):
            misses.append((edge, slew))
    assert not misses


def test_ten_picosecond_step_against_one_picosecond(results, tmp_path):
    points = [(True, SLEWS[3], results.loads[3]), (False, SLEWS[3], results.loads[3])]
    simulated = direct(points, 1e-12, tmp_path)
    for (rises, _, _), (delay, transition) in zip(points, simulated):
        edge = "fall" if rises else "rise"
        table_delay = results.arcs[0].delay[edge][3, 3]
        table_slew = results.arcs[0].transition[edge][3, 3]
        print(f"Y {edge}: {table_delay * 1e3:.2f} ps at 10 ps steps, {delay * 1e3:.2f} ps at 1 ps; "
              f"transition {table_slew * 1e3:.2f} against {transition * 1e3:.2f} ps")
        assert within(table_delay, delay, STEP_PERCENT, 0.5e-3)
        assert within(table_slew, transition, STEP_PERCENT, 0.5e-3)


def test_energy_leaves_out_the_load_only_on_the_rising_output(results):
    """Hand figure: the load range of the index, about 16 fF, costs VDDH C V^2 of about 52 fJ more
    on each rising edge."""
    loads = results.loads
    swing_energy = (loads[-1] - loads[0]) * TT.vdd ** 2
    for edge in ("rise", "fall"):
        table = results.arcs[0].energy[edge]
        change = table[3, -1] - table[3, 0]
        print(f"Y {edge}: {table[3, 0] * 1e3:.3f} fJ at {loads[0] * 1e3} fF, {table[3, -1] * 1e3:.3f} fJ "
              f"at {loads[-1] * 1e3} fF, C V^2 of the difference {swing_energy * 1e3:.1f} fJ")
        assert abs(change) < 0.1 * swing_energy
    total_rise = results.arcs[0].energy["rise"][3, -1] + loads[-1] * TT.vdd ** 2
    assert total_rise > 0.9 * loads[-1] * TT.vdd ** 2


def test_probed_load_against_a_direct_simulation(tmp_path):
    """The slowest transition at the slowest slew is 1.5 ns at the probed load, under it 10% below
    and over it 10% above."""
    header = corners.header(TT)
    described = cells.describe("wg_rxinv_1")
    ports = arcs.subckt_ports(NETLIST.read_text(), "wg_rxinv_1")
    with Session(arcs.circuit(described, TT, header, str(NETLIST), ports), tmp_path / "probe",
                 name="wg_rxinv_1") as session:
        found, _ = arcs.probe(described, TT, session)
    print(f"probe: 1.5 ns at {found.load * 1e3:.3f} fF after {len(found.runs)} steps; runs {found.runs}")

    loads = (found.load / 1.1, found.load, found.load * 1.1)
    points = [(rises, SLEWS[-1], load) for load in loads for rises in (True, False)]
    simulated = direct(points, 1e-12, tmp_path)
    slowest = [max(simulated[2 * number][1], simulated[2 * number + 1][1]) for number in range(3)]
    for load, value in zip(loads, slowest):
        print(f"direct run at {load * 1e3:.3f} fF: slowest transition {value:.4f} ns")
    assert abs(slowest[1] - 1.5) <= PROBE_PERCENT / 100 * 1.5
    assert slowest[0] < 1.5 < slowest[2]


def test_index_ends_past_the_max_capacitance(results):
    maximum = liberty.max_capacitance(arcs.worst_per_pin(results, "Y"), results.loads, "wg_rxinv_1 Y")
    ratios = np.diff(np.log(results.loads))
    print(f"loads {results.loads} pF; max_capacitance {maximum * 1e3:.3f} fF")
    assert results.loads[0] == load_index.LIGHTEST and np.allclose(ratios, ratios[0], rtol=1e-4)
    assert results.loads[-2] < maximum < results.loads[-1] < maximum * (load_index.MARGIN + load_index.TOLERANCE)


def test_leakage_state_against_the_static_bench(results, tmp_path):
    bench_header = tmp_path / "header.spice"
    bench_header.write_text(corners.header(TT))
    environment = dict(os.environ)
    environment.update({"SIGNOFF_CORNER": TT.name, "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8",
                        "SIGNOFF_VDDL": "1.2", "SIGNOFF_TEMP": "25", "SIGNOFF_SEED": "1",
                        "SIGNOFF_HEADER": str(bench_header), "SIGNOFF_NETLIST": str(NETLIST),
                        "SIGNOFF_DIR": str(tmp_path / "static")})
    done = subprocess.run([sys.executable, "-m", "wadegate.benches.static", "wg_rxinv_1"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    bench = dict(line.split(" = ") for line in done.stdout.splitlines())
    high = next(value for vector, value in results.leakage if vector == {"A": 1})
    low = next(value for vector, value in results.leakage if vector == {"A": 0})
    current = high / TT.vdd
    print(f"A at VDDL: {current:.4f} nA from the characteriser, {float(bench['idd_na']):.4f} nA "
          f"from the static bench; A at 0: {low / TT.vdd:.5f} nA")
    assert within(current, float(bench["idd_na"]), 5, 1e-4)
    assert not within(low / TT.vdd, float(bench["idd_na"]), 50, 0)
