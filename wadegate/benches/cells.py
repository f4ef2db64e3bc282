"""Cell descriptions for the benches"""

from __future__ import annotations

from dataclasses import dataclass
from itertools import combinations, permutations, product
from typing import Callable, Hashable, Mapping, Optional, Sequence

Vector = Mapping[str, int]
Outputs = Mapping[str, Optional[int]]
State = Optional[Hashable]
Logic = Callable[[Vector, State], "tuple[Outputs, State]"]


class UnknownCell(LookupError):
    """No bench description exists for the named cell."""


def combinational(function: Callable[[Vector], Outputs]) -> Logic:
    """Wrap a function of the inputs alone as a logic model without state."""
    return lambda vector, state: (function(vector), state)


def latches(data: Mapping[str, str], enable: str) -> Logic:
    """Latches on one enable, each output following its data input while it is 1.

    The state is the tuple of stored bits in the order of `data`, and None
    until the enable has first been 1.
    """
    outputs = tuple(data)

    def logic(vector: Vector, state: State) -> "tuple[Outputs, State]":
        if vector[enable]:
            state = tuple(vector[data[name]] for name in outputs)
        if state is None:
            return {name: None for name in outputs}, None
        return dict(zip(outputs, state)), state

    return logic


def clock_gate(enable: str, clock: str, output: str) -> Logic:
    """A clock gate whose latch follows `enable` while `clock` is 0.

    The state is the stored enable as a 1-tuple, None until the clock has
    first been 0.
    The output is the clock and the stored enable, so it is 0 while the
    clock is 0 and unknown only while the clock is 1 with nothing stored.
    """
    def logic(vector: Vector, state: State) -> "tuple[Outputs, State]":
        if not vector[clock]:
            return {output: 0}, (vector[enable],)
        if state is None:
            return {output: None}, None
        return {output: state[0]}, state

    return logic


@dataclass(frozen=True)
class Cell:
    """What the benches need to know of a cell beyond its netlist.

    `logic(vector, state)` gives the outputs after the vector and the new state.
    A sequential cell starts in state None, and its model answers None for an
    output it cannot know yet. Its `sequences` are the input sequences that
    the VDDLLIMIT bench applies, and its `histories` the sequences that leave
    each internal state before the static bench holds the inputs. A
    combinational cell leaves both empty and gets every input vector instead.
    A cell whose state is not its outputs names the bits of its state tuple
    in `state_names`, so that the static bench can say what was stored.
    """

    name: str
    receivers: tuple[str, ...]
    outputs: tuple[str, ...]
    logic: Logic
    inputs: tuple[str, ...] = ()
    sequences: tuple[tuple[Vector, ...], ...] = ()
    histories: tuple[tuple[Vector, ...], ...] = ()
    state_names: tuple[str, ...] = ()

    def __post_init__(self) -> None:
        pins = self.receivers + self.inputs + self.outputs
        if not self.receivers:
            raise ValueError(f"{self.name}: a receiver cell needs a receiver input")
        if len(set(pins)) != len(pins):
            raise ValueError(f"{self.name}: a pin is listed twice in {pins}")
        if bool(self.sequences) != bool(self.histories):
            raise ValueError(f"{self.name}: a sequential cell needs both sequences "
                             f"and histories")
        for sequence in self.sequences + self.histories:
            for vector in sequence:
                if set(vector) != set(self.all_inputs):
                    raise ValueError(f"{self.name}: vector {dict(vector)} does not "
                                     f"drive exactly {self.all_inputs}")

        # check the model against every step
        self.expected(self.drive_sequence())
        for index, history in enumerate(self.histories):
            _, state = self.replay(history)
            if state is None:
                raise ValueError(f"{self.name}: history {index} stores nothing")
            if self.state_names and len(state) != len(self.state_names):
                raise ValueError(f"{self.name}: history {index} leaves state {state}, "
                                 f"not one bit for each of {self.state_names}")

    @property
    def all_inputs(self) -> tuple[str, ...]:
        return self.receivers + self.inputs

    @property
    def sequential(self) -> bool:
        return bool(self.sequences)

    def gray_vectors(self) -> list[dict[str, int]]:
        """Every input vector once, one input changing at a time."""
        names = self.all_inputs
        vectors = []
        for index in range(2 ** len(names)):
            code = index ^ (index >> 1)
            vectors.append({name: (code >> bit) & 1 for bit, name in enumerate(names)})
        return vectors

    def drive_sequence(self) -> list[dict[str, int]]:
        """The vectors the VDDLLIMIT bench applies, one per step."""
        if self.sequential:
            return [dict(vector) for sequence in self.sequences for vector in sequence]
        # Run the cycle twice so that every vector is also reached by a transition,
        # not only from the operating point.
        return self.gray_vectors() * 2

    def step(self, before: Optional[Vector], after: Vector,
             state: State) -> "tuple[dict[str, Optional[int]], State]":
        """The model's outputs and state once `after` follows `before`.

        The benches move every changing input at the same instant, so a step
        whose outcome depends on the order in which those inputs arrive (say
        a latch's data input moving as its enable falls) is refused.
        """
        changed = [] if before is None else [
            name for name in self.all_inputs if before[name] != after[name]]
        outcomes = {}
        for order in permutations(changed):
            vectors = []
            vector = dict(after if before is None else before)
            for name in order:
                vector[name] = after[name]
                vectors.append(dict(vector))
            current = state
            for vector in vectors or [dict(after)]:
                outputs, current = self.logic(vector, current)
            missing = set(self.outputs) - set(outputs)
            if missing:
                raise ValueError(f"{self.name}: the logic model gives no {sorted(missing)}")
            answer = {name: outputs[name] for name in self.outputs}
            outcomes[(tuple(answer.items()), current)] = (answer, current)
        if len(outcomes) > 1:
            raise ValueError(f"{self.name}: {dict(after)} after {dict(before)} "
                             f"moves {', '.join(changed)} together, and the outcome "
                             f"depends on which arrives first")
        return next(iter(outcomes.values()))

    def replay(self, sequence: Sequence[Vector]) -> "tuple[list[dict[str, Optional[int]]], State]":
        """The model's outputs after each vector of a sequence, and the final state."""
        answers = []
        state: State = None
        before: Optional[Vector] = None
        for vector in sequence:
            outputs, state = self.step(before, vector, state)
            answers.append(outputs)
            before = vector
        return answers, state

    def expected(self, sequence: Sequence[Vector]) -> list[dict[str, Optional[int]]]:
        return self.replay(sequence)[0]

    def state_histories(self) -> tuple[tuple[Vector, ...], ...]:
        return self.histories if self.sequential else ((),)

    def input_states(self) -> list[dict[str, int]]:
        """Every combination of the full-swing inputs."""
        return [dict(zip(self.inputs, bits))
                for bits in product((0, 1), repeat=len(self.inputs))]

    def receiver_subsets(self) -> list[tuple[str, ...]]:
        """Every non-empty set of receiver inputs, the full set first."""
        return [subset for size in range(len(self.receivers), 0, -1)
                for subset in combinations(self.receivers, size)]


