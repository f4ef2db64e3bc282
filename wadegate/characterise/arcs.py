"""Timing, power and leakage decks of one cell at one corner"""

from __future__ import annotations

from dataclasses import dataclass, field, replace
from pathlib import Path
from typing import Callable

import numpy as np

from wadegate.benches import SUPPLY_PORTS, instance, subckt_ports
from wadegate.characterise import load_index
from wadegate.characterise.cells import Arc, LibertyCell, Quiet, SLEWS
from wadegate.characterise.corners import Corner
from wadegate.ngspice import Session

START = 0.1e-9
SLEW_SPAN = 0.6  # 20% to 80% of a straight ramp

# The step of each run is also held to a fifth of its input ramp. With 10 ps
# alone over the 16.7 ps ramp of the fastest slew, an edge that started 0.1 ns
# later moved that slew's energy by up to 12%. A table run's step is held to a
# tenth of the output transition that the probe predicts for its edge and load
# as well: the output stage's 35 ps edges at light load came out 9% slow, and
# its 57 ps fall at the middle load 1.2% slow, at 10 ps.
STEP_CAP = 10e-12
RAMP_STEPS = 5
TRANSITION_SHARE = 0.1
LEAST_STEP = 1e-12

# Table runs end the probe's longest light-load delay (at least 1 ns), or the
# time that the edge's VDDH current takes to settle if that is longer, plus
# predicted output transitions after the ramp, as many as the latch's runs
# take. The probe's first run, which has no prediction yet, takes 5 ns plus
# 1.2 ns per fF. Every run must end settled.
TAIL_BASE = 5e-9
TAIL_PER_FARAD = 1.2e-9 / 1e-15
TAIL_FLOOR = 1e-9
TAIL_TRANSITIONS = 6.5
SETTLED = 0.01  # output within 1% of VDDH of its rail at the end

# A run that gives an energy must begin and end with the mean VDDH current over
# SUPPLY_WINDOW within SUPPLY_SETTLED of the leakage of its state. The current
# at a single time point rings by several nA, so a mean is taken. 10 nA that
# decays with the receivers' time constant of about 1 ns leaves 0.02 fJ out.
# Runs start from the operating point, so the start holds by construction and
# is checked all the same.
SUPPLY_WINDOW = 0.5e-9
SUPPLY_SETTLED = 10e-9

# Settle runs take one edge at the fastest slew and the lightest load for
# SETTLE_SPAN after its ramp, at STEP_CAP, since only their slow tail counts.
# The edge's settle time is the first time of the ladder (ns after the ramp)
# from which the mean current of every window ending there stays within half
# of SUPPLY_SETTLED of the mean over the run's last SETTLE_FINAL. The other
# half leaves room for the slow drift of internal nodes, which still draw 1 to
# 4 nA more than the operating point 20 ns after an edge, and for the slews and
# loads that the settle runs do not take. A receiver whose input falls at ss
# takes up to 12 ns.
SETTLE_SPAN = 20e-9
SETTLE_FINAL = 2e-9
SETTLE_LADDER = tuple(0.5 * number for number in range(1, 33))

# leakage runs need ngspice's junction gmin out of the way
LEAKAGE_OPTIONS = "option gmin=1e-15 abstol=1e-15"

MIDDLE = 3


class CharacteriseError(RuntimeError):
    """A cell cannot be characterised, or a run gave an untrustworthy figure."""


@dataclass
class ArcTables:
    arc: Arc
    delay: dict = field(default_factory=dict)       # output edge -> slews x loads, ns
    transition: dict = field(default_factory=dict)  # output edge -> slews x loads, ns
    energy: dict = field(default_factory=dict)      # output edge -> slews x loads, pJ


@dataclass
class Results:
    cell: LibertyCell
    corner: Corner
    arcs: list
    quiet: dict          # (pin, input edge) -> energy per slew, pJ, worst side state
    capacitance: dict    # (pin, input edge) -> pF
    leakage: list        # (vector, nW)

    @property
    def loads(self) -> tuple[float, ...]:
        return self.cell.loads

    @property
    def cell_leakage(self) -> float:
        return float(np.mean([value for _, value in self.leakage]))


