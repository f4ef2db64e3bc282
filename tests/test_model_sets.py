"""The kit's two model sets on one receiver"""

import os
from pathlib import Path

import pytest

from wadegate.benches import subckt_ports
from wadegate.characterise import corners
from wadegate.ngspice import run_deck

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "wg_rxinv_1.spice"
LIMITS = ROOT / "signoff" / "wg.limits.toml"
NGSPICE_LIB = Path("sky130A", "libs.tech", "ngspice", "sky130.lib.spice")

pytestmark = pytest.mark.sim


def deck(corner: corners.Corner, models: str, lines: list[str]) -> str:
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make extract first")
    if models == "combined":
        head = corners.header(corner).rstrip()
    else:
        library = Path(os.environ.get("PDK_ROOT", "")) / NGSPICE_LIB
        if not library.is_file():
            pytest.fail(f"the kit's ngspice model library {library} is missing")
        head = "\n".join([*corners.model_includes(corner.process, library=NGSPICE_LIB), f".temp {corner.temp:g}"])

    nets = {"A": "a", "Y": "y", "VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    ports = subckt_ports(NETLIST.read_text(), "wg_rxinv_1")
    return "\n".join([f"* wg_rxinv_1 on the {models} models", head, f".include {NETLIST}",
                      f"vdd vdd 0 {corner.vdd:g}", *lines,
                      "xdut " + " ".join(nets[port] for port in ports) + " wg_rxinv_1", ".end", ""])


def static_current(models: str, folder: Path) -> float:
    """VDDH current in nA with A held at VDDL, at ss."""
    corner = corners.corner_named("ss_100C_1v60", LIMITS)
    lines = [f"va a 0 {corner.vddl:g}", ".options gmin=1e-15 abstol=1e-15", ".control", "set num_threads=1", "op",
             "let idd = -i(vdd) * 1e9", 'echo "idd = $&idd"', ".endc"]
    return run_deck(deck(corner, models, lines), folder, ["idd"], name=f"static_{models}")["idd"]


def delays(models: str, folder: Path) -> tuple[float, float]:
    """A-to-Y rise and fall delays in ps at tt, 0.1 ns input slews into 2 fF."""
    corner = corners.corner_named("tt_025C_1v80", LIMITS)
    high = corner.vddl
    lines = [f"va a 0 pwl(0 0 1n 0 {1e-9 + 0.1e-9 / 0.6:.6g} {high:g} 6n {high:g} {6e-9 + 0.1e-9 / 0.6:.6g} 0)",
             "cy y 0 2f", ".control", "set num_threads=1", "tran 1p 12n 0 1p",
             f"meas tran fall trig v(a) val={high / 2:g} rise=1 targ v(y) val={corner.vdd / 2:g} fall=1",
             f"meas tran rise trig v(a) val={high / 2:g} fall=1 targ v(y) val={corner.vdd / 2:g} rise=1", ".endc"]
    found = run_deck(deck(corner, models, lines), folder, ["rise", "fall"], name=f"delay_{models}")
    return found["rise"] * 1e12, found["fall"] * 1e12


def test_ngspice_models_draw_less_static_current_at_ss(tmp_path):
    combined, plain = (static_current(models, tmp_path) for models in ("combined", "ngspice"))
    print(f"wg_rxinv_1 at ss, A at VDDL: {combined:.3f} nA on combined, {plain:.3f} nA on ngspice, "
          f"{combined / plain:.2f} times")
    assert 3 <= combined / plain <= 5


def test_ngspice_models_give_shorter_delays_at_tt(tmp_path):
    combined, plain = (delays(models, tmp_path) for models in ("combined", "ngspice"))
    for edge, mine, theirs in zip(("rise", "fall"), combined, plain):
        print(f"wg_rxinv_1 at tt, {edge}: {mine:.1f} ps on combined, {theirs:.1f} ps on ngspice, "
              f"{100 * (1 - theirs / mine):.1f}% shorter")
    assert all(0.01 <= 1 - theirs / mine <= 0.10 for mine, theirs in zip(combined, plain))
