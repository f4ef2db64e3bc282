"""Static VDDH current bench"""

from __future__ import annotations

import re
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path
from typing import Hashable, Optional, Sequence

from wadegate.benches import (SUPPLY_PORTS, BenchError, Corner, deck_head, instance,
                              main, progress, pwl, subckt_ports, within_rail)
from wadegate.benches.cells import Cell
from wadegate.ngspice import NgspiceError, node_voltages, run_deck

# Receiver level as a fraction of VDDL, with the figure it feeds
LEVELS = {"": 1.0, "_low": 0.95}

STEP = 10e-9
EDGE = 100e-12

# The operating point starts from the node voltages at the end of the
# transient, so the run only has to carry every node that the cell drives to
# its rail; the ones that leakage alone holds are settled by the operating
# point. The slowest such edge is a receiver output rising through the
# long-channel pull-up at ss, under 2 ns from D to Q, so 20 ns after the last
# edge leaves ten times that.
SETTLE = 20e-9
MAX_STEP = 1e-9

# ngspice falls back to gmin stepping, then source stepping, then a transient
# from zero when Newton does not converge from the nodesets. A fallback does
# not start from the nodesets, so a latch can come out of it in either state,
# and only the outputs are checked. In a trial without nodesets and with the
# first Newton run skipped (noopiter), the transient fallback also reported
# success at 164 nA where wg_rxinv_1 draws 0.054 nA at tt.
FALLBACKS = re.compile(r"gmin stepping|source stepping|transient op", re.IGNORECASE)

NODES = "static.nodes"


Bits = tuple[tuple[str, Optional[int]], ...]


def bits(pairs: Bits) -> str:
    return " ".join(f"{name} {bit}" for name, bit in pairs)


@dataclass(frozen=True)
class Case:
    history: int
    inputs: tuple[tuple[str, int], ...]
    at_level: tuple[str, ...]
    level: float
    grounded: tuple[str, ...] = ()
    stored: Bits = ()
    expects: Bits = ()
    held_state: Optional[Hashable] = None
    same_as: tuple[int, ...] = ()

    def describe(self) -> str:
        parts = [f"{', '.join(self.at_level)} at {self.level:.2f} VDDL"]
        if self.grounded:
            parts.append(f"{', '.join(self.grounded)} at 0")
        parts += [f"{name} {bit}" for name, bit in self.inputs]
        if self.stored:
            parts.append(f"history {self.history} stored {bits(self.stored)}")
        if self.same_as:
            parts.append(f"held state also reached by history "
                         f"{', '.join(str(index) for index in self.same_as)}")
        if self.expects:
            parts.append(f"expects {bits(self.expects)}")
        return ", ".join(parts)


def held_vector(cell: Cell, inputs: dict[str, int], at_level: tuple[str, ...]) -> dict[str, int]:
    vector = {name: int(name in at_level) for name in cell.receivers}
    vector.update(inputs)
    return vector


def cases(cell: Cell) -> list[Case]:
    """Every level, history, full-swing input state and receiver set.

    The logic model follows each history into the held vector. A case whose
    outcome depends on the order of its simultaneous edges, or that leaves an
    output unknown, is refused, because the bench would not know the state
    whose current it measures.
    """
    found = []
    for level in LEVELS.values():
        for index, history in enumerate(cell.state_histories()):
            try:
                outputs, state = cell.replay(history)
            except ValueError as error:
                raise BenchError(f"history {index}: {error}") from None
            if cell.state_names:
                stored = tuple(zip(cell.state_names, state))
            else:
                stored = tuple(outputs[-1].items()) if history else ()
            last = history[-1] if history else None
            for inputs in cell.input_states():
                for subset in cell.receiver_subsets():
                    vector = held_vector(cell, inputs, subset)
                    try:
                        expects, held_state = cell.step(last, vector, state)
                    except ValueError as error:
                        raise BenchError(f"history {index} into the held vector: "
                                         f"{error}") from None
                    unknown = sorted(name for name, bit in expects.items() if bit is None)
                    if unknown:
                        raise BenchError(f"{cell.name}: history {index} with {vector} "
                                         f"held leaves {', '.join(unknown)} unknown")
                    grounded = tuple(name for name in cell.receivers if name not in subset)
                    found.append(Case(index, tuple(inputs.items()), subset, level,
                                      grounded, stored, tuple(expects.items()), held_state))
    return found


def merged(all_cases: Sequence[Case]) -> list[Case]:
    """One case of each held vector and model state after the held step.

    Cases that differ only in their history but end in the same state hold
    the cell in the same place (every history into a transparent latch, say),
    so the first of them stands for the rest.
    """
    kept: dict[tuple, Case] = {}
    for case in all_cases:
        key = (case.level, case.inputs, case.at_level, case.grounded, case.held_state)
        first = kept.get(key)
        if first is None:
            kept[key] = case
        else:
            kept[key] = replace(first, same_as=first.same_as + (case.history,))
    return list(kept.values())


