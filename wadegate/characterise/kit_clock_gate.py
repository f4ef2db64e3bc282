"""Clock-gate energy against the kit's dlclkp_1"""

from __future__ import annotations

import argparse
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Mapping, Sequence

from wadegate.benches import BenchError, subckt_ports
from wadegate.characterise import corners
from wadegate.ngspice import COMBINED_LIB, NgspiceError, run_deck
from wadegate.output import write_text

OURS = "wg_icgrx_1"
KIT = "sky130_fd_sc_hd__dlclkp_1"
CORNER = "tt_025C_1v80"
NETLIST = Path("build", "extracted", f"{OURS}.spice")
KIT_NETLIST = Path("build", "extracted", f"{KIT}.spice")
RUN = Path("build", "kit_clock_gate")
PINS = ("CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK")

PERIOD = 10e-9
EDGE = 100e-12
FIRST_RISE = 2e-9
LOAD = 10e-15
MAX_STEP = 10e-12
GOAL = 0.8

# The third clock is measured, after two that settle the latch and the
# output from the operating point.
MEASURED = 2

STATES = {"closed": 0, "open": 1}


class KitClockGateError(ValueError):
    """A netlist, cell or answer that the comparison cannot use."""


@dataclass(frozen=True)
class Side:
    """One clock gate in the deck, with its enable's high level."""

    name: str
    cell: str
    netlist: Path
    gate_high: str


@dataclass(frozen=True)
class Energy:
    supply_fj: float
    clock_fj: float

    @property
    def total_fj(self) -> float:
        return self.supply_fj + self.clock_fj


@dataclass(frozen=True)
class Result:
    side: Side
    energy: dict[str, Energy]
    rise_ps: float
    fall_ps: float


def sides(netlist: Path, kit_netlist: Path) -> tuple[Side, Side]:
    """Our clock gate with GATE at VDDL and the kit's behind a shifter, GATE at VDDH."""
    return (Side("ours", OURS, Path(netlist).resolve(), "vddl"),
            Side("kit", KIT, Path(kit_netlist).resolve(), "vdd"))


def measured_rise() -> float:
    return FIRST_RISE + MEASURED * PERIOD


def clock_source() -> str:
    high = PERIOD / 2 - EDGE
    return f"pulse(0 {{vdd}} {FIRST_RISE:.6g} {EDGE:.6g} {EDGE:.6g} {high:.6g} {PERIOD:.6g})"


def names(side: Side, state: str) -> dict[str, str]:
    tag = f"{side.name}_{state}"
    return {"supply": f"vpwr_{tag}", "clock": f"clk_{tag}", "gate": f"gate_{tag}",
            "output": f"gclk_{tag}", "tag": tag}


def deck(all_sides: Sequence[Side], header: str, vdd: float, vddl: float) -> tuple[str, list[str]]:
    """Every side closed and open in one run, each with its own supply and clock source."""
    lines = [f"* closed-gate energy per clock of {', '.join(side.cell for side in all_sides)}",
             header.rstrip()]
    for side in all_sides:
        lines.append(f".include {side.netlist}")
    lines += [f".param vdd={vdd:.6g}", f".param vddl={vddl:.6g}"]

    rise = measured_rise()
    start, stop = rise - EDGE, rise - EDGE + PERIOD
    fall = rise + PERIOD / 2 - EDGE
    want = []
    for side in all_sides:
        ports = subckt_ports(side.netlist.read_text(), side.cell)
        if sorted(ports) != sorted(PINS):
            raise KitClockGateError(f"{side.cell} in {side.netlist} has ports {' '.join(ports)}, "
                                    f"not {' '.join(PINS)}")
        for state, enabled in STATES.items():
            net = names(side, state)
            tag = net["tag"]
            nets = {"CLK": net["clock"], "GATE": net["gate"], "VGND": "0", "VNB": "0",
                    "VPB": net["supply"], "VPWR": net["supply"], "GCLK": net["output"]}
            gate_level = f"{{{side.gate_high}}}" if enabled else "0"
            lines += [f"* {side.cell}, gate {state}",
                      f"vh_{tag} {net['supply']} 0 {{vdd}}",
                      f"vclk_{tag} {net['clock']} 0 {clock_source()}",
                      f"vgate_{tag} {net['gate']} 0 {gate_level}",
                      f"cload_{tag} {net['output']} 0 {LOAD:.6g}",
                      f"x{tag} " + " ".join(nets[port] for port in ports) + f" {side.cell}",
                      f".meas tran qsupply_{tag} integ i(vh_{tag}) from={start:.9g} to={stop:.9g}",
                      f".meas tran qclock_{tag} integ i(vclk_{tag}) from={rise:.9g} to={fall:.9g}"]
            want += [f"qsupply_{tag}", f"qclock_{tag}"]
            if enabled:
                for edge, label in (("rise", "rise"), ("fall", "fall")):
                    lines.append(f".meas tran delay_{label}_{tag} trig v({net['clock']}) "
                                 f"val={{vdd/2}} {edge}={MEASURED + 1} targ v({net['output']}) "
                                 f"val={{vdd/2}} {edge}={MEASURED + 1}")
                    want.append(f"delay_{label}_{tag}")
    lines += [f".tran {MAX_STEP:.6g} {stop + EDGE:.9g}", ".end", ""]
    return "\n".join(lines), want


