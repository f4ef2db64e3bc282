"""Timing run of a routed block"""

from __future__ import annotations

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable, Sequence

SCRIPT = Path(__file__).with_name("timing.tcl")
PREFIX = "wg-timing"
RAW = "|"

_NUMBER = r"-?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?"
_GAP = re.compile(r"Warning: There (?:is|are) ([0-9]+) (.+?)\.?$")
_LIMIT_ROW = re.compile(rf"(\S+)\s+({_NUMBER})\s+({_NUMBER})\s+({_NUMBER}) \((MET|VIOLATED)\)$")
_BORROW = {
    "max": re.compile(rf"max time borrow\s+({_NUMBER})$"),
    "actual": re.compile(rf"actual time borrow\s+({_NUMBER})$"),
}
_SLACK = re.compile(rf"({_NUMBER})\s+slack \((MET|VIOLATED)\)$")
_LIMITS = {
    "max_transition": ("max slew", "Slew"),
    "max_capacitance": ("max capacitance", "Cap"),
}
CHECKS = {"max": "setup", "min": "hold"}


class TimingError(RuntimeError):
    """The timing run cannot run, so it cannot pass."""


@dataclass(frozen=True)
class Timed:
    min_max: str
    pin: str
    slack: float | None  # ns, None when no timed path reaches the pin
    latch: bool
    check_pin: bool


@dataclass(frozen=True)
class Limit:
    pin: str
    limit: float
    value: float
    slack: float


@dataclass(frozen=True)
class Borrow:
    pin: str
    most: float
    actual: float

    @property
    def margin(self) -> float:
        return self.most - self.actual


@dataclass(frozen=True)
class Gap:
    what: str
    count: int
    items: tuple[str, ...]


@dataclass
class Corner:
    name: str
    timed: list[Timed] = field(default_factory=list)
    limits: dict[str, list[Limit]] = field(default_factory=dict)
    borrows: list[Borrow] = field(default_factory=list)
    enables: list[str] = field(default_factory=list)
    enable_paths: dict[str, list[str]] = field(default_factory=dict)
    gaps: list[Gap] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)

    def worst(self, min_max: str, latches: bool = True) -> Timed | None:
        timed = [item for item in self.timed if item.min_max == min_max and item.slack is not None
                 and (latches or not item.latch)]
        return min(timed, key=lambda item: (item.slack, item.pin), default=None)

    def worst_limit(self, kind: str) -> Limit | None:
        return min(self.limits.get(kind, []), key=lambda item: (item.slack, item.pin), default=None)

    def slack(self, min_max: str, pin: str) -> float | None:
        found = [item.slack for item in self.timed if item.min_max == min_max and item.pin == pin]
        return found[0] if len(found) == 1 else None

    def least_margin(self) -> Borrow | None:
        return min(self.borrows, key=lambda item: (item.margin, item.pin), default=None)

    def failures(self) -> list[str]:
        found = list(self.problems)
        for gap in self.gaps:
            items = f": {', '.join(gap.items)}" if gap.items else ""
            found.append(f"{gap.count} {gap.what}{items}")
        for item in self.timed:
            check = CHECKS[item.min_max]
            if item.slack is None:
                if item.check_pin:
                    kind = "clock-gate enable" if item.pin in self.enables else "latch D"
                    found.append(f"{kind} {item.pin} is reached by no timed {check} path")
                else:
                    found.append(f"endpoint {item.pin} has no timed {check} path")
            elif item.slack < 0:
                found.append(f"{check} violated at {item.pin}: slack {item.slack:.4f} ns")
        for min_max, check in CHECKS.items():
            if not any(item.min_max == min_max for item in self.timed):
                found.append(f"no {check} path is timed")
        for kind in _LIMITS:
            if kind not in self.limits:
                continue
            if not self.limits[kind]:
                found.append(f"no pin has a {kind} limit")
            for limit in self.limits[kind]:
                if limit.slack < 0:
                    found.append(f"{kind} violated at {limit.pin}: {_limit_text(kind, limit)}")
        return found


def _limit_text(kind: str, limit: Limit) -> str:
    if kind == "max_capacitance":
        return f"{limit.value * 1e3:.2f} fF of {limit.limit * 1e3:.2f} fF"
    return f"{limit.value:.4f} ns of {limit.limit:.4f} ns"