@dataclass(frozen=True)
class Probed:
    """What the probe has seen so far: the longest delay of its first run, the slowest rising and
    falling output transitions at each load it ran, and the settle time of each input edge."""

    lead: float                                       # s
    runs: tuple[tuple[float, float, float], ...]      # (pF, rise ns, fall ns)
    settles: tuple = ()                               # ((pin, side, rises), s after the ramp)

    def settle(self, pin: str, side: tuple, rises: bool) -> float:
        for key, value in self.settles:
            if key == (pin, side, rises):
                return value
        raise CharacteriseError(f"no settle run for {pin} {'rise' if rises else 'fall'} with {dict(side)}")

    def transition(self, load: float, edge: str | None = None) -> float:
        """Predicted output transition (s) of one output edge, or of the slower one, at `load` (pF):
        a straight line between the probe's runs, the last two beyond them, and through zero with
        one run."""
        if not self.runs:
            raise CharacteriseError("the probe has no run to predict a transition from")
        column = {None: None, "rise": 1, "fall": 2}[edge]
        points = sorted((run[0], max(run[1:]) if column is None else run[column]) for run in self.runs)
        if len(points) == 1:
            (known, value), = points
            return value * load / known * 1e-9
        loads = [point[0] for point in points]
        values = [point[1] for point in points]
        if load <= loads[-1]:
            return float(np.interp(load, loads, values)) * 1e-9
        (low, at_low), (high, at_high) = points[-2], points[-1]
        return (at_high + (load - high) * (at_high - at_low) / (high - low)) * 1e-9


@dataclass(frozen=True)
class Run:
    """One transient: an input edge at one slew into one load."""

    label: str
    pin: str
    rises: bool
    side: tuple
    slew: float       # ns
    load: float       # pF on the observed output
    output: str | None
    output_rises: bool | None
    probed: Probed | None = None
    settle: float = 0.0     # s after the ramp for the VDDH current to settle
    settling: bool = False  # a settle run

    @property
    def ramp(self) -> float:
        return self.slew * 1e-9 / SLEW_SPAN

    @property
    def step(self) -> float:
        if self.settling:
            return STEP_CAP
        step = min(STEP_CAP, self.ramp / RAMP_STEPS)
        if self.probed is not None:
            edges = ("rise", "fall") if self.output_rises is None else ("rise" if self.output_rises else "fall",)
            step = min(step, *(TRANSITION_SHARE * self.probed.transition(self.load, edge) for edge in edges))
        return max(step, LEAST_STEP)

    @property
    def stop(self) -> float:
        if self.settling:
            return START + self.ramp + SETTLE_SPAN
        if self.probed is None:
            return START + self.ramp + max(TAIL_BASE, self.settle) + TAIL_PER_FARAD * self.load * 1e-12
        return (START + self.ramp + max(TAIL_FLOOR, self.probed.lead, self.settle)
                + TAIL_TRANSITIONS * self.probed.transition(self.load))

    @property
    def end(self) -> float:
        """Last time that every measure can reach."""
        return self.stop - 1e-12

    @property
    def middle(self) -> float:
        return START + self.ramp / 2


def runs_of(cell: LibertyCell, probed: Probed | None = None) -> tuple[list[Run], list[Run]]:
    """Transients for every arc edge and grid point, and for every quiet edge, each with the settle
    time that the probe learned for its edge."""
    if not cell.loads:
        raise CharacteriseError(f"{cell.name} has no load index yet; probe its output first")

    def settle(pin: str, side: tuple, rises: bool) -> float:
        return 0.0 if probed is None else probed.settle(pin, side, rises)

    timed = []
    for number, arc in enumerate(cell.arcs()):
        for rises in (True, False):
            for i, slew in enumerate(SLEWS):
                for j, load in enumerate(cell.loads):
                    timed.append(Run(f"a{number}{'r' if rises else 'f'}_{i}_{j}", arc.pin, rises,
                                     arc.side, slew, load, arc.output, arc.output_edge(rises) == "rise",
                                     probed, settle(arc.pin, arc.side, rises)))
    quiet = []
    for number, edge in enumerate(cell.quiet_edges()):
        for rises in (True, False):
            for i, slew in enumerate(SLEWS):
                quiet.append(Run(f"q{number}{'r' if rises else 'f'}_{i}", edge.pin, rises,
                                 edge.side, slew, cell.loads[MIDDLE], None, None, probed,
                                 settle(edge.pin, edge.side, rises)))
    return timed, quiet


