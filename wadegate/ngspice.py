"""ngspice batch runner"""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import threading
from pathlib import Path
from typing import Iterable

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
# With modcheck=True the BSIM parameter check runs (about the same load time),
# so a bin with, say, a negative Dsub stops ngspice instead of giving figures.
SPICEINIT_MODCHECK = "set ngbehavior=hsa\nset num_threads=1\n"

COMBINED_LIB = Path("sky130A", "libs.tech", "combined", "sky130.lib.spice")

# Lines that mean the run cannot be trusted. Matched case-insensitively.
ERROR_PATTERNS = (
    r"\berror\b",
    r"\bfatal\b",
    r"could not find a valid modelname",
    r"\bnegative\b",
    r"simulation\(s\) aborted",
)
_ERROR_RE = re.compile("|".join(ERROR_PATTERNS), re.IGNORECASE)

# name = value [anything], name a single token such as vmax, i(vdd) or v(a,b)
_FIGURE_RE = re.compile(r"^\s*([A-Za-z_][\w.#()\[\],+\-]*)\s*=\s*(\S+)(.*)$")

DEFAULT_MAX_OUTPUT_LINES = 200_000


class NgspiceError(RuntimeError):
    """Base of every error raised here."""


class NgspiceNotFound(NgspiceError):
    """The ngspice binary is not on PATH."""


class PdkError(NgspiceError):
    """PDK_ROOT is unset or the combined model library is missing."""


class NgspiceRunError(NgspiceError):
    """ngspice failed, or printed an error or model complaint."""

    def __init__(self, deck: str, first_error: str, log: Path | None = None):
        self.deck = deck
        self.first_error = first_error
        self.log = log
        where = f" (log: {log})" if log else ""
        super().__init__(f"ngspice deck {deck}: {first_error}{where}")


class FigureError(NgspiceError):
    """A requested figure is missing or is not a number."""

    def __init__(self, deck: str, name: str, kind: str, line: str = "",
                 log: Path | None = None):
        self.deck = deck
        self.name = name
        self.kind = kind  # "missing" or "value"
        self.line = line
        self.log = log
        where = f" (log: {log})" if log else ""
        if kind == "missing":
            msg = f"ngspice deck {deck}: figure '{name}' was not printed{where}"
        else:
            msg = (f"ngspice deck {deck}: figure '{name}' is not a number: "
                   f"{line.strip()!r}{where}")
        super().__init__(msg)


def _as_number(token: str) -> float | None:
    try:
        value = float(token)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def parse_output(text: str, deck: str, want: Iterable[str] | None = None,
                 returncode: int = 0, log: Path | None = None,
                 ignore: Iterable[str] = ()) -> dict[str, float]:
    """Check ngspice's output and return its ``name = number`` figures.

    ``want`` lists the figures that must be present and numeric (case does
    not matter). Other figure-like lines that are not numbers are skipped.
    ``ignore`` holds regular expressions for lines that look like errors but
    that the caller expects. Raises as described in the module text.
    """
    ignore_re = [re.compile(p, re.IGNORECASE) for p in ignore]
    figures: dict[str, float] = {}
    raw: dict[str, str] = {}
    first_error = None
    last_line = ""
    for line in text.splitlines():
        if line.strip():
            last_line = line.strip()
        m = _FIGURE_RE.match(line)
        if m:
            name, token = m.group(1).lower(), m.group(2)
            raw[name] = line
            value = _as_number(token)
            if value is not None:
                figures[name] = value
                continue
            figures.pop(name, None)
        if (first_error is None and _ERROR_RE.search(line)
                and not any(r.search(line) for r in ignore_re)):
            first_error = line.strip()
    if first_error is not None:
        raise NgspiceRunError(deck, first_error, log)
    if returncode != 0:
        raise NgspiceRunError(
            deck, f"ngspice exited with status {returncode}; last line: "
            f"{last_line or '(no output)'}", log)
    for name in want or ():
        key = name.lower()
        if key in figures:
            continue
        if key in raw:
            raise FigureError(deck, key, "value", raw[key], log)
        raise FigureError(deck, key, "missing", "", log)
    return figures


_NODE_RE = re.compile(r"^\.ic\s+v\((\S+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def node_voltages(text: str) -> dict[str, float]:
    """Node voltages from the ``.ic v(NODE) = VALUE`` lines that ``wrnodev`` writes.

    Comment lines are skipped. Any other line, a value that is not a number or
    a file without a node raises NgspiceError.
    """
    nodes: dict[str, float] = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        match = _NODE_RE.match(line.strip())
        value = _as_number(match.group(2)) if match else None
        if value is None:
            raise NgspiceError(f"not a node voltage: {line.strip()!r}")
        nodes[match.group(1)] = value
    if not nodes:
        raise NgspiceError("no node voltages")
    return nodes


def find_ngspice(ngspice: str = "ngspice") -> str:
    """Return the path of the ngspice binary, or raise NgspiceNotFound."""
    path = shutil.which(ngspice)
    if path is None:
        raise NgspiceNotFound(
            f"ngspice binary '{ngspice}' not found on PATH; install ngspice "
            f"(PATH={os.environ.get('PATH', '')!r})")
    return path


def run_deck(deck: str | Path, run_dir: str | Path,
             want: Iterable[str] | None = None, *, name: str = "deck",
             ngspice: str = "ngspice",
             max_output_lines: int = DEFAULT_MAX_OUTPUT_LINES,
             ignore: Iterable[str] = (),
             modcheck: bool = False) -> dict[str, float]:
    """Run one deck with ``ngspice -b`` in ``run_dir`` and return its figures.

    ``deck`` is either the deck's text, written to ``run_dir/<name>.sp``, or
    the path of an existing deck file. The run folder gets a ``.spiceinit``
    and the log ``<name>.log``. ``want`` names the figures that must be
    printed. ``max_output_lines`` is the count-based guard. ``modcheck``
    leaves ``ng_nomodcheck`` out of ``.spiceinit`` so that ngspice checks the
    model parameters of every instance and reports bad bins.
    """
    exe = find_ngspice(ngspice)
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT_MODCHECK if modcheck else SPICEINIT)
    if isinstance(deck, Path):
        deck_path = deck.resolve()
        name = deck_path.stem
    else:
        deck_path = run_dir / f"{name}.sp"
        deck_path.write_text(deck)
    log = run_dir / f"{name}.log"
    lines: list[str] = []
    over = False
    with subprocess.Popen([exe, "-b", str(deck_path)], cwd=run_dir,
                          stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True,
                          errors="replace") as proc:
        assert proc.stdout is not None
        for line in proc.stdout:
            lines.append(line)
            if len(lines) > max_output_lines:
                over = True
                proc.kill()
                break
        returncode = proc.wait()
    text = "".join(lines)
    log.write_text(text)
    if over:
        raise NgspiceRunError(
            deck_path.name, f"stopped after {max_output_lines} lines of output "
            f"(count guard)", log)
    return parse_output(text, deck_path.name, want, returncode, log, ignore)


