"""Latch timing, power and leakage in one ngspice session"""

from __future__ import annotations

import re
import time
from dataclasses import dataclass, field, replace
from itertools import product
from pathlib import Path
from typing import Callable

import numpy as np

from wadegate.benches import SUPPLY_PORTS, BenchError, subckt_ports
from wadegate.characterise import load_index
from wadegate.characterise.arcs import (LEAKAGE_OPTIONS, LEAST_STEP, MIDDLE, SETTLE_SPAN, SETTLED, SLEW_SPAN,
                                        START, STEP_CAP, ArcTables, CharacteriseError, Probed, check_index,
                                        ladder_measures, ladder_settle, supply_mean, supply_settled,
                                        tran_command)
from wadegate.characterise.cells import CLOCK_SLEWS, SLEWS, Bit, LatchCell
from wadegate.characterise.corners import Corner
from wadegate.ngspice import NgspiceError, Session, node_voltages

# edges that only set up a state
QUICK = 0.05           # ns, 20% to 80%
STATE_SETTLE = 1.5e-9  # s from a set-up edge to the next edge

# Delay runs end 1 ns, the probe's longest delay or the settle time of the
# case's edge, whichever is longest, plus output transitions after the measured
# edge, and must end settled. The probe's longest delay is D to Q at the
# slowest slew and its lightest load; at ss the weak receiver rise makes it
# 1.9 ns, and 1 ns cut runs off before Q crossed. The transition is the one
# that the probe's slope predicts at the run's load. With 4.1 of them, the
# GCLK rise of wg_icgrx_1 into 155 fF at tt still drew 33 nA above leakage at
# the end, and with 6.5 every heavy-load run ends within 3 nA of it. The
# probe's own runs take 0.06 ns per fF until it has a slope.
TAIL_BASE = 1e-9
TAIL_TRANSITIONS = 6.5
TAIL_PER_FARAD = 0.06e-9 / 1e-15

# Delay and energy runs start from the operating point of their start state,
# so each begins with the VDDH current at leakage. A state that the latch
# holds gets a deck of its own, whose node sets put the operating point in it.
# Settle runs take each distinct edge at the fastest slew and the lightest
# load, at SEARCH_STEP.

# Step control. An input ramp that the step could cross in fewer than
# RAMP_PIECES steps is cut into that many pieces by breakpoints, so no step
# exceeds a quarter of a ramp while it runs. Table runs take TABLE_SHARE of the
# output transition that the probe's runs predict for their output edge and
# load, up to LONGEST_STEP: heavy loads settle for nanoseconds, and a 10 ps
# cap there spends most of the run on a slow exponential. At the lightest load
# Q rises in 28 ps, which 10 ps steps made 5% slow and 4.2 ps steps 1% slow;
# a tenth cost 19% more iterations for a latch. The probe's own runs take a
# tenth of the transition through zero that its last run predicts, from
# STEP_CAP up. At 25 ps the
# heavy-load energies stayed within 1.6% of a 2 ps run and moved under 0.8%
# with the edge start. Search runs only decide pass or fail, and take
# SEARCH_STEP (their boundaries stayed within 2 ps of a 2 ps run at both
# corners).
RAMP_PIECES = 4
TRANSITION_SHARE = 0.1
TABLE_SHARE = 0.15
LONGEST_STEP = 25e-12  # s
SEARCH_STEP = 20e-12   # s

# setup, hold and pulse-width searches
RESOLUTION = 1.0       # ps
MOST_PROBES = 40
WINDOW = (-10_000.0, 10_000.0)    # ps, setup and hold
PULSE_WINDOW = (1.0, 10_000.0)    # ps
RAIL_SHARE = 0.1       # a stored level within 10% of its rail

# The kit's criterion, which its Liberty states as violation_delay_degrade_pct.
# Setup and pulse width allow the output's delay to grow by this much over an
# early edge's, and hold allows the stored output to move by this share of VDDH.
DEGRADE_PCT = 10.0
HOLD_MOVE_SHARE = 0.1
CONSTRAINT_SETTLE = 1e-9          # s, least time after the last edge
# A race ends a quarter of the settle time (about one GATE-to-Q delay) after
# the latest crossing that its criterion allows. Half and a quarter found the
# same setup, hold and pulse boundaries at 42 points at tt and ss; a sixth
# moved one by 1 ps.
RACE_MARGIN = 0.25

# grid points at which every side state is run
SURVEY = ((0, 0), (MIDDLE, MIDDLE))


class SearchError(CharacteriseError):
    """A setup, hold or pulse-width search found no boundary."""


@dataclass(frozen=True)
class Edge:
    pin: str
    time: float   # s, at the pin's 50% crossing
    slew: float   # ns, 20% to 80%

    @property
    def ramp(self) -> float:
        return self.slew * 1e-9 / SLEW_SPAN


@dataclass(frozen=True)
class Trial:
    """One transient: input levels at the operating point, then edges that each flip a pin."""

    label: str
    start: tuple[tuple[str, int], ...]
    edges: tuple[Edge, ...]
    load: float     # pF on every output
    stop: float     # s
    step: float = STEP_CAP   # s, longest time step
    held: tuple | None = None   # the held state whose deck the run needs, None for the timing deck

    @property
    def end(self) -> float:
        return self.stop - 1e-12

    def last(self, pin: str) -> Edge:
        return [edge for edge in self.edges if edge.pin == pin][-1]


def waveform(level: int, edges: list[Edge], swing: float, stop: float,
             step: float = 0.0) -> list[tuple[float, float]]:
    """Straight ramps centred on their 50% times, summed and clipped to the rails, with a
    breakpoint at every RAMP_PIECES-th of each ramp that the longest `step` (s) would cross
    in fewer than RAMP_PIECES steps."""
    edges = sorted(edges, key=lambda edge: edge.time)
    times = {0.0, stop}
    for edge in edges:
        if edge.time - edge.ramp / 2 < 0 or edge.time + edge.ramp / 2 > stop:
            raise CharacteriseError(f"an edge of {edge.pin} at {edge.time * 1e9:.3f} ns does not fit "
                                    f"between 0 and {stop * 1e9:.3f} ns")
        pieces = RAMP_PIECES if edge.ramp < RAMP_PIECES * step or not step else 1
        times.update(edge.time - edge.ramp / 2 + piece * edge.ramp / pieces for piece in range(pieces + 1))
    points = []
    for moment in sorted({round(value, 15) for value in times}):
        share = float(level)
        for number, edge in enumerate(edges):
            rising = (level + number) % 2 == 0
            part = min(max((moment - edge.time + edge.ramp / 2) / edge.ramp, 0.0), 1.0)
            share += part if rising else -part
        points.append((moment, min(max(share, 0.0), 1.0) * swing))
    return points


def source_name(pin: str) -> str:
    return f"v{pin.lower()}"


def trial_commands(cell: LatchCell, corner: Corner, trial: Trial, measures: list[str]) -> list[str]:
    start = dict(trial.start)
    lines = []
    for pin in cell.inputs:
        swing = cell.swing(pin, corner.vdd, corner.vddl)
        points = waveform(start[pin], [edge for edge in trial.edges if edge.pin == pin], swing, trial.stop,
                          trial.step)
        text = " ".join(f"{moment:.12g} {value:.6g}" for moment, value in points)
        lines.append(f"alter @{source_name(pin)}[pwl] = [ {text} ]")
    for output in cell.outputs:
        lines.append(f"alter c{output.lower()} {trial.load * 1e-12:.6g}")
    lines.append(tran_command(trial.step, trial.stop))
    lines += measures
    lines.append("destroy all")
    return lines


def deck(cell: LatchCell, corner: Corner, header: str, netlist: str, ports: list[str]) -> str:
    lines = [f"* characterisation of {cell.name} at {corner.name}", header.rstrip(),
             f".include {netlist}", f"vh vpwr 0 {corner.vdd:.6g}"]
    nets = {port: ("vpwr" if net == "supply" else net) for port, net in SUPPLY_PORTS.items()}
    for pin in cell.inputs:
        lines.append(f"{source_name(pin)} {pin.lower()} 0 pwl(0 0 1 0)")
        nets[pin] = pin.lower()
    for output in cell.outputs:
        lines.append(f"c{output.lower()} {output.lower()} 0 {load_index.LIGHTEST:.6g}p")
        nets[output] = output.lower()
    missing = [port for port in ports if port not in nets]
    extra = sorted(set(nets) - set(ports))
    if missing or extra:
        raise BenchError(f"{cell.name}: the netlist's ports {ports} do not match the description "
                         f"(no net for {missing}, no port for {extra})")
    lines.append("xdut " + " ".join(nets[port] for port in ports) + f" {cell.name}")
    lines += [".end", ""]
    return "\n".join(lines)


