"""Clock gate timing, power and leakage in one ngspice session"""

from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

import numpy as np

from wadegate.characterise import latch
from wadegate.characterise.arcs import LEAST_STEP, SLEW_SPAN, START, CharacteriseError
from wadegate.characterise.cells import CLOCK_SLEWS, SLEWS, ClockGateCell
from wadegate.characterise.latch import (CONSTRAINT_SETTLE, DEGRADE_PCT, HOLD_MOVE_SHARE, PULSE_WINDOW, QUICK,
                                         RACE_MARGIN, RAIL_SHARE, SEARCH_STEP, STATE_SETTLE, Case,
                                         Edge, LatchArc, LatchResults, Measured, State, Trial,
                                         edge_word, find_boundary, kept, taken)
from wadegate.characterise.corners import Corner
from wadegate.ngspice import Session

# A late GATE edge reaches GCLK through the receiver and the latch, a delay
# that no reference run measures, so a hold run goes on for a whole settle
# time after the GATE ramp ends. A setup run stops RACE_MARGIN of it after
# the latest crossing that its criterion allows, as the latch's races do.
HOLD_SETTLE = 1.0

# A latch that closes on a half-charged node can take nanoseconds to fall
# either way, and GCLK shows nothing until it does. At ss, with GATE rising
# 768 ps before a fast CLK, GCLK stayed low for 1.8 ns after CLK and then
# rose fully, where runs that ended 0.5 ns after CLK had passed GATE
# rising 808 ps before it as a hold. Every race therefore runs at least
# RESOLVE past the CLK edge that closes the latch.
RESOLVE = 10e-9

# A table run's longest step is TABLE_SHARE of the GCLK transition that the
# probe's runs predict at its load. The probe runs the slowest CLK, whose
# GCLK rise at the lightest load takes 41 ps at tt against 19 ps at the
# fastest CLK, so the latch's share of 0.15 stepped 6 ps there and made that
# rise 3% slow against 1 ps steps. At 0.05 it stays within 1%.
TABLE_SHARE = 0.05


def state_of(cell: ClockGateCell, levels: dict) -> State:
    """CLK, GATE and GCLK. While CLK is high GCLK shows the stored enable, and while it is
    low the latch is open and holds GATE."""
    return tuple((pin, int(levels[pin])) for pin in (cell.clock, cell.enable, cell.output))


def leakage_states(cell: ClockGateCell) -> list[State]:
    """CLK low with either GATE, then CLK high with every GATE and stored enable."""
    states = [state_of(cell, {cell.clock: 0, cell.enable: gate, cell.output: 0}) for gate in (0, 1)]
    states += [state_of(cell, {cell.clock: 1, cell.enable: gate, cell.output: stored})
               for gate in (0, 1) for stored in (0, 1)]
    return states


def making(cell: ClockGateCell, state: State, settle: float = STATE_SETTLE) -> tuple[tuple, list[Edge], float]:
    """Start levels, set-up edges and the time from which a state stands.

    CLK high stores the enable that GATE held while CLK was low, and GATE
    then moves to its own level. The state stands `settle` s after that.
    """
    levels = dict(state)
    gate = levels[cell.enable]
    if not levels[cell.clock]:
        if levels[cell.output]:
            raise CharacteriseError(f"{cell.name}: {levels} is no state, GCLK is high while CLK is low")
        return ((cell.clock, 0), (cell.enable, gate)), [], START
    stored = levels[cell.output]
    rise = START + QUICK * 1e-9 / SLEW_SPAN / 2
    edges = [Edge(cell.clock, rise, QUICK)]
    moved = rise + STATE_SETTLE / 5
    if gate != stored:
        edges.append(Edge(cell.enable, moved, QUICK))
    return ((cell.clock, 0), (cell.enable, stored)), edges, moved + settle


def table_step(slope: float | None, load: float, probed=None, edge: str | None = None) -> float:
    """The latch's step, but TABLE_SHARE of the predicted transition once the probe has run."""
    if probed is None:
        return latch.table_step(slope, load)
    transition = min(probed.transition(load, edge) for edge in ((edge,) if edge else ("rise", "fall")))
    return min(max(TABLE_SHARE * transition, LEAST_STEP), latch.LONGEST_STEP)


@dataclass
class ClockGateResults(LatchResults):
    """Tables of a clock gate: `setup` and `hold` are keyed (GATE, GATE edge), CLK slews by GATE
    slews, and `pulse` is the least CLK low pulse at each CLK slew."""