def dlrx2_vector(d0: int, d1: int, gate: int) -> dict[str, int]:
    return {"D0": d0, "D1": d1, "GATE": gate}


# Each latch follows D in both directions while GATE is high, captures a 1 and
# a 0 as GATE falls, and keeps it while D moves to the other value. The two
# bits always store opposite values, so a bit that copies its neighbour fails.
DLRX2_SEQUENCE = tuple(dlrx2_vector(*bits) for bits in (
    (0, 1, 1), (1, 0, 1), (1, 0, 0), (0, 1, 0),
    (0, 1, 1), (0, 1, 0), (1, 0, 0), (1, 0, 1), (0, 1, 1)))

# Each history stores one value pair and ends with GATE low, so the held
# vector either reopens the latches or moves D alone.
DLRX2_HISTORIES = tuple(
    (dlrx2_vector(q0, q1, 1), dlrx2_vector(q0, q1, 0))
    for q0, q1 in product((0, 1), repeat=2))


def icg_vector(gate: int, clock: int) -> dict[str, int]:
    return {"GATE": gate, "CLK": clock}


# The latch takes a 1 and a 0 while CLK is low and keeps each while GATE
# moves to the other value with CLK high, then follows GATE both ways while
# CLK is low. One input moves per step.
ICGRX_SEQUENCE = tuple(icg_vector(*bits) for bits in (
    (1, 0), (1, 1), (0, 1), (0, 0), (0, 1), (1, 1), (1, 0), (1, 1),
    (1, 0), (0, 0), (1, 0), (1, 1), (1, 0), (0, 0), (0, 1)))

# The static bench holds GATE at the receiver level, so each history ends with
# GATE at 1 and the held vector moves CLK alone. A stored 0 with CLK low would
# need GATE at 0, which the hold does not keep.
ICGRX_HISTORIES = (
    (icg_vector(0, 0), icg_vector(0, 1), icg_vector(1, 1)),
    (icg_vector(1, 0), icg_vector(1, 1)),
    (icg_vector(0, 0), icg_vector(1, 0)),
)


CELLS = {cell.name: cell for cell in (
    Cell(name="wg_rxinv_1", receivers=("A",), outputs=("Y",),
         logic=combinational(lambda vector: {"Y": 1 - vector["A"]})),
    Cell(name="wg_rxnor2_1", receivers=("A", "B"), outputs=("Y",),
         logic=combinational(lambda vector: {"Y": 1 - (vector["A"] | vector["B"])})),
    Cell(name="wg_dlrx2_1", receivers=("D0", "D1"), inputs=("GATE",),
         outputs=("Q0", "Q1"), logic=latches({"Q0": "D0", "Q1": "D1"}, "GATE"),
         sequences=(DLRX2_SEQUENCE,), histories=DLRX2_HISTORIES),
    Cell(name="wg_icgrx_1", receivers=("GATE",), inputs=("CLK",), outputs=("GCLK",),
         logic=clock_gate("GATE", "CLK", "GCLK"),
         sequences=(ICGRX_SEQUENCE,), histories=ICGRX_HISTORIES, state_names=("en",)),
)}


def lookup(name: str) -> Cell:
    try:
        return CELLS[name]
    except KeyError:
        raise UnknownCell(f"no bench description for cell {name!r}; known cells: "
                          f"{', '.join(sorted(CELLS))}") from None