# pass criteria

def degraded(delay: float | None, reference: float) -> bool:
    """Whether a delay grew by more than DEGRADE_PCT over its reference, or never ended."""
    if not reference > 0:
        raise CharacteriseError(f"reference delay {reference!r} s is not a positive delay")
    return delay is None or delay > reference * (1 + DEGRADE_PCT / 100)


def taken(final: float, delay: float | None, reference: float, level: float, vdd: float) -> bool:
    """The output ends at the new level with its delay at most DEGRADE_PCT over the reference."""
    if abs(final - level) > RAIL_SHARE * vdd:
        return False
    if delay is None:
        raise CharacteriseError(f"the output ended at {final:.3f} V, the new level, but no delay "
                                f"to it was measured")
    return not degraded(delay, reference)


def kept(final: float, moved: float, level: float, vdd: float) -> bool:
    """The stored output ends at its old level and never moves more than HOLD_MOVE_SHARE of VDDH."""
    return abs(final - level) <= RAIL_SHARE * vdd and moved <= HOLD_MOVE_SHARE * vdd


def failed_measure(name: str) -> list[str]:
    """ngspice's lines for a measure that found no crossing, which a search expects."""
    word = re.escape(name)
    return [rf"^error: measure\s+{word}\s", rf"^meas tran {word}\s.*failed!$"]


# searches

@dataclass
class Boundary:
    value: float                                  # ps, least passing point
    runs: list[tuple[float, bool]] = field(default_factory=list)


def find_boundary(passes: Callable[[float], bool], seed: float, step: float = RESOLUTION,
                  window: tuple[float, float] = WINDOW, resolution: float = RESOLUTION,
                  most: int = MOST_PROBES) -> Boundary:
    """The least passing point next to a failing one, on a grid of `resolution` ps.

    Larger values must be the safer side. The search starts at the seed, the
    answer that the neighbouring grid point predicts, and walks away from it
    in steps that double from `step` until the result changes, then bisects
    the last step. A seed within one step of the answer costs two or three
    runs. When passing is not monotonic the answer is still a boundary,
    though not necessarily the lowest one. A window end counts as a point,
    and a search that needs to go past it, or takes more than `most` runs,
    fails.
    """
    low, high = window
    if not low <= seed <= high:
        raise SearchError(f"seed {seed:.1f} ps lies outside the window {low:g} to {high:g} ps")
    units = max(1, int(round(step / resolution)))
    origin = round(seed / resolution)
    first, last = int(np.ceil(low / resolution)) - origin, int(np.floor(high / resolution)) - origin
    search = Boundary(value=float("nan"))
    known: dict[int, bool] = {}

    def probe(offset: int) -> bool:
        if offset not in known:
            if len(search.runs) >= most:
                raise SearchError(f"no boundary after {most} runs from a seed of {seed:.1f} ps; "
                                  f"runs {search.runs}")
            point = (origin + offset) * resolution
            result = passes(point)
            if not isinstance(result, bool):
                raise TypeError(f"passes({point}) gave {result!r}, not True or False")
            known[offset] = result
            search.runs.append((point, result))
        return known[offset]

    # walk until the result changes
    here = 0
    result = probe(here)
    direction = -1 if result else 1
    while True:
        target = here + direction * units
        target = min(max(target, first), last)
        if target == here:
            verb, way = ("passes", "down") if result else ("fails", "up")
            raise SearchError(f"every point {verb} {way} to the window end at "
                              f"{(origin + here) * resolution:g} ps")
        if probe(target) != result:
            break
        here = target
        units *= 2
    failing, passing = sorted((here, target)) if not result else sorted((target, here))

    # bisect the last step
    while passing - failing > 1:
        middle = (passing + failing) // 2
        if probe(middle):
            passing = middle
        else:
            failing = middle
    search.value = (origin + passing) * resolution
    return search


# figures of one session

class Figures:
    """The session's figures so far, and its circuits: the timing deck, which it opens with, and a
    deck for each held state, whose node sets put the operating point in that state. ngspice keeps
    every circuit that it has sourced and numbers them from the newest, so a switch is a setcirc."""

    def __init__(self, session: Session, run_dir: Path | None = None, deck: str = "") -> None:
        self.session = session
        self.printed: dict[str, float] = {}
        self.transients = 0
        self.run_dir, self.deck = run_dir, deck
        self.circuits: list = [None]   # the state that each circuit starts in, oldest first
        self.loaded = None

    def load(self, held, nodes: dict[str, float]) -> None:
        """Source the timing deck with `nodes` (V) set for the operating point, for runs that start
        in `held`."""
        title, _, body = self.deck.rstrip().partition("\n")
        if self.run_dir is None or not body.endswith(".end"):
            raise CharacteriseError("no timing deck to start a held state from")
        number = len(self.circuits)
        lines = [f"* held state {number}, {title.lstrip('* ')}", body[:-len(".end")].rstrip()]
        lines += [f".nodeset v({node})={value:.6g}" for node, value in nodes.items()]
        path = Path(self.run_dir) / f"held{number}.sp"
        path.write_text("\n".join(lines + [".end", ""]))
        self.session.ask([f"source {path.name}"])
        self.circuits.append(held)
        self.loaded = held

    def switch(self, held) -> list[str]:
        """Commands that make the circuit for runs that start in `held` the current one."""
        if held == self.loaded:
            return []
        if held not in self.circuits:
            raise CharacteriseError(f"no circuit for the held state {dict(held)}")
        self.loaded = held
        return [f"setcirc {len(self.circuits) - self.circuits.index(held)}"]

    def run(self, cell: LatchCell, corner: Corner, trials: list[tuple[Trial, list[str]]],
            want: list[str], ignore: list[str] = ()) -> dict[str, float]:
        commands = []
        for trial, measures in trials:
            commands += self.switch(trial.held) + trial_commands(cell, corner, trial, measures)
        found = self.session.ask(commands, want, ignore)
        self.transients += len(trials)
        self.printed.update(found)
        return found

    def __getitem__(self, name: str) -> float:
        try:
            return self.printed[name.lower()]
        except KeyError:
            raise CharacteriseError(f"ngspice printed no {name}") from None


@dataclass
class Measured:
    """The names of one run's figures."""

    lines: list[str] = field(default_factory=list)
    names: list[str] = field(default_factory=list)

    def add(self, name: str, text: str) -> str:
        self.lines.append(f"meas tran {name} {text}")
        self.names.append(name)
        return name


def edge_word(rises: bool) -> str:
    return "rise" if rises else "fall"


def timing_measures(measured: Measured, trial: Trial, edge: Edge, rises: bool, output: str,
                    output_rises: bool, cell: LatchCell, corner: Corner) -> None:
    """Delay and slew of one output after one input edge, counted from the edge's ramp on."""
    swing = cell.swing(edge.pin, corner.vdd, corner.vddl)
    after = max(edge.time - edge.ramp / 2 - 1e-12, 0.0)
    out, word, out_word = output.lower(), edge_word(rises), edge_word(output_rises)
    low, high = (0.2, 0.8) if output_rises else (0.8, 0.2)
    label = f"{trial.label}_{out}"
    measured.add(f"d_{label}", f"trig v({edge.pin.lower()}) val={swing / 2:.6g} td={after:.6g} {word}=1 "
                               f"targ v({out}) val={corner.vdd / 2:.6g} td={after:.6g} {out_word}=1")
    measured.add(f"t_{label}", f"trig v({out}) val={low * corner.vdd:.6g} td={after:.6g} {out_word}=1 "
                               f"targ v({out}) val={high * corner.vdd:.6g} td={after:.6g} {out_word}=1")