def results(all_sides: Sequence[Side], figures: Mapping[str, float], vdd: float) -> list[Result]:
    """Energy per clock from the charges, and the delays, of each side.

    ngspice gives a source's current as flowing into its positive node, so
    the charge that a source delivers is the negative of its integral.
    """
    def need(label: str) -> float:
        try:
            return figures[label]
        except KeyError:
            raise KitClockGateError(f"ngspice printed no {label}") from None

    found = []
    for side in all_sides:
        energy = {}
        for state in STATES:
            tag = names(side, state)["tag"]
            energy[state] = Energy((0.0 - need(f"qsupply_{tag}")) * vdd * 1e15,
                                   (0.0 - need(f"qclock_{tag}")) * vdd * 1e15)
        tag = names(side, "open")["tag"]
        rise, fall = need(f"delay_rise_{tag}") * 1e12, need(f"delay_fall_{tag}") * 1e12
        for label, delay in (("rise", rise), ("fall", fall)):
            if not 0 < delay < PERIOD / 2 * 1e12:
                raise KitClockGateError(f"{side.cell} CLK to GCLK {label} delay of {delay:.1f} ps "
                                        f"is not within half a period")
        found.append(Result(side, energy, rise, fall))
    return found


def ratio(ours: Result, kit: Result) -> float:
    if kit.energy["closed"].total_fj <= 0:
        raise KitClockGateError(f"{kit.side.cell} closed-gate energy is "
                                f"{kit.energy['closed'].total_fj:.3g} fJ, not positive")
    return ours.energy["closed"].total_fj / kit.energy["closed"].total_fj


def report(found: Sequence[Result], commit: str, command: str) -> str:
    ours, kit = found
    lines = [f"Energy per clock at {CORNER}, {PERIOD * 1e9:g} ns period, {EDGE * 1e12:g} ps CLK "
             f"edges, {LOAD * 1e15:g} fF on GCLK, both cells in one ngspice run",
             f"commit {commit}, {command}",
             f"device models {COMBINED_LIB.parent}, section tt",
             f"{'cell':<28}{'gate':<8}{'VPWR (fJ)':>11}{'CLK (fJ)':>10}{'total (fJ)':>12}"]
    for result in found:
        for state in STATES:
            energy = result.energy[state]
            lines.append(f"{result.side.cell:<28}{state:<8}{energy.supply_fj:>11.2f}"
                         f"{energy.clock_fj:>10.2f}{energy.total_fj:>12.2f}")
    for result in found:
        lines.append(f"{result.side.cell} CLK to GCLK: rise {result.rise_ps:.0f} ps, "
                     f"fall {result.fall_ps:.0f} ps ({result.side.netlist})")
    share = ratio(ours, kit)
    verdict = "meets" if share <= GOAL else "misses"
    lines.append(f"closed-gate energy ratio {share:.3f} of {KIT}, {verdict} the goal of at most {GOAL}")
    return "\n".join(lines) + "\n"


def commit() -> str:
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "unknown"


def compare(netlist: Path, kit_netlist: Path, run: Path, runner=run_deck,
            limits: Path = corners.LIMITS) -> list[Result]:
    for path, hint in ((netlist, f"build {OURS} and extract it, or give --netlist"),
                       (kit_netlist, "run `make kit-clock-gate`, which extracts it first")):
        if not Path(path).is_file():
            raise KitClockGateError(f"netlist {path} is missing; {hint}")
    corner = corners.corner_named(CORNER, limits)
    all_sides = sides(netlist, kit_netlist)
    text, want = deck(all_sides, corners.header(corner), corner.vdd, corner.vddl)
    print(f"energy per clock of {OURS} and {KIT} at {CORNER} in {run}", flush=True)
    started = time.monotonic()
    figures = runner(text, run, want, name="energy")
    print(f"ngspice took {time.monotonic() - started:.1f} s", flush=True)
    return results(all_sides, figures, corner.vdd)


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m wadegate.characterise.kit_clock_gate")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help=f"netlist of {OURS}")
    parser.add_argument("--kit-netlist", type=Path, default=KIT_NETLIST)
    parser.add_argument("--run", type=Path, default=RUN)
    args = parser.parse_args(argv)
    command = "python -m wadegate.characterise.kit_clock_gate " + " ".join(
        sys.argv[1:] if argv is None else argv)
    try:
        found = compare(args.netlist, args.kit_netlist, args.run)
        text = report(found, commit(), command.strip())
    except (KitClockGateError, corners.CornerError, NgspiceError, BenchError) as error:
        print(f"kit_clock_gate: {error}", file=sys.stderr)
        return 1
    write_text(args.run / "energy.txt", text)
    print(text, end="", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