def parse(name: str, lines: Iterable[str]) -> Corner:
    """Read the lines of one OpenSTA run of timing.tcl."""
    corner = Corner(name)
    section: str | None = None
    body: list[str] = []
    done = False
    for number, line in enumerate(lines, 1):
        line = line.rstrip("\n")
        if section is not None:
            if line == RAW or line.startswith(RAW + " "):
                body.append(line[2:])
                continue
            if line == f"{PREFIX} end {section}":
                _read_section(corner, section, body)
                section, body = None, []
                continue
            corner.problems.append(f"line {number} inside section {section} is not read: {line!r}")
            continue
        fields = line.split()
        if len(fields) < 2 or fields[0] != PREFIX or done:
            corner.problems.append(f"line {number} is not read: {line!r}")
            continue
        kind = fields[1]
        if kind == "begin" and len(fields) >= 3:
            section = " ".join(fields[2:])
        elif kind == "path" and len(fields) == 7:
            timed = _read_timed(fields[2:])
            if timed is None:
                corner.problems.append(f"line {number} is not read: {line!r}")
            else:
                corner.timed.append(timed)
        elif kind == "error":
            corner.problems.append(f"OpenSTA stopped: {' '.join(fields[2:])}")
        elif kind == "enable" and len(fields) == 3:
            corner.enables.append(fields[2])
        elif kind == "done" and len(fields) == 2:
            done = True
        else:
            corner.problems.append(f"line {number} is not read: {line!r}")
    if section is not None:
        corner.problems.append(f"section {section} is not closed")
    if not done:
        corner.problems.append("the run ended before its last report")
    for kind in _LIMITS:
        if done and kind not in corner.limits:
            corner.problems.append(f"the {kind} report is missing")
    latches = {item.pin for item in corner.timed if item.min_max == "max" and item.latch}
    borrowed = {item.pin for item in corner.borrows}
    for pin in sorted(latches - borrowed):
        corner.problems.append(f"latch check at {pin} has no borrowing report")
    checked = {item.pin for item in corner.timed if item.check_pin}
    for pin in corner.enables:
        if pin not in checked:
            corner.problems.append(f"clock-gate enable {pin} is not among the check pins")
        if done and pin not in corner.enable_paths:
            corner.problems.append(f"clock-gate enable {pin} has no path report")
        elif pin in corner.enable_paths:
            _match_enable(corner, pin)
    return corner


def _read_timed(fields: Sequence[str]) -> Timed | None:
    min_max, pin, slack, latch, check_pin = fields
    if min_max not in CHECKS or latch not in "01" or check_pin not in "01":
        return None
    if slack == "none":
        if latch == "1":
            return None
        value = None
    elif re.fullmatch(_NUMBER, slack):
        value = float(slack) * 1e9
    else:
        return None
    return Timed(min_max, pin, value, latch == "1", check_pin == "1")


def _read_section(corner: Corner, section: str, body: list[str]) -> None:
    if section == "gaps":
        _read_gaps(corner, body)
    elif section in _LIMITS:
        _read_limits(corner, section, body)
    elif section.startswith("borrow ") and len(section.split()) == 2:
        _read_borrow(corner, section.split()[1], body)
    elif section.startswith("enable ") and len(section.split()) == 2:
        _read_enable(corner, section.split()[1], body)
    else:
        corner.problems.append(f"unknown section {section}")


def _read_gaps(corner: Corner, body: list[str]) -> None:
    gaps: list[tuple[str, int, list[str]]] = []
    for line in body:
        found = _GAP.fullmatch(line)
        if found:
            gaps.append((found.group(2), int(found.group(1)), []))
        elif gaps and line.startswith("  ") and line.strip():
            gaps[-1][2].append(line.strip())
        elif line.strip():
            corner.problems.append(f"check_setup line is not read: {line!r}")
    corner.gaps.extend(Gap(what, count, tuple(items)) for what, count, items in gaps)