def charge_measures(measured: Measured, trial: Trial, edge: Edge, cell: LatchCell) -> None:
    after = edge.time - edge.ramp / 2
    measured.add(f"q_{trial.label}", f"integ i(vh) from={after:.6g} to={trial.end:.6g}")
    measured.add(f"qi_{trial.label}", f"integ i({source_name(edge.pin)}) from={after:.6g} to={trial.end:.6g}")
    measured.add(f"ib_{trial.label}", supply_mean(after))
    measured.add(f"ie_{trial.label}", supply_mean(trial.end))
    for output in cell.outputs:
        measured.add(f"o_{trial.label}_{output.lower()}", f"find v({output.lower()}) at={after:.6g}")
        measured.add(f"e_{trial.label}_{output.lower()}", f"find v({output.lower()}) at={trial.end:.6g}")


def settle_measures(measured: Measured, trial: Trial, edge: Edge, cell: LatchCell) -> None:
    """The VDDH current over the ladder's windows after the edge's ramp and over the run's last
    SETTLE_FINAL, and each output's level at the end."""
    for kind, text in ladder_measures(edge.time + edge.ramp / 2, trial.end):
        measured.add(f"{kind}_{trial.label}", text)
    for output in cell.outputs:
        measured.add(f"e_{trial.label}_{output.lower()}", f"find v({output.lower()}) at={trial.end:.6g}")


# state of a cell: every input and every output

State = tuple[tuple[str, int], ...]


def state_of(cell: LatchCell, levels: dict) -> State:
    return tuple((pin, int(levels[pin])) for pin in (cell.enable, *(bit.data for bit in cell.bits), *cell.outputs))


def leakage_states(cell: LatchCell) -> list[State]:
    """GATE high with every D, then GATE low with every D and every stored Q."""
    states = []
    for data in product((0, 1), repeat=len(cell.bits)):
        levels = {cell.enable: 1, **{bit.data: value for bit, value in zip(cell.bits, data)},
                  **{bit.output: value for bit, value in zip(cell.bits, data)}}
        states.append(state_of(cell, levels))
    for data in product((0, 1), repeat=len(cell.bits)):
        for stored in product((0, 1), repeat=len(cell.bits)):
            levels = {cell.enable: 0, **{bit.data: value for bit, value in zip(cell.bits, data)},
                      **{bit.output: value for bit, value in zip(cell.bits, stored)}}
            states.append(state_of(cell, levels))
    return states


def storing(cell: LatchCell, stored: dict, data: dict) -> tuple[tuple, list[Edge], float]:
    """Start transparent at the stored levels, close GATE, then move D to `data`.

    Returns the start levels, the edges and the time from which the state stands.
    """
    levels = {cell.enable: 1, **{bit.data: stored[bit.output] for bit in cell.bits}}
    start = tuple((pin, levels[pin]) for pin in cell.inputs)
    closed = START + QUICK * 1e-9 / SLEW_SPAN / 2
    edges = [Edge(cell.enable, closed, QUICK)]
    moved = closed + STATE_SETTLE / 5
    edges += [Edge(bit.data, moved, QUICK) for bit in cell.bits if data[bit.data] != stored[bit.output]]
    return start, edges, moved + STATE_SETTLE


# results

@dataclass(frozen=True)
class LatchArc:
    pin: str
    output: str
    kind: str                 # combinational or rising_edge

    @property
    def sense(self) -> str:
        return "positive_unate" if self.kind == "combinational" else "non_unate"


@dataclass
class LatchResults:
    cell: LatchCell
    corner: Corner
    arcs: list                # ArcTables of LatchArc, slowest side state
    quiet: dict               # (pin, input edge) -> energy per slew, pJ
    capacitance: dict         # (pin, input edge) -> pF
    leakage: list             # (state, nW)
    setup: dict               # (pin, D edge) -> GATE slews x D slews, ns
    hold: dict
    pulse: np.ndarray         # GATE slews, ns
    spread: dict = field(default_factory=dict)
    transients: int = 0
    data_slews: tuple = SLEWS  # ns, the constraint tables' second index

    @property
    def loads(self) -> tuple[float, ...]:
        return self.cell.loads

    @property
    def cell_leakage(self) -> float:
        return float(np.mean([value for _, value in self.leakage]))


@dataclass(frozen=True)
class Case:
    """One input edge from one state, and the output edge that it makes."""

    arc: LatchArc | None      # None for an edge that moves no output
    edge: str                 # output edge, or input edge when quiet
    pin: str
    before: State
    after: State
    alone: bool               # no other output moves
    label: str


@dataclass
class Side:
    """The figures of one case over a set of grid points."""

    case: Case
    trials: list = field(default_factory=list)
    delay: np.ndarray | None = None
    transition: np.ndarray | None = None
    energy: np.ndarray | None = None
    rising: int = 0


def tail(load: float, slope: float | None = None, lead: float = 0.0) -> float:
    """Time (s) from the end of the measured edge to the end of a run into `load` (pF), with the output
    transition growing by `slope` ns per pF and the longest light-load delay `lead` (s)."""
    base = max(TAIL_BASE, lead)
    if slope is None:
        return base + TAIL_PER_FARAD * load * 1e-12
    return base + TAIL_TRANSITIONS * slope * load * 1e-9


