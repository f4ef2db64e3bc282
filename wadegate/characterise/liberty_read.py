"""Liberty reader"""

from __future__ import annotations

import bisect
import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(ValueError):
    def __init__(self, path: str, line: int | None, message: str):
        self.path = path
        self.line = line
        where = f"{path}:{line}" if line is not None else path
        super().__init__(f"{where}: {message}")


@dataclass
class Group:
    type: str
    arguments: list[str]
    path: str
    line: int
    attributes: dict[str, str] = field(default_factory=dict)
    complex_attributes: list[tuple[str, list[str]]] = field(default_factory=list)
    groups: list[Group] = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.arguments[0] if self.arguments else ""

    def error(self, message: str) -> LibertyError:
        return LibertyError(self.path, self.line, message)

    def children(self, kind: str) -> list[Group]:
        return [group for group in self.groups if group.type == kind]

    def child(self, kind: str, name: str) -> Group:
        for group in self.groups:
            if group.type == kind and group.name == name:
                return group
        raise self.error(f"{self.type} '{self.name}' has no {kind} '{name}'")

    def complex(self, name: str) -> list[list[str]]:
        return [arguments for key, arguments in self.complex_attributes if key == name]


# Tokens, each after any run of blanks, comments and line continuations
_SKIP = r"(?:\s+|/\*.*?\*/|\\[ \t]*\r?\n)*"
_TOKEN = re.compile("(" + _SKIP + r""")(
      "[^"\\\n]*(?:\\(?:[ \t]*\r?\n|.)[^"\\\n]*)*"
    | [{}():;,]
    | [^\s{}():;,"\\/]+(?:/(?![*/])[^\s{}():;,"\\/]*)*
    )""", re.VERBOSE | re.DOTALL)
_SKIP_RE = re.compile(_SKIP, re.DOTALL)
_CONTINUATION = re.compile(r"\\[ \t]*\r?\n")
_MARKS = frozenset('{}():;,"')


class _Parser:
    def __init__(self, text: str, path: str):
        self.text = text
        self.path = path
        self.newlines = [match.start() for match in re.finditer("\n", text)]
        self.tokens: list[str] = []
        self.ends: list[int] = []
        self.index = 0
        self._tokenise()

    def _tokenise(self):
        # Scan with findall, which is several times faster than a match loop.
        # findall skips what it cannot match, so check that the tokens reach
        # the end of the text and rescan slowly if they do not.
        text = self.text
        pairs = _TOKEN.findall(text)
        self.tokens = [token for _, token in pairs]
        self.ends = list(itertools.accumulate(len(skip) + len(token) for skip, token in pairs))
        last = self.ends[-1] if self.ends else 0
        if _SKIP_RE.match(text, last).end() != len(text):
            self._rescan()
        self.tokens.append("")
        self.ends.append(len(text))

    def _rescan(self):
        self.tokens = []
        self.ends = []
        position = 0
        while True:
            match = _TOKEN.match(self.text, position)
            if match is None:
                break
            self.tokens.append(match.group(2))
            self.ends.append(match.end())
            position = match.end()
        rest = _SKIP_RE.match(self.text, position).end()
        if rest == len(self.text):
            return
        line = self.line_of(rest)
        if self.text.startswith("/*", rest):
            raise LibertyError(self.path, line, "comment is never closed")
        if self.text.startswith('"', rest):
            raise LibertyError(self.path, line, "string is never closed")
        raise LibertyError(self.path, line, f"unexpected character {self.text[rest]!r}")

    def line_of(self, position: int) -> int:
        line = bisect.bisect_left(self.newlines, position) + 1
        if position >= len(self.text) and self.text.endswith("\n"):
            line -= 1
        return max(line, 1)

    def line_of_token(self, index: int) -> int:
        return self.line_of(self.ends[index] - len(self.tokens[index]))

    def fail(self, message: str, index: int | None = None) -> LibertyError:
        index = self.index if index is None else index
        return LibertyError(self.path, self.line_of_token(index), message)

    def describe(self, index: int) -> str:
        token = self.tokens[index]
        if not token:
            return "end of file"
        return token if token[0] == '"' else f"'{token}'"

    def expect(self, mark: str, what: str):
        if self.tokens[self.index] != mark:
            raise self.fail(f"expected {what}, found {self.describe(self.index)}")
        self.index += 1

    def word(self, what: str) -> str:
        token = self.tokens[self.index]
        if not token or token[0] in _MARKS:
            raise self.fail(f"expected {what}, found {self.describe(self.index)}")
        self.index += 1
        return token

    def value(self, what: str) -> str:
        token = self.tokens[self.index]
        if not token or (token[0] in _MARKS and token[0] != '"'):
            raise self.fail(f"expected {what}, found {self.describe(self.index)}")
        self.index += 1
        if token[0] != '"':
            return token
        if "\\" in token:
            return _CONTINUATION.sub("", token[1:-1])
        return token[1:-1]

    def arguments(self, name: str) -> list[str]:
        arguments: list[str] = []
        if self.tokens[self.index] == ")":
            self.index += 1
            return arguments
        while True:
            arguments.append(self.value(f"a value in the arguments of '{name}'"))
            token = self.tokens[self.index]
            self.index += 1
            if token == ")":
                return arguments
            if token != ",":
                raise self.fail(f"expected ',' or ')' in the arguments of '{name}', "
                                f"found {self.describe(self.index - 1)}", self.index - 1)

    def parse(self) -> Group:
        if self.tokens[0] != "library":
            raise self.fail(f"expected a library group, found {self.describe(0)}", 0)
        library = self.statement(None)
        if library is None:
            raise self.fail("the file does not start with a library group", 0)
        if self.tokens[self.index]:
            raise self.fail(f"unexpected {self.describe(self.index)} after the library group")
        return library

    def statement(self, parent: Group | None) -> Group | None:
        start = self.index
        name = self.word("an attribute or group name")
        token = self.tokens[self.index]
        self.index += 1

        # simple attribute
        if token == ":":
            value = self.value(f"a value for '{name}'")
            self.expect(";", f"';' after the value of '{name}'")
            if parent is None:
                raise self.fail(f"attribute '{name}' outside the library group", start)
            if name in parent.attributes:
                raise self.fail(f"attribute '{name}' is given twice in "
                                f"{parent.type} '{parent.name}'", start)
            parent.attributes[name] = value
            return None

        if token != "(":
            raise self.fail(f"expected ':' or '(' after '{name}', "
                            f"found {self.describe(self.index - 1)}", self.index - 1)
        arguments = self.arguments(name)

        # complex attribute
        if self.tokens[self.index] == ";":
            self.index += 1
            if parent is None:
                raise self.fail(f"attribute '{name}' outside the library group", start)
            parent.complex_attributes.append((name, arguments))
            return None

        # group
        self.expect("{", f"';' or '{{' after '{name}(...)'")
        group = Group(name, arguments, self.path, self.line_of_token(start))
        while self.tokens[self.index] != "}":
            if not self.tokens[self.index]:
                raise self.fail(f"{name} group opened at line {group.line} is never closed")
            child = self.statement(group)
            if child is not None:
                group.groups.append(child)
        self.index += 1
        return group


