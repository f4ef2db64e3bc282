"""Bench cross-checks against second simulations"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from wadegate.cells import rxinv
from wadegate.characterise import corners, devbin
from wadegate.ngspice import model_lib_line, run_deck

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "wg_rxinv_1.spice"
LATCH_NETLIST = ROOT / "build" / "extracted" / "wg_dlrx2_1.spice"
TT = corners.corner_named("tt_025C_1v80", ROOT / "signoff" / "wg.limits.toml")
CORNER = {"CORNER": "tt_025C_1v80", "PROCESS": "tt", "VDD": "1.8", "VDDL": "1.2",
          "TEMP": "25", "SEED": "1"}
VDD, VDDL = 1.8, 1.2

RELATIVE = 0.05
FLOOR_NA = 1e-3
LIMIT_MV = 20

# The transient hold that the static bench used before it took an operating
# point: 1 ms of Gear integration in 1 us steps, averaged over its last 100 us.
HOLD = 1e-3
HOLD_STEP = 1e-6
WINDOW = 100e-6

# the cell's drain junctions and wiring come on top of the bare device
DEVICE_RELATIVE = 0.2


def agrees(bench, reference, relative=RELATIVE, floor=FLOOR_NA):
    return abs(bench - reference) <= max(relative * abs(reference), floor)


def rounded_up(volts):
    """Volts rounded up to the 10 mV grid, in mV."""
    return math.ceil(round(volts * 1000, 6) / 10) * 10


# comparison rules

def test_agreement_catches_a_factor_of_two_and_a_swapped_level():
    assert agrees(0.0096, 0.0097)
    assert not agrees(2 * 0.0534, 0.0534)
    assert not agrees(0.0534 / 2, 0.0534)
    assert not agrees(0.0096, 0.0534) and not agrees(0.0534, 0.0096)


def test_agreement_floor_of_one_picoampere():
    assert agrees(0.0005, 0.0014)
    assert not agrees(0.0005, 0.0016)


def test_rounding_up_to_the_grid():
    assert rounded_up(0.68) == 680
    assert rounded_up(0.6801) == 690
    assert rounded_up(0.6799) == 680


# simulations

def extracted(netlist=NETLIST):
    if not netlist.is_file():
        pytest.fail(f"{netlist.relative_to(ROOT)} is missing; run `make extract` "
                    f"(signoff extract signoff/wg.toml) before `pytest -m sim`")
    return netlist


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    netlist = extracted()
    folder = tmp_path_factory.mktemp("header")
    path = folder / "header.spice"
    path.write_text("\n".join(["* tt_025C_1v80", model_lib_line("tt"), ".temp 25",
                               f".param vdd={VDD}", f".param vddl={VDDL}", ""]))
    print(f"header {path} with {model_lib_line('tt')}")
    return path, netlist


@pytest.fixture(scope="module")
def signoff_header(tmp_path_factory):
    netlist = extracted()
    path = tmp_path_factory.mktemp("signoff_header") / "header.spice"
    path.write_text(corners.header(TT))
    print(f"header {path} with the tt model files included directly")
    return path, netlist


def bench_process(module, header, run_dir, cell="wg_rxinv_1"):
    path, netlist = header
    environment = dict(os.environ)
    environment.update({f"SIGNOFF_{key}": value for key, value in CORNER.items()})
    environment.update({"SIGNOFF_HEADER": str(path), "SIGNOFF_NETLIST": str(netlist),
                        "SIGNOFF_DIR": str(run_dir)})
    print(f"running {module} {cell} in {run_dir}")
    done = subprocess.run([sys.executable, "-m", module, cell], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode == 0, f"{module} failed: {done.stderr.strip()}"
    return done


def run_bench(module, header, run_dir):
    done = bench_process(module, header, run_dir)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


@pytest.fixture(scope="module")
def reference(header, tmp_path_factory):
    """Operating points at VDDL and 0.95 VDDL and the DC transfer curve."""
    _, netlist = header
    ports = re.search(r"^\.subckt\s+wg_rxinv_1\s+(.*)$", netlist.read_text(),
                      re.M | re.I).group(1).split()

    def dut(name, a, supply, y):
        nets = {"A": a, "VGND": "0", "VNB": "0", "VPB": supply, "VPWR": supply, "Y": y}
        return f"x{name} " + " ".join(nets[port] for port in ports) + " wg_rxinv_1"

    deck = "\n".join([
        "* wg_rxinv_1 operating points and transfer curve",
        model_lib_line("tt"), ".temp 25", f".include {netlist}",
        ".options gmin=1e-15 abstol=1e-15",
        f"vh vpwr 0 {VDD}", f"va a 0 {VDDL}", dut("stated", "a", "vpwr", "y"),
        f"vhl vpwrl 0 {VDD}", f"val al 0 {0.95 * VDDL}", dut("low", "al", "vpwrl", "yl"),
        ".control", "op",
        "let idd_op = -i(vh)", "let idd_low_op = -i(vhl)",
        "print idd_op", "print idd_low_op",
        f"dc va 0 {VDDL} 0.001",
        f"meas dc a_switch when v(y)={0.1 * VDD} fall=1",
        ".endc", ".end", ""])
    run_dir = tmp_path_factory.mktemp("reference")
    print(f"running the DC reference in {run_dir}")
    return run_deck(deck, run_dir, ["idd_op", "idd_low_op", "a_switch"], name="reference")


def latch_hold_deck(header, netlist, ports):
    """One wg_dlrx2_1 that stores Q0 1 and Q1 0, then holds both D at 0.95 VDDL for 1 ms."""
    low = 0.95 * VDDL
    nets = {"D0": "d0", "D1": "d1", "GATE": "gate", "VGND": "0", "VNB": "0", "VPB": "vpwr",
            "VPWR": "vpwr", "Q0": "q0", "Q1": "q1"}
    stop = 20e-9 + HOLD
    return "\n".join([
        "* wg_dlrx2_1 stored 1 and 0 held for 1 ms",
        f".include {header}", f".include {netlist}",
        ".options gmin=1e-15 abstol=1e-15 method=gear",
        f"vh vpwr 0 {VDD}",
        f"vgate gate 0 pwl(0 {VDD} 10n {VDD} 10.1n 0)",
        f"vd0 d0 0 pwl(0 {VDDL} 20n {VDDL} 20.1n {low:.6g})",
        f"vd1 d1 0 pwl(0 0 20n 0 20.1n {low:.6g})",
        "xdut " + " ".join(nets[port] for port in ports) + " wg_dlrx2_1",
        f".tran {HOLD_STEP:g} {stop:.9g}",
        f".meas tran idd_hold avg i(vh) from={stop - WINDOW:.9g} to={stop:.9g}",
        f".meas tran q0_hold find v(q0) at={stop:.9g}",
        f".meas tran q1_hold find v(q1) at={stop:.9g}",
        ".end", ""])


@pytest.mark.sim
def test_static_current_against_a_long_hold(signoff_header, tmp_path):
    """The bench's operating point of a stored 1 and 0 against the 1 ms transient hold."""
    netlist = extracted(LATCH_NETLIST)
    done = bench_process("wadegate.benches.static", (signoff_header[0], netlist), tmp_path / "bench",
                         cell="wg_dlrx2_1")
    state = "D0, D1 at 0.95 VDDL, GATE 0, history 2 stored Q0 1 Q1 0, expects Q0 1 Q1 0"
    found = re.findall(rf"^{re.escape(state)}: (\S+) nA$", done.stderr, re.M)
    assert len(found) == 1, f"the bench printed no single line for {state}"

    ports = re.search(r"^\.subckt\s+wg_dlrx2_1\s+(.*)$", netlist.read_text(),
                      re.M | re.I).group(1).split()
    print(f"running the 1 ms hold in {tmp_path / 'hold'}")
    hold = run_deck(latch_hold_deck(signoff_header[0], netlist, ports), tmp_path / "hold",
                    ["idd_hold", "q0_hold", "q1_hold"], name="hold")
    current = -hold["idd_hold"] * 1e9
    print(f"{state}: bench {float(found[0]):.5g} nA, 1 ms hold {current:.5g} nA "
          f"(Q0 {hold['q0_hold']:.3f} V, Q1 {hold['q1_hold']:.3f} V)")
    assert hold["q0_hold"] > 0.9 * VDD and hold["q1_hold"] < 0.1 * VDD
    assert agrees(float(found[0]), current)


