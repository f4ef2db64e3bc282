"""Energy entries against runs that end with VDDH at leakage"""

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


LATCH_NETLIST = ROOT / "build" / "extracted" / "wg_dlrx2_1.spice"
HELD = 30e-9           # s from closing GATE to the measured D edge
LATCH_STOP = 70e-9
QUICK = 0.05e-9 / 0.6  # s, ramp of the set-up edges
LATCH_STEP = 5e-12     # s, a 50th of the 2.5 ns ramp that it measures


def input_rise_entry(cell: str, pin: str, index: int) -> tuple[float, float]:
    """Slew (ns) and rise_power entry (J) of an input pin's own internal power at `index`."""
    library = liberty_read.read(LIBERTY)
    power, = library.child("cell", cell).child("pin", pin).children("internal_power")
    table = liberty_read.table(power.children("rise_power")[0], library)
    return table.index_1[index], table.values[0][index] * 1e-12


def quiet_d1_rise(stored: int, slew: float, folder: Path) -> float:
    """Energy (J) of D1 rising from 0 to VDDL with GATE low and Q1 holding `stored`, 30 ns after the
    state was set up, less the leakage that VDDH gives before and after the edge."""
    if not LATCH_NETLIST.is_file():
        pytest.fail(f"{LATCH_NETLIST.relative_to(ROOT)} is missing; run `make extract` first")
    vdd, vddl = SS.vdd, SS.vddl
    ramp = slew * 1e-9 / 0.6
    gate = f"pwl(0 {vdd} {START:.6g} {vdd} {START + QUICK:.6g} 0)"
    set_up = START + QUICK + 0.3e-9
    d1 = (f"pwl(0 {vddl} {set_up:.6g} {vddl} {set_up + QUICK:.6g} 0 {HELD:.6g} 0 {HELD + ramp:.6g} {vddl})"
          if stored else f"pwl(0 0 {HELD:.6g} 0 {HELD + ramp:.6g} {vddl})")
    nets = {"D0": "0", "D1": "d1", "GATE": "gate", "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr",
            "Q0": "q0", "Q1": "q1"}
    ports = subckt_ports(LATCH_NETLIST.read_text(), "wg_dlrx2_1")
    lines = [f"* wg_dlrx2_1 D1 rise with GATE low, Q1 at {stored}", corners.header(SS).rstrip(),
             f".include {LATCH_NETLIST}", f"vh vpwr 0 {vdd}", f"vg gate 0 {gate}", f"vd d1 0 {d1}",
             "cq0 q0 0 1f", "cq1 q1 0 1f",
             "xdut " + " ".join(nets[port] for port in ports) + " wg_dlrx2_1",
             ".control", f"tran {LATCH_STEP:.3g} {LATCH_STOP:.6g} 0 {LATCH_STEP:.3g}",
             f"meas tran charge integ i(vh) from={HELD:.6g} to={LATCH_STOP:.6g}",
             f"meas tran before avg i(vh) from={HELD - TAIL:.6g} to={HELD:.6g}",
             f"meas tran after avg i(vh) from={LATCH_STOP - TAIL:.6g} to={LATCH_STOP:.6g}",
             f"meas tran held find v(q1) at={HELD:.6g}", ".endc", ".end", ""]
    printed = run_deck("\n".join(lines), folder, ["charge", "before", "after", "held"], name=f"quiet_{stored}")
    assert abs(printed["held"] - stored * vdd) < 0.01 * vdd, "the set-up did not store Q1"
    print(f"Q1 at {stored}: VDDH draws {-printed['before'] * 1e9:.3f} nA before the edge and "
          f"{-printed['after'] * 1e9:.3f} nA at the end")
    middle = HELD + ramp / 2
    leaked = -printed["before"] * (middle - HELD) - printed["after"] * (LATCH_STOP - middle)
    return (-printed["charge"] - leaked) * vdd


def test_quiet_d_rise_energy_with_gate_low_at_the_slowest_slew(tmp_path):
    """The entry is the larger of the two stored levels of Q1, each set up 30 ns before the edge."""
    slew, entry = input_rise_entry("wg_dlrx2_1", "D1", -1)
    energies = [quiet_d1_rise(stored, slew, tmp_path) for stored in (0, 1)]
    energy = max(energies)
    print(f"D1 rise with GATE low at ss_100C_1v60, {slew} ns, models libs.tech/combined: "
          f"{energies[0] * 1e15:.3f} and {energies[1] * 1e15:.3f} fJ simulated, {entry * 1e15:.3f} fJ in the Liberty")
    assert abs(entry - energy) <= ENERGY_PERCENT / 100 * abs(energy)