def settle_runs(cell: LibertyCell, probed: Probed) -> list[Run]:
    """Every arc edge and quiet edge at the fastest slew and the lightest load, for SETTLE_SPAN."""
    edges = [(arc.pin, arc.side, arc) for arc in cell.arcs()]
    edges += [(edge.pin, edge.side, None) for edge in cell.quiet_edges()]
    runs = []
    for number, (pin, side, arc) in enumerate(edges):
        for rises in (True, False):
            output, output_rises = (None, None) if arc is None else (arc.output, arc.output_edge(rises) == "rise")
            runs.append(Run(f"s{number}{'r' if rises else 'f'}", pin, rises, side, SLEWS[0], cell.loads[0],
                            output, output_rises, probed, settling=True))
    return runs


def probe_runs(cell: LibertyCell, load: float, step: int, probed: Probed | None = None) -> list[Run]:
    """Every arc edge at the slowest input slew into one load."""
    return [Run(f"p{step}_{number}{'r' if rises else 'f'}", arc.pin, rises, arc.side, SLEWS[-1], load,
                arc.output, arc.output_edge(rises) == "rise", probed)
            for number, arc in enumerate(cell.arcs()) for rises in (True, False)]


def source_name(pin: str) -> str:
    return f"v{pin.lower()}"


def pulse(low: float, high: float, rises: bool, ramp: float) -> str:
    first, second = (low, high) if rises else (high, low)
    return (f"[ {first:.6g} {second:.6g} {START:.6g} {ramp:.6g} {ramp:.6g} 1 2 ]")


def measures(run: Run, cell: LibertyCell, corner: Corner) -> tuple[list[str], list[str]]:
    vdd = corner.vdd
    swing = cell.swing(run.pin, vdd, corner.vddl)
    node = run.pin.lower()
    edge = "rise" if run.rises else "fall"
    lines, names = [], []

    def meas(name: str, text: str) -> None:
        lines.append(f"meas tran {name}_{run.label} {text}")
        names.append(f"{name}_{run.label}")

    if run.settling:
        for kind, text in ladder_measures(START + run.ramp, run.end):
            meas(kind, text)
        return lines, names
    if run.output is not None:
        out = run.output.lower()
        out_edge = "rise" if run.output_rises else "fall"
        low, high = (0.2, 0.8) if run.output_rises else (0.8, 0.2)
        meas("d", f"trig v({node}) val={swing / 2:.6g} {edge}=1 targ v({out}) val={vdd / 2:.6g} {out_edge}=1")
        meas("t", f"trig v({out}) val={low * vdd:.6g} {out_edge}=1 targ v({out}) val={high * vdd:.6g} {out_edge}=1")
        meas("e", f"find v({out}) at={run.end:.6g}")
    meas("q", f"integ i(vh) from=0 to={run.end:.6g}")
    meas("qi", f"integ i({source_name(run.pin)}) from=0 to={run.end:.6g}")
    meas("ib", supply_mean(START))
    meas("ie", supply_mean(run.end))
    return lines, names


def supply_mean(end: float) -> str:
    """Mean VDDH current over the SUPPLY_WINDOW that ends at `end` (s), as a measure's text."""
    return f"avg i(vh) from={max(end - SUPPLY_WINDOW, 0.0):.6g} to={end:.6g}"


def ladder_measures(ramp_end: float, end: float) -> list[tuple[str, str]]:
    """(kind, text) of a settle run's measures: the VDDH current over each window of the ladder after
    the ramp ends at `ramp_end` (s), and over the run's last SETTLE_FINAL before `end` (s)."""
    found = [(f"w{number}", supply_mean(ramp_end + time * 1e-9)) for number, time in enumerate(SETTLE_LADDER)]
    return found + [("wf", f"avg i(vh) from={end - SETTLE_FINAL:.6g} to={end:.6g}")]


def ladder_settle(read: Callable[[str], float]) -> float:
    """The settle time (s) of a settle run whose printed i(vh) figure of each kind `read(kind)` gives."""
    return settle_time([-read(f"w{number}") for number in range(len(SETTLE_LADDER))], -read("wf"))