def worst(sides: list[Side]) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Delay and slew of the slowest side state at each point, energy the largest where no other output moves."""
    alone = [side for side in sides if side.case.alone]
    if not sides or not alone:
        raise CharacteriseError("no side state to take a table from")
    delays = np.array([side.delay for side in sides])
    if np.isnan(delays).any():
        raise CharacteriseError(f"{sides[0].case.label}: a grid point was not run")
    slowest = np.argmax(delays, axis=0)[None]
    transitions = np.array([side.transition for side in sides])
    return (np.take_along_axis(delays, slowest, 0)[0], np.take_along_axis(transitions, slowest, 0)[0],
            np.max([side.energy for side in alone], axis=0))


def spread_at(delays: list[float]) -> float:
    """Difference between the slowest and the fastest side state, as a share of the slowest."""
    return float((max(delays) - min(delays)) / max(delays))


def table_step(slope: float | None, load: float, probed: Probed | None = None, edge: str | None = None) -> float:
    """Longest step (s) of a run: a share of the output transition at `load` (pF). With the probe's
    runs that is TABLE_SHARE of the transition of the output `edge` (the faster one when None) that
    they predict, within LEAST_STEP and LONGEST_STEP. Before that it is TRANSITION_SHARE of the
    transition that `slope` (ns per pF) predicts through zero, within STEP_CAP and LONGEST_STEP."""
    if probed is not None:
        transition = min(probed.transition(load, edge) for edge in ((edge,) if edge else ("rise", "fall")))
        return min(max(TABLE_SHARE * transition, LEAST_STEP), LONGEST_STEP)
    if slope is None:
        return STEP_CAP
    if not (np.isfinite(slope) and slope > 0):
        raise CharacteriseError(f"transition slope {slope!r} ns/pF is not a positive number")
    return min(max(TRANSITION_SHARE * slope * load * 1e-9, STEP_CAP), LONGEST_STEP)


def physics(case: Case) -> tuple:
    return case.pin, case.before, case.after


def unique_runs(cases: list[Case]) -> dict[tuple, list[Case]]:
    """Cases grouped by the transient that they need: the same input edge between the same states.

    A GATE edge that moves both outputs is a case of each output's arc, and a
    one-bit latch lists each D edge once per level of other bits that it does
    not have, so such cases share one run.
    """
    groups: dict[tuple, list[Case]] = {}
    for case in cases:
        groups.setdefault(physics(case), []).append(case)
    return groups


def probe(work: "Characteriser") -> load_index.LoadSearch:
    """The load at which the slowest D-to-Q transition with GATE high, at the slowest D slew,
    reaches the limit, over every bit and edge.

    The first run tries every level of the other bits. The bits share only
    the clock inverters, which stay still while GATE is high, so later runs
    keep the slower level of each bit and output edge.
    """
    cell, corner = work.cell, work.corner
    cases = [group[0] for group in unique_runs([case for case in work.cases()
                                                 if case.arc.kind == "combinational"]).values()]
    steps = 0
    slope = None

    def slowest(load: float) -> float:
        nonlocal steps, slope, cases
        steps += 1
        trials = []
        for case in cases:
            trial, moved = work.trial_of(case, f"p{steps}_{case.label}", SLEWS[-1], load, slope)
            measured = Measured()
            timing_measures(measured, trial, moved, bool(dict(case.after)[case.pin]), case.arc.output,
                            case.edge == "rise", cell, corner)
            for output in cell.outputs:
                measured.add(f"e_{trial.label}_{output.lower()}", f"find v({output.lower()}) at={trial.end:.6g}")
            trials.append((trial, measured))
        work.run_trials(trials)
        for (trial, _), case in zip(trials, cases):
            work.check_end(trial, {output: dict(case.after)[output] for output in cell.outputs})
        transitions = {case: work.figures[f"t_{trial.label}_{case.arc.output.lower()}"] * 1e9
                       for (trial, _), case in zip(trials, cases)}
        if steps == 1:
            work.lead = max(work.figures[f"d_{trial.label}_{case.arc.output.lower()}"]
                            for (trial, _), case in zip(trials, cases))
        edges = [max(value for case, value in transitions.items() if case.edge == edge) for edge in ("rise", "fall")]
        runs = work.probed.runs if work.probed is not None else ()
        work.probed = Probed(work.lead, (*runs, (load, *edges)))
        kept: dict = {}
        for case, value in transitions.items():
            key = (case.arc.output, case.edge)
            if key not in kept or value > transitions[kept[key]]:
                kept[key] = case
        cases = list(kept.values())
        worst = max(transitions.values())
        slope = worst / load
        return worst

    try:
        return load_index.find_load(slowest)
    except load_index.LoadError as error:
        raise CharacteriseError(f"{cell.name} at {corner.name}: {error}") from None


class Characteriser:
    def __init__(self, cell: LatchCell, corner: Corner, figures: Figures, slope: float | None = None,
                 lead: float = 0.0, probed: Probed | None = None) -> None:
        self.cell, self.corner, self.figures = cell, corner, figures
        self.slope = slope     # ns per pF, the output transition's growth with load
        self.lead = lead       # s, the longest D-to-Q delay at the lightest load
        self.probed = probed   # the probe's runs, which set the table runs' steps
        self.settles: dict[tuple, float] = {}   # s after the ramp, by physics of the case
        self.leak_currents: dict[State, float] = {}
        self.references: dict = {}
        self.races = 0

    def say(self, text: str) -> None:
        print(f"{self.cell.name} at {self.corner.name}: {text}", flush=True)

    def rail(self, bit: int) -> float:
        return bit * self.corner.vdd

    # delay and energy runs

    def run_trials(self, trials: list[tuple[Trial, Measured]]) -> None:
        want = [name for _, measured in trials for name in measured.names]
        self.figures.run(self.cell, self.corner, [(trial, measured.lines) for trial, measured in trials], want)

    def check_end(self, trial: Trial, expected: dict) -> None:
        self.check_levels(trial, expected, "e", f"at {trial.stop * 1e9:.2f} ns, not settled at")

    def check_start(self, trial: Trial, expected: dict) -> None:
        self.check_levels(trial, expected, "o", "before its edge, not in its start state at")

    def check_levels(self, trial: Trial, expected: dict, kind: str, failure: str) -> None:
        """Each output's `kind` figure within SETTLED of the rail of its expected bit."""
        for output, bit in expected.items():
            level = self.figures[f"{kind}_{trial.label}_{output.lower()}"]
            if abs(level - self.rail(bit)) > SETTLED * self.corner.vdd:
                raise CharacteriseError(f"run {trial.label}: {output} is at {level:.3f} V {failure} {bit}")

    def holds(self, state: State) -> bool:
        """GATE low closes the latch, so the state needs its stored levels set."""
        return not dict(state)[self.cell.enable]

    def held(self, state: State):
        """`state` where a deck must hold it for the operating point, after making that deck, or None."""
        if not self.holds(state):
            return None
        if state not in self.figures.circuits:
            cell, number = self.cell, len(self.figures.circuits)
            if self.figures.run_dir is None:
                raise CharacteriseError(f"{cell.name}: no run folder for the deck of {dict(state)}")
            found = self.state_nodes(state, f"h{number}", Path(self.figures.run_dir) / f"held{number}.nodes")
            driven = {"vpwr", *(pin.lower() for pin in cell.inputs)}
            self.figures.load(state, {node: value for node, value in found.items() if node not in driven})
        return state

    def state_nodes(self, state: State, label: str, nodes: Path) -> dict[str, float]:
        """Node voltages (V) at the end of a transient that makes `state` from the timing deck, written
        to `nodes` in the session's folder."""
        start, edges, ready = self.making(state)
        trial = Trial(label, start, tuple(edges), load_index.LIGHTEST, ready + STATE_SETTLE, SEARCH_STEP)
        self.figures.run(self.cell, self.corner, [(trial, [f"wrnodev {nodes.name}"])], [])
        try:
            return node_voltages(nodes.read_text())
        except (OSError, NgspiceError) as error:
            raise CharacteriseError(f"{nodes}: {error}") from None

    def run_tail(self, case: Case, load: float, slope: float | None, settling: bool) -> float:
        """Time (s) from the end of the measured ramp to the end of the run. The probe runs before any
        settle run and gives no energy, so its runs take the output's tail alone."""
        if settling:
            return SETTLE_SPAN
        if not self.settles:
            return tail(load, slope, self.lead)
        if physics(case) not in self.settles:
            raise CharacteriseError(f"{self.cell.name}: no settle run for case {case.label}")
        return tail(load, slope, max(self.lead, self.settles[physics(case)]))

    def trial_of(self, case: Case, label: str, slew: float, load: float, slope: float | None,
                 probed: Probed | None = None, settling: bool = False) -> tuple[Trial, Edge]:
        """The run of one case's input edge at `slew` (ns) into `load` (pF) from the operating point
        of its start state, with its tail from the transition `slope` (ns per pF) and the case's settle
        time, its step from the probe's runs where given, and the measured edge. A settle run goes on
        for SETTLE_SPAN at SEARCH_STEP."""
        before = dict(case.before)
        start = tuple((pin, before[pin]) for pin in self.cell.inputs)
        moved = Edge(case.pin, START + slew * 1e-9 / SLEW_SPAN / 2, slew)
        edge = case.edge if case.arc is not None else None
        step = SEARCH_STEP if settling else self.step_of(slope, load, probed, edge)
        stop = START + moved.ramp + self.run_tail(case, load, slope, settling)
        return Trial(label, start, (moved,), load, stop, step, self.held(case.before)), moved

    def step_of(self, slope: float | None, load: float, probed: Probed | None, edge: str | None) -> float:
        return table_step(slope, load, probed, edge)

    def learn_settles(self, cases: list[Case]) -> None:
        """Run each distinct edge of `cases` at the fastest slew and the lightest load for SETTLE_SPAN,
        and keep the time after its ramp from which the VDDH current stays settled."""
        runs = []
        for number, group in enumerate(unique_runs(cases).values()):
            trial, moved = self.trial_of(group[0], f"s{number}", SLEWS[0], self.cell.loads[0], None, settling=True)
            measured = Measured()
            settle_measures(measured, trial, moved, self.cell)
            runs.append((group[0], trial, measured))
        self.run_trials([(trial, measured) for _, trial, measured in runs])
        for case, trial, _ in runs:
            self.check_end(trial, {output: dict(case.after)[output] for output in self.cell.outputs})
            try:
                self.settles[physics(case)] = ladder_settle(lambda kind: self.figures[f"{kind}_{trial.label}"])
            except CharacteriseError as error:
                raise CharacteriseError(f"{self.cell.name} settle run {trial.label} ({case.label}): {error}") from None

    def run_case(self, case: Case, points: list, measure_output: bool = True) -> Side:
        """Run one arc edge in one side state at the given (index, slew, load) points."""
        return self.run_cases([case], points, measure_output)[0]

    def run_cases(self, cases: list[Case], points: list, measure_output: bool = True) -> list[Side]:
        """Run cases that share one transient at the given (index, slew, load) points, measuring
        the output of each."""
        cell, first = self.cell, cases[0]
        if any(physics(case) != physics(first) for case in cases):
            raise CharacteriseError(f"cases {[case.label for case in cases]} need different runs")
        shape = (len(SLEWS), len(cell.loads))
        records = [Side(case) for case in cases]
        for record in records:
            record.delay, record.transition = np.full(shape, np.nan), np.full(shape, np.nan)
        before, after = dict(first.before), dict(first.after)
        outputs = list(dict.fromkeys(case.arc.output for case in cases)) if measure_output else []
        runs, trials = [], []
        for index, slew, load in points:
            trial, moved = self.trial_of(first, f"{first.label}_{'_'.join(map(str, index))}", slew, load,
                                         self.slope, self.probed)
            measured = Measured()
            for output in outputs:
                timing_measures(measured, trial, moved, bool(after[first.pin]), output,
                                after[output] > before[output], cell, self.corner)
            charge_measures(measured, trial, moved, cell)
            runs.append((trial, measured))
            trials.append((index, trial))
        self.run_trials(runs)
        rising = sum(1 for output in cell.outputs if after[output] > before[output])
        for record in records:
            record.trials, record.rising = list(trials), rising
        for index, trial in trials:
            self.check_start(trial, {output: before[output] for output in cell.outputs})
            self.check_end(trial, {output: after[output] for output in cell.outputs})
            for record in records if measure_output else []:
                name = f"{trial.label}_{record.case.arc.output.lower()}"
                record.delay[index] = self.figures[f"d_{name}"] * 1e9
                record.transition[index] = self.figures[f"t_{name}"] * 1e9
        return records

    def run_groups(self, cases: list[Case], points: list, measure_output: bool = True) -> list[Side]:
        """Sides of every case, in order, each shared transient run once."""
        found = {}
        for group in unique_runs(cases).values():
            found.update(zip(group, self.run_cases(group, points, measure_output)))
        return [found[case] for case in cases]

    def cases(self) -> list[Case]:
        """Every arc edge in every side state that its (empty) `when` allows."""
        cell, found = self.cell, []

        # D to Q while GATE is high, every level of the other D
        for bit in cell.bits:
            arc = LatchArc(bit.data, bit.output, "combinational")
            for rises in (True, False):
                for level in (0, 1):
                    levels = {cell.enable: 1, **{other.data: level for other in cell.bits},
                              **{other.output: level for other in cell.bits}}
                    before = {**levels, bit.data: 1 - rises, bit.output: 1 - rises}
                    after = {**levels, bit.data: int(rises), bit.output: int(rises)}
                    label = f"a{bit.data.lower()}{edge_word(rises)[0]}{level}"
                    found.append(Case(arc, edge_word(rises), bit.data, state_of(cell, before),
                                      state_of(cell, after), True, label))

        # GATE rising after D moved, every data and stored level with this output moving
        for bit in cell.bits:
            arc = LatchArc(cell.enable, bit.output, "rising_edge")
            for values in product((0, 1), repeat=2 * len(cell.bits)):
                data = {other.data: values[2 * k] for k, other in enumerate(cell.bits)}
                stored = {other.output: values[2 * k + 1] for k, other in enumerate(cell.bits)}
                if data[bit.data] == stored[bit.output]:
                    continue
                before = {cell.enable: 0, **data, **stored}
                after = {cell.enable: 1, **data, **{other.output: data[other.data] for other in cell.bits}}
                alone = all(data[other.data] == stored[other.output] for other in cell.bits if other is not bit)
                found.append(Case(arc, edge_word(bool(data[bit.data])), cell.enable, state_of(cell, before),
                                  state_of(cell, after), alone,
                                  f"g{bit.output.lower()}{''.join(map(str, values))}"))
        return found

    def timing(self) -> tuple[list[Side], list[Side], dict]:
        """Survey every side state at two grid points, then run the slowest and the
        costliest lone one over the whole grid."""
        cell = self.cell
        grid = [((i, j), slew, load) for i, slew in enumerate(SLEWS) for j, load in enumerate(cell.loads)]
        survey = [point for point in grid if point[0] in SURVEY]
        cases = self.cases()
        self.learn_settles(cases + self.quiet_cases())
        longest: dict = {}
        for (pin, before, after), value in self.settles.items():
            key = (pin, edge_word(dict(after)[pin] > dict(before)[pin]))
            longest[key] = max(longest.get(key, 0.0), value)
        self.say("VDDH settles " + ", ".join(f"{pin} {edge} {value * 1e9:g} ns" for (pin, edge), value in
                                             sorted(longest.items()))
                 + f" after the ramp at the most, {self.figures.transients} transients so far")
        surveyed = self.run_groups(cases, survey)
        self.say(f"side states surveyed, {self.figures.transients} transients so far")

        chosen, spread = [], {}
        for key in dict.fromkeys((case.arc, case.edge) for case in cases):
            group = [side for side in surveyed if (side.case.arc, side.case.edge) == key]
            picked = {group[int(np.argmax([side.delay[index] for side in group]))].case for index in SURVEY}
            alone = [side for side in group if side.case.alone]
            costliest = max(alone, key=lambda side: -self.figures[f"q_{dict(side.trials)[(MIDDLE, MIDDLE)].label}"])
            picked.add(costliest.case)
            spread[key] = {index: spread_at([side.delay[index] for side in group]) for index in SURVEY}
            chosen += sorted(picked, key=cases.index)
            self.say(f"{key[0].pin} to {key[0].output} {key[1]}: {len(picked)} of {len(group)} side states")
        sides = self.run_groups(chosen, grid)
        self.say(f"{len(chosen)} side states over the grid in {len(unique_runs(chosen))} runs each, "
                 f"{self.figures.transients} transients so far")

        # quiet edges: every side state at the middle slew, every slew for the costliest
        quiet = [self.run_case(case, [((MIDDLE, MIDDLE), SLEWS[MIDDLE], cell.loads[MIDDLE])], False)
                 for case in self.quiet_cases()]
        others = [((i, MIDDLE), slew, cell.loads[MIDDLE]) for i, slew in enumerate(SLEWS) if i != MIDDLE]
        for key in dict.fromkeys((side.case.pin, side.case.edge) for side in quiet):
            group = [side for side in quiet if (side.case.pin, side.case.edge) == key]
            costliest = max(group, key=lambda side: -self.figures[f"q_{side.trials[0][1].label}"])
            costliest.trials += self.run_case(costliest.case, others, False).trials
        self.say(f"quiet edges done, {self.figures.transients} transients so far")
        return sides, quiet, spread

    def quiet_cases(self) -> list[Case]:
        """D moving while GATE is low at each stored level of its own bit, and GATE moving with every D
        at its stored level."""
        cell, found = self.cell, []
        for bit in cell.bits:
            for rises in (True, False):
                for own in (0, 1):
                    stored = {other.output: 0 for other in cell.bits}
                    stored[bit.output] = own
                    before = {cell.enable: 0, **{other.data: 0 for other in cell.bits}, bit.data: 1 - rises,
                              **stored}
                    after = {**before, bit.data: int(rises)}
                    found.append(Case(None, edge_word(rises), bit.data, state_of(cell, before),
                                      state_of(cell, after), True, f"q{bit.data.lower()}{edge_word(rises)[0]}{own}"))
        for values in product((0, 1), repeat=len(cell.bits)):
            opened = {cell.enable: 1, **{bit.data: value for bit, value in zip(cell.bits, values)},
                      **{bit.output: value for bit, value in zip(cell.bits, values)}}
            closed = {**opened, cell.enable: 0}
            word = "".join(map(str, values))
            for rises, before, after in ((True, closed, opened), (False, opened, closed)):
                found.append(Case(None, edge_word(rises), cell.enable, state_of(cell, before),
                                  state_of(cell, after), True, f"qg{edge_word(rises)[0]}{word}"))
        return found

    def energy(self, trial: Trial, pin: str, before: State, after: State, rising_outputs: int) -> float:
        """VDDH energy from the edge's ramp on, less leakage, less C VDDH^2 for each rising output, in pJ.
        The run must begin and end with the VDDH current at the leakage of its states."""
        edge = trial.last(pin)
        supply_settled(trial.label, -self.figures[f"ib_{trial.label}"], self.leakage_current(before),
                       "before its edge")
        supply_settled(trial.label, -self.figures[f"ie_{trial.label}"], self.leakage_current(after),
                       f"at its end, {trial.stop * 1e9:.2f} ns")
        charge = -self.figures[f"q_{trial.label}"]
        start = edge.time - edge.ramp / 2
        leaked = (self.leakage_current(before) * (edge.time - start)
                  + self.leakage_current(after) * (trial.end - edge.time))
        value = (charge - leaked) * self.corner.vdd
        value -= rising_outputs * trial.load * 1e-12 * self.corner.vdd ** 2
        return value * 1e12

    def leakage_current(self, state: State) -> float:
        try:
            return self.leak_currents[state]
        except KeyError:
            raise CharacteriseError(f"{self.cell.name}: no leakage run for {dict(state)}") from None

    def capacitance(self, sides: list[Side], quiet: list[Side]) -> dict:
        """Input charge over swing at the middle slew (and load), the largest over side states."""
        found: dict = {}
        for side in sides + quiet:
            pin = side.case.pin
            rises = dict(side.case.after)[pin] > dict(side.case.before)[pin]
            swing = self.cell.swing(pin, self.corner.vdd, self.corner.vddl)
            for index, trial in side.trials:
                if index == (MIDDLE, MIDDLE):
                    value = abs(self.figures[f"qi_{trial.label}"]) / swing * 1e12
                    key = (pin, edge_word(rises))
                    found[key] = max(found.get(key, 0.0), value)
        return found

    def energies(self, sides: list[Side], quiet: list[Side]) -> tuple[list, dict]:
        for side in sides + quiet:
            side.energy = np.full(side.delay.shape, np.nan)
            for index, trial in side.trials:
                side.energy[index] = self.energy(trial, side.case.pin, side.case.before, side.case.after,
                                                 side.rising)
        arcs = []
        for arc in dict.fromkeys(side.case.arc for side in sides):
            merged = ArcTables(arc)
            for edge in ("rise", "fall"):
                merged.delay[edge], merged.transition[edge], merged.energy[edge] = worst(
                    [side for side in sides if (side.case.arc, side.case.edge) == (arc, edge)])
            arcs.append(merged)

        # quiet energies, the largest side state at each slew that was run
        energies: dict = {}
        for side in quiet:
            key = (side.case.pin, side.case.edge)
            values = side.energy[:, MIDDLE]
            energies[key] = values if key not in energies else np.fmax(energies[key], values)
        for (pin, edge), values in energies.items():
            if np.isnan(values).any():
                raise CharacteriseError(f"{self.cell.name}: quiet {pin} {edge} has slews that no run covered")
        return arcs, energies

    # setup, hold and pulse width

    def settle_time(self, sides: list[Side]) -> float:
        """Time after the last edge for a stored level to show: four GATE-to-Q delays and five
        slews at the fastest GATE and the lightest load."""
        closing = [side for side in sides if side.case.pin == self.cell.enable]
        longest = max(4 * side.delay[0, 0] + 5 * side.transition[0, 0] for side in closing)
        return max(CONSTRAINT_SETTLE, longest * 1e-9)

    def crossing(self, measured: Measured, label: str, pin: str, rises: bool, output: str,
                 output_rises: bool) -> str:
        """Delay from the first edge of `pin` to the last crossing of `output` in its direction."""
        swing = self.cell.swing(pin, self.corner.vdd, self.corner.vddl)
        return measured.add(f"d_{label}", f"trig v({pin.lower()}) val={swing / 2:.6g} {edge_word(rises)}=1 "
                                          f"targ v({output.lower()}) val={self.corner.vdd / 2:.6g} "
                                          f"{edge_word(output_rises)}=last")

    def ask(self, trial: Trial, measured: Measured, want: list[str], optional: list[str]) -> dict:
        """Run one trial; the measures in `optional` may find no crossing."""
        return self.figures.run(self.cell, self.corner, [(trial, measured.lines)], want,
                                [pattern for name in optional for pattern in failed_measure(name)])

    def settled_delay(self, key: tuple, trial: Trial, measured: Measured, final: str, delay: str, rises: bool,
                      failure: str) -> float:
        """Run a reference trial, whose output must reach the new level, and keep its delay under `key`."""
        found = self.ask(trial, measured, [final, delay], [])
        if abs(found[final] - self.rail(int(rises))) > RAIL_SHARE * self.corner.vdd:
            raise CharacteriseError(f"{self.cell.name}: {failure} (ended at {found[final]:.3f} V)")
        self.references[key] = found[delay]
        return found[delay]

    def reference(self, bit: Bit, rises: bool, data_slew: float, settle: float, others: int) -> float:
        """D-to-Q delay, in s, of an early D: GATE stays high."""
        key = (bit, rises, data_slew, others)
        if key in self.references:
            return self.references[key]
        cell = self.cell
        self.races += 1
        label = f"c{self.races}"
        start = {cell.enable: 1, **{other.data: others for other in cell.bits}, bit.data: int(not rises)}
        data_ramp = data_slew * 1e-9 / SLEW_SPAN
        data_time = START + data_ramp / 2
        trial = Trial(label, tuple(start.items()), (Edge(bit.data, data_time, data_slew),),
                      cell.loads[0], data_time + data_ramp / 2 + settle, SEARCH_STEP)
        measured = Measured()
        final = measured.add(f"e_{label}", f"find v({bit.output.lower()}) at={trial.end:.6g}")
        delay = self.crossing(measured, label, bit.data, rises, bit.output, rises)
        return self.settled_delay(key, trial, measured, final, delay, rises,
                                  f"{bit.output} did not follow an early {bit.data} {edge_word(rises)}")

    def race(self, bit: Bit, rises: bool, kind: str, gate_slew: float, data_slew: float,
             gap: float, settle: float, others: int = 0) -> bool:
        """Whether a D edge `gap` ps before (setup) or after (hold) GATE falls meets the kit's criterion,
        every other bit holding `others`.

        Setup passes when Q takes the new D with a D-to-Q delay at most
        DEGRADE_PCT over an early D's. Hold passes when the stored Q never
        moves more than HOLD_MOVE_SHARE of VDDH and ends where it was.
        """
        cell = self.cell
        reference = self.reference(bit, rises, data_slew, settle, others)
        self.races += 1
        label = f"c{self.races}"
        old, new = (0, 1) if rises else (1, 0)
        start = {cell.enable: 1, **{other.data: others for other in cell.bits}, bit.data: old}
        data_ramp, gate_ramp = data_slew * 1e-9 / SLEW_SPAN, gate_slew * 1e-9 / SLEW_SPAN
        offset = gap * 1e-12 if kind == "setup" else -gap * 1e-12   # D before GATE
        data_time = START + max(data_ramp / 2, gate_ramp / 2 - offset)
        gate_time = data_time + offset

        # Q must have crossed half swing by the allowed delay after D, and a
        # stored level shows within RACE_MARGIN of the settle after that.
        deadline = data_time + data_ramp / 2 + reference * (1 + DEGRADE_PCT / 100)
        stop = max(deadline, gate_time + gate_ramp / 2) + settle * RACE_MARGIN
        trial = Trial(label, tuple(start.items()), (Edge(bit.data, data_time, data_slew),
                                                     Edge(cell.enable, gate_time, gate_slew)),
                      cell.loads[0], stop, SEARCH_STEP)
        measured = Measured()
        out = bit.output.lower()
        final = measured.add(f"e_{label}", f"find v({out}) at={trial.end:.6g}")
        vdd = self.corner.vdd
        if kind == "setup":
            delay = self.crossing(measured, label, bit.data, rises, bit.output, rises)
            found = self.ask(trial, measured, [final], [delay])
            return taken(found[final], found.get(delay), reference, self.rail(new), vdd)
        highest = measured.add(f"h_{label}", f"max v({out}) from=0 to={trial.end:.6g}")
        lowest = measured.add(f"l_{label}", f"min v({out}) from=0 to={trial.end:.6g}")
        found = self.ask(trial, measured, measured.names, [])
        moved = found[highest] - self.rail(old) if old == 0 else self.rail(old) - found[lowest]
        return kept(found[final], moved, self.rail(old), vdd)

    def pulse_trial(self, bit: Bit, rises: bool, slew: float, width: float | None, settle: float,
                    reference: float | None = None) -> tuple[Trial, Measured, str, str]:
        """A GATE pulse `width` ps wide between 50% points, or GATE left open when None, taking a D that
        moved while GATE was low. A pulse run ends RACE_MARGIN of the settle after the later of its
        closing edge and the latest crossing that the open GATE's delay `reference` allows."""
        cell = self.cell
        self.races += 1
        label = f"c{self.races}"
        old, new = (0, 1) if rises else (1, 0)
        stored = {other.output: 0 for other in cell.bits}
        stored[bit.output] = old
        data = {other.data: 0 for other in cell.bits}
        data[bit.data] = new
        start, edges, ready = storing(cell, stored, data)
        ramp = slew * 1e-9 / SLEW_SPAN
        opening = ready + ramp / 2
        edges = [*edges, Edge(cell.enable, opening, slew)]
        stop = opening + ramp / 2 + settle
        if width is not None:
            if reference is None:
                raise CharacteriseError("a GATE pulse run needs the open GATE's delay")
            closing = opening + width * 1e-12
            edges.append(Edge(cell.enable, closing, slew))
            deadline = opening + reference * (1 + DEGRADE_PCT / 100)
            stop = max(closing + ramp / 2, deadline) + settle * RACE_MARGIN
        trial = Trial(label, start, tuple(edges), cell.loads[0], stop, SEARCH_STEP)
        measured = Measured()
        final = measured.add(f"e_{label}", f"find v({bit.output.lower()}) at={trial.end:.6g}")
        delay = measured.add(f"d_{label}", f"trig v({cell.enable.lower()}) val={self.corner.vdd / 2:.6g} "
                                           f"td={opening - ramp:.6g} rise=1 "
                                           f"targ v({bit.output.lower()}) val={self.corner.vdd / 2:.6g} "
                                           f"{edge_word(rises)}=last")
        return trial, measured, final, delay

    def pulse_reference(self, bit: Bit, rises: bool, slew: float, settle: float) -> float:
        """GATE-to-Q delay, in s, of an opening GATE that stays open."""
        key = ("pulse", bit, rises, slew)
        if key in self.references:
            return self.references[key]
        trial, measured, final, delay = self.pulse_trial(bit, rises, slew, None, settle)
        return self.settled_delay(key, trial, measured, final, delay, rises,
                                  f"{bit.output} did not take {bit.data} through an open GATE")

    def pulse_passes(self, bit: Bit, rises: bool, slew: float, width: float, settle: float) -> bool:
        """Whether a GATE pulse `width` ps wide stores a D set long before, with a GATE-to-Q delay at
        most DEGRADE_PCT over an open GATE's."""
        reference = self.pulse_reference(bit, rises, slew, settle)
        trial, measured, final, delay = self.pulse_trial(bit, rises, slew, width, settle, reference)
        found = self.ask(trial, measured, [final], [delay])
        return taken(found[final], found.get(delay), reference, self.rail(int(rises)), self.corner.vdd)

    def other_levels(self) -> tuple[int, ...]:
        """Levels of the other bits that a search tries; a one-bit latch has none to vary."""
        return (0, 1) if len(self.cell.bits) > 1 else (0,)

    def worst_level(self, kind: str, bit: Bit, rises: bool, gate_slew: float, data_slew: float, seed: float,
                    step: float, settle: float) -> tuple[int, list[float], int]:
        """The level of the other bits that needs the larger setup or hold at the first D slew."""
        values, runs = [], 0
        for others in self.other_levels():
            found = find_boundary(lambda gap: self.race(bit, rises, kind, gate_slew, data_slew, gap, settle,
                                                        others), seed, step)
            values.append(found.value)
            runs += len(found.runs)
            seed, step = found.value, RESOLUTION
        return int(np.argmax(values)), values, runs

    def table(self, kind: str, bit: Bit, rises: bool, seed_of: Callable, settle: float,
              data_slews: tuple[float, ...] = SLEWS) -> tuple[np.ndarray, int, list]:
        """Every grid point of one constraint table in ps, each GATE slew at the worse level of the other bits.

        The other bits load the shared clock inverters through their own
        clocked devices, by an amount that follows their data, so the worse
        level is found again for every GATE slew.
        """
        table, runs, levels = np.full((len(CLOCK_SLEWS), len(data_slews)), np.nan), 0, []
        for j, gate_slew in enumerate(CLOCK_SLEWS):
            level, values, used = self.worst_level(kind, bit, rises, gate_slew, data_slews[0],
                                                   *seed_of(table, j, 0), settle)
            table[j, 0], runs = values[level], runs + used
            levels.append(values)
            for i, data_slew in enumerate(data_slews[1:], 1):
                seed, step = seed_of(table, j, i)
                found = find_boundary(lambda gap: self.race(bit, rises, kind, gate_slew, data_slew, gap, settle,
                                                            self.other_levels()[level]), seed, step)
                runs += len(found.runs)
                table[j, i] = found.value
        return table, runs, levels

    def constraints(self, sides: list[Side], settle: float,
                    data_slews: tuple[float, ...] = SLEWS) -> tuple[dict, dict, np.ndarray, int, dict]:
        cell = self.cell
        setup, hold, spread = {}, {}, {}
        runs = 0
        for rises in (True, False):
            edge = edge_word(rises)
            first_setup = first_hold = None
            for bit in cell.bits:
                delay = np.interp(data_slews, SLEWS, np.max([side.delay[:, 0] for side in sides
                                                             if side.case.pin == bit.data and side.case.edge == edge],
                                                            axis=0))
                table, used, levels = self.table("setup", bit, rises,
                                                 lambda table, j, i: predict(table, j, i, delay, first_setup),
                                                 settle, data_slews)
                runs += used
                setup[(bit.data, edge)], spread[("setup", bit.data, edge)] = table / 1000, levels
                self.say(f"setup of {bit.data} {edge} done, {runs} runs in all; at the first D slew, with the other D "
                         f"at {self.other_levels()}: {levels} ps")

                # Setup and hold sit either side of the capture boundary, so a
                # hold search starts from minus the setup, moved by the window
                # that the points before it found.
                setups = table
                table, used, levels = self.table("hold", bit, rises,
                                                 lambda holds, j, i: mirror(holds, setups, j, i, first_hold),
                                                 settle, data_slews)
                runs += used
                hold[(bit.data, edge)], spread[("hold", bit.data, edge)] = table / 1000, levels
                self.say(f"hold of {bit.data} {edge} done, {runs} runs in all; at the first D slew, with the other D "
                         f"at {self.other_levels()}: {levels} ps")
                if first_setup is None:
                    first_setup, first_hold = setups, table

        pulse = np.zeros(len(CLOCK_SLEWS))
        widths: dict = {}
        for j, slew in enumerate(CLOCK_SLEWS):
            for number, bit in enumerate(cell.bits):
                for rises in (True, False):
                    seed, step = pulse_seed(widths, j, number, rises)
                    found = find_boundary(lambda width: self.pulse_passes(bit, rises, slew, width, settle),
                                          seed, step, PULSE_WINDOW)
                    runs += len(found.runs)
                    widths[(j, number, rises)] = found.value
            pulse[j] = max(value for (row, _, _), value in widths.items() if row == j)
        self.say(f"pulse width done, {runs} search runs in all")
        return setup, hold, pulse / 1000, runs, spread

    # leakage

    def leakage_states(self) -> list[State]:
        return leakage_states(self.cell)

    def making(self, state: State) -> tuple[tuple, list[Edge], float]:
        """Start levels, edges and the time from which a leakage state stands."""
        cell, levels = self.cell, dict(state)
        data = {bit.data: levels[bit.data] for bit in cell.bits}
        if levels[cell.enable]:
            return tuple({cell.enable: 1, **data}.items()), [], START
        return storing(cell, {bit.output: levels[bit.output] for bit in cell.bits}, data)

    def leakage(self, session: Session, run_dir: Path, header: str, netlist: str, ports: list[str]) -> list:
        """Operating points of every state, each started from the end of a transient that made it."""
        cell, states = self.cell, self.leakage_states()
        lines = [f"* leakage of {cell.name} at {self.corner.name}", header.rstrip(), f".include {netlist}"]
        nodesets, checks = [], []
        for number, state in enumerate(states):
            levels = dict(state)
            found = self.state_nodes(state, f"l{number}", run_dir / f"state{number}.nodes")

            prefix = f"x{number}"
            nets = {port: ("vpwr" if net == "supply" else net) for port, net in SUPPLY_PORTS.items()}
            nets.update({pin: pin.lower() for pin in (*cell.inputs, *cell.outputs)})
            lines += [f".subckt state{number}", f"vh vpwr 0 {self.corner.vdd:.6g}"]
            for pin in cell.inputs:
                lines.append(f"{source_name(pin)} {pin.lower()} 0 "
                             f"{levels[pin] * cell.swing(pin, self.corner.vdd, self.corner.vddl):.6g}")
            lines += ["xdut " + " ".join(nets[port] for port in ports) + f" {cell.name}", ".ends",
                      f"{prefix} state{number}"]
            nodesets += [f".nodeset v({prefix}.{node})={value:.6g}" for node, value in found.items()
                         if node != "vpwr"]
            checks.append((number, state, prefix))
        lines += nodesets + [".end", ""]
        path = run_dir / "leakage.sp"
        path.write_text("\n".join(lines))

        # The leakage circuit replaces the timing one, so it comes last.
        commands = [f"source {path.name}", LEAKAGE_OPTIONS, "op"]
        self.figures.circuits.append(path.name)
        self.figures.loaded = path.name
        want = []
        for number, state, prefix in checks:
            commands += [f"let leak_{number} = -i(v.{prefix}.vh)", f'echo "leak_{number} = $&leak_{number}"']
            want.append(f"leak_{number}")
            for output in cell.outputs:
                name = f"level_{number}_{output.lower()}"
                commands += [f"let {name} = v({prefix}.{output.lower()})", f'echo "{name} = $&{name}"']
                want.append(name)
        found = session.ask(commands, want)
        results = []
        for number, state, _ in checks:
            levels = dict(state)
            for output in cell.outputs:
                value = found[f"level_{number}_{output.lower()}"]
                if abs(value - self.rail(levels[output])) > RAIL_SHARE * self.corner.vdd:
                    raise CharacteriseError(f"{cell.name}: the operating point of {dict(state)} lost its "
                                            f"state ({output} at {value:.3f} V)")
            self.leak_currents[state] = found[f"leak_{number}"]
            results.append((state, found[f"leak_{number}"] * self.corner.vdd * 1e9))
        return results