def _read_limits(corner: Corner, kind: str, body: list[str]) -> None:
    title, column = _LIMITS[kind]
    limits: list[Limit] = []
    lines = [line for line in body if line.strip()]
    if lines:
        header = lines[1].split() if len(lines) > 1 else []
        if lines[0] != title or header != ["Pin", "Limit", column, "Slack"] \
                or len(lines) < 3 or set(lines[2]) != {"-"}:
            corner.problems.append(f"the {kind} report has no {title} table")
            lines = []
        for line in lines[3:]:
            found = _LIMIT_ROW.fullmatch(line)
            if not found:
                corner.problems.append(f"{kind} line is not read: {line!r}")
                continue
            pin, limit, value, slack, verdict = found.groups()
            item = Limit(pin, float(limit), float(value), float(slack))
            if (item.slack < 0) != (verdict == "VIOLATED"):
                corner.problems.append(f"{kind} line has slack {slack} but says {verdict}: {line!r}")
            limits.append(item)
    corner.limits[kind] = limits


def _read_borrow(corner: Corner, pin: str, body: list[str]) -> None:
    found = {}
    for line in body:
        for key, pattern in _BORROW.items():
            match = pattern.fullmatch(line.strip())
            if match:
                found.setdefault(key, []).append(float(match.group(1)))
    if any(len(found.get(key, [])) != 1 for key in _BORROW):
        corner.problems.append(f"the borrowing report of {pin} gives no single max and actual time borrow")
        return
    corner.borrows.append(Borrow(pin, found["max"][0], found["actual"][0]))


def _report_slacks(body: Iterable[str]) -> list[float]:
    return [float(match.group(1)) for match in (_SLACK.fullmatch(line.strip()) for line in body) if match]


def _match_enable(corner: Corner, pin: str) -> None:
    # the path report gives setup then hold, to its 4 digits
    for (min_max, check), reported in zip(CHECKS.items(), _report_slacks(corner.enable_paths[pin])):
        slack = corner.slack(min_max, pin)
        if slack is not None and abs(slack - reported) > 6e-5:
            corner.problems.append(f"the {check} path report of clock-gate enable {pin} gives slack "
                                   f"{reported:.4f} ns against {slack:.4f} ns")


def _read_enable(corner: Corner, pin: str, body: list[str]) -> None:
    # one setup and one hold report, each ending in its slack
    if pin not in corner.enables:
        corner.problems.append(f"path report of {pin}, which is no clock-gate enable")
        return
    slacks = _report_slacks(body)
    if len(slacks) != 2:
        corner.problems.append(f"the path report of clock-gate enable {pin} gives {len(slacks)} slacks, not 2")
        return
    corner.enable_paths[pin] = body


def check_inputs(netlist: str | Path, spef: str | Path, sdc: str | Path,
                 corners: Sequence[tuple[str, Sequence[str]]]) -> str:
    """Refuse a run that cannot start, naming what is missing."""
    sta = shutil.which("sta")
    if sta is None:
        raise TimingError("missing tool: sta (OpenSTA) is not on PATH")
    for label, path in (("netlist", netlist), ("SPEF", spef), ("SDC", sdc)):
        if not Path(path).is_file():
            raise TimingError(f"{path}: {label} not found")
    if not corners:
        raise TimingError("no corner given")
    names = [name for name, _ in corners]
    if len(set(names)) != len(names):
        raise TimingError(f"a corner is given twice: {' '.join(names)}")
    for name, libraries in corners:
        if not libraries:
            raise TimingError(f"corner {name} has no Liberty file")
        for library in libraries:
            if not Path(library).is_file():
                raise TimingError(f"{library}: Liberty of corner {name} not found")
    return sta


def _tcl_word(text: str | Path) -> str:
    return "{" + str(Path(text).resolve()) + "}"


def run_corner(sta: str, name: str, libraries: Sequence[str], netlist: str | Path, top: str,
               sdc: str | Path, spef: str | Path, folder: Path) -> Corner:
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "run.tcl"
    script.write_text(
        f"set wg_libs [list {' '.join(_tcl_word(library) for library in libraries)}]\n"
        f"set wg_netlist {_tcl_word(netlist)}\n"
        f"set wg_top {{{top}}}\n"
        f"set wg_sdc {_tcl_word(sdc)}\n"
        f"set wg_spef {_tcl_word(spef)}\n"
        f"source {_tcl_word(SCRIPT)}\n")
    done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script.resolve())], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "sta.out").write_text(done.stdout)
    corner = parse(name, done.stdout.splitlines())
    if done.returncode != 0:
        corner.problems.append(f"sta exited with code {done.returncode}")
    return corner


