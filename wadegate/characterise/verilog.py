"""Verilog models from Liberty"""

from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from ..output import write_text
from . import liberty_read
from .liberty_read import Group, LibertyError

GENERATOR = "wadegate.characterise.verilog"
POWER_PINS = ("VPWR", "VGND", "VPB", "VNB")
SEQUENTIAL_GROUPS = ("latch", "ff", "latch_bank", "ff_bank", "statetable")
COMBINATIONAL = (None, "combinational")
LATCH_ARCS = COMBINATIONAL + ("rising_edge",)
LATCH_OPTIONS = ("enable_also", "clear", "preset", "clear_preset_var1", "clear_preset_var2")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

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
    return {name: (rise, fall) for name, (_, rise, fall)
            in arcs(library, cell, output, pin, inputs, scale).items()}


def arcs(library: Group, cell: Group, output: str, pin: Group, inputs: Sequence[str],
         scale: float, kinds: Sequence[str | None] = COMBINATIONAL
         ) -> dict[str, tuple[str, float, float]]:
    """Return the timing type and (rise, fall) delay in ns of each arc to output."""
    worst: dict[str, dict[str, float]] = {}
    kind_of: dict[str, str] = {}
    for timing in pin.children("timing"):
        timing_type = timing.attributes.get("timing_type")
        if timing_type not in kinds:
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
            kind = timing_type or "combinational"
            if kind_of.setdefault(name, kind) != kind:
                raise ModelError(timing.path, timing.line,
                                 f"cell '{cell.name}' pin {output}: arcs from {name} are "
                                 f"both {kind_of[name]} and {kind}")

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
        delays[name] = (kind_of[name], worst[name]["cell_rise"], worst[name]["cell_fall"])
    return delays


def constraint(library: Group, cell: Group, name: str, pin: Group, timing_type: str,
               related: str, edge: str, scale: float) -> float:
    """The middle entry, in ns, of an input pin's constraint table.

    Several timing groups of the same type (with different when conditions)
    give the largest middle entry.
    """
    groups = [timing for timing in pin.children("timing")
              if timing.attributes.get("timing_type") == timing_type
              and related in timing.attributes.get("related_pin", "").split()]
    if not groups:
        raise ModelError(pin.path, pin.line,
                         f"cell '{cell.name}' pin {name} has no {timing_type} timing "
                         f"group related to {related}")
    values = []
    for timing in groups:
        tables = timing.children(f"{edge}_constraint")
        if len(tables) != 1:
            found = f"{len(tables)} {edge}_constraint tables" if tables else f"no {edge}_constraint table"
            raise ModelError(timing.path, timing.line,
                             f"cell '{cell.name}' pin {name}: {timing_type} timing group "
                             f"has {found}")
        values.append(liberty_read.table(tables[0], library).middle() * scale)
    return max(values)


# Latches

@dataclass(frozen=True)
class Latch:
    state: str
    inverted: str
    enable: str
    data: str
    group: Group


def _latch_pin(group: Group, where: str, attribute: str, inputs: dict[str, Group]) -> str:
    text = group.attributes.get(attribute)
    if text is None:
        raise ModelError(group.path, group.line, f"{where} has no {attribute}")
    try:
        tree = parse_function(text)
    except FunctionError as error:
        raise ModelError(group.path, group.line,
                         f'{where}: {attribute} "{text}": {error}') from None
    if tree[0] != "name":
        raise ModelError(group.path, group.line,
                         f'{where}: {attribute} "{text}" is not a single pin, and such '
                         f'latches are not supported yet')
    if tree[1] not in inputs:
        raise ModelError(group.path, group.line,
                         f'{where}: {attribute} "{text}" names no input pin of the cell')
    return tree[1]