def circuit(cell: LibertyCell, corner: Corner, header: str, netlist: str, ports: list[str]) -> str:
    lines = [f"* characterisation of {cell.name} at {corner.name}", header.rstrip(),
             f".include {netlist}", f"vh vpwr 0 {corner.vdd:.6g}"]
    nets = {port: ("vpwr" if net == "supply" else net) for port, net in SUPPLY_PORTS.items()}
    for pin in cell.cell.all_inputs:
        lines.append(f"{source_name(pin)} {pin.lower()} 0 pulse(0 0 {START:.6g} 1n 1n 1 2)")
        nets[pin] = pin.lower()
    for output in cell.cell.outputs:
        lines.append(f"c{output.lower()} {output.lower()} 0 {load_index.LIGHTEST:.6g}p")
        nets[output] = output.lower()
    lines += [instance("dut", cell.cell, ports, nets), ".end", ""]
    return "\n".join(lines)


def run_commands(run: Run, cell: LibertyCell, corner: Corner, others: float) -> tuple[list[str], list[str]]:
    """One transient with `others` pF on every output but the observed one."""
    lines = []
    for pin in cell.cell.all_inputs:
        swing = cell.swing(pin, corner.vdd, corner.vddl)
        if pin == run.pin:
            shape = pulse(0.0, swing, run.rises, run.ramp)
        else:
            level = dict(run.side)[pin] * swing
            shape = pulse(level, level, True, 1e-9)
        lines.append(f"alter @{source_name(pin)}[pulse] = {shape}")
    for output in cell.cell.outputs:
        load = run.load if output == run.output else others
        lines.append(f"alter c{output.lower()} {load * 1e-12:.6g}")
    lines.append(tran_command(run.step, run.stop))
    text, names = measures(run, cell, corner)
    return lines + text + ["destroy all"], names


def tran_command(step: float, stop: float) -> str:
    """A transient that steps at most `step` (s) and ends on the first whole step at or after `stop`.

    ngspice 45 can stop with "Timestep too small" at the very end of a run
    whose stop lies half a step off its step grid (49 of 272 such stops from
    11 to 30 ns at 10 ps steps failed, and no whole-step stop did).
    """
    if not (step > 0 and stop > 0 and np.isfinite(step) and np.isfinite(stop)):
        raise CharacteriseError(f"a transient of step {step!r} s to {stop!r} s is no transient")
    steps = max(1, int(np.ceil(round(stop / step, 6))))
    return f"tran {step:.6g} {float(f'{step:.6g}') * steps:.9g} 0 {step:.6g}"


def leakage_commands(cell: LibertyCell, corner: Corner, vectors: list[dict]) -> tuple[list[str], list[str]]:
    """One operating point per input vector."""
    lines, want = [LEAKAGE_OPTIONS], []
    for number, vector in enumerate(vectors):
        for pin, bit in vector.items():
            level = bit * cell.swing(pin, corner.vdd, corner.vddl)
            lines.append(f"alter @{source_name(pin)}[pulse] = {pulse(level, level, True, 1e-9)}")
        lines += ["op", "let leakage = -i(vh)", f"echo \"leak_{number} = $&leakage\""]
        want.append(f"leak_{number}")
    return lines, want


def figure(name: str, printed: dict, run: Run) -> float:
    try:
        return printed[f"{name}_{run.label}".lower()]
    except KeyError:
        raise CharacteriseError(f"ngspice printed no {name}_{run.label}") from None


def energy(run: Run, printed: dict, corner: Corner, leakage: Callable[[dict], float]) -> float:
    """VDDH energy of one edge less leakage, and less C VDDH^2 on a rising output, in pJ.

    The leakage currents come from the operating points of the start and end
    vectors, because a capacitor current read at the last time point of a
    transient is noise of several microamperes.
    """
    charge = -figure("q", printed, run)
    side = dict(run.side)
    before = leakage({**side, run.pin: 0 if run.rises else 1})
    after = leakage({**side, run.pin: 1 if run.rises else 0})
    leaked = before * run.middle + after * (run.end - run.middle)
    value = (charge - leaked) * corner.vdd
    if run.output_rises:
        value -= run.load * 1e-12 * corner.vdd ** 2
    return value * 1e12