def hold_start(cell: Cell) -> float:
    return STEP * max(len(history) for history in cell.state_histories())


def waveforms(cell: Cell, case: Case, corner: Corner) -> dict[str, list[tuple[float, float]]]:
    """Input waveforms: the state history, then the held vector."""
    history = list(cell.state_histories()[case.history])
    steps = round(hold_start(cell) / STEP)
    if history:
        history = [history[0]] * (steps - len(history)) + history

    swing = {name: corner.vddl for name in cell.receivers}
    swing.update({name: corner.vdd for name in cell.inputs})
    held = {name: case.level * corner.vddl if name in case.at_level else 0.0
            for name in cell.receivers}
    held.update({name: bit * corner.vdd for name, bit in case.inputs})

    levels = [{name: vector[name] * swing[name] for name in swing} for vector in history]
    levels.append(held)
    points: dict[str, list[tuple[float, float]]] = {}
    for name in cell.all_inputs:
        trace = [(0.0, levels[0][name])]
        for index in range(1, len(levels)):
            if levels[index][name] != levels[index - 1][name]:
                start = index * STEP
                trace += [(start, levels[index - 1][name]),
                          (start + EDGE, levels[index][name])]
        points[name] = trace
    return points


def net(pin: str, index: int) -> str:
    # Keep a separator so that pin A of case 10 and pin A1 of case 0 stay apart.
    return f"{pin.lower()}_{index}"


def circuit(cell: Cell, ports: Sequence[str], all_cases: Sequence[Case], corner: Corner,
            held: bool) -> list[str]:
    """One supply and instance per case, driven by its history or by its held levels alone."""
    lines = []
    for index, case in enumerate(all_cases):
        lines.append(f"* case {index}: {case.describe()}")
        lines.append(f"vh{index} vpwr{index} 0 {corner.vdd:.6g}")
        nets = {port: (f"vpwr{index}" if tie == "supply" else tie)
                for port, tie in SUPPLY_PORTS.items()}
        for name, trace in waveforms(cell, case, corner).items():
            value = f"{trace[-1][1]:.6g}" if held else pwl(trace)
            lines.append(f"v{net(name, index)} {net(name, index)} 0 {value}")
            nets[name] = net(name, index)
        nets.update({name: net(name, index) for name in cell.outputs})
        lines.append(instance(f"dut{index}", cell, ports, nets))
    return lines


def transient_deck(cell: Cell, ports: Sequence[str], all_cases: Sequence[Case],
                   corner: Corner) -> str:
    """Every history and its held step, then the node voltages written as .ic lines."""
    stop = hold_start(cell) + SETTLE
    lines = deck_head(f"static state histories of {cell.name} at {corner.name}", corner)
    lines += circuit(cell, ports, all_cases, corner, held=False)
    lines += [".control", f"tran {MAX_STEP:.6g} {stop:.9g}", f"wrnodev {NODES}", ".endc",
              ".end", ""]
    return "\n".join(lines)


def driven_nets(cell: Cell, count: int) -> set[str]:
    return {f"vpwr{index}" for index in range(count)} | {
        net(name, index) for index in range(count) for name in cell.all_inputs}