def earlier(j: int, i: int) -> tuple[int, int]:
    """The grid point searched just before (j, i): the one to its left, or a row start above."""
    return (j, i - 1) if i else (j - 1, 0)


def follow(table: np.ndarray, j: int, i: int, first: np.ndarray) -> tuple[float, float]:
    """A later bit's seed: the first bit's answer, moved by the difference between the bits at the
    point searched before."""
    if (j, i) == (0, 0):
        return float(first[0, 0]), RESOLUTION
    before = earlier(j, i)
    return float(first[j, i] + table[before] - first[before]), RESOLUTION


def predict(table: np.ndarray, j: int, i: int, delay: np.ndarray, first: np.ndarray | None) -> tuple[float, float]:
    """Seed and first step (ps) of one setup search from the answers already found.

    A later bit follows the first bit's table. Along the D slews of the first
    row the setup moves with the D-to-Q delay. Later rows keep the shape of
    the row above, with its steps scaled to the ones already found in this row.
    """
    if first is not None:
        return follow(table, j, i, first)
    if i == 0 and j == 0:
        return float(delay[0] * 1000 / 2), 8 * RESOLUTION
    if j == 0:
        return float(table[0, i - 1] + (delay[i] - delay[i - 1]) * 1000), RESOLUTION
    if i == 0:
        return float(table[j - 1, 0]), 8 * RESOLUTION
    rise = table[j - 1, i] - table[j - 1, i - 1]
    if i >= 2 and abs(table[j - 1, i - 1] - table[j - 1, i - 2]) >= 2 * RESOLUTION:
        ratio = (table[j, i - 1] - table[j, i - 2]) / (table[j - 1, i - 1] - table[j - 1, i - 2])
        rise *= min(max(ratio, 0.5), 2.0)
    return float(table[j, i - 1] + rise), RESOLUTION