def check_settled(run: Run, printed: dict, corner: Corner) -> None:
    final = figure("e", printed, run)
    rail = corner.vdd if run.output_rises else 0.0
    if abs(final - rail) > SETTLED * corner.vdd:
        raise CharacteriseError(f"run {run.label} ({run.pin} {'rise' if run.rises else 'fall'}, "
                                f"slew {run.slew} ns, load {run.load} pF): {run.output} is at "
                                f"{final:.3f} V after {run.stop * 1e9:.2f} ns, not settled")


def supply_settled(label: str, drawn: float, leakage: float, when: str) -> None:
    """Refuse a run whose mean VDDH current (A) `when` lies more than SUPPLY_SETTLED from the
    leakage (A) of its state there."""
    if not (np.isfinite(drawn) and np.isfinite(leakage)):
        raise CharacteriseError(f"run {label}: VDDH current {drawn!r} A {when} against {leakage!r} A of "
                                f"leakage is not two numbers")
    if abs(drawn - leakage) > SUPPLY_SETTLED:
        raise CharacteriseError(f"run {label}: VDDH draws {drawn * 1e9:.2f} nA {when}, against {leakage * 1e9:.3f} nA "
                                f"of leakage, not settled")


def check_supply(run: Run, printed: dict, leakage: Callable[[dict], float]) -> None:
    side = dict(run.side)
    before, after = {**side, run.pin: 0 if run.rises else 1}, {**side, run.pin: 1 if run.rises else 0}
    supply_settled(run.label, -figure("ib", printed, run), leakage(before), "before its edge")
    supply_settled(run.label, -figure("ie", printed, run), leakage(after), f"at its end, {run.stop * 1e9:.2f} ns")


def settle_time(means, final: float, ladder=SETTLE_LADDER) -> float:
    """Seconds after the ramp from which the VDDH current stays settled: the first time of the
    ladder after which every window's mean (A) lies within half of SUPPLY_SETTLED of `final`."""
    means = [float(mean) for mean in means]
    if len(means) != len(ladder) or not all(np.isfinite([*means, final])):
        raise CharacteriseError(f"{len(means)} window means {means} and final {final!r} do not fit a ladder "
                                f"of {len(ladder)} times")
    late = [number for number, mean in enumerate(means) if abs(mean - final) > SUPPLY_SETTLED / 2]
    if not late:
        return ladder[0] * 1e-9
    if late[-1] == len(ladder) - 1:
        raise CharacteriseError(f"the VDDH current is still {(means[-1] - final) * 1e9:.1f} nA from its final "
                                f"level {ladder[-1]} ns after the edge")
    return ladder[late[-1] + 1] * 1e-9


def learn_settles(runs: list[Run], printed: dict) -> tuple:
    """The settle time of each settle run's edge, keyed (pin, side, rises)."""
    found = []
    for run in runs:
        try:
            value = ladder_settle(lambda kind: figure(kind, printed, run))
        except CharacteriseError as error:
            raise CharacteriseError(f"run {run.label} ({run.pin} {'rise' if run.rises else 'fall'} with "
                                    f"{dict(run.side)}): {error}") from None
        found.append(((run.pin, run.side, run.rises), value))
    return tuple(found)


