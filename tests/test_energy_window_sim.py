"""wg_rxnor2_1 rise energy over a window that ends at leakage"""

from pathlib import Path

import pytest

from wadegate.benches import subckt_ports
from wadegate.characterise import corners, liberty_read
from wadegate.ngspice import run_deck

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "wg_rxnor2_1.spice"
LIBERTY = ROOT / "lib" / "wg__ss_100C_1v60.lib"
SS = corners.corner_named("ss_100C_1v60", ROOT / "signoff" / "wg.limits.toml")

# The run goes on far past the 10 to 15 ns that the receiver node takes to
# charge through its two series pull-ups at ss, and must end with the VDDH
# current back at its leakage.
START = 0.1e-9
STOP = 40e-9
STEP = 2e-12
TAIL = 5e-9            # s, the stretch whose mean current must be leakage
TAIL_LEAKAGE = 1e-9    # A, its largest distance from the operating point's

ENERGY_PERCENT = 5

pytestmark = pytest.mark.sim


def rise_entry(related: str) -> tuple[float, float, float]:
    """Fastest slew (ns), lightest load (pF) and the rise_power entry there (J) of `related` to Y."""
    library = liberty_read.read(LIBERTY)
    units = [[float(units[0]), units[1].strip('"').lower()] for units in library.complex("capacitive_load_unit")]
    assert units == [[1.0, "pf"]], f"unexpected capacitive_load_unit {units}"
    assert library.attributes.get("voltage_unit", "").strip('"') == "1V"
    pin = library.child("cell", "wg_rxnor2_1").child("pin", "Y")
    for power in pin.children("internal_power"):
        if power.attributes.get("related_pin", "").strip('"') == related:
            table = liberty_read.table(power.children("rise_power")[0], library)
            return table.index_1[0], table.index_2[0], table.values[0][0] * 1e-12
    pytest.fail(f"wg_rxnor2_1 Y has no internal_power related to {related}")


def simulated(moving: str, slew: float, load: float, folder: Path) -> tuple[float, float, float]:
    """Energy (J) of one Y rise from `moving` falling as a straight ramp from VDDL, the other input
    at 0, with the mean VDDH current over the last TAIL and the leakage after the edge (A)."""
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} is missing; run `make extract` first")
    vdd, vddl = SS.vdd, SS.vddl
    ramp = slew * 1e-9 / 0.6
    nets = {"A": "a", "B": "b", "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr", "Y": "y"}
    ports = subckt_ports(NETLIST.read_text(), "wg_rxnor2_1")
    moving_net, other_net = nets[moving], nets["B" if moving == "A" else "A"]
    falling = f"pwl(0 {vddl} {START:.6g} {vddl} {START + ramp:.6g} 0)"
    lines = [f"* wg_rxnor2_1 {moving} fall, window to leakage", corners.header(SS).rstrip(),
             f".include {NETLIST}", f"vh vpwr 0 {vdd}", f"vm {moving_net} 0 {falling}", f"vo {other_net} 0 0",
             f"cy y 0 {load * 1e-12:.6g}",
             "xdut " + " ".join(nets[port] for port in ports) + " wg_rxnor2_1",
             ".control",
             "op", "let before = -i(vh)", 'echo "leak_before = $&before"',
             "alter @vm[pwl] = [ 0 0 1 0 ]",
             "op", "let after = -i(vh)", 'echo "leak_after = $&after"',
             f"alter @vm[pwl] = [ 0 {vddl} {START:.6g} {vddl} {START + ramp:.6g} 0 ]",
             f"tran {STEP:.3g} {STOP:.6g} 0 {STEP:.3g}",
             f"meas tran charge integ i(vh) from=0 to={STOP:.6g}",
             f"meas tran tail avg i(vh) from={STOP - TAIL:.6g} to={STOP:.6g}",
             ".endc", ".end", ""]
    printed = run_deck("\n".join(lines), folder, ["leak_before", "leak_after", "charge", "tail"],
                       name=f"rise_{moving.lower()}")
    middle = START + ramp / 2
    leaked = printed["leak_before"] * middle + printed["leak_after"] * (STOP - middle)
    energy = (-printed["charge"] - leaked) * vdd - load * 1e-12 * vdd ** 2
    return energy, -printed["tail"], printed["leak_after"]


# Listed miss: the committed entries are 11% to 13% low, because the
# characteriser's runs end about 4 ns after the edge, while the VDDH current
# is still above its leakage.
@pytest.mark.xfail(strict=True, reason="listed miss: the rise_power entries end their window before the VDDH "
                                       "current is back at leakage")
@pytest.mark.parametrize("moving", ["A", "B"])
def test_rise_energy_at_the_fastest_slew_and_lightest_load(moving, tmp_path):
    slew, load, entry = rise_entry(moving)
    print(f"{moving} to Y rise at ss_100C_1v60, {slew} ns, {load * 1e3:g} fF, models libs.tech/combined")
    energy, tail, leakage = simulated(moving, slew, load, tmp_path)
    print(f"VDDH draws {tail * 1e9:.4f} nA over the last {TAIL * 1e9:g} ns, {leakage * 1e9:.4f} nA of leakage; "
          f"energy {energy * 1e15:.3f} fJ simulated, {entry * 1e15:.3f} fJ in the Liberty "
          f"({(entry - energy) / energy * 100:+.1f}%)")
    assert abs(tail - leakage) <= TAIL_LEAKAGE, "the run ended before the VDDH current was back at leakage"
    assert abs(entry - energy) <= ENERGY_PERCENT / 100 * abs(energy)