def model_lib_line(section: str = "tt") -> str:
    """Return the ``.lib`` line of the kit's combined models for a section.

    The kit is found through the PDK_ROOT environment variable.
    """
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PdkError("PDK_ROOT is not set; point it at the folder that holds "
                       f"{COMBINED_LIB.parts[0]}/ (it must contain "
                       f"{COMBINED_LIB})")
    lib = Path(root) / COMBINED_LIB
    if not lib.is_file():
        raise PdkError(f"model library {lib} not found (PDK_ROOT={root})")
    if not re.fullmatch(r"[a-z_]+", section):
        raise PdkError(f"bad model section {section!r}")
    return f'.lib "{lib}" {section}'


class Session:
    """One ngspice process in pipe mode, fed commands in batches.

    Each batch ends with an echoed mark, and the answer is everything that
    ngspice printed up to that mark, checked as `parse_output` checks a
    batch run. The commands are written from a thread of their own, because
    a long batch can fill the output pipe while its input is still being
    written.
    """

    MARK = "@@batch"

    def __init__(self, deck: str, run_dir: str | Path, *, name: str = "session",
                 ngspice: str = "ngspice",
                 max_output_lines: int = DEFAULT_MAX_OUTPUT_LINES) -> None:
        exe = find_ngspice(ngspice)
        self.run_dir = Path(run_dir).resolve()
        self.run_dir.mkdir(parents=True, exist_ok=True)
        (self.run_dir / ".spiceinit").write_text(SPICEINIT)
        self.deck_path = self.run_dir / f"{name}.sp"
        self.deck_path.write_text(deck)
        self.log_path = self.run_dir / f"{name}.log"
        self.log = self.log_path.open("w")
        self.max_output_lines = max_output_lines
        self.batches = 0
        self.process = subprocess.Popen([exe, "-p", str(self.deck_path)], cwd=self.run_dir,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, errors="replace",
                                        bufsize=1)
        try:
            self.ask([])
        except NgspiceError:
            self.close(kill=True)
            raise

    def ask(self, commands: Iterable[str], want: Iterable[str] = (),
            ignore: Iterable[str] = ()) -> dict[str, float]:
        """Run the commands and return the figures that they printed.

        ``ignore`` holds regular expressions for error lines that the caller
        expects, as `parse_output` takes them.
        """
        self.batches += 1
        mark = f"{self.MARK} {self.batches}"
        text = "".join(f"{command}\n" for command in commands) + f"echo {mark}\n"
        stdin, stdout = self.process.stdin, self.process.stdout
        assert stdin is not None and stdout is not None

        def write() -> None:
            try:
                stdin.write(text)
                stdin.flush()
            except BrokenPipeError:
                pass

        writer = threading.Thread(target=write, daemon=True)
        writer.start()
        lines: list[str] = []
        done = False
        for line in stdout:
            lines.append(line)
            stripped = line.strip()
            if stripped.endswith(mark) and "echo " not in stripped:
                done = True
                break
            if len(lines) > self.max_output_lines:
                self.log.write("".join(lines))
                self.close(kill=True)
                raise NgspiceRunError(self.deck_path.name, f"batch {self.batches} stopped after "
                                      f"{self.max_output_lines} lines of output (count guard)",
                                      self.log_path)
        writer.join()
        self.log.write("".join(lines))
        self.log.flush()
        if not done:
            returncode = self.process.wait()
            parse_output("".join(lines), self.deck_path.name, (), 0, self.log_path)
            raise NgspiceRunError(self.deck_path.name, f"ngspice ended during batch {self.batches} "
                                  f"with status {returncode}", self.log_path)
        return parse_output("".join(lines), self.deck_path.name, want, 0, self.log_path, ignore)

    def close(self, kill: bool = False) -> None:
        if self.process.poll() is None:
            if kill:
                self.process.kill()
            else:
                try:
                    self.process.stdin.write("quit\n")
                    self.process.stdin.flush()
                except BrokenPipeError:
                    pass
            self.process.wait()
        for stream in (self.process.stdin, self.process.stdout):
            if stream is not None and not stream.closed:
                stream.close()
        if not self.log.closed:
            self.log.close()

    def __enter__(self) -> "Session":
        return self

    def __exit__(self, *exc) -> None:
        self.close(kill=exc[0] is not None)
