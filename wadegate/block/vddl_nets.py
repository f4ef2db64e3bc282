"""VDDL net check of a routed block"""

from __future__ import annotations

import argparse
import json
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path
from typing import Mapping, Sequence

from wadegate.characterise import liberty_read
from wadegate.characterise.liberty import RECEIVER_LEVEL
from wadegate.characterise.liberty_read import LibertyError

PORT_NETS = Path(__file__).with_name("port_nets.py")

# Port names as the database spells them, bus bits included (RA[0])
_PORT_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_$.]*(\[[0-9]+\])*")


class CheckError(RuntimeError):
    """The check cannot run, so it cannot pass."""


@dataclass(frozen=True)
class LibertyPin:
    direction: str
    level: str

    @property
    def receiver(self) -> bool:
        return self.direction == "input" and self.level == RECEIVER_LEVEL


@dataclass(frozen=True)
class LibertyCell:
    path: str
    pins: dict[str, LibertyPin]

    def receivers(self) -> list[str]:
        return sorted(name for name, pin in self.pins.items() if pin.receiver)


@dataclass(frozen=True)
class Reached:
    where: str
    cell: str
    verdict: str
    problem: str | None = None


@dataclass
class PortResult:
    port: str
    net: str | None
    reached: list[Reached] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)


def progress(message: str) -> None:
    print(f"vddl_nets: {message}", file=sys.stderr, flush=True)


# ports file

def read_ports(path: str | Path) -> list[str]:
    """VDDL port names, one a line, with # comments and blank lines."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise CheckError(f"{path}: ports file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot read the ports file ({error})") from None

    names: list[str] = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) > 1:
            raise CheckError(f"{path}:{number}: expected one port name, found {len(words)} words")
        if not _PORT_NAME.fullmatch(words[0]):
            raise CheckError(f"{path}:{number}: {words[0]!r} is not a port name")
        if words[0] in names:
            raise CheckError(f"{path}:{number}: port {words[0]} is named twice")
        names.append(words[0])
    if not names:
        raise CheckError(f"{path}: the ports file names no port")
    return names


# Liberty

def liberty_cells(library: liberty_read.Group) -> dict[str, LibertyCell]:
    cells = {}
    for cell in library.children("cell"):
        pins = {}
        for group in cell.children("pin"):
            described = LibertyPin(group.attributes.get("direction", ""),
                                   group.attributes.get("input_signal_level", ""))
            for name in group.arguments:
                pins[name] = described
        cells[cell.name] = LibertyCell(library.path, pins)
    return cells


def read_cells(paths: Sequence[str | Path]) -> dict[str, LibertyCell]:
    """Every cell of the Liberty files, with the direction and level of each pin."""
    if not paths:
        raise CheckError("no Liberty file given")
    cells: dict[str, LibertyCell] = {}
    for path in paths:
        progress(f"reading {path}")
        try:
            library = liberty_read.read(path)
        except LibertyError as error:
            raise CheckError(str(error)) from None
        found = liberty_cells(library)
        if not found:
            raise CheckError(f"{path}: the Liberty file holds no cells")

        # refuse files that disagree on a cell's receivers
        for name, cell in found.items():
            known = cells.setdefault(name, cell)
            if known.receivers() != cell.receivers():
                raise CheckError(f"cell {name} has receiver pins "
                                 f"{', '.join(known.receivers()) or 'none'} in {known.path} "
                                 f"but {', '.join(cell.receivers()) or 'none'} in {cell.path}")
    return cells


# database

@dataclass(frozen=True)
class DumpPin:
    instance: str
    cell: str
    pin: str
    direction: str


@dataclass(frozen=True)
class DumpPort:
    name: str
    direction: str
    net: str | None
    pins: tuple[DumpPin, ...]
    ports: tuple[str, ...]


def find_openroad() -> str:
    openroad = shutil.which("openroad")
    if openroad is None:
        raise CheckError("openroad is not on PATH")
    return openroad


def openroad_failure(result: subprocess.CompletedProcess) -> str:
    lines = [line.strip() for line in result.stderr.splitlines() if line.strip()]
    for line in lines:
        if "what():" in line:
            return line.split("what():", 1)[1].strip()
    if lines:
        return lines[-1]
    lines = [line.strip() for line in result.stdout.splitlines() if line.strip()]
    return lines[-1] if lines else "no message"


def dump_ports(database: Path, openroad: str) -> dict:
    """Run OpenROAD's Python on the database and return its port dump."""
    progress(f"reading {database} with {openroad}")
    with tempfile.TemporaryDirectory(prefix="vddl_nets_") as folder:
        dump = Path(folder) / "ports.json"
        command = [openroad, "-no_init", "-no_splash", "-threads", "1", "-python", "-exit",
                   str(PORT_NETS), str(database.resolve()), str(dump)]
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, errors="replace")
        if result.returncode < 0:
            raise CheckError(f"{database}: openroad cannot read the database "
                             f"({openroad_failure(result)}, signal {-result.returncode})")
        if result.returncode > 0:
            raise CheckError(f"{database}: openroad cannot read the database "
                             f"({openroad_failure(result)}, exit {result.returncode})")
        if not dump.is_file():
            raise CheckError(f"{database}: openroad wrote no port dump")
        try:
            return json.loads(dump.read_text(encoding="utf-8"))
        except (ValueError, UnicodeDecodeError) as error:
            raise CheckError(f"{database}: the port dump is not JSON ({error})") from None


