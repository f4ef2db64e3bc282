"""Verilog models from Liberty"""

from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path
from typing import Sequence

from ..output import write_text
from . import liberty_read
from .liberty_read import Group, LibertyError

GENERATOR = "wadegate.characterise.verilog"
POWER_PINS = ("VPWR", "VGND", "VPB", "VNB")
SEQUENTIAL_GROUPS = ("latch", "ff", "latch_bank", "ff_bank", "statetable")
COMBINATIONAL = (None, "combinational")

# time_unit to nanoseconds
TIME_UNITS = {"1ps": 1e-3, "10ps": 1e-2, "100ps": 0.1, "1ns": 1.0}


class ModelError(LibertyError):
    pass


class FunctionError(ValueError):
    pass


# Liberty boolean functions

_FUNCTION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])(?![A-Za-z0-9_])|([!'&*|+^()]))")
_STARTS_OPERAND = ("name", "constant", "!", "(")


def _function_tokens(text: str) -> list[tuple[str, str]]:
    tokens = []
    position = 0
    while position < len(text):
        match = _FUNCTION_TOKEN.match(text, position)
        if match is None:
            if text[position:].strip():
                raise FunctionError(f"unexpected {text[position:].strip()[0]!r}")
            break
        name, constant, operator = match.groups()
        if name is not None:
            tokens.append(("name", name))
        elif constant is not None:
            tokens.append(("constant", constant))
        else:
            tokens.append((operator, operator))
        position = match.end()
    tokens.append(("end", ""))
    return tokens


class _FunctionParser:
    # Liberty binds inversion first, then XOR, then AND, then OR.

    def __init__(self, text: str):
        self.tokens = _function_tokens(text)
        self.index = 0

    def peek(self) -> str:
        return self.tokens[self.index][0]

    def take(self) -> tuple[str, str]:
        token = self.tokens[self.index]
        self.index += 1
        return token

    def found(self) -> str:
        kind, value = self.tokens[self.index]
        return "the end" if kind == "end" else f"'{value}'"

    def parse(self):
        if self.peek() == "end":
            raise FunctionError("the function is empty")
        node = self.either()
        if self.peek() != "end":
            raise FunctionError(f"unexpected {self.found()}")
        return node

    def either(self):
        operands = [self.both()]
        while self.peek() in ("|", "+"):
            self.take()
            operands.append(self.both())
        return operands[0] if len(operands) == 1 else ("or", operands)

    def both(self):
        operands = [self.exclusive()]
        while True:
            if self.peek() in ("&", "*"):
                self.take()
            elif self.peek() not in _STARTS_OPERAND:
                break
            operands.append(self.exclusive())
        return operands[0] if len(operands) == 1 else ("and", operands)

    def exclusive(self):
        operands = [self.unary()]
        while self.peek() == "^":
            self.take()
            operands.append(self.unary())
        return operands[0] if len(operands) == 1 else ("xor", operands)

    def unary(self):
        if self.peek() == "!":
            self.take()
            return ("not", self.unary())
        node = self.primary()
        while self.peek() == "'":
            self.take()
            node = ("not", node)
        return node

    def primary(self):
        kind, value = self.take()
        if kind == "name":
            return ("name", value)
        if kind == "constant":
            return ("constant", value)
        if kind == "(":
            node = self.either()
            if self.peek() != ")":
                raise FunctionError(f"expected ')', found {self.found()}")
            self.take()
            return node
        self.index -= 1
        raise FunctionError(f"expected a pin name, constant, '!' or '(', found {self.found()}")


def parse_function(text: str):
    return _FunctionParser(text).parse()


def function_names(node) -> set[str]:
    kind, operand = node
    if kind == "name":
        return {operand}
    if kind == "constant":
        return set()
    if kind == "not":
        return function_names(operand)
    return set().union(*(function_names(child) for child in operand))


_VERILOG_OPERATORS = {"and": " & ", "or": " | ", "xor": " ^ "}


def _emit(node, nested: bool) -> str:
    kind, operand = node
    if kind == "name":
        return operand
    if kind == "constant":
        return f"1'b{operand}"
    if kind == "not":
        # Icarus takes only a primary after a unary operator, so a double
        # inversion is bracketed.
        inner = _emit(operand, True)
        return f"!({inner})" if operand[0] == "not" else f"!{inner}"

    # Verilog ranks & above ^, Liberty ranks ^ above &, so every nested
    # operation is put in parentheses.
    text = _VERILOG_OPERATORS[kind].join(_emit(child, True) for child in operand)
    return f"({text})" if nested else text


def verilog_expression(text: str) -> str:
    return _emit(parse_function(text), False)


# Timing

def time_scale(library: Group) -> float:
    unit = library.attributes.get("time_unit")
    if unit is None:
        raise ModelError(library.path, library.line, "the library has no time_unit")
    scale = TIME_UNITS.get(unit.replace(" ", ""))
    if scale is None:
        known = ", ".join(TIME_UNITS)
        raise ModelError(library.path, library.line,
                         f'time_unit "{unit}" is not one of {known}')
    return scale


def arc_delays(library: Group, cell: Group, output: str, pin: Group,
               inputs: Sequence[str], scale: float) -> dict[str, tuple[float, float]]:
    """Return the (rise, fall) delay in ns from each related pin to output.

    Several timing groups on one related pin (with different when conditions)
    give the largest middle entry of each edge.
    """
    worst: dict[str, dict[str, float]] = {}
    for timing in pin.children("timing"):
        timing_type = timing.attributes.get("timing_type")
        if timing_type not in COMBINATIONAL:
            raise ModelError(timing.path, timing.line,
                             f"cell '{cell.name}' pin {output}: timing_type "
                             f"'{timing_type}' is not supported yet")
        related = timing.attributes.get("related_pin", "").split()
        if not related:
            raise ModelError(timing.path, timing.line,
                             f"cell '{cell.name}' pin {output}: timing group has no related_pin")
        for name in related:
            if name not in inputs:
                raise ModelError(timing.path, timing.line,
                                 f"cell '{cell.name}' pin {output}: related_pin "
                                 f"'{name}' is not an input of the cell")

        # middle entries
        for edge in ("cell_rise", "cell_fall"):
            tables = timing.children(edge)
            if len(tables) > 1:
                raise ModelError(timing.path, timing.line,
                                 f"cell '{cell.name}' pin {output}: timing group has "
                                 f"{len(tables)} {edge} tables")
            if not tables:
                continue
            delay = liberty_read.table(tables[0], library).middle() * scale
            if delay < 0:
                raise ModelError(tables[0].path, tables[0].line,
                                 f"cell '{cell.name}' pin {output}: middle entry of "
                                 f"{edge} is negative ({delay} ns)")
            for name in related:
                edges = worst.setdefault(name, {})
                edges[edge] = max(edges.get(edge, delay), delay)

    # both edges
    delays = {}
    for name in sorted(worst):
        for edge in ("cell_rise", "cell_fall"):
            if edge not in worst[name]:
                raise ModelError(pin.path, pin.line,
                                 f"cell '{cell.name}': arc {name} to {output} has no {edge} table")
        delays[name] = (worst[name]["cell_rise"], worst[name]["cell_fall"])
    return delays


# Models

def _pins(cell: Group) -> tuple[dict[str, Group], dict[str, Group]]:
    inputs: dict[str, Group] = {}
    outputs: dict[str, Group] = {}
    for kind in ("bus", "bundle"):
        if cell.children(kind):
            raise ModelError(cell.path, cell.line,
                             f"cell '{cell.name}' has a {kind} group, which is not supported yet")
    for pin in cell.children("pin"):
        direction = pin.attributes.get("direction")
        for name in pin.arguments:
            if direction == "input":
                side = inputs
            elif direction == "output":
                side = outputs
            else:
                raise ModelError(pin.path, pin.line,
                                 f"cell '{cell.name}' pin {name}: direction "
                                 f"'{direction}' is not supported yet")
            if name in inputs or name in outputs:
                raise ModelError(pin.path, pin.line, f"cell '{cell.name}' pin {name} is given twice")
            side[name] = pin
    return inputs, outputs


def _power_pins(cell: Group) -> list[str]:
    names = [name for group in cell.children("pg_pin") for name in group.arguments]
    missing = [name for name in POWER_PINS if name not in names]
    if missing:
        raise ModelError(cell.path, cell.line,
                         f"cell '{cell.name}' has no pg_pin {', '.join(missing)}")
    return list(POWER_PINS) + sorted(set(names) - set(POWER_PINS))


def _format_delay(value: float) -> str:
    return format(value, ".10g")


def model(library: Group, cell: Group, source: str) -> str:
    """Return the Verilog model of one combinational cell."""

    # refuse sequential cells
    for kind in SEQUENTIAL_GROUPS:
        if cell.children(kind):
            raise ModelError(cell.path, cell.line,
                             f"cell '{cell.name}' has a {kind} group, and models of "
                             f"sequential cells are not supported yet")
    if "clock_gating_integrated_cell" in cell.attributes:
        raise ModelError(cell.path, cell.line,
                         f"cell '{cell.name}' is a clock gate, and its model is not supported yet")

    inputs, outputs = _pins(cell)
    power = _power_pins(cell)
    if not outputs:
        raise ModelError(cell.path, cell.line, f"cell '{cell.name}' has no output pin")
    scale = time_scale(library)

    # functions
    assigns = []
    paths = []
    for name in sorted(outputs):
        pin = outputs[name]
        if "three_state" in pin.attributes:
            raise ModelError(pin.path, pin.line, f"cell '{cell.name}' pin {name}: "
                             f"three-state outputs are not supported yet")
        function = pin.attributes.get("function")
        if function is None:
            raise ModelError(pin.path, pin.line, f"cell '{cell.name}' pin {name} has no "
                             f"function, and such outputs are not supported yet")
        try:
            tree = parse_function(function)
        except FunctionError as error:
            raise ModelError(pin.path, pin.line, f'cell \'{cell.name}\' pin {name}: '
                             f'function "{function}": {error}') from None
        unknown = sorted(function_names(tree) - set(inputs))
        if unknown:
            raise ModelError(pin.path, pin.line, f'cell \'{cell.name}\' pin {name}: function '
                             f'"{function}" names {", ".join(unknown)}, not inputs of the cell')
        assigns.append(f"    assign {name} = {_emit(tree, False)};")

        # specify paths
        for related, (rise, fall) in arc_delays(library, cell, name, pin, list(inputs), scale).items():
            paths.append(f"        ({related} => {name}) = "
                         f"({_format_delay(rise)}, {_format_delay(fall)});")

    # module text
    ports = ([f"    input  {name}" for name in sorted(inputs)]
             + [f"    output {name}" for name in sorted(outputs)]
             + [f"    inout  {name}" for name in power])
    lines = [f"// Generated by {GENERATOR} from {source}; do not edit.",
             "",
             "`timescale 1ns / 1ps",
             "",
             f"module {cell.name} (",
             ",\n".join(ports),
             ");",
             "",
             *assigns,
             ""]
    if paths:
        lines += ["    specify", *paths, "    endspecify", ""]
    lines += ["endmodule"]
    return "\n".join(lines) + "\n"


def models(library: Group, source: str, cells: Sequence[str] | None = None) -> dict[str, str]:
    by_name: dict[str, Group] = {}
    for cell in library.children("cell"):
        if cell.name in by_name:
            raise ModelError(cell.path, cell.line, f"cell '{cell.name}' is given twice")
        by_name[cell.name] = cell
    names = list(by_name) if cells is None else list(cells)
    missing = [name for name in names if name not in by_name]
    if missing:
        raise ModelError(library.path, None,
                         f"no cell {', '.join(repr(name) for name in missing)} in the library")
    return {name: model(library, by_name[name], source) for name in names}


def write_models(liberty_path: str | Path, out_dir: str | Path,
                 cells: Sequence[str] | None = None) -> list[Path]:
    """Write OUT_DIR/CELL.v for the named cells, or every cell, of a Liberty file.

    Every model is built before the first is written, so a refused cell
    leaves no file behind.
    """
    liberty_path = Path(liberty_path)
    library = liberty_read.read(liberty_path)
    texts = models(library, liberty_path.name, cells)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in texts.items():
        path = out_dir / f"{name}.v"
        write_text(path, text)
        written.append(path)
    return written


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}",
                                     description="Write Verilog models from a Liberty file.")
    parser.add_argument("liberty", help="Liberty file")
    parser.add_argument("out_dir", help="folder for CELL.v")
    parser.add_argument("cells", nargs="*", help="cells to write (default: every cell)")
    arguments = parser.parse_args(argv)

    print(f"reading {arguments.liberty}", flush=True)
    try:
        written = write_models(arguments.liberty, arguments.out_dir, arguments.cells or None)
    except LibertyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
