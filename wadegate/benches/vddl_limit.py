"""VDDLLIMIT bench"""

from __future__ import annotations

import sys
import time
from dataclasses import dataclass, field
from typing import Callable, Mapping, Optional, Sequence

from wadegate.benches import (SUPPLY_PORTS, BenchError, Corner, deck_head, instance, main,
                              progress, pwl, subckt_ports, within_rail)
from wadegate.benches.cells import Cell
from wadegate.ngspice import run_deck

FLOOR_MV = 300
GRID_MV = 10
STEP = 10e-9
EDGE = 100e-12
MAX_STEP = 10e-12

# One kit inv_1 input (2.3 fF in the kit's tt Liberty) on each output
LOAD = 2.3e-15


class FailsAtStated(BenchError):
    """The cell does not work at the corner's stated VDDL."""


@dataclass
class Search:
    limit_mv: int
    works_below: bool
    runs: list[tuple[int, bool]] = field(default_factory=list)


def find_limit(works: Callable[[int], bool], stated_mv: int,
               floor_mv: int = FLOOR_MV, grid_mv: int = GRID_MV) -> Search:
    """Bisect for the lowest VDDL, in mV on the grid, at which `works` holds.

    The stated VDDL is run first and must work. The bisection then keeps a
    working upper end and a failing lower end, the floor counting as failing
    until it is run. It assumes that a cell which works at some VDDL works at
    every higher one. If it does not, the answer is still a boundary, a point
    that works with the point one grid step below failing, though not
    necessarily the lowest working VDDL. The point below the limit is the
    failing end the bisection stopped at, so it is not simulated twice. It is
    run only when it is the floor, and if the floor works, the limit is the
    floor and the point one step below the floor is run as well. Anything that
    `works` raises ends the search.

    Between 0.30 V and 1.20 V that makes the stated point and six or seven
    bisection steps, eight runs for a limit inside the range and at most nine
    at the floor. For wg_rxinv_1 a run takes about 0.4 s under signoff's model
    header, which includes the corner's model files directly, and about 6 s
    under a header that reads them through `.lib`.
    """
    if stated_mv <= floor_mv or (stated_mv - floor_mv) % grid_mv:
        raise ValueError(f"stated VDDL {stated_mv} mV is not on the {grid_mv} mV grid "
                         f"above {floor_mv} mV")
    search = Search(limit_mv=stated_mv, works_below=False)
    known: dict[int, bool] = {}

    def probe(millivolts: int) -> bool:
        result = works(millivolts)
        if not isinstance(result, bool):
            raise TypeError(f"works({millivolts}) gave {result!r}, not True or False")
        known[millivolts] = result
        search.runs.append((millivolts, result))
        return result

    if not probe(stated_mv):
        raise FailsAtStated(f"the cell fails at its stated VDDL of {stated_mv / 1000:.2f} V")

    high, low = stated_mv, floor_mv
    while high - low > grid_mv:
        middle = low + (high - low) // (2 * grid_mv) * grid_mv
        if probe(middle):
            high = middle
        else:
            low = middle

    if low not in known and probe(low):
        high, low = low, low - grid_mv
        probe(low)
    search.limit_mv = high
    search.works_below = known[low]
    return search


def judge(samples: Mapping[tuple[str, int], float],
          expected: Sequence[Mapping[str, Optional[int]]], vdd: float) -> list[str]:
    """Every output that misses its rail at the end of a step, as text."""
    misses = []
    for step, outputs in enumerate(expected):
        for name, bit in outputs.items():
            if bit is None:
                continue
            try:
                value = samples[(name, step)]
            except KeyError:
                raise BenchError(f"no sample of {name} at the end of step {step}") from None
            if not within_rail(value, bit, vdd):
                misses.append(f"{name} {value:.3f} V for a {bit} at the end of step {step}")
    return misses


def deck(cell: Cell, ports: Sequence[str], sequence: Sequence[Mapping[str, int]],
         corner: Corner, vddl: float) -> tuple[str, dict[str, tuple[str, int]]]:
    lines = deck_head(f"{cell.name} at {corner.name} with VDDL {vddl:.3f} V", corner)
    lines.append(f"vh vpwr 0 {corner.vdd:.6g}")
    nets = {port: ("vpwr" if net == "supply" else net) for port, net in SUPPLY_PORTS.items()}
    for name in cell.all_inputs:
        swing = vddl if name in cell.receivers else corner.vdd
        trace = [(0.0, sequence[0][name] * swing)]
        for step in range(1, len(sequence)):
            before, after = sequence[step - 1][name], sequence[step][name]
            if before != after:
                trace += [(step * STEP, before * swing), (step * STEP + EDGE, after * swing)]
        lines.append(f"v{name.lower()} {name.lower()} 0 {pwl(trace)}")
        nets[name] = name.lower()
    for name in cell.outputs:
        lines.append(f"cload{name.lower()} {name.lower()} 0 {LOAD:.6g}")
        nets[name] = name.lower()
    lines.append(instance("dut", cell, ports, nets))

    samples = {}
    for step in range(len(sequence)):
        for name in cell.outputs:
            label = f"{name.lower()}_end{step}"
            lines.append(f".meas tran {label} find v({name.lower()}) at={(step + 1) * STEP:.9g}")
            samples[label] = (name, step)
    lines += [f".tran {MAX_STEP:.6g} {len(sequence) * STEP:.9g}", ".end", ""]
    return "\n".join(lines), samples


def measure(cell: Cell, corner: Corner, runner=run_deck) -> dict[str, float]:
    ports = subckt_ports(corner.netlist.read_text(), cell.name)
    sequence = cell.drive_sequence()
    expected = cell.expected(sequence)
    stated_mv = round(corner.vddl * 1000)
    timings = []

    def works(millivolts: int) -> bool:
        text, labels = deck(cell, ports, sequence, corner, millivolts / 1000)
        started = time.monotonic()
        printed = runner(text, corner.run_dir, list(labels), name=f"vddl_{millivolts}mV")
        timings.append(time.monotonic() - started)
        samples = {labels[label]: value for label, value in printed.items() if label in labels}
        misses = judge(samples, expected, corner.vdd)
        verdict = "works" if not misses else "fails, " + "; ".join(misses[:3])
        progress(f"VDDL {millivolts / 1000:.2f} V: {verdict} ({timings[-1]:.1f} s)")
        return not misses

    progress(f"VDDLLIMIT of {cell.name} at {corner.name}: {len(sequence)} steps of "
             f"{STEP * 1e9:.0f} ns, stated VDDL {stated_mv / 1000:.2f} V")
    try:
        search = find_limit(works, stated_mv)
    except ValueError as error:
        raise BenchError(str(error)) from None
    progress(f"{len(search.runs)} runs, {sum(timings):.1f} s of ngspice")
    return {"vddl_limit_v": search.limit_mv / 1000,
            "margin_v": (stated_mv - search.limit_mv) / 1000,
            "works_below": float(search.works_below)}


if __name__ == "__main__":
    sys.exit(main("vddl_limit", measure))