def latches(cell: Group, inputs: dict[str, Group], outputs: dict[str, Group]) -> list[Latch]:
    """The cell's latch groups, each a transparent-high latch on one enable pin."""
    found = []
    taken = set(inputs) | set(outputs)
    for group in cell.children("latch"):
        where = f"cell '{cell.name}' latch ({', '.join(group.arguments)})"
        if len(group.arguments) != 2:
            raise ModelError(group.path, group.line,
                             f"{where} must name its state and the inverse of it")
        for option in LATCH_OPTIONS:
            if option in group.attributes:
                raise ModelError(group.path, group.line,
                                 f"{where} has {option}, which is not supported yet")
        for variable in group.arguments:
            if not IDENTIFIER.fullmatch(variable):
                raise ModelError(group.path, group.line,
                                 f"{where}: '{variable}' is not a Verilog identifier")
            if variable in taken:
                raise ModelError(group.path, group.line,
                                 f"{where}: '{variable}' is already a pin or latch variable")
            taken.add(variable)

        # enable and data
        enable = _latch_pin(group, where, "enable", inputs)
        clock = inputs[enable]
        if clock.attributes.get("clock", "").lower() != "true":
            raise ModelError(group.path, group.line,
                             f'{where}: enable {enable} is not a clock pin (pin {enable} at '
                             f'line {clock.line} lacks clock : "true")')
        data = _latch_pin(group, where, "data_in", inputs)
        if data == enable:
            raise ModelError(group.path, group.line, f"{where}: data_in is the enable {enable}")
        found.append(Latch(group.arguments[0], group.arguments[1], enable, data, group))
    return found


def _edge_source(cell: Group, pin: Group, output: str, tree, related: str,
                 variables: dict[str, tuple[Latch, bool]]) -> tuple[str, str]:
    """The data pin and polarity of an output that shows one latch's state."""
    inverted = False
    while tree[0] == "not":
        inverted = not inverted
        tree = tree[1]
    if tree[0] != "name" or tree[1] not in variables:
        raise ModelError(pin.path, pin.line,
                         f"cell '{cell.name}' pin {output}: an edge arc needs a function "
                         f"that is one latch variable or its inverse")
    latch, negative = variables[tree[1]]
    if latch.enable != related:
        raise ModelError(pin.path, pin.line,
                         f"cell '{cell.name}' pin {output}: rising_edge arc from {related}, "
                         f"but the latch it shows is enabled by {latch.enable}")
    return latch.data, "-" if inverted != negative else "+"


def _input_timing(cell: Group, inputs: dict[str, Group], found: list[Latch]) -> None:
    """Refuse any input timing group that the model would drop."""
    enables = {latch.enable for latch in found}
    for name, pin in inputs.items():
        for timing in pin.children("timing"):
            timing_type = timing.attributes.get("timing_type")
            related = timing.attributes.get("related_pin", "").split()
            if timing_type in ("setup_falling", "hold_falling"):
                allowed = {latch.enable for latch in found if latch.data == name}
            elif timing_type == "min_pulse_width":
                allowed = {name} if name in enables else set()
            else:
                raise ModelError(timing.path, timing.line,
                                 f"cell '{cell.name}' pin {name}: timing_type "
                                 f"'{timing_type}' is not supported yet")
            if not related or not set(related) <= allowed:
                raise ModelError(timing.path, timing.line,
                                 f"cell '{cell.name}' pin {name}: {timing_type} timing group "
                                 f"related to '{' '.join(related)}' matches no latch of the cell")


