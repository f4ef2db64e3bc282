"""Kit latch under the project's setup and hold search"""

from __future__ import annotations

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

import numpy as np

from wadegate.benches import BenchError
from wadegate.characterise import cells, corners, latch, liberty_read
from wadegate.characterise.arcs import CharacteriseError
from wadegate.ngspice import NgspiceError
from wadegate.output import write_text

CELL = "sky130_fd_sc_hd__dlxtp_1"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
LIBERTY_FOLDER = Path("sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
NETLIST = Path("build", "extracted", f"{CELL}.spice")
RUN = Path("build", "kit_latch")

KINDS = {"setup": "setup_falling", "hold": "hold_falling"}
EDGES = ("rise", "fall")
TABLES = [(kind, edge) for kind in KINDS for edge in EDGES]

# Slews that differ by less than this are one grid point.
SAME_SLEW = 1e-6   # ns


class KitLatchError(ValueError):
    """The kit, its Liberty or the extracted kit cell cannot be used."""


def describe() -> cells.LatchCell:
    """dlxtp_1 as the characteriser sees it: one full-swing bit with no receiver, its load index probed."""
    return cells.LatchCell(CELL, (cells.Bit("D", "Q", "IQ"),), "GATE", receiving=False)


def liberty_path(corner: str, pdk_root: str | None = None) -> Path:
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise KitLatchError("PDK_ROOT is not set; point it at the folder that holds the sky130A kit")
    if not (Path(root) / "sky130A").is_dir():
        raise KitLatchError(f"no sky130A kit under PDK_ROOT ({root})")
    path = Path(root) / LIBERTY_FOLDER / f"sky130_fd_sc_hd__{corner}.lib"
    if not path.is_file():
        raise KitLatchError(f"kit Liberty file {path} is missing")
    return path


# kit tables

@dataclass(frozen=True)
class KitTables:
    gate_slews: tuple[float, ...]    # ns, rows
    data_slews: tuple[float, ...]    # ns, columns
    constraints: dict                # (kind, edge) -> ps, GATE slews by D slews


def timing_of(cell: liberty_read.Group, pin: str, key: str, value: str) -> liberty_read.Group:
    """The one timing group of a pin whose attribute `key` is `value`."""
    found = [timing for timing in cell.child("pin", pin).children("timing")
             if timing.attributes.get(key, "").strip('"') == value]
    if len(found) != 1:
        raise cell.error(f"{cell.name} pin {pin} has {len(found)} timing groups with {key} {value}, not one")
    return found[0]


def one_table(timing: liberty_read.Group, name: str, library: liberty_read.Group) -> liberty_read.Table:
    groups = timing.children(name)
    if len(groups) != 1:
        raise timing.error(f"timing group has {len(groups)} {name} tables, not one")
    return liberty_read.table(groups[0], library)


def read_kit(path: Path, cell_name: str = CELL) -> KitTables:
    """The setup_falling and hold_falling tables of D against GATE, in ps."""
    library = liberty_read.read(path)
    cell = library.child("cell", cell_name)

    # constraint tables
    constraints, grids = {}, set()
    for kind, edge in TABLES:
        timing = timing_of(cell, "D", "timing_type", KINDS[kind])
        related = timing.attributes.get("related_pin", "").strip('"')
        if related != "GATE":
            raise timing.error(f"{cell_name} {KINDS[kind]} of D is related to {related or 'no pin'}, not GATE")
        table = one_table(timing, f"{edge}_constraint", library)
        if len(table.index_1) != 3 or len(table.index_2) != 3:
            raise timing.error(f"{cell_name} {KINDS[kind]} {edge}_constraint is {len(table.index_1)} by "
                               f"{len(table.index_2)}, not 3 by 3")
        constraints[(kind, edge)] = np.array(table.values) * 1000
        grids.add((tuple(table.index_1), tuple(table.index_2)))
    if len(grids) != 1:
        raise cell.error(f"{cell_name} constraint tables use {len(grids)} different grids")
    gate_slews, data_slews = grids.pop()
    return KitTables(gate_slews, data_slews, constraints)


# comparison

def window(setup: np.ndarray, hold: np.ndarray) -> np.ndarray:
    """Setup plus hold at each grid point."""
    setup, hold = np.asarray(setup, dtype=float), np.asarray(hold, dtype=float)
    if setup.shape != hold.shape:
        raise ValueError(f"setup table {setup.shape} and hold table {hold.shape} differ in shape")
    return setup + hold


def common_points(ours: tuple[Sequence[float], Sequence[float]],
                  kit: tuple[Sequence[float], Sequence[float]]) -> list[tuple[int, int, int, int]]:
    """Grid points at which both tables were taken: our row and column, then the kit's."""
    rows = [(j, k) for j, slew in enumerate(ours[0]) for k, other in enumerate(kit[0])
            if abs(slew - other) < SAME_SLEW]
    columns = [(i, k) for i, slew in enumerate(ours[1]) for k, other in enumerate(kit[1])
               if abs(slew - other) < SAME_SLEW]
    return [(j, i, kj, ki) for j, kj in rows for i, ki in columns]


@dataclass
class Comparison:
    corner: str
    gate_slews: tuple[float, ...]
    data_slews: tuple[float, ...]
    ours: dict                  # (kind, edge) -> ps, with ("window", edge)
    kit: KitTables
    kit_tables: dict            # the kit's, with its windows
    difference: dict            # ours less the kit's, NaN where the grids differ
    seconds: float = float("nan")


def compare(corner: str, gate_slews: Sequence[float], data_slews: Sequence[float], setup: dict, hold: dict,
            kit: KitTables) -> Comparison:
    """Our tables beside the kit's, keyed by kind and D edge, in ps."""
    ours, theirs = {}, {}
    for edge in EDGES:
        for kind, found in (("setup", setup), ("hold", hold)):
            if edge not in found:
                raise KitLatchError(f"no {kind} table for D {edge}")
            ours[(kind, edge)] = np.asarray(found[edge], dtype=float)
            if ours[(kind, edge)].shape != (len(gate_slews), len(data_slews)):
                raise KitLatchError(f"{kind} table for D {edge} is {ours[(kind, edge)].shape}, not "
                                    f"{len(gate_slews)} by {len(data_slews)}")
            theirs[(kind, edge)] = kit.constraints[(kind, edge)]
        ours[("window", edge)] = window(ours[("setup", edge)], ours[("hold", edge)])
        theirs[("window", edge)] = window(theirs[("setup", edge)], theirs[("hold", edge)])
    points = common_points((gate_slews, data_slews), (kit.gate_slews, kit.data_slews))
    difference = {}
    for key, table in ours.items():
        difference[key] = np.full(table.shape, np.nan)
        for j, i, kj, ki in points:
            difference[key][j, i] = table[j, i] - theirs[key][kj, ki]
    return Comparison(corner, tuple(gate_slews), tuple(data_slews), ours, kit, theirs, difference)


def largest_difference(comparison: Comparison, kind: str) -> tuple[str, int, int, float] | None:
    """The D edge and grid point of the difference of greatest size, or None with no common point."""
    found = None
    for edge in EDGES:
        table = comparison.difference[(kind, edge)]
        for (j, i), value in np.ndenumerate(table):
            if not np.isnan(value) and (found is None or abs(value) > abs(found[3])):
                found = (edge, j, i, float(value))
    return found


# report

def slews_text(slews: Sequence[float]) -> str:
    return " ".join(f"{slew:g}" for slew in slews)


def figure(value: float) -> str:
    return "-" if np.isnan(value) else f"{value:.0f}"


def report(comparison: Comparison) -> str:
    kit = comparison.kit
    lines = [f"{CELL} at {comparison.corner}, in ps, ours / kit (ours - kit)",
             f"GATE slews {slews_text(comparison.gate_slews)} ns, D slews {slews_text(comparison.data_slews)} ns"]
    if (kit.gate_slews, kit.data_slews) != (comparison.gate_slews, comparison.data_slews):
        lines.append(f"The kit's grid differs: GATE slews {slews_text(kit.gate_slews)} ns, D slews "
                     f"{slews_text(kit.data_slews)} ns. Its values stand at its own grid positions, and "
                     f"differences are given only where the slews agree.")
    width = 22
    lines.append(f"{'table':<8}{'D':<6}{'GATE (ns)':<11}"
                 + "".join(f"{f'D {slew:g} ns':>{width}}" for slew in comparison.data_slews))
    for kind in ("setup", "hold", "window"):
        for edge in EDGES:
            ours = comparison.ours[(kind, edge)]
            theirs = comparison.kit_tables[(kind, edge)]
            difference = comparison.difference[(kind, edge)]
            for j, slew in enumerate(comparison.gate_slews):
                cells_text = []
                for i in range(len(comparison.data_slews)):
                    change = difference[j, i]
                    shown = f"{figure(ours[j, i])} / {figure(theirs[j, i])}"
                    shown += f" ({change:+.0f})" if not np.isnan(change) else " (-)"
                    cells_text.append(f"{shown:>{width}}")
                lines.append(f"{kind:<8}{edge:<6}{slew:<11g}" + "".join(cells_text))
    for kind in ("setup", "hold", "window"):
        found = largest_difference(comparison, kind)
        if found is None:
            lines.append(f"largest {kind} difference: no common grid point")
        else:
            edge, j, i, value = found
            lines.append(f"largest {kind} difference: {value:+.0f} ps, D {edge} at GATE "
                         f"{comparison.gate_slews[j]:g} ns, D {comparison.data_slews[i]:g} ns")
    if not np.isnan(comparison.seconds):
        lines.append(f"characterisation took {comparison.seconds:.1f} s")
    return "\n".join(lines) + "\n"


# runs

def run_corner(name: str, netlist: Path, run: Path, pdk_root: str | None = None,
               limits: Path = corners.LIMITS) -> Comparison:
    corner = corners.corner_named(name, limits)
    kit = read_kit(liberty_path(name, pdk_root))
    netlist = Path(netlist)
    if not netlist.is_file():
        raise KitLatchError(f"extracted netlist {netlist} is missing; run `make kit-latch`, which extracts "
                            f"{CELL} first")
    cell = describe()
    header = corners.header(corner, pdk_root)
    folder = Path(run) / name
    print(f"characterise {CELL} at {name} in {folder}", flush=True)
    started = time.monotonic()
    results = latch.characterise(cell, corner, header, netlist, folder, data_slews=cells.CLOCK_SLEWS)
    seconds = time.monotonic() - started
    print(f"characterise {CELL} at {name}: {seconds:.1f} s", flush=True)
    comparison = compare(name, cells.CLOCK_SLEWS, results.data_slews,
                         {edge: results.setup[("D", edge)] * 1000 for edge in EDGES},
                         {edge: results.hold[("D", edge)] * 1000 for edge in EDGES}, kit)
    comparison.seconds = seconds
    write_text(folder / "comparison.txt", report(comparison))
    return comparison


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m wadegate.characterise.kit_latch")
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="a corner to run (repeat for more); both by default")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--run", type=Path, default=RUN)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    names = args.corner or list(CORNERS)

    # check every corner's kit files before any simulation
    try:
        for name in names:
            corners.corner_named(name)
            read_kit(liberty_path(name))
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(run_corner, name, args.netlist, args.run) for name in names]
            comparisons = [future.result() for future in futures]
    except (KitLatchError, corners.CornerError, CharacteriseError, NgspiceError, BenchError,
            liberty_read.LibertyError) as error:
        print(f"kit_latch: {error}", file=sys.stderr)
        return 1
    for comparison in comparisons:
        print(report(comparison), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
