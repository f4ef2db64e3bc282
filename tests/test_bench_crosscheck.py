"""Bench cross-checks against DC simulations"""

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
TT = corners.corner_named("tt_025C_1v80", ROOT / "signoff" / "wg.limits.toml")
CORNER = {"CORNER": "tt_025C_1v80", "PROCESS": "tt", "VDD": "1.8", "VDDL": "1.2",
          "TEMP": "25", "SEED": "1"}
VDD, VDDL = 1.8, 1.2

RELATIVE = 0.05
FLOOR_NA = 1e-3
LIMIT_MV = 20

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

def extracted():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} is missing; run `make extract` "
                    f"(signoff extract signoff/wg.toml) before `pytest -m sim`")
    return NETLIST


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


def run_bench(module, header, run_dir):
    path, netlist = header
    environment = dict(os.environ)
    environment.update({f"SIGNOFF_{key}": value for key, value in CORNER.items()})
    environment.update({"SIGNOFF_HEADER": str(path), "SIGNOFF_NETLIST": str(netlist),
                        "SIGNOFF_DIR": str(run_dir)})
    print(f"running {module} in {run_dir}")
    done = subprocess.run([sys.executable, "-m", module, "wg_rxinv_1"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode == 0, f"{module} failed: {done.stderr.strip()}"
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


@pytest.mark.sim
def test_static_current_against_operating_point(header, reference, tmp_path):
    bench = run_bench("wadegate.benches.static", header, tmp_path)
    stated, low = reference["idd_op"] * 1e9, reference["idd_low_op"] * 1e9
    print(f"idd_na {bench['idd_na']:.5g} against .op {stated:.5g}")
    print(f"idd_low_na {bench['idd_low_na']:.5g} against .op {low:.5g}")
    assert not agrees(stated, low), "the two levels are too close to tell a swap apart"
    assert agrees(bench["idd_na"], stated)
    assert agrees(bench["idd_low_na"], low)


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