def collect(cell: LibertyCell, corner: Corner, printed: dict, timed: list[Run],
            quiet: list[Run], vectors: list[dict]) -> Results:
    currents = []
    for number, vector in enumerate(vectors):
        try:
            currents.append((vector, printed[f"leak_{number}"]))
        except KeyError:
            raise CharacteriseError(f"ngspice printed no leak_{number}") from None

    def leakage_current(vector: dict) -> float:
        for known, current in currents:
            if known == vector:
                return current
        raise CharacteriseError(f"{cell.name}: no leakage run for {vector}")

    shape = (len(SLEWS), len(cell.loads))
    arcs = []
    for number, arc in enumerate(cell.arcs()):
        tables = ArcTables(arc)
        for rises in (True, False):
            edge = arc.output_edge(rises)
            delay, transition, energies = (np.zeros(shape) for _ in range(3))
            for run in timed:
                if not run.label.startswith(f"a{number}{'r' if rises else 'f'}_"):
                    continue
                i, j = (int(part) for part in run.label.split("_")[1:])
                check_settled(run, printed, corner)
                check_supply(run, printed, leakage_current)
                delay[i, j] = figure("d", printed, run) * 1e9
                transition[i, j] = figure("t", printed, run) * 1e9
                energies[i, j] = energy(run, printed, corner, leakage_current)
            tables.delay[edge], tables.transition[edge], tables.energy[edge] = delay, transition, energies
        arcs.append(tables)

    # input capacitance from the charge of a middle-slew edge into a middle load
    capacitance: dict = {}
    for run in timed:
        if run.label.endswith(f"_{MIDDLE}_{MIDDLE}"):
            swing = cell.swing(run.pin, corner.vdd, corner.vddl)
            value = abs(figure("qi", printed, run)) / swing * 1e12
            key = (run.pin, "rise" if run.rises else "fall")
            capacitance[key] = max(capacitance.get(key, 0.0), value)

    quiet_energy: dict = {}
    for run in quiet:
        key = (run.pin, "rise" if run.rises else "fall")
        i = int(run.label.split("_")[1])
        check_supply(run, printed, leakage_current)
        values = quiet_energy.setdefault(key, np.full(len(SLEWS), -np.inf))
        values[i] = max(values[i], energy(run, printed, corner, leakage_current))

    leakage = [(vector, current * corner.vdd * 1e9) for vector, current in currents]
    return Results(cell, corner, arcs, quiet_energy, capacitance, leakage)


def energy_entries(results: Results) -> dict[str, float]:
    """Every entry of every energy table and quiet edge, in pJ, by where it lies."""
    entries = {}
    for tables in results.arcs:
        arc = tables.arc
        side = "".join(f" {pin}={bit}" for pin, bit in arc.side)
        for edge, table in tables.energy.items():
            for (i, j), value in np.ndenumerate(table):
                entries[f"{arc.pin}{side} to {arc.output} {edge}, slew {i} load {j}"] = float(value)
    for (pin, edge), values in results.quiet.items():
        for i, value in enumerate(values):
            entries[f"quiet {pin} {edge}, slew {i}"] = float(value)
    return entries


def largest_energy_move(before: Results, after: Results, limit: float) -> tuple[float, str]:
    """The largest change of an energy entry from `before` to `after`, in percent of its value
    before, and where it lies. A change past `limit` percent is refused."""
    first, second = energy_entries(before), energy_entries(after)
    if not first:
        raise CharacteriseError(f"{before.cell.name} at {before.corner.name} has no energy entries")
    unmatched = sorted(first.keys() ^ second.keys())
    if unmatched:
        raise CharacteriseError(f"{before.cell.name} at {before.corner.name}: {len(unmatched)} energy entries "
                                f"are in only one of the two results, first {unmatched[0]}")
    worst, where = -1.0, ""
    for key, value in first.items():
        other = second[key]
        if not (np.isfinite(value) and np.isfinite(other)):
            raise CharacteriseError(f"energy {key} is {value} then {other}, not two numbers")
        if value == other:
            percent = 0.0
        else:
            percent = abs(other - value) / abs(value) * 100 if value else np.inf
        if percent > worst:
            worst, where = percent, key
    if worst > limit:
        raise CharacteriseError(f"{before.cell.name} at {before.corner.name}: energy {where} moves "
                                f"{worst:.2f}%, {first[where] * 1e3:.4f} fJ to {second[where] * 1e3:.4f} fJ, "
                                f"past the {limit}% limit")
    return worst, where


def worst_per_pin(results: Results, output: str) -> list:
    """One set of tables per related pin, the slowest side state at each point."""
    merged: dict = {}
    for tables in results.arcs:
        if tables.arc.output != output:
            continue
        known = merged.get(tables.arc.pin)
        if known is None:
            merged[tables.arc.pin] = ArcTables(tables.arc, *({edge: table.copy() for edge, table in
                                                              getattr(tables, field).items()}
                                                             for field in ("delay", "transition", "energy")))
            continue
        if known.arc.negative != tables.arc.negative:
            raise ValueError(f"{results.cell.name}: {tables.arc.pin} to {output} is not unate")
        for edge in ("rise", "fall"):
            slower = tables.delay[edge] > known.delay[edge]
            for field in ("delay", "transition", "energy"):
                mine, theirs = getattr(tables, field)[edge], getattr(known, field)[edge]
                theirs[slower] = mine[slower]
    return [merged[pin] for pin in sorted(merged)]