@pytest.mark.sim
def test_vddl_limit_against_transfer_curve(signoff_header, reference, tmp_path):
    # bench on direct includes, reference curve through .lib, so the two reach the models apart
    bench = run_bench("wadegate.benches.vddl_limit", signoff_header, tmp_path)
    limit_mv = round(bench["vddl_limit_v"] * 1000)
    curve_mv = rounded_up(reference["a_switch"])
    print(f"VDDLLIMIT {limit_mv} mV against {reference['a_switch']:.4f} V on the "
          f"transfer curve, {curve_mv} mV on the grid")
    assert abs(limit_mv - curve_mv) <= LIMIT_MV
    assert bench["works_below"] == 0
    assert bench["margin_v"] == pytest.approx((round(VDDL * 1000) - limit_mv) / 1000)


@pytest.mark.sim
def test_device_bin_leakage_against_the_cell(reference, tmp_path):
    """The bare pull-up of the sweep against the extracted cell, which adds its junctions."""
    sizes = rxinv.SIZES["wg_rxinv_1"]
    pullup = devbin.Device("pullup", devbin.HVT, sizes.pmos_width, sizes.pmos_length)
    tt = next(corner for corner in devbin.CORNERS if corner.section == "tt")
    point = devbin.run_corner(tt, [pullup], tmp_path).points[pullup.key]
    assert point.error is None, point.error
    for figure, cell in (("lk", reference["idd_op"]), ("lk95", reference["idd_low_op"])):
        print(f"{figure}: sweep {point.figures[figure] * 1e9:.5g} nA, cell {cell * 1e9:.5g} nA")
        assert agrees(point.figures[figure], cell, relative=DEVICE_RELATIVE, floor=0)
    assert point.figures["lk95"] > 2 * point.figures["lk"]
