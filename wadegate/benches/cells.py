"""Cell descriptions for the benches"""

from __future__ import annotations

from dataclasses import dataclass
from itertools import combinations, product
from typing import Callable, Hashable, Mapping, Optional

Vector = Mapping[str, int]
Outputs = Mapping[str, Optional[int]]
State = Optional[Hashable]
Logic = Callable[[Vector, State], "tuple[Outputs, State]"]


class UnknownCell(LookupError):
    """No bench description exists for the named cell."""


def combinational(function: Callable[[Vector], Outputs]) -> Logic:
    """Wrap a function of the inputs alone as a logic model without state."""
    return lambda vector, state: (function(vector), state)


@dataclass(frozen=True)
class Cell:
    """What the benches need to know of a cell beyond its netlist.

    `logic(vector, state)` gives the outputs after the vector and the new state.
    A sequential cell starts in state None, and its model answers None for an
    output it cannot know yet. Its `sequences` are the input sequences that
    the VDDLLIMIT bench applies, and its `histories` the sequences that leave
    each internal state before the static bench holds the inputs. A
    combinational cell leaves both empty and gets every input vector instead.
    """

    name: str
    receivers: tuple[str, ...]
    outputs: tuple[str, ...]
    logic: Logic
    inputs: tuple[str, ...] = ()
    sequences: tuple[tuple[Vector, ...], ...] = ()
    histories: tuple[tuple[Vector, ...], ...] = ()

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

    def expected(self, sequence: list[dict[str, int]]) -> list[dict[str, Optional[int]]]:
        state: State = None
        answers = []
        for vector in sequence:
            outputs, state = self.logic(vector, state)
            missing = set(self.outputs) - set(outputs)
            if missing:
                raise ValueError(f"{self.name}: the logic model gives no {sorted(missing)}")
            answers.append({name: outputs[name] for name in self.outputs})
        return answers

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


CELLS = {cell.name: cell for cell in (
    Cell(name="wg_rxinv_1", receivers=("A",), outputs=("Y",),
         logic=combinational(lambda vector: {"Y": 1 - vector["A"]})),
    Cell(name="wg_rxnor2_1", receivers=("A", "B"), outputs=("Y",),
         logic=combinational(lambda vector: {"Y": 1 - (vector["A"] | vector["B"])})),
)}


def lookup(name: str) -> Cell:
    try:
        return CELLS[name]
    except KeyError:
        raise UnknownCell(f"no bench description for cell {name!r}; known cells: "
                          f"{', '.join(sorted(CELLS))}") from None