def read_nodes(cell: Cell, all_cases: Sequence[Case], path: Path) -> dict[str, float]:
    """The transient's last node voltages, which must cover every output."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BenchError(f"ngspice wrote no {path.name}") from None

    # wrnodev reads the saved vectors, and writes time 0 and every node at 0 V
    # when they are missing, so the time it names must be the run's end.
    stop = hold_start(cell) + SETTLE
    recorded = re.search(r"^\* Recorded at simulation time: (\S+)$", text, re.M)
    try:
        at = float(recorded.group(1)) if recorded else None
    except ValueError:
        at = None
    if at is None or abs(at - stop) > 1e-12:
        raise BenchError(f"{path.name} is not recorded at the end of the transient "
                         f"({stop:.9g} s): {recorded.group(0) if recorded else 'no time given'}")
    try:
        nodes = node_voltages(text)
    except NgspiceError as error:
        raise BenchError(f"{path.name}: {error}") from None
    missing = [net(name, index) for index in range(len(all_cases)) for name in cell.outputs
               if net(name, index) not in nodes]
    if missing:
        raise BenchError(f"{path.name} holds no voltage of {', '.join(missing)}")
    return nodes


def operating_point_deck(cell: Cell, ports: Sequence[str], all_cases: Sequence[Case],
                         corner: Corner, nodes: dict[str, float]) -> tuple[str, list[str]]:
    """The held levels alone, every free node set to its level at the end of the transient."""
    lines = deck_head(f"static VDDH current of {cell.name} at {corner.name}", corner)
    lines += circuit(cell, ports, all_cases, corner, held=True)
    driven = driven_nets(cell, len(all_cases))
    lines += [f".nodeset v({node})={value:.6g}" for node, value in nodes.items()
              if node not in driven]

    # print enough digits to rank cases that differ in the sixth
    lines += [".control", "op", "set numdgt=12"]
    want = []
    for index, case in enumerate(all_cases):
        lines += [f"let idd{index} = -i(vh{index})", f"print idd{index}"]
        want.append(f"idd{index}")
        for name, _ in case.expects:
            label = held_label(name, index)
            lines += [f"let {label} = v({net(name, index)})", f"print {label}"]
            want.append(label)
    lines += [".endc", ".end", ""]
    return "\n".join(lines), want


def held_label(output: str, index: int) -> str:
    return f"{output.lower()}_held{index}"


def check_converged(log: Path) -> None:
    """Stop if ngspice reached the operating point through one of its fallbacks."""
    try:
        text = log.read_text()
    except FileNotFoundError:
        raise BenchError(f"ngspice left no {log.name}") from None
    for line in text.splitlines():
        if FALLBACKS.search(line):
            raise BenchError(f"the operating point did not converge from the transient's "
                             f"node voltages ({log.name}: {line.strip()!r})")


def check_states(all_cases: Sequence[Case], figures: dict[str, float], vdd: float) -> None:
    """Stop unless every output sits at the rail the logic model expects."""
    for index, case in enumerate(all_cases):
        for name, bit in case.expects:
            label = held_label(name, index)
            if label not in figures:
                raise BenchError(f"ngspice printed no {label}")
            value = figures[label]
            if not within_rail(value, bit, vdd):
                raise BenchError(f"case {index} ({case.describe()}) holds {name} at "
                                 f"{value:.3f} V, so the cell is not in the state the "
                                 f"bench means to measure")


def supply_currents(figures: dict[str, float], count: int) -> list[float]:
    """Current into each cell's VDDH pin at the operating point, in amperes."""
    currents = []
    for index in range(count):
        try:
            currents.append(figures[f"idd{index}"])
        except KeyError as missing:
            raise BenchError(f"ngspice printed no {missing.args[0]}") from None
    return currents


def worst(cell: Cell, results: Sequence[tuple[Case, float]], level: float,
          per_input: bool) -> tuple[float, Case]:
    """The greatest current (per receiver input at the level, if asked) of a level."""
    found: tuple[float, Case] | None = None
    for case, current in results:
        if case.level != level:
            continue
        if not per_input and len(case.at_level) != len(cell.receivers):
            continue
        value = current / len(case.at_level) if per_input else current
        if found is None or value > found[0]:
            found = (value, case)
    if found is None:
        raise BenchError(f"{cell.name}: no case at {level:.2f} VDDL")
    return found


def figures(cell: Cell, results: Sequence[tuple[Case, float]]) -> dict[str, float]:
    values = {}
    for suffix, level in LEVELS.items():
        for kind, per_input in (("idd", False), ("idd_per_input", True)):
            current, case = worst(cell, results, level, per_input)
            progress(f"{kind}{suffix}: {current * 1e9:.5g} nA with {case.describe()}")
            values[f"{kind}{suffix}_na"] = current * 1e9
    return {name: values[name] for name in
            ("idd_na", "idd_low_na", "idd_per_input_na", "idd_per_input_low_na")}


def measure(cell: Cell, corner: Corner, runner=run_deck) -> dict[str, float]:
    ports = subckt_ports(corner.netlist.read_text(), cell.name)
    every = cases(cell)
    all_cases = merged(every)
    progress(f"static {cell.name} at {corner.name}: {len(all_cases)} held states of "
             f"{len(every)} cases, {SETTLE * 1e9:.0f} ns after the last edge, then "
             f"their operating point")

    # clear a stale node file
    nodes_path = corner.run_dir / NODES
    nodes_path.unlink(missing_ok=True)

    # run the histories
    started = time.monotonic()
    runner(transient_deck(cell, ports, all_cases, corner), corner.run_dir, [], name="static")
    progress(f"transient: ngspice took {time.monotonic() - started:.1f} s")
    nodes = read_nodes(cell, all_cases, nodes_path)

    # solve the held state
    text, want = operating_point_deck(cell, ports, all_cases, corner, nodes)
    started = time.monotonic()
    figures_printed = runner(text, corner.run_dir, want, name="static_op")
    progress(f"operating point: ngspice took {time.monotonic() - started:.1f} s")
    check_converged(corner.run_dir / "static_op.log")
    check_states(all_cases, figures_printed, corner.vdd)
    currents = supply_currents(figures_printed, len(all_cases))
    results = list(zip(all_cases, currents))
    for case, current in results:
        progress(f"{case.describe()}: {current * 1e9:.5g} nA")
    return figures(cell, results)


if __name__ == "__main__":
    sys.exit(main("static", measure))