def dump_entries(dump: Mapping) -> tuple[str, dict[str, DumpPort]]:
    """The block name and its ports by name."""
    try:
        ports = {}
        for entry in dump["ports"]:
            pins = tuple(DumpPin(pin["instance"], pin["cell"], pin["pin"], pin["direction"])
                         for pin in entry["pins"])
            ports[entry["name"]] = DumpPort(entry["name"], entry["direction"], entry["net"],
                                            pins, tuple(entry["ports"]))
        return dump["block"], ports
    except (KeyError, TypeError) as error:
        raise CheckError(f"the port dump has the wrong form ({error!r})") from None


# judgement

def judge_pin(pin: DumpPin, cells: Mapping[str, LibertyCell]) -> Reached:
    where = f"{pin.instance}/{pin.pin}"
    cell = cells.get(pin.cell)
    if cell is None:
        files = ", ".join(dict.fromkeys(known.path for known in cells.values()))
        return Reached(where, pin.cell, "unknown cell",
                       f"unknown cell {pin.cell} at {where} is in none of the Liberty files ({files})")
    found = cell.pins.get(pin.pin)
    if found is None:
        return Reached(where, pin.cell, "not a receiver (no Liberty pin)",
                       f"{where} of {pin.cell} has no pin group in {cell.path}")
    if found.receiver:
        return Reached(where, pin.cell, "receiver")
    if found.direction != "input":
        reason = f"{found.direction or 'undirected'} pin"
    else:
        reason = f"input_signal_level {found.level or 'not given'}"
    return Reached(where, pin.cell, f"not a receiver ({reason})",
                   f"{where} of {pin.cell} is not a receiver pin ({reason})")


def judge(dump: Mapping, vddl_ports: Sequence[str], cells: Mapping[str, LibertyCell],
          ports_path: str = "the ports file") -> list[PortResult]:
    if not vddl_ports:
        raise CheckError(f"{ports_path} names no port")
    block, ports = dump_entries(dump)
    results = []
    for name in vddl_ports:
        port = ports.get(name)
        if port is None:
            result = PortResult(name, None)
            result.problems.append(f"port {name} named in {ports_path} is not in block {block}")
            results.append(result)
            continue

        result = PortResult(name, port.net)
        if port.direction != "INPUT":
            result.problems.append(f"port {name} is {port.direction}, not INPUT")

        # instance pins
        for pin in sorted(port.pins, key=lambda pin: (pin.instance, pin.pin)):
            reached = judge_pin(pin, cells)
            result.reached.append(reached)
            if reached.problem:
                result.problems.append(reached.problem)

        # other ports on the net
        for other in port.ports:
            result.reached.append(Reached(f"port {other}", "block port", "not a receiver"))
            result.problems.append(f"net {port.net} also reaches port {other} of the block")

        if port.net is None:
            result.problems.append(f"port {name} is on no net")
        elif not port.pins and not port.ports:
            result.problems.append(f"net {port.net} of port {name} reaches no pin")
        results.append(result)
    return results


def report(results: Sequence[PortResult]) -> list[str]:
    lines = []
    for result in results:
        lines.append(f"{result.port} (net {result.net or 'none'})")
        where = max((len(reached.where) for reached in result.reached), default=0)
        cell = max((len(reached.cell) for reached in result.reached), default=0)
        for reached in result.reached:
            lines.append(f"  {reached.where:<{where}}  {reached.cell:<{cell}}  {reached.verdict}")
        lines.extend(f"  FAIL {problem}" for problem in result.problems)
    failed = [result.port for result in results if result.problems]
    if failed:
        lines.append(f"VDDL nets FAIL: {len(failed)} of {len(results)} VDDL ports "
                     f"({', '.join(failed)})")
    else:
        lines.append(f"VDDL nets PASS: {len(results)} VDDL ports reach only receiver pins")
    return lines


def check(database: str | Path, ports_path: str | Path,
          liberty_paths: Sequence[str | Path]) -> list[PortResult]:
    # refuse cheaply before reading Liberty
    vddl_ports = read_ports(ports_path)
    openroad = find_openroad()
    database = Path(database)
    if not database.is_file():
        raise CheckError(f"{database}: database not found")

    cells = read_cells(liberty_paths)
    dump = dump_ports(database, openroad)
    return judge(dump, vddl_ports, cells, str(ports_path))


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m wadegate.block.vddl_nets",
        description="Check that the VDDL ports of a routed block reach only receiver pins.")
    parser.add_argument("--odb", required=True, help="routed OpenROAD database")
    parser.add_argument("--ports", required=True, help="VDDL port names, one a line")
    parser.add_argument("--liberty", required=True, action="append",
                        help="Liberty file of the cells used; give it once per file")
    options = parser.parse_args(argv)

    try:
        results = check(options.odb, options.ports, options.liberty)
    except CheckError as error:
        print(f"vddl_nets: {error}", flush=True)
        print("VDDL nets FAIL: the check could not run", flush=True)
        return 2
    lines = report(results)
    print("\n".join(lines), flush=True)
    return 1 if any(result.problems for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
