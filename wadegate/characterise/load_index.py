"""Load index of a cell's output tables"""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Callable, Sequence

import numpy as np

MAX_TRANSITION = 1.5   # ns
LIGHTEST = 0.0005      # pF, first load of every index
POINTS = 7

# probe search over the load
GROWTH = 4.0
LEAST_GROWTH = 1.25
OVERSHOOT = 1.04
TOLERANCE = 0.02
MOST_RUNS = 24

# The index ends 10% past the probed load. That is more than the probe's
# tolerance, so the load at which the tables reach the limit lies inside it.
MARGIN = 1.1


class LoadError(ValueError):
    """No load index can be made, or an output's limit lies outside its index."""


@dataclass
class LoadSearch:
    load: float                                   # pF at which the slowest transition reaches the limit
    runs: list[tuple[float, float]] = field(default_factory=list)   # (pF, ns)


def find_load(transition: Callable[[float], float], limit: float = MAX_TRANSITION,
              lightest: float = LIGHTEST, growth: float = GROWTH, tolerance: float = TOLERANCE,
              most: int = MOST_RUNS) -> LoadSearch:
    """The load (pF) at which `transition(load)` (ns) reaches `limit`, within `tolerance`.

    The load grows by `growth` from `lightest` until the transition passes
    the limit, or by less where a straight line through the last two runs
    reaches the limit sooner: the next run then aims just past that crossing
    (heavy loads cost the longest runs). The bracket is then closed by secant steps that aim a little
    past the estimate, so that a good estimate closes it in one more run, and
    by a geometric bisection whenever one end has moved twice running. More
    than `most` runs is a failure.
    """
    search = LoadSearch(load=float("nan"))

    def measure(load: float) -> float:
        if len(search.runs) >= most:
            raise LoadError(f"no load reaches the {limit} ns limit after {most} runs; "
                            f"runs (pF, ns) {search.runs}")
        value = transition(load)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LoadError(f"the transition at {load:.6g} pF is {value!r}, not a number of ns")
        search.runs.append((load, float(value)))
        return float(value)

    # grow until the limit is passed
    low, at_low = lightest, measure(lightest)
    if at_low > limit:
        raise LoadError(f"the slowest transition is {at_low:.3f} ns at the lightest load {lightest} pF, "
                        f"over the {limit} ns limit")
    high, at_high = low * growth, measure(low * growth)
    while at_high <= limit:
        if at_high <= at_low:
            raise LoadError(f"the slowest transition does not grow with the load: {at_low:.3f} ns at "
                            f"{low:.6g} pF, {at_high:.3f} ns at {high:.6g} pF, never reaching {limit} ns")
        estimate = high + (limit - at_high) * (high - low) / (at_high - at_low)
        low, at_low = high, at_high
        high = min(low * growth, max(estimate * OVERSHOOT, low * LEAST_GROWTH))
        at_high = measure(high)

    # close the bracket
    nudges = {"low": 1 + tolerance / 2, "high": 1 / (1 + tolerance / 2)}
    moved: list[str] = []
    while high > low * (1 + tolerance):
        inner, outer = low * (1 + tolerance / 2), high / (1 + tolerance / 2)
        if moved[-2:] in (["low", "low"], ["high", "high"]) or inner >= outer:
            guess = math.sqrt(low * high)
        else:
            estimate = low + (limit - at_low) * (high - low) / (at_high - at_low)
            guess = min(max(estimate * nudges.get(moved[-1] if moved else "", 1.0), inner), outer)
        value = measure(guess)
        if value > limit:
            high, at_high = guess, value
            moved.append("high")
        else:
            low, at_low = guess, value
            moved.append("low")
    search.load = low + (limit - at_low) * (high - low) / (at_high - at_low)
    return search


def loads_to(end: float, lightest: float = LIGHTEST, points: int = POINTS) -> tuple[float, ...]:
    """`points` loads (pF) in equal ratios from `lightest` to `end`."""
    if not (math.isfinite(end) and end > lightest):
        raise LoadError(f"a load index must end above its first load of {lightest} pF, not at {end!r} pF")
    return tuple(float(f"{lightest * (end / lightest) ** (number / (points - 1)):.6g}")
                 for number in range(points))


def index_past(found: float) -> tuple[float, ...]:
    return loads_to(found * MARGIN)


def slowest(tables: Sequence) -> np.ndarray:
    """The slowest output transition at each load, over every arc, edge and input slew."""
    return np.max([table.transition[edge].max(axis=0) for table in tables
                   for edge in ("rise", "fall")], axis=0)


def max_capacitance(tables: Sequence, loads: Sequence[float], name: str,
                    limit: float = MAX_TRANSITION) -> float:
    """The load at which the slowest output transition of `name` reaches the limit.

    The figure is read off the tables by straight-line interpolation in the
    load. An output whose slowest transition stays under the limit up to the
    index end has no figure inside its index, so it is refused.
    """
    worst = slowest(tables)
    if len(worst) != len(loads):
        raise LoadError(f"{name}: the tables have {len(worst)} load columns but the index has {len(loads)}")
    if worst[0] > limit:
        raise LoadError(f"{name}: the output transition is {worst[0]:.3f} ns at the lightest load "
                        f"{loads[0]} pF, over the {limit} ns limit")
    for column in range(1, len(loads)):
        if worst[column] > limit:
            share = (limit - worst[column - 1]) / (worst[column] - worst[column - 1])
            return loads[column - 1] + share * (loads[column] - loads[column - 1])
    if worst[-1] == limit:
        return loads[-1]
    raise LoadError(f"{name}: the slowest transition is {worst[-1]:.3f} ns at the index end "
                    f"{loads[-1]:.6g} pF, so it never reaches the {limit} ns limit inside its index")