def _timing_checks(library: Group, cell: Group, inputs: dict[str, Group],
                   found: list[Latch], scale: float) -> list[str]:
    checks = []

    # setup and hold against the closing edge
    pairs = []
    for latch in found:
        if (latch.enable, latch.data) not in pairs:
            pairs.append((latch.enable, latch.data))
    for enable, data in pairs:
        for edge, keyword in (("rise", "posedge"), ("fall", "negedge")):
            setup = constraint(library, cell, data, inputs[data], "setup_falling", enable, edge, scale)
            hold = constraint(library, cell, data, inputs[data], "hold_falling", enable, edge, scale)
            checks.append(f"        $setuphold(negedge {enable}, {keyword} {data}, "
                          f"{_format_delay(setup)}, {_format_delay(hold)});")

    # pulse widths
    for enable in sorted({latch.enable for latch in found}):
        pin = inputs[enable]
        edges = [("rise", "posedge")]
        if any(timing.children("fall_constraint") for timing in pin.children("timing")
               if timing.attributes.get("timing_type") == "min_pulse_width"):
            edges.append(("fall", "negedge"))
        for edge, keyword in edges:
            width = constraint(library, cell, enable, pin, "min_pulse_width", enable, edge, scale)
            if width < 0:
                raise ModelError(pin.path, pin.line,
                                 f"cell '{cell.name}' pin {enable}: middle entry of the "
                                 f"min_pulse_width {edge}_constraint is negative ({width} ns)")
            checks.append(f"        $width({keyword} {enable}, {_format_delay(width)});")
    return checks


# Clock gates

CLOCK_GATE_KINDS = ("latch_posedge",)
CLOCK_GATE_ROLES = ("clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_out_pin")


def _role_pin(cell: Group, pins: dict[str, Group], role: str) -> str:
    found = [name for name, pin in pins.items() if pin.attributes.get(role, "").lower() == "true"]
    if len(found) != 1:
        named = ", ".join(found) if found else "no pin"
        raise ModelError(cell.path, cell.line,
                         f"cell '{cell.name}' is a clock gate with {role} on {named}, not on one pin")
    return found[0]


