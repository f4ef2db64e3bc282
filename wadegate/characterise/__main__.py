"""Characterise the extracted cells into Liberty"""

from __future__ import annotations

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import Sequence

from wadegate.characterise import arcs, cells, clock_gate, corners, latch, liberty
from wadegate.benches import BenchError
from wadegate.ngspice import NgspiceError
from wadegate.output import write_text


def cell_areas(names: Sequence[str]) -> dict[str, float]:
    from wadegate.build import all_cells

    drawn = all_cells()
    missing = [name for name in names if name not in drawn]
    if missing:
        raise cells.NotCharacterised(f"no layout generator for {', '.join(missing)}")
    return {name: drawn[name].width * drawn[name].height / 1e6 for name in names}


def job(cell, corner: corners.Corner, netlists: Path, run: Path):
    started = time.monotonic()
    folder = run / corner.name / cell.name
    print(f"characterise {cell.name} at {corner.name} in {folder}", flush=True)
    characterise_one = {cells.LatchCell: latch.characterise,
                        cells.ClockGateCell: clock_gate.characterise}.get(type(cell), arcs.characterise)
    result = characterise_one(cell, corner, corners.header(corner), netlists / f"{cell.name}.spice", folder)
    print(f"characterise {cell.name} at {corner.name}: {time.monotonic() - started:.1f} s", flush=True)
    return result


def characterise(names: Sequence[str], netlists: Path, out: Path, run: Path, jobs: int,
                 config: Path = corners.CONFIG, limits: Path = corners.LIMITS) -> list[Path]:
    described = [cells.describe(name) for name in names]
    areas = cell_areas(names)
    all_corners = corners.liberty_corners(config, limits)

    # one ngspice process for each cell and corner, the long sequential jobs first
    work = [(cell, corner) for corner in all_corners for cell in described]
    work.sort(key=lambda pair: not isinstance(pair[0], (cells.LatchCell, cells.ClockGateCell)))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(job, cell, corner, netlists, run) for cell, corner in work]
        results = [future.result() for future in futures]

    written = []
    out.mkdir(parents=True, exist_ok=True)
    for corner in all_corners:
        chosen = [result for result in results if result.corner == corner]
        path = out / f"{liberty.library_name(corner)}.lib"
        write_text(path, liberty.library_text(corner, chosen, areas))
        print(f"wrote {path}", flush=True)
        written.append(path)
    return written


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m wadegate.characterise")
    parser.add_argument("cells", nargs="+", help="cells to characterise")
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    parser.add_argument("--out", type=Path, default=Path("build/lib"))
    parser.add_argument("--run", type=Path, default=Path("build/char"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    started = time.monotonic()
    try:
        characterise(args.cells, args.netlists, args.out, args.run, args.jobs)
    except (cells.NotCharacterised, corners.CornerError, arcs.CharacteriseError,
            NgspiceError, BenchError, ValueError) as error:
        print(f"wadegate.characterise: {error}", file=sys.stderr)
        return 1
    print(f"characterisation took {time.monotonic() - started:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
