"""Clock-gate glitch bench"""

from __future__ import annotations

import sys
import time
from dataclasses import dataclass
from typing import Mapping, Optional, Sequence

from wadegate.benches import (SUPPLY_PORTS, BenchError, Corner, RAIL_FRACTION, deck_head,
                              instance, main, progress, pwl, subckt_ports)
from wadegate.benches.cells import Cell
from wadegate.benches.vddl_limit import EDGE, LOAD
from wadegate.ngspice import run_deck

HALF_PERIOD = 15e-9
MAX_STEP = 10e-12

# GCLK is not judged for 1 ns after each CLK edge. GCLK is within 10% of its
# new rail 0.38 ns (rise) and 0.34 ns (fall) after the CLK edge starts on the
# extracted netlist at ss, so 1 ns leaves room, while any pulse that a GATE
# toggle causes is still judged in full.
SETTLE = 1e-9

# The enable toggles in each phase at even spacing, so with at most four
# toggles in a 15 ns phase every toggle is at least 3 ns from a CLK edge. The
# extracted latch takes GATE up to 1.0 ns before CLK rises at ss and holds
# with GATE moving at the CLK edge itself, so 3 ns clears setup and hold
# three times over and also clears the settling window.
MIN_CLEARANCE = 3e-9

# CLK level and GATE toggle count of each phase, GATE starting at 1. The
# high phases toggle over a stored 1 and a stored 0, and two of them leave
# GATE opposite to the stored enable as CLK falls.
PHASES = ((0, 0), (1, 4), (0, 3), (1, 4), (0, 3), (1, 3), (0, 2), (1, 3), (0, 0))


@dataclass(frozen=True)
class Window:
    """A stretch in which GCLK must stay at one level."""

    start: float
    end: float
    level: int
    after: str

    def describe(self) -> str:
        return (f"{self.start * 1e9:.2f} to {self.end * 1e9:.2f} ns after {self.after}, "
                f"GCLK {self.level}")


@dataclass(frozen=True)
class Plan:
    traces: dict[str, list[tuple[float, float]]]
    windows: tuple[Window, ...]
    stop: float


def pins(cell: Cell) -> tuple[str, str, str]:
    """The enable, clock and gated clock of a clock gate."""
    if len(cell.receivers) != 1 or len(cell.inputs) != 1 or len(cell.outputs) != 1:
        raise BenchError(f"{cell.name} is not a clock gate with one receiver enable, "
                         f"one clock and one output")
    return cell.receivers[0], cell.inputs[0], cell.outputs[0]


def events(phases: Sequence[tuple[int, int]] = PHASES,
           half_period: float = HALF_PERIOD) -> list[tuple[float, str]]:
    """Each edge as a time and the pin that moves, in time order."""
    found = []
    for index, (_, toggles) in enumerate(phases):
        start = index * half_period
        if index:
            found.append((start, "clock"))
        for toggle in range(toggles):
            found.append((start + half_period * (toggle + 1) / (toggles + 1), "enable"))
    return found


def plan(cell: Cell, corner: Corner, phases: Sequence[tuple[int, int]] = PHASES,
         half_period: float = HALF_PERIOD) -> Plan:
    """Input waveforms and the windows with GCLK's expected level from the logic model."""
    enable, clock, output = pins(cell)
    vector = {enable: 1, clock: phases[0][0]}
    swing = {enable: corner.vddl, clock: corner.vdd}
    traces = {name: [(0.0, vector[name] * swing[name])] for name in vector}
    expected, state = cell.step(None, vector, None)
    if expected[output] is None:
        raise BenchError(f"{cell.name}: the logic model leaves {output} unknown at the start")

    edges = events(phases, half_period)
    stop = len(phases) * half_period

    # keep toggles clear of CLK
    clocks = [0.0, stop] + [when for when, moving in edges if moving == "clock"]
    for when, moving in edges:
        clearance = min(abs(when - edge) for edge in clocks)
        if moving == "enable" and clearance < MIN_CLEARANCE * (1 - 1e-9):
            raise BenchError(f"GATE toggles {clearance * 1e9:.2f} ns from a CLK edge, "
                             f"closer than {MIN_CLEARANCE * 1e9:.1f} ns")

    # walk the edges through the logic model
    windows = []
    opened, level, after = 0.0, expected[output], "the start"
    for when, moving in edges:
        windows.append(Window(opened, when, level, after))
        pin = enable if moving == "enable" else clock
        before = dict(vector)
        vector[pin] = 1 - vector[pin]
        traces[pin] += [(when, before[pin] * swing[pin]), (when + EDGE, vector[pin] * swing[pin])]
        outputs, state = cell.step(before, vector, state)
        if outputs[output] is None:
            raise BenchError(f"{cell.name}: the logic model leaves {output} unknown at "
                             f"{when * 1e9:.2f} ns")
        level = outputs[output]
        after = f"{pin} {'rises' if vector[pin] else 'falls'} at {when * 1e9:.2f} ns"
        opened = when + (SETTLE if moving == "clock" else 0.0)
    windows.append(Window(opened, stop, level, after))
    return Plan(traces, tuple(windows), stop)