def clock_gate_model(library: Group, cell: Group, source: str) -> str:
    """The model of a latch_posedge clock gate: a latch open while the clock is low, ANDed with it."""
    where = f"cell '{cell.name}'"
    kind = cell.attributes["clock_gating_integrated_cell"]
    if kind not in CLOCK_GATE_KINDS:
        raise ModelError(cell.path, cell.line, f'{where} is a "{kind}" clock gate, and such clock gates '
                                               f'are not supported yet')
    groups = cell.children("latch")
    if len(groups) != 1:
        count = "without a latch group" if not groups else f"with {len(groups)} latch groups"
        raise ModelError(cell.path, cell.line, f"{where} is a clock gate {count}, and such clock gates "
                                               f"are not supported yet")
    inputs, outputs = _pins(cell)
    power = _power_pins(cell)
    clock = _role_pin(cell, inputs, "clock_gate_clock_pin")
    enable = _role_pin(cell, inputs, "clock_gate_enable_pin")
    output = _role_pin(cell, outputs, "clock_gate_out_pin")
    if len(inputs) != 2 or len(outputs) != 1:
        raise ModelError(cell.path, cell.line, f"{where} is a clock gate with pins "
                                               f"{', '.join(sorted(inputs) + sorted(outputs))}, and only "
                                               f"clock, enable and gated clock are supported yet")
    if inputs[clock].attributes.get("clock", "").lower() != "true":
        raise ModelError(inputs[clock].path, inputs[clock].line,
                         f'{where} pin {clock}: the gated clock lacks clock : "true"')

    # latch open while the clock is low
    group = groups[0]
    named = f"{where} latch ({', '.join(group.arguments)})"
    if len(group.arguments) != 2 or not all(IDENTIFIER.fullmatch(name) for name in group.arguments):
        raise ModelError(group.path, group.line, f"{named} must name its state and the inverse of it")
    for option in LATCH_OPTIONS:
        if option in group.attributes:
            raise ModelError(group.path, group.line, f"{named} has {option}, which is not supported yet")
    state, inverted = group.arguments
    if {state, inverted} & (set(inputs) | set(outputs)):
        raise ModelError(group.path, group.line, f"{named} takes the name of a pin")
    opening = group.attributes.get("enable", "")
    try:
        tree = parse_function(opening)
    except FunctionError as error:
        raise ModelError(group.path, group.line, f'{named}: enable "{opening}": {error}') from None
    if tree != ("not", ("name", clock)):
        raise ModelError(group.path, group.line, f'{named}: enable "{opening}" is not !{clock}, so the '
                                                 f'cell is no latch_posedge clock gate')
    data = group.attributes.get("data_in", "")
    if data != enable:
        raise ModelError(group.path, group.line, f'{named}: data_in "{data}" is not the enable pin {enable}')

    # gated clock
    pin = outputs[output]
    function = pin.attributes.get("function")
    if function is None:
        raise ModelError(pin.path, pin.line, f"{where} pin {output} has no function")
    try:
        function_tree = parse_function(function)
    except FunctionError as error:
        raise ModelError(pin.path, pin.line, f'{where} pin {output}: function "{function}": {error}') from None
    if function_tree != ("and", [("name", clock), ("name", state)]):
        raise ModelError(pin.path, pin.line, f'{where} pin {output}: function "{function}" is not '
                                             f'{clock}&{state}')
    scale = time_scale(library)
    delays = arcs(library, cell, output, pin, list(inputs), scale)
    if set(delays) != {clock}:
        raise ModelError(pin.path, pin.line, f"{where} pin {output}: the arcs are from "
                                             f"{', '.join(sorted(delays)) or 'no pin'}, not from {clock} alone")
    _, rise, fall = delays[clock]

    # checks against the rising clock, and the clock pulses
    allowed = {enable: ("setup_rising", "hold_rising"), clock: ("min_pulse_width",)}
    for name, input_pin in inputs.items():
        for timing in input_pin.children("timing"):
            timing_type = timing.attributes.get("timing_type")
            if timing_type not in allowed[name]:
                raise ModelError(timing.path, timing.line, f"{where} pin {name}: timing_type "
                                                           f"'{timing_type}' is not supported yet")
            related = timing.attributes.get("related_pin", "").split()
            if related != [clock]:
                raise ModelError(timing.path, timing.line, f"{where} pin {name}: {timing_type} timing group "
                                                           f"related to '{' '.join(related)}', not {clock}")
    checks = []
    for edge, keyword in (("rise", "posedge"), ("fall", "negedge")):
        setup = constraint(library, cell, enable, inputs[enable], "setup_rising", clock, edge, scale)
        hold = constraint(library, cell, enable, inputs[enable], "hold_rising", clock, edge, scale)
        checks.append(f"        $setuphold(posedge {clock}, {keyword} {enable}, "
                      f"{_format_delay(setup)}, {_format_delay(hold)});")
    widths = [timing for timing in inputs[clock].children("timing")
              if timing.attributes.get("timing_type") == "min_pulse_width"]
    for edge, keyword in (("rise", "posedge"), ("fall", "negedge")):
        if not any(timing.children(f"{edge}_constraint") for timing in widths):
            continue
        width = constraint(library, cell, clock, inputs[clock], "min_pulse_width", clock, edge, scale)
        if width < 0:
            raise ModelError(inputs[clock].path, inputs[clock].line,
                             f"{where} pin {clock}: middle entry of the min_pulse_width {edge}_constraint "
                             f"is negative ({width} ns)")
        checks.append(f"        $width({keyword} {clock}, {_format_delay(width)});")

    lines = [*module_head(cell.name, source, inputs, [output], power),
             f"    reg {state};",
             "",
             f"    always @* if (!{clock}) {state} <= {enable};",
             "",
             f"    assign {output} = {_emit(function_tree, False)};",
             "",
             "    specify",
             f"        ({clock} => {output}) = ({_format_delay(rise)}, {_format_delay(fall)});",
             "",
             *checks,
             "    endspecify",
             "",
             "endmodule"]
    return "\n".join(lines) + "\n"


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
    """Return the Verilog model of one combinational or latch cell."""

    # refuse other sequential cells
    for kind in SEQUENTIAL_GROUPS:
        if kind != "latch" and cell.children(kind):
            raise ModelError(cell.path, cell.line,
                             f"cell '{cell.name}' has a {kind} group, and models of "
                             f"sequential cells are not supported yet")
    if "clock_gating_integrated_cell" in cell.attributes:
        return clock_gate_model(library, cell, source)

    inputs, outputs = _pins(cell)
    power = _power_pins(cell)
    if not outputs:
        raise ModelError(cell.path, cell.line, f"cell '{cell.name}' has no output pin")
    scale = time_scale(library)
    found = latches(cell, inputs, outputs)
    variables = {}
    for latch in found:
        variables[latch.state] = (latch, False)
        variables[latch.inverted] = (latch, True)
    enables = {latch.enable for latch in found}
    if found:
        _input_timing(cell, inputs, found)

    # functions
    assigns = []
    paths = []
    used: set[str] = set()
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
        unknown = sorted(function_names(tree) - set(inputs) - set(variables))
        if unknown:
            known = "inputs or latch variables" if found else "inputs"
            raise ModelError(pin.path, pin.line, f'cell \'{cell.name}\' pin {name}: function '
                             f'"{function}" names {", ".join(unknown)}, not {known} of the cell')
        used |= function_names(tree) & set(variables)
        assigns.append(f"    assign {name} = {_emit(tree, False)};")

        # specify paths
        kinds = LATCH_ARCS if found else COMBINATIONAL
        for related, (kind, rise, fall) in arcs(library, cell, name, pin, list(inputs),
                                                scale, kinds).items():
            delays = f"({_format_delay(rise)}, {_format_delay(fall)})"
            if kind == "rising_edge":
                data, polarity = _edge_source(cell, pin, name, tree, related, variables)
                paths.append(f"        (posedge {related} => ({name} {polarity}: {data})) = {delays};")
            elif related in enables:
                raise ModelError(pin.path, pin.line,
                                 f"cell '{cell.name}' pin {name}: the arc from enable "
                                 f"{related} must be rising_edge, not {kind}")
            else:
                paths.append(f"        ({related} => {name}) = {delays};")

    # storage
    storage = []
    for latch in found:
        if latch.state not in used and latch.inverted not in used:
            raise ModelError(latch.group.path, latch.group.line,
                             f"cell '{cell.name}' latch ({latch.state}, {latch.inverted}) "
                             f"is used by no output function")
    if found:
        storage += [f"    reg {latch.state};" for latch in found]
        storage += [f"    wire {latch.inverted};" for latch in found if latch.inverted in used]
        storage.append("")
        storage += [f"    always @* if ({latch.enable}) {latch.state} <= {latch.data};"
                    for latch in found]
        storage += [f"    assign {latch.inverted} = !{latch.state};"
                    for latch in found if latch.inverted in used]
        storage.append("")
        checks = _timing_checks(library, cell, inputs, found, scale)
        paths += [""] + checks

    # module text
    lines = [*module_head(cell.name, source, inputs, sorted(outputs), power),
             *storage,
             *assigns,
             ""]
    if paths:
        lines += ["    specify", *paths, "    endspecify", ""]
    lines += ["endmodule"]
    return "\n".join(lines) + "\n"


def module_head(name: str, source: str, inputs, outputs: Sequence[str], power: Sequence[str]) -> list[str]:
    """The generator line, timescale and port list of a model, up to the first blank line of its body."""
    ports = ([f"    input  {pin}" for pin in sorted(inputs)]
             + [f"    output {pin}" for pin in outputs]
             + [f"    inout  {pin}" for pin in power])
    return [f"// Generated by {GENERATOR} from {source}; do not edit.", "", "`timescale 1ns / 1ps", "",
            f"module {name} (", ",\n".join(ports), ");", ""]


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