def report(corners: Sequence[Corner]) -> list[str]:
    lines = []
    for corner in corners:
        lines.append(f"corner {corner.name}")
        for min_max, check in CHECKS.items():
            worst = corner.worst(min_max)
            count = sum(1 for item in corner.timed if item.min_max == min_max and item.slack is not None)
            if worst is None:
                lines.append(f"  {check:<16} no timed path")
            else:
                lines.append(f"  {check:<16} worst slack {worst.slack:9.4f} ns at {worst.pin} "
                             f"({count} endpoints)")
                other = corner.worst(min_max, latches=False)
                if worst.latch and other is not None:
                    lines.append(f"  {'':<16} outside latches {other.slack:9.4f} ns at {other.pin}")
        for kind in _LIMITS:
            worst = corner.worst_limit(kind)
            if worst is None:
                lines.append(f"  {kind:<16} no pin has a limit")
                continue
            slack = f"{worst.slack * 1e3:9.4f} fF" if kind == "max_capacitance" else f"{worst.slack:9.4f} ns"
            lines.append(f"  {kind:<16} worst slack {slack} at {worst.pin} ({_limit_text(kind, worst)})")
        for pin in corner.enables:
            figures = []
            for min_max, check in CHECKS.items():
                slack = corner.slack(min_max, pin)
                figures.append(f"{check} slack " + ("none" if slack is None else f"{slack:.4f} ns"))
            lines.append(f"  {'clock-gate enable':<16} {pin}: {', '.join(figures)}")
        least = corner.least_margin()
        if least is None:
            lines.append(f"  {'latch borrowing':<16} no latch check")
        else:
            lines.append(f"  {'latch borrowing':<16} least margin {least.margin:8.4f} ns at {least.pin} "
                         f"(borrows {least.actual:.4f} of {least.most:.4f} ns, {len(corner.borrows)} latch checks)")
        lines.extend(f"  FAIL {failure}" for failure in corner.failures())
    for corner in corners:
        for pin, body in corner.enable_paths.items():
            lines.append(f"paths of clock-gate enable {pin} at {corner.name}")
            lines.extend(f"  | {line}".rstrip() for line in body)
    failed = [corner.name for corner in corners if corner.failures()]
    if failed:
        lines.append(f"timing FAIL at {', '.join(failed)}")
    else:
        lines.append(f"timing PASS at {', '.join(corner.name for corner in corners)}: no violation, "
                     f"every endpoint and check pin timed")
    return lines


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m wadegate.block.timing",
        description="Time a routed block with OpenSTA at each Liberty corner.")
    parser.add_argument("--netlist", required=True, help="routed Verilog netlist")
    parser.add_argument("--spef", required=True, help="parasitics of the routed block")
    parser.add_argument("--sdc", required=True, help="constraints of the routed block")
    parser.add_argument("--top", required=True, help="top module")
    parser.add_argument("--corner", required=True, action="append", nargs="+",
                        metavar=("NAME", "LIBERTY"),
                        help="a corner name and its Liberty files; give it once per corner")
    parser.add_argument("--report", help="file for the report, written when the run is whole")
    parser.add_argument("--work", help="run folder (a temporary one when not given)")
    options = parser.parse_args(argv)
    corners = [(corner[0], corner[1:]) for corner in options.corner]

    if options.report:
        Path(options.report).unlink(missing_ok=True)
    try:
        sta = check_inputs(options.netlist, options.spef, options.sdc, corners)
    except TimingError as error:
        print(f"timing: {error}", flush=True)
        print("timing FAIL: the run could not start", flush=True)
        return 2

    with tempfile.TemporaryDirectory(prefix="wg-timing-") as scratch:
        work = Path(options.work) if options.work else Path(scratch)
        results = []
        for name, libraries in corners:
            print(f"timing: OpenSTA at {name}", flush=True)
            results.append(run_corner(sta, name, libraries, options.netlist, options.top,
                                      options.sdc, options.spef, work / name))
    lines = report(results)
    print("\n".join(lines), flush=True)
    if options.report:
        part = Path(options.report + ".part")
        part.write_text("\n".join(lines) + "\n")
        part.replace(options.report)
    return 1 if any(corner.failures() for corner in results) else 0


if __name__ == "__main__":
    sys.exit(main())