def parse(text: str, path: str = "<text>") -> Group:
    return _Parser(text, path).parse()


def read(path: str | Path) -> Group:
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise LibertyError(str(path), None, "Liberty file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(str(path), None, f"cannot read the Liberty file ({error})") from None
    return parse(text, str(path))


def numbers(group: Group, name: str, text: str) -> list[float]:
    try:
        return [float(item) for item in text.split(",")]
    except ValueError:
        raise group.error(f"{name} of {group.type} holds a value that is not a number: "
                          f'"{text}"') from None


@dataclass
class Table:
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]

    def middle(self) -> float:
        row = self.values[len(self.values) // 2]
        return row[len(row) // 2]

    def lowest(self) -> float:
        return min(min(row) for row in self.values)

    def highest(self) -> float:
        return max(max(row) for row in self.values)


def table(group: Group, library: Group | None = None) -> Table:
    """Read a lookup table, taking missing indices from the library's template."""
    template = None
    if library is not None and group.arguments:
        for kind in ("lu_table_template", "power_lut_template"):
            for candidate in library.children(kind):
                if candidate.name == group.name:
                    template = candidate

    # indices
    indices = []
    for name in ("index_1", "index_2"):
        given = group.complex(name) or (template.complex(name) if template else [])
        if len(given) > 1:
            raise group.error(f"{group.type} gives {name} twice")
        if given and len(given[0]) != 1:
            raise group.error(f"{name} of {group.type} must be one quoted list")
        indices.append(numbers(group, name, given[0][0]) if given else [])
    index_1, index_2 = indices

    # values
    rows = group.complex("values")
    if len(rows) != 1:
        raise group.error(f"{group.type} must have exactly one values attribute")
    values = [numbers(group, "values", row) for row in rows[0]]
    if not values:
        raise group.error(f"{group.type} has no rows of values")
    if index_2:
        if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
            lengths = ", ".join(str(len(row)) for row in values)
            raise group.error(f"{group.type} has {len(values)} rows of {lengths} values, "
                              f"but its indices call for {len(index_1)} rows of {len(index_2)}")
    elif index_1:
        if len(values) != 1 or len(values[0]) != len(index_1):
            lengths = ", ".join(str(len(row)) for row in values)
            raise group.error(f"{group.type} has {len(values)} rows of {lengths} values, "
                              f"but its index calls for one row of {len(index_1)}")
    elif len(values) != 1 or len(values[0]) != 1:
        raise group.error(f"{group.type} has no index but more than one value")
    return Table(index_1, index_2, values)


CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12}


def pin_farads(library: Group, cell: str, pin: str, attribute: str) -> float:
    """A pin's capacitive attribute in farads, in the library's own capacitive_load_unit."""
    units = library.complex("capacitive_load_unit")
    if len(units) != 1 or len(units[0]) != 2 or units[0][1].strip('"').lower() not in CAPACITANCE_UNITS:
        raise library.error("the library has no capacitive_load_unit in ff or pf")
    scale, unit = units[0]
    group = library.child("cell", cell).child("pin", pin)
    if attribute not in group.attributes:
        raise group.error(f"{cell} pin {pin} has no {attribute}")
    text = group.attributes[attribute]
    try:
        return float(text) * float(scale) * CAPACITANCE_UNITS[unit.strip('"').lower()]
    except ValueError:
        raise group.error(f"{cell} pin {pin} {attribute} is not a number: {text!r}") from None


def pin_capacitance(library: Group, cell: str, pin: str) -> float:
    """A pin's capacitance in farads."""
    return pin_farads(library, cell, pin, "capacitance")


def max_capacitance(library: Group, cell: str, pin: str) -> float:
    """An output pin's max_capacitance in farads."""
    return pin_farads(library, cell, pin, "max_capacitance")
