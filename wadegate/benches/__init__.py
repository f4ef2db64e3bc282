"""Specification benches"""

from __future__ import annotations

import os
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Mapping, Sequence

from wadegate.benches.cells import Cell, UnknownCell, lookup
from wadegate.ngspice import NgspiceError

# ngspice's default gmin of 1 pS across the junctions adds 1.8 pA to the 25.4 pA
# that wg_rxinv_1 draws at tt (static bench on the extracted netlist, default gmin
# against 1e-15), so the benches lower it, and abstol with it.
OPTIONS = ".options gmin=1e-15 abstol=1e-15"

# VPB on VPWR and VNB on VGND, as the row's taps tie them
SUPPLY_PORTS = {"VPWR": "supply", "VPB": "supply", "VGND": "0", "VNB": "0"}

RAIL_FRACTION = 0.1


class BenchError(RuntimeError):
    """A bench cannot give a trustworthy figure."""


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    vddl: float
    temp: float
    header: Path
    netlist: Path
    run_dir: Path

    @classmethod
    def from_environment(cls, environ: Mapping[str, str] = os.environ) -> "Corner":
        def need(key: str) -> str:
            value = environ.get(key, "").strip()
            if not value:
                raise BenchError(f"{key} is not set; run the bench through signoff "
                                 f"or set the SIGNOFF_* variables yourself")
            return value

        def number(key: str) -> float:
            text = need(key)
            try:
                return float(text)
            except ValueError:
                raise BenchError(f"{key} is not a number: {text!r}") from None

        def file(key: str) -> Path:
            path = Path(need(key))
            if not path.is_file():
                raise BenchError(f"{key} names no file: {path}")
            return path

        return cls(name=need("SIGNOFF_CORNER"), vdd=number("SIGNOFF_VDD"),
                   vddl=number("SIGNOFF_VDDL"), temp=number("SIGNOFF_TEMP"),
                   header=file("SIGNOFF_HEADER"), netlist=file("SIGNOFF_NETLIST"),
                   run_dir=Path(need("SIGNOFF_DIR")))


def subckt_ports(netlist: str, cell: str) -> list[str]:
    """Return the ports of `.subckt CELL` in the order the netlist gives them."""
    lines: list[str] = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise BenchError(f"the netlist holds no .subckt {cell}")


def instance(name: str, cell: Cell, ports: Sequence[str],
             nets: Mapping[str, str]) -> str:
    """Return an X line that wires every port of the cell by name."""
    missing = [port for port in ports if port not in nets]
    if missing:
        raise BenchError(f"{cell.name}: no net for port(s) {', '.join(missing)}")
    extra = sorted(set(nets) - set(ports))
    if extra:
        raise BenchError(f"{cell.name}: the netlist has no port(s) {', '.join(extra)}")
    return f"x{name} " + " ".join(nets[port] for port in ports) + f" {cell.name}"


def within_rail(value: float, bit: int, vdd: float) -> bool:
    """True when an output is within 10% of VDDH of the rail that `bit` names."""
    if bit == 0:
        return value <= RAIL_FRACTION * vdd
    return value >= (1 - RAIL_FRACTION) * vdd


def pwl(points: Sequence[tuple[float, float]]) -> str:
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def deck_head(title: str, corner: Corner) -> list[str]:
    return [f"* {title}", f".include {corner.header}", f".include {corner.netlist}",
            OPTIONS]


def progress(message: str) -> None:
    print(message, file=sys.stderr, flush=True)


def main(program: str, body: Callable[[Cell, Corner], dict[str, float]],
         argv: Sequence[str] | None = None) -> int:
    """Run a bench for the cell named on the command line and print its figures."""
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) != 1:
        progress(f"{program}: usage: python3 -m wadegate.benches.{program} CELL")
        return 2
    try:
        cell = lookup(argv[0])
        corner = Corner.from_environment()
        figures = body(cell, corner)
    except UnknownCell as error:
        progress(f"{program}: {error}")
        return 2
    except (BenchError, NgspiceError) as error:
        progress(f"{program} {argv[0]}: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0