def labels(index: int) -> tuple[str, str]:
    return f"high{index}", f"low{index}"


def deck(cell: Cell, ports: Sequence[str], corner: Corner, bench: Plan) -> tuple[str, list[str]]:
    enable, clock, output = pins(cell)
    lines = deck_head(f"glitch bench of {cell.name} at {corner.name}", corner)
    lines.append(f"vh vpwr 0 {corner.vdd:.6g}")
    nets = {port: ("vpwr" if net == "supply" else net) for port, net in SUPPLY_PORTS.items()}
    for name in (enable, clock):
        lines.append(f"v{name.lower()} {name.lower()} 0 {pwl(bench.traces[name])}")
        nets[name] = name.lower()
    lines.append(f"cload {output.lower()} 0 {LOAD:.6g}")
    nets[output] = output.lower()
    lines.append(instance("dut", cell, ports, nets))
    want = []
    for index, window in enumerate(bench.windows):
        lines.append(f"* window {index}: {window.describe()}")
        for label, kind in zip(labels(index), ("max", "min")):
            lines.append(f".meas tran {label} {kind} v({output.lower()}) "
                         f"from={window.start:.9g} to={window.end:.9g}")
            want.append(label)
    lines += [f".tran {MAX_STEP:.6g} {bench.stop:.9g}", ".end", ""]
    return "\n".join(lines), want


def excursion(window: Window, high: float, low: float, vdd: float) -> float:
    """How far GCLK strays from the window's level, in volts."""
    rail = window.level * vdd
    return max(high - rail, rail - low)


def count(windows: Sequence[Window], figures: Mapping[str, float],
          vdd: float) -> tuple[list[tuple[int, float]], Optional[tuple[int, float]]]:
    """The windows with an excursion past 10% of VDDH, and the largest excursion.

    Each window follows one edge, so a window counts once however many
    pulses it holds.

    The first window runs from the operating point to the first edge, so an
    excursion there means the cell did not start settled in the state the
    logic model gives, and the run cannot be counted.
    """
    found, largest = [], None
    for index, window in enumerate(windows):
        high_label, low_label = labels(index)
        try:
            high, low = figures[high_label], figures[low_label]
        except KeyError as missing:
            raise BenchError(f"ngspice printed no {missing.args[0]} for window {index} "
                             f"({window.describe()})") from None
        stray = excursion(window, high, low, vdd)
        if stray > RAIL_FRACTION * vdd:
            if index == 0:
                raise BenchError(f"the cell does not start settled: GCLK ranges from "
                                 f"{low:.3f} V to {high:.3f} V in {window.describe()}")
            found.append((index, stray))
        if index and (largest is None or stray > largest[1]):
            largest = (index, stray)
    return found, largest


def measure(cell: Cell, corner: Corner, runner=run_deck) -> dict[str, float]:
    ports = subckt_ports(corner.netlist.read_text(), cell.name)
    bench = plan(cell, corner)
    text, want = deck(cell, ports, corner, bench)
    progress(f"glitch {cell.name} at {corner.name}: {len(bench.windows)} windows over "
             f"{bench.stop * 1e9:.0f} ns, {SETTLE * 1e9:.1f} ns skipped after each CLK edge")
    started = time.monotonic()
    printed = runner(text, corner.run_dir, want, name="glitch")
    progress(f"ngspice took {time.monotonic() - started:.1f} s")
    glitches, largest = count(bench.windows, printed, corner.vdd)
    for index, stray in glitches:
        progress(f"glitch of {stray:.3f} V in window {index}, "
                 f"{bench.windows[index].describe()}")
    if largest is not None:
        index, stray = largest
        progress(f"largest excursion {stray * 1000:.1f} mV in window {index}, "
                 f"{bench.windows[index].describe()}")
    return {"glitches": float(len(glitches)),
            "worst_excursion_mv": 1000 * (largest[1] if largest else 0.0)}


if __name__ == "__main__":
    sys.exit(main("glitch", measure))