def probe(cell: LibertyCell, corner: Corner, session) -> tuple[load_index.LoadSearch, Probed]:
    """The load at which the slowest output transition, at the slowest input slew, reaches the limit,
    and what the probe saw on the way."""
    steps = 0
    seen = Probed(0.0, ())

    def slowest(load: float) -> float:
        nonlocal steps, seen
        steps += 1
        runs = probe_runs(cell, load, steps, seen if seen.runs else None)
        commands, want = [], []
        for run in runs:
            lines, names = run_commands(run, cell, corner, load)
            commands += lines
            want += [name for name in names if name.startswith(("d_", "t_", "e_"))]
        printed = session.ask(commands, want)
        for run in runs:
            check_settled(run, printed, corner)
        edges = [max(figure("t", printed, run) * 1e9 for run in runs if run.output_rises == rises)
                 for rises in (True, False)]
        lead = max(figure("d", printed, run) for run in runs) if steps == 1 else seen.lead
        seen = Probed(lead, (*seen.runs, (load, *edges)))
        return max(edges)

    try:
        found = load_index.find_load(slowest)
    except load_index.LoadError as error:
        raise CharacteriseError(f"{cell.name} at {corner.name}: {error}") from None
    return found, seen


def check_index(name: str, corner: Corner, outputs: dict, loads) -> None:
    """Each output's slowest transition, over every table that ends on it, must reach the limit
    inside the index."""
    for output, tables in outputs.items():
        try:
            load_index.max_capacitance(tables, loads, f"{name} {output}")
        except load_index.LoadError as error:
            raise CharacteriseError(f"{name} at {corner.name}: {error}") from None


def characterise(cell: LibertyCell, corner: Corner, header: str, netlist, run_dir,
                 session_factory: Callable = Session) -> Results:
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise CharacteriseError(f"{cell.name}: netlist {netlist} is missing; run `make extract` first")
    ports = subckt_ports(netlist.read_text(), cell.name)
    with session_factory(circuit(cell, corner, header, str(netlist), ports), run_dir, name=cell.name) as session:
        found, probed = probe(cell, corner, session)
        cell = replace(cell, loads=load_index.index_past(found.load))
        print(f"{cell.name} at {corner.name}: slowest transition reaches {load_index.MAX_TRANSITION} ns at "
              f"{found.load * 1e3:.2f} fF after {len(found.runs)} probe steps; loads to "
              f"{cell.loads[-1] * 1e3:.2f} fF", flush=True)

        # learn each edge's settle time
        runs = settle_runs(cell, probed)
        commands, want = [], []
        for run in runs:
            lines, names = run_commands(run, cell, corner, cell.loads[0])
            commands += lines
            want += names
        probed = replace(probed, settles=learn_settles(runs, session.ask(commands, want)))
        print(f"{cell.name} at {corner.name}: VDDH settles " + ", ".join(
            f"{pin} {'rise' if rises else 'fall'}{''.join(f' {name}={bit}' for name, bit in side)} "
            f"{value * 1e9:g} ns" for (pin, side, rises), value in probed.settles) + " after the ramp", flush=True)

        # run the grid, one batch per arc edge and per quiet edge
        timed, quiet = runs_of(cell, probed)
        batches: dict = {}
        for run in timed + quiet:
            batches.setdefault(run.label.split("_")[0], []).append(run)
        printed: dict = {}
        for runs in batches.values():
            commands, want = [], []
            for run in runs:
                lines, names = run_commands(run, cell, corner, cell.loads[MIDDLE])
                commands += lines
                want += names
            printed.update(session.ask(commands, want))

        # measure leakage
        vectors = cell.vectors()
        commands, want = leakage_commands(cell, corner, vectors)
        printed.update(session.ask(commands, want))
    results = collect(cell, corner, printed, timed, quiet, vectors)
    check_index(cell.name, corner, {output: [tables for tables in results.arcs if tables.arc.output == output]
                                    for output in cell.cell.outputs}, cell.loads)
    return results