def mirror(holds: np.ndarray, setups: np.ndarray, j: int, i: int,
           first: np.ndarray | None = None) -> tuple[float, float]:
    """Seed and first step (ps) of one hold search: minus the setup, moved by the window
    (hold plus setup) that the points before it found, or the first bit's answer for a later bit."""
    if first is not None:
        return follow(holds, j, i, first)
    if (j, i) == (0, 0):
        return float(-setups[0, 0]), 8 * RESOLUTION
    if i >= 2:
        window = 2 * (holds[j, i - 1] + setups[j, i - 1]) - (holds[j, i - 2] + setups[j, i - 2])
        return float(window - setups[j, i]), RESOLUTION
    before = earlier(j, i)
    return float(holds[before] + setups[before] - setups[j, i]), RESOLUTION


def pulse_seed(widths: dict, j: int, number: int, rises: bool) -> tuple[float, float]:
    """Seed and first step (ps) of one GATE pulse-width search from the widths found, keyed by
    (GATE slew, bit, D rising).

    A later bit follows the first bit. The first bit's falling D follows its
    rising D, and each GATE slew after the first moves the width by half the
    change in GATE ramp.
    """
    if number:
        return widths[(j, 0, rises)], RESOLUTION
    if not rises:
        return widths[(j, 0, True)], 4 * RESOLUTION
    if j == 0:
        return 100.0, 16 * RESOLUTION
    ramps = np.array(CLOCK_SLEWS) * 1000 / SLEW_SPAN
    return widths[(j - 1, 0, True)] + (ramps[j] - ramps[j - 1]) / 2, 8 * RESOLUTION