class Characteriser(latch.Characteriser):
    """The latch characteriser's grid, survey, energy and leakage steps over a clock gate's cases,
    with its own setup, hold and pulse-width races."""

    def leakage_states(self) -> list[State]:
        return leakage_states(self.cell)

    def making(self, state: State) -> tuple[tuple, list[Edge], float]:
        return making(self.cell, state)

    def holds(self, state: State) -> bool:
        """CLK high closes the latch, so the state needs its stored enable set."""
        return bool(dict(state)[self.cell.clock])

    def step_of(self, slope: float | None, load: float, probed, edge: str | None) -> float:
        return table_step(slope, load, probed, edge)

    def state(self, clock: int, gate: int, output: int) -> State:
        cell = self.cell
        return state_of(cell, {cell.clock: clock, cell.enable: gate, cell.output: output})

    def cases(self) -> list[Case]:
        """CLK to GCLK with the enable stored 1: the rise with GATE high, the fall with GATE at
        either level, since GATE may have fallen while CLK was high."""
        cell = self.cell
        arc = LatchArc(cell.clock, cell.output, "combinational")
        found = [Case(arc, "rise", cell.clock, self.state(0, 1, 0), self.state(1, 1, 1), True, "ar1")]
        found += [Case(arc, "fall", cell.clock, self.state(1, gate, 1), self.state(0, gate, 0), True, f"af{gate}")
                  for gate in (1, 0)]
        return found

    def quiet_cases(self) -> list[Case]:
        """CLK with the gate closed (GATE and the stored enable low), and GATE at each CLK level and
        stored enable."""
        cell, found = self.cell, []
        found += [Case(None, "rise", cell.clock, self.state(0, 0, 0), self.state(1, 0, 0), True, "qcr"),
                  Case(None, "fall", cell.clock, self.state(1, 0, 0), self.state(0, 0, 0), True, "qcf")]
        for clock, stored in ((0, 0), (1, 0), (1, 1)):
            for rises in (True, False):
                before, after = self.state(clock, 1 - rises, stored), self.state(clock, int(rises), stored)
                found.append(Case(None, edge_word(rises), cell.enable, before, after, True,
                                  f"qg{edge_word(rises)[0]}{clock}{stored}"))
        return found

    def settle_time(self, sides: list) -> float:
        """Time after the last edge for GCLK to show what the latch took: four CLK-to-GCLK delays and
        five transitions at the fastest CLK and the lightest load, at least CONSTRAINT_SETTLE."""
        longest = max(4 * side.delay[0, 0] + 5 * side.transition[0, 0] for side in sides)
        return max(CONSTRAINT_SETTLE, longest * 1e-9)

    # references

    def clock_reference(self, clock_slew: float, settle: float) -> tuple[float, float]:
        """CLK-to-GCLK delays, in s, to 50% and to 90% of VDDH, of a CLK rise with the enable long
        stored 1: the early GATE edge of every criterion."""
        key = ("clock", clock_slew)
        if key in self.references:
            return self.references[key]
        cell = self.cell
        self.races += 1
        label = f"c{self.races}"
        ramp = clock_slew * 1e-9 / SLEW_SPAN
        clock_time = START + ramp / 2
        trial = Trial(label, ((cell.clock, 0), (cell.enable, 1)), (Edge(cell.clock, clock_time, clock_slew),),
                      cell.loads[0], clock_time + ramp / 2 + settle, SEARCH_STEP)
        measured = Measured()
        final = measured.add(f"e_{label}", f"find v({cell.output.lower()}) at={trial.end:.6g}")
        delay = self.output_delay(measured, label, 0.0, 0.5)
        high = self.output_delay(measured, label, 0.0, 1 - HOLD_MOVE_SHARE)
        found = self.ask(trial, measured, [final, delay, high], [])
        if abs(found[final] - self.corner.vdd) > RAIL_SHARE * self.corner.vdd:
            raise CharacteriseError(f"{cell.name}: GCLK did not follow a CLK rise with the enable stored 1 "
                                    f"(ended at {found[final]:.3f} V)")
        self.references[key] = (found[delay], found[high])
        return self.references[key]

    def output_delay(self, measured: Measured, label: str, after: float, share: float,
                     name: str = "d") -> str:
        """Time from CLK's last 50% rise to GCLK's last rise through `share` of VDDH, after `after` s."""
        cell, vdd = self.cell, self.corner.vdd
        return measured.add(f"{name}{round(share * 100)}_{label}",
                            f"trig v({cell.clock.lower()}) val={vdd / 2:.6g} td={after:.6g} rise=last "
                            f"targ v({cell.output.lower()}) val={share * vdd:.6g} td={after:.6g} rise=last")

    # setup and hold

    def race(self, kind: str, rises: bool, clock_slew: float, gate_slew: float, gap: float,
             settle: float) -> bool:
        """Whether a GATE edge `gap` ps before (setup) or after (hold) CLK rises meets the kit's
        criterion. Every race starts with CLK low and the latch holding GATE's old level, and
        runs at least RESOLVE past the CLK rise, so the latch has fallen one way by its end.

        Setup of a rise passes when GCLK rises with a CLK-to-GCLK delay at most
        DEGRADE_PCT over that of an early GATE edge, and setup of a fall when
        GCLK never rises above HOLD_MOVE_SHARE of VDDH and ends low. Hold of a
        rise passes when GCLK never rises above that share and ends low, and
        hold of a fall when GCLK rises as setup of a rise asks, then never drops
        below 1 - HOLD_MOVE_SHARE of VDDH from the time at which an early GATE's
        GCLK reaches that level, stretched by DEGRADE_PCT, to the end.
        """
        cell, vdd = self.cell, self.corner.vdd
        reference, reference_high = self.clock_reference(clock_slew, settle)
        self.races += 1
        label = f"c{self.races}"
        old = 0 if rises else 1
        clock_ramp, gate_ramp = clock_slew * 1e-9 / SLEW_SPAN, gate_slew * 1e-9 / SLEW_SPAN
        offset = gap * 1e-12 if kind == "setup" else -gap * 1e-12   # GATE before CLK
        gate_time = START + max(gate_ramp / 2, clock_ramp / 2 - offset)
        clock_time = gate_time + offset
        deadline = clock_time + clock_ramp / 2 + reference * (1 + DEGRADE_PCT / 100)
        if kind == "setup":
            stop = max(deadline, gate_time + gate_ramp / 2) + settle * RACE_MARGIN
        else:
            stop = max(deadline + settle * RACE_MARGIN, gate_time + gate_ramp / 2 + settle * HOLD_SETTLE)
        stop = max(stop, clock_time + clock_ramp / 2 + RESOLVE)
        trial = Trial(label, ((cell.clock, 0), (cell.enable, old)),
                      (Edge(cell.enable, gate_time, gate_slew), Edge(cell.clock, clock_time, clock_slew)),
                      cell.loads[0], stop, SEARCH_STEP)
        measured = Measured()
        out = cell.output.lower()
        final = measured.add(f"e_{label}", f"find v({out}) at={trial.end:.6g}")
        opens = (kind == "setup") == rises
        if not opens:
            highest = measured.add(f"h_{label}", f"max v({out}) from=0 to={trial.end:.6g}")
            found = self.ask(trial, measured, [final, highest], [])
            return kept(found[final], found[highest], 0.0, vdd)
        delay = self.output_delay(measured, label, 0.0, 0.5)
        if kind == "setup":
            found = self.ask(trial, measured, [final], [delay])
            return taken(found[final], found.get(delay), reference, vdd, vdd)
        check = clock_time + reference_high * (1 + DEGRADE_PCT / 100)
        lowest = measured.add(f"l_{label}", f"min v({out}) from={min(check, trial.end):.6g} to={trial.end:.6g}")
        found = self.ask(trial, measured, [final, lowest], [delay])
        return (taken(found[final], found.get(delay), reference, vdd, vdd)
                and kept(found[final], vdd - found[lowest], vdd, vdd))

    def table(self, kind: str, rises: bool, seed_of: Callable, settle: float,
              gate_slews: tuple[float, ...] = SLEWS) -> tuple[np.ndarray, int]:
        """One constraint table in ps, CLK slews by GATE slews, each point searched from the seed
        that `seed_of(table, j, i)` gives."""
        table, runs = np.full((len(CLOCK_SLEWS), len(gate_slews)), np.nan), 0
        for j, clock_slew in enumerate(CLOCK_SLEWS):
            for i, gate_slew in enumerate(gate_slews):
                seed, step = seed_of(table, j, i)
                found = find_boundary(lambda gap: self.race(kind, rises, clock_slew, gate_slew, gap, settle),
                                      seed, step)
                runs += len(found.runs)
                table[j, i] = found.value
        return table, runs

    def pulse_passes(self, rises: bool, slew: float, width: float, settle: float) -> bool:
        """Whether a CLK low pulse `width` ps wide between 50% points takes a new enable set while CLK
        was high. A new 1 passes when GCLK rises after the pulse with a CLK-to-GCLK delay at most
        DEGRADE_PCT over that of an enable long stored 1; a new 0 when GCLK stays within
        HOLD_MOVE_SHARE of VDDH of ground from the pulse's rising 50% point on."""
        cell, vdd = self.cell, self.corner.vdd
        reference, _ = self.clock_reference(slew, settle)
        self.races += 1
        label = f"c{self.races}"
        new = int(rises)
        start, edges, ready = making(cell, self.state(1, new, 1 - new))
        ramp = slew * 1e-9 / SLEW_SPAN
        falling = ready + ramp / 2
        rising = falling + width * 1e-12
        edges = [*edges, Edge(cell.clock, falling, slew), Edge(cell.clock, rising, slew)]
        deadline = rising + ramp / 2 + reference * (1 + DEGRADE_PCT / 100)
        stop = max(deadline + settle * RACE_MARGIN, rising + ramp / 2 + RESOLVE)
        trial = Trial(label, start, tuple(edges), cell.loads[0], stop, SEARCH_STEP)
        measured = Measured()
        out = cell.output.lower()
        final = measured.add(f"e_{label}", f"find v({out}) at={trial.end:.6g}")
        if rises:
            delay = self.output_delay(measured, label, falling, 0.5)
            found = self.ask(trial, measured, [final], [delay])
            return taken(found[final], found.get(delay), reference, vdd, vdd)
        highest = measured.add(f"h_{label}", f"max v({out}) from={rising:.6g} to={trial.end:.6g}")
        found = self.ask(trial, measured, [final, highest], [])
        return kept(found[final], found[highest], 0.0, vdd)

    def constraints(self, sides: list, settle: float,
                    gate_slews: tuple[float, ...] = SLEWS) -> tuple[dict, dict, np.ndarray, int, dict]:
        """Setup and hold of both GATE edges against the rising CLK, then the CLK low pulse width.

        Each setup table starts from a guess of the receiver's delay and walks
        along the GATE slews, and hold starts from minus the setup. The two
        GATE edges are searched apart, because the rising one needs its latch
        node charged before the CLK-clocked pull-up weakens and the falling
        one does not, so their tables differ in shape.
        """
        cell = self.cell
        setup, hold, runs = {}, {}, 0

        # receiver delay guess, ns, for the first row's seeds
        guess = 0.3 + 0.25 * np.array(gate_slews) / SLEW_SPAN
        for rises in (True, False):
            edge = edge_word(rises)
            setups, used = self.table("setup", rises, lambda table, j, i: latch.predict(table, j, i, guess, None),
                                      settle, gate_slews)
            runs += used
            holds, used = self.table("hold", rises, lambda table, j, i: latch.mirror(table, setups, j, i),
                                     settle, gate_slews)
            runs += used
            setup[(cell.enable, edge)], hold[(cell.enable, edge)] = setups / 1000, holds / 1000
            self.say(f"setup and hold of {cell.enable} {edge} done, {runs} runs in all; setup "
                     f"{setups.min():.0f} to {setups.max():.0f} ps, hold {holds.min():.0f} to {holds.max():.0f} ps")

        pulse = np.zeros(len(CLOCK_SLEWS))
        widths: dict = {}
        for j, slew in enumerate(CLOCK_SLEWS):
            for rises in (True, False):
                seed, step = latch.pulse_seed(widths, j, 0, rises)
                found = find_boundary(lambda width: self.pulse_passes(rises, slew, width, settle),
                                      seed, step, PULSE_WINDOW)
                runs += len(found.runs)
                widths[(j, 0, rises)] = found.value
            pulse[j] = max(widths[(j, 0, True)], widths[(j, 0, False)])
        self.say(f"pulse width done, {runs} search runs in all")
        return setup, hold, pulse / 1000, runs, {}


def characterise(cell: ClockGateCell, corner: Corner, header: str, netlist, run_dir,
                 session_factory: Callable = Session, gate_slews: tuple[float, ...] = SLEWS) -> ClockGateResults:
    steps = latch.run_steps(Characteriser, cell, corner, header, netlist, run_dir, session_factory, gate_slews,
                            lambda cell, arcs: {cell.output: arcs})
    return ClockGateResults(steps.cell, corner, steps.arcs, steps.energies, steps.capacitance, steps.leakage,
                            steps.setup, steps.hold, steps.pulse, steps.spread, steps.transients, tuple(gate_slews))
