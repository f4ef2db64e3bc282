"""Cells as the characteriser sees them"""

from __future__ import annotations

from dataclasses import dataclass
from itertools import product

from wadegate.benches.cells import Cell, lookup

# Liberty functions, checked against the bench logic by the tests
FUNCTIONS = {
    "wg_rxinv_1": {"Y": "(!A)"},
    "wg_rxnor2_1": {"Y": "(!A&!B)"},
}

# kit grid of input slews (ns), 20% to 80%
SLEWS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)

# clock slews (ns) of the constraint and pulse-width tables, as the kit's
CLOCK_SLEWS = (0.01, 0.5, 1.5)


class NotCharacterised(LookupError):
    """The characteriser has no description of the cell."""


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    side: tuple[tuple[str, int], ...]
    negative: bool
    kind = "combinational"

    @property
    def sense(self) -> str:
        return "negative_unate" if self.negative else "positive_unate"

    def output_edge(self, input_rises: bool) -> str:
        return "rise" if input_rises != self.negative else "fall"


@dataclass(frozen=True)
class Quiet:
    """An input edge that leaves every output where it was."""

    pin: str
    side: tuple[tuple[str, int], ...]


@dataclass(frozen=True)
class LibertyCell:
    """A gate, with the load index (pF) of its tables at one corner once it is probed."""

    cell: Cell
    functions: dict
    loads: tuple[float, ...] = ()

    @property
    def name(self) -> str:
        return self.cell.name

    def swing(self, pin: str, vdd: float, vddl: float) -> float:
        return vddl if pin in self.cell.receivers else vdd

    def vectors(self) -> list[dict[str, int]]:
        names = self.cell.all_inputs
        return [dict(zip(names, bits)) for bits in product((0, 1), repeat=len(names))]

    def outputs_of(self, vector: dict[str, int]) -> dict[str, int]:
        outputs, _ = self.cell.logic(vector, None)
        return outputs

    def edges(self):
        """Every input with every state of the others, and the outputs at its two levels."""
        for pin in self.cell.all_inputs:
            others = [name for name in self.cell.all_inputs if name != pin]
            for bits in product((0, 1), repeat=len(others)):
                side = tuple(zip(others, bits))
                yield pin, side, self.outputs_of({**dict(side), pin: 0}), self.outputs_of({**dict(side), pin: 1})

    def arcs(self) -> list[Arc]:
        """Every input edge that switches an output, one arc per side state."""
        return [Arc(pin, output, side, negative=high[output] < low[output])
                for pin, side, low, high in self.edges()
                for output in self.cell.outputs if low[output] != high[output]]

    def quiet_edges(self) -> list[Quiet]:
        return [Quiet(pin, side) for pin, side, low, high in self.edges() if low == high]


@dataclass(frozen=True)
class Bit:
    data: str
    output: str
    state: str

    @property
    def inverted(self) -> str:
        return self.state.replace("IQ", "IQN", 1)


@dataclass(frozen=True)
class LatchCell:
    """Latches that share one enable, each with a receiver on its data input unless `receiving` is off."""

    name: str
    bits: tuple[Bit, ...]
    enable: str
    loads: tuple[float, ...] = ()
    receiving: bool = True

    @property
    def inputs(self) -> tuple[str, ...]:
        return tuple(bit.data for bit in self.bits) + (self.enable,)

    @property
    def outputs(self) -> tuple[str, ...]:
        return tuple(bit.output for bit in self.bits)

    @property
    def receivers(self) -> tuple[str, ...]:
        return tuple(bit.data for bit in self.bits) if self.receiving else ()

    @property
    def functions(self) -> dict:
        return {bit.output: bit.state for bit in self.bits}

    def swing(self, pin: str, vdd: float, vddl: float) -> float:
        return vddl if pin in self.receivers else vdd


@dataclass(frozen=True)
class ClockGateCell:
    """A latch transparent while the clock is low, whose stored enable gates the clock.

    The enable goes through a receiver unless `receiving` is off.
    """

    name: str
    clock: str
    enable: str
    output: str
    state: str = "IQ"
    loads: tuple[float, ...] = ()
    receiving: bool = True

    @property
    def inputs(self) -> tuple[str, ...]:
        return (self.clock, self.enable)

    @property
    def outputs(self) -> tuple[str, ...]:
        return (self.output,)

    @property
    def receivers(self) -> tuple[str, ...]:
        return (self.enable,) if self.receiving else ()

    @property
    def inverted(self) -> str:
        return self.state.replace("IQ", "IQN", 1)

    @property
    def latch_enable(self) -> str:
        return f"!{self.clock}"

    @property
    def functions(self) -> dict:
        return {self.output: f"({self.clock}&{self.state})"}

    def swing(self, pin: str, vdd: float, vddl: float) -> float:
        return vddl if pin in self.receivers else vdd


CLOCK_GATES = {
    "wg_icgrx_1": ClockGateCell("wg_icgrx_1", "CLK", "GATE", "GCLK"),
}

LATCHES = {
    "wg_dlrx2_1": LatchCell("wg_dlrx2_1", (Bit("D0", "Q0", "IQ0"), Bit("D1", "Q1", "IQ1")),
                            "GATE"),
}


def describe(name: str) -> LibertyCell | LatchCell | ClockGateCell:
    if name in LATCHES:
        return LATCHES[name]
    if name in CLOCK_GATES:
        return CLOCK_GATES[name]
    if name not in FUNCTIONS:
        known = sorted([*FUNCTIONS, *LATCHES, *CLOCK_GATES])
        raise NotCharacterised(f"the characteriser has no description of cell {name!r}; "
                               f"known cells: {', '.join(known)}")
    cell = lookup(name)
    if cell.sequential:
        raise NotCharacterised(f"{name} is sequential, which the characteriser does not handle yet")
    return LibertyCell(cell, FUNCTIONS[name])