@dataclass
class Steps:
    """What one session's steps found for a sequential cell, with its own load index."""

    cell: object
    arcs: list
    energies: dict
    capacitance: dict
    leakage: list
    setup: dict
    hold: dict
    pulse: np.ndarray
    spread: dict
    transients: int


def run_steps(characteriser: type, cell, corner: Corner, header: str, netlist, run_dir,
              session_factory: Callable, slews: tuple[float, ...], outputs: Callable) -> Steps:
    """Probe, tables, constraint searches and leakage of one cell and corner in one ngspice session.

    `outputs(cell, arcs)` groups the arcs by output for the load index check.
    """
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise CharacteriseError(f"{cell.name}: netlist {netlist} is missing; run `make extract` first")
    run_dir = Path(run_dir).resolve()
    ports = subckt_ports(netlist.read_text(), cell.name)
    text = deck(cell, corner, header, str(netlist), ports)
    started = time.monotonic()
    with session_factory(text, run_dir, name=cell.name) as session:
        figures = Figures(session, run_dir, text)
        probing = characteriser(cell, corner, figures)
        found = probe(probing)
        cell = replace(cell, loads=load_index.index_past(found.load))
        work = characteriser(cell, corner, figures, load_index.MAX_TRANSITION / found.load, probing.lead,
                             probing.probed)
        work.say(f"slowest transition reaches {load_index.MAX_TRANSITION} ns at {found.load * 1e3:.2f} fF after "
                 f"{len(found.runs)} probe steps, {time.monotonic() - started:.1f} s; loads to "
                 f"{cell.loads[-1] * 1e3:.2f} fF")
        sides, quiet, side_spread = work.timing()
        timed = time.monotonic()
        setup, hold, pulse, search_runs, constraint_spread = work.constraints(sides, work.settle_time(sides), slews)
        searched = time.monotonic()
        leakage = work.leakage(session, run_dir, header, str(netlist), ports)
    arcs, energies = work.energies(sides, quiet)
    check_index(cell.name, corner, outputs(cell, arcs), cell.loads)
    work.say(f"{figures.transients} transients ({search_runs} in searches): tables {timed - started:.1f} s, "
             f"searches {searched - timed:.1f} s, leakage {time.monotonic() - searched:.1f} s")
    return Steps(cell, arcs, energies, work.capacitance(sides, quiet), leakage, setup, hold, pulse,
                 {**side_spread, **constraint_spread}, figures.transients)


def characterise(cell: LatchCell, corner: Corner, header: str, netlist, run_dir,
                 session_factory: Callable = Session, data_slews: tuple[float, ...] = SLEWS) -> LatchResults:
    def outputs(cell: LatchCell, arcs: list) -> dict:
        return {bit.output: [tables for tables in arcs if tables.arc.output == bit.output] for bit in cell.bits}

    steps = run_steps(Characteriser, cell, corner, header, netlist, run_dir, session_factory, data_slews, outputs)
    return LatchResults(steps.cell, corner, steps.arcs, steps.energies, steps.capacitance, steps.leakage,
                        steps.setup, steps.hold, steps.pulse, steps.spread, steps.transients, tuple(data_slews))
