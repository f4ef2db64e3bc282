"""Receiver device-bin sweep"""

from __future__ import annotations

import argparse
import math
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable, Mapping, Sequence

from wadegate.ngspice import (FigureError, NgspiceError, NgspiceRunError, find_ngspice,
                      model_lib_line, run_deck)

HVT = "sky130_fd_pr__pfet_01v8_hvt"
PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"

MARGIN = 2.0          # leakage at 0.95 VDDL must be at most bound / MARGIN
RATIO_KNEE = 0.95     # share of the best on/leak ratio at a width that still counts
PULLDOWN_RATIO = 3.0  # pull-down on-current at ss over the pull-up's
DEFAULT_OUT = "doc/device_bins.rst"
DEFAULT_BUILD = "build/devbin"


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    temp: float
    vddh: float
    vddl: float
    bound: float | None  # static bound per receiver input in A; None = info only

    @property
    def spec(self) -> bool:
        return self.bound is not None


CORNERS = (
    Corner("tt_025C_1v80", "tt", 25.0, 1.80, 1.20, 1e-9),
    Corner("ss_100C_1v60", "ss", 100.0, 1.60, 1.00, 10e-9),
    Corner("fs_100C_1v80", "fs", 100.0, 1.80, 1.20, 10e-9),
    Corner("sf_100C_1v80", "sf", 100.0, 1.80, 1.20, None),
)


@dataclass(frozen=True)
class Device:
    role: str    # "pullup" or "pulldown"
    model: str
    w: float     # um
    l: float     # um
    stack: int = 1

    @property
    def key(self) -> str:
        kind = {HVT: "hvt", PFET: "svt", NFET: "n"}[self.model]
        tag = "pu" if self.role == "pullup" else "pd"
        w = f"{self.w:g}".replace(".", "p")
        l = f"{self.l:g}".replace(".", "p")
        return f"{tag}_{kind}_w{w}_l{l}_s{self.stack}"

    @property
    def label(self) -> str:
        kind = {HVT: "hvt", PFET: "pfet_01v8", NFET: "nfet_01v8"}[self.model]
        stack = f", {self.stack} in series" if self.stack > 1 else ""
        return f"{kind} W {self.w:.2f} L {self.l:.2f}{stack}"

    @property
    def gate_area(self) -> float:
        """W x L x devices in series, in um2."""
        # Rounded so that equal areas from different W and L compare equal
        # (0.84 x 0.5 and 0.42 x 1.0 differ in the last bit otherwise).
        return round(self.w * self.l * self.stack, 6)

    @property
    def figure_names(self) -> tuple[str, ...]:
        if self.role == "pullup":
            return ("lk", "lk95", "on")
        return ("on", "on07", "off")


def pullups() -> list[Device]:
    devs = [Device("pullup", HVT, w, l) for w in (0.42, 0.55, 0.64, 0.84, 1.0)
            for l in (0.35, 0.5, 0.75, 1.0, 1.25, 1.5, 2.0)]
    devs += [Device("pullup", HVT, w, l, 2) for w in (0.42, 0.55, 0.64, 0.84)
             for l in (0.35, 0.5, 0.75, 1.0)]
    # plain pfet_01v8 rows show what a pull-up of the wrong flavour leaks
    devs += [Device("pullup", PFET, 0.64, 0.35), Device("pullup", PFET, 0.42, 1.25)]
    return devs


def pulldowns() -> list[Device]:
    return [Device("pulldown", NFET, w, 0.15) for w in (0.42, 0.65, 0.84, 1.0, 1.26)]


DEVICES = tuple(pullups() + pulldowns())


@dataclass
class Point:
    """The figures of one device at one corner (A), or a model error."""
    figures: dict[str, float] = field(default_factory=dict)
    error: str | None = None


@dataclass
class CornerRun:
    corner: Corner
    points: dict[str, Point]
    seconds: float   # summed ngspice process time of this corner
    runs: int        # ngspice processes
    fallback: bool   # the one-deck run failed and devices ran one by one


# --------------------------------------------------------------------- decks

def device_netlist(i: int, dev: Device, corner: Corner) -> tuple[list[str], dict[str, str]]:
    """Instances and sources of one device; returns lines and figure -> expr."""
    p = f"d{i}"
    lines = [f"* {dev.key}"]
    exprs: dict[str, str] = {}
    size = f"w={dev.w} l={dev.l}"
    if dev.role == "pullup":
        for fig, gate in (("lk", "gl"), ("lk95", "gl95"), ("on", "0")):
            drain = "mid" if fig == "on" else "0"
            src = f"v{p}{fig}"
            top = f"h{p}{fig}"
            lines.append(f"{src} {top} 0 {corner.vddh}")
            if dev.stack == 1:
                lines.append(f"x{p}{fig} {drain} {gate} {top} {top} {dev.model} {size}")
            else:
                node = top
                for k in range(dev.stack):
                    nxt = drain if k == dev.stack - 1 else f"m{p}{fig}{k}"
                    lines.append(f"x{p}{fig}{k} {nxt} {gate} {node} {top} {dev.model} {size}")
                    node = nxt
            exprs[fig] = f"-i({src})"
    else:
        for fig, gate, vd in (("on", "gl", corner.vddh / 2),
                              ("on07", "g07", corner.vddh / 2),
                              ("off", "0", corner.vddh)):
            src = f"v{p}{fig}"
            lines.append(f"{src} n{p}{fig} 0 {vd}")
            lines.append(f"x{p}{fig} n{p}{fig} {gate} 0 0 {dev.model} {size}")
            exprs[fig] = f"-i({src})"
    return lines, exprs


def figure_name(dev: Device, fig: str) -> str:
    return f"{dev.key}_{fig}"


def build_deck(corner: Corner, devices: Sequence[Device], lib_line: str) -> tuple[str, list[str]]:
    """One deck for one corner holding every device; returns text and figure names."""
    out = [f"* wade-gate device-bin bench, corner {corner.name}",
           lib_line,
           f".temp {corner.temp}",
           f"vgl gl 0 {corner.vddl}",
           f"vgl95 gl95 0 {0.95 * corner.vddl:.6g}",
           "vg07 g07 0 0.7",
           f"vmid mid 0 {corner.vddh / 2:.6g}"]
    control = [".control", "op"]
    want: list[str] = []
    for i, dev in enumerate(devices):
        lines, exprs = device_netlist(i, dev, corner)
        out += lines
        for fig, expr in exprs.items():
            name = figure_name(dev, fig)
            control.append(f"let {name} = {expr}")
            control.append(f'echo "{name} = $&{name}"')
            want.append(name)
    control.append(".endc")
    return "\n".join(out + control + [".end", ""]), want


def _points(devices: Sequence[Device], figures: Mapping[str, float]) -> dict[str, Point]:
    return {d.key: Point({f: figures[figure_name(d, f)] for f in d.figure_names})
            for d in devices}


def _run_whole(corner: Corner, devices: Sequence[Device], build: Path,
               ngspice: str, modcheck: bool) -> tuple[dict[str, Point] | None, float]:
    """One process for the whole corner; None when the deck has to be split."""
    start = time.monotonic()
    deck, want = build_deck(corner, devices, model_lib_line(corner.section))
    try:
        figures = run_deck(deck, build / corner.name, want, name=corner.name,
                           ngspice=ngspice, modcheck=modcheck)
        return _points(devices, figures), time.monotonic() - start
    except NgspiceRunError:
        pass
    except FigureError as err:
        if err.kind != "value":
            raise
    return None, time.monotonic() - start


def _run_one(corner: Corner, dev: Device, build: Path, ngspice: str,
             modcheck: bool) -> tuple[Point, float]:
    """One process for one device; a failure becomes a model error."""
    start = time.monotonic()
    deck, want = build_deck(corner, [dev], model_lib_line(corner.section))
    try:
        figures = run_deck(deck, build / corner.name / "one", want, name=dev.key,
                           ngspice=ngspice, modcheck=modcheck)
        point = _points([dev], figures)[dev.key]
    except NgspiceRunError as err:
        point = Point(error=err.first_error)
    except FigureError as err:
        if err.kind != "value":
            raise
        point = Point(error=err.line.strip())
    return point, time.monotonic() - start


def run_corner(corner: Corner, devices: Sequence[Device], build: Path,
               ngspice: str = "ngspice", modcheck: bool = True) -> CornerRun:
    """Run one corner in this thread; fall back to one device per process."""
    return sweep([corner], devices, build, 1, ngspice, modcheck)[0]


# ------------------------------------------------------------ judging

class ResultError(ValueError):
    """A corner, point or figure that a rule needs is missing or garbled."""


def meets_bound(corner: Corner, current: float) -> bool:
    """True when a static current is within the corner's bound (at most)."""
    if corner.bound is None:
        raise ValueError(f"{corner.name} has no bound")
    return current <= corner.bound


def pullup_mark(corner: Corner, point: Point | None) -> str:
    """'pass', 'fail' or 'model error: ...' for one pull-up at one spec corner."""
    if point is None:
        return "not run"
    if point.error is not None:
        return f"model error: {point.error}"
    ok = (meets_bound(corner, point.figures["lk"])
          and meets_bound(corner, point.figures["lk95"]))
    return "pass" if ok else "fail"


def has_margin(corner: Corner, point: Point) -> bool:
    """Leakage at 0.95 VDDL at most bound / MARGIN."""
    return point.error is None and point.figures["lk95"] * MARGIN <= corner.bound


Results = Mapping[str, Mapping[str, Point]]  # corner name -> device key -> point


def _points_of(dev: Device, corners: Iterable[Corner], results: Results) -> list[Point | None]:
    return [results.get(c.name, {}).get(dev.key) for c in corners]


def any_error(dev: Device, corners: Iterable[Corner], results: Results) -> bool:
    return any(p is None or p.error is not None
               for p in _points_of(dev, corners, results))


def point_of(dev: Device, corner: Corner, results: Results) -> Point:
    """The point of one device at one corner; raises when it is missing."""
    if corner.name not in results:
        raise ResultError(f"there are no results for {corner.name}, so "
                          f"{dev.label} cannot be judged there")
    point = results[corner.name].get(dev.key)
    if point is None:
        raise ResultError(f"{dev.label} has no result at {corner.name}")
    return point


def figure_of(dev: Device, corner: Corner, results: Results, name: str) -> float:
    """One current of an error-free point; raises unless it is a positive number."""
    point = point_of(dev, corner, results)
    if point.error is not None:
        raise ResultError(f"{dev.label} has a model error at {corner.name}, so "
                          f"it has no '{name}' figure")
    value = point.figures.get(name)
    if (isinstance(value, bool) or not isinstance(value, (int, float))
            or not math.isfinite(value) or value <= 0):
        raise ResultError(f"{dev.label} at {corner.name}: figure '{name}' is "
                          f"{value!r}, not a positive current")
    return float(value)


def corner_of(corners: Sequence[Corner], section: str) -> Corner:
    for c in corners:
        if c.section == section:
            return c
    raise ResultError(f"the pull-up rule needs the {section} corner, and it is "
                      f"not among the swept corners")


def slow_corner(corners: Sequence[Corner]) -> Corner:
    return corner_of(corners, "ss")


def fs_corner(corners: Sequence[Corner]) -> Corner:
    return corner_of(corners, "fs")


def pullup_qualifies(dev: Device, corners: Sequence[Corner], results: Results) -> bool:
    """hvt, no model error at any swept corner, and both leakage figures within
    the bound with the margin at 0.95 VDDL at every specification corner."""
    if dev.role != "pullup" or dev.model != HVT:
        return False
    points = [point_of(dev, c, results) for c in corners]
    if any(p.error is not None for p in points):
        return False

    # read every figure so that a garbled one stops the rule
    figures = {c.name: {name: figure_of(dev, c, results, name) for name in dev.figure_names}
               for c in corners}
    for c in corners:
        if not c.spec:
            continue
        lk, lk95 = figures[c.name]["lk"], figures[c.name]["lk95"]
        if not (meets_bound(c, lk) and meets_bound(c, lk95)
                and lk95 * MARGIN <= c.bound):
            return False
    return True


def qualifying_pullups(devices: Sequence[Device], corners: Sequence[Corner],
                       results: Results) -> list[Device]:
    return [d for d in devices if pullup_qualifies(d, corners, results)]


def drive_ratio(dev: Device, corners: Sequence[Corner], results: Results) -> float:
    """On-current at ss over leakage at fs with the gate at VDDL."""
    on = figure_of(dev, slow_corner(corners), results, "on")
    return on / figure_of(dev, fs_corner(corners), results, "lk")


def near_best(ratio: float, best: float) -> bool:
    """True when a ratio is at least RATIO_KNEE of the best."""
    limit = RATIO_KNEE * best
    # Equal within 1e-9 counts as on the knee, so that a ratio that sits
    # exactly on it on paper is not lost to the last bit of a division.
    return ratio >= limit or math.isclose(ratio, limit, rel_tol=1e-9)


def best_ratio(devices: Iterable[Device], corners: Sequence[Corner],
               results: Results) -> Device:
    """The device with the highest ratio (then the least gate area)."""
    return max(devices, key=lambda d: (drive_ratio(d, corners, results),
                                       -d.gate_area, d.key))


def recommend_pullup(devices: Sequence[Device], corners: Sequence[Corner],
                     results: Results) -> Device | None:
    """At the narrowest qualifying width, the least gate area whose ratio is
    within RATIO_KNEE of the best there; equal areas go to the higher ratio."""
    # stop here without ss or fs
    slow_corner(corners)
    fs_corner(corners)
    cands = qualifying_pullups(devices, corners, results)
    if not cands:
        return None

    # narrowest width first
    width = min(d.w for d in cands)
    same = [d for d in cands if d.w == width]

    # least area near the best ratio there
    ratio = {d: drive_ratio(d, corners, results) for d in same}
    best = max(ratio.values())
    near = [d for d in same if near_best(ratio[d], best)]
    return min(near, key=lambda d: (d.gate_area, -ratio[d], d.key))


def recommend_pulldown(pullup: Device | None, devices: Sequence[Device],
                       corners: Sequence[Corner], results: Results) -> Device | None:
    """The narrowest error-free nFET whose ss on-current at VDDL gate drive is
    at least PULLDOWN_RATIO times the pull-up's ss on-current."""
    if pullup is None:
        return None
    slow = slow_corner(corners)
    need = PULLDOWN_RATIO * figure_of(pullup, slow, results, "on")
    cands = [d for d in devices if d.role == "pulldown"
             and not any_error(d, corners, results)
             and results[slow.name][d.key].figures["on"] >= need]
    if not cands:
        return None
    return min(cands, key=lambda d: (d.w, d.key))


# ------------------------------------------------------------ the doc

def sig(value: float, digits: int = 3) -> str:
    """A plain decimal with `digits` significant digits."""
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    decimals = digits - 1 - math.floor(math.log10(abs(value)))
    if decimals < 0:
        return f"{round(value, decimals):.0f}"
    return f"{value:.{decimals}f}"


def _na(x: float) -> str:
    return sig(x * 1e9)


def _ua(x: float) -> str:
    return sig(x * 1e6)


def _err(text: str) -> str:
    return "model error: ``" + text.replace("`", "'") + "``"


def _table(title: str, header: Sequence[str], rows: Sequence[Sequence[str]],
           widths: str | None = None) -> list[str]:
    out = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        out.append(f"   :widths: {widths}")
    out.append("")
    for row in [header, *rows]:
        out.append(f"   * - {row[0]}")
        out += [f"     - {cell}" for cell in row[1:]]
    out.append("")
    return out


def _cells(point: Point | None, figs: Sequence[str], fmts) -> list[str]:
    if point is None:
        return ["not run"] * len(figs)
    if point.error is not None:
        return [_err(point.error)] + ["--"] * (len(figs) - 1)
    return [fmt(point.figures[f]) for f, fmt in zip(figs, fmts)]


def skew_summary(corners: Sequence[Corner], devices: Sequence[Device],
                 results: Results) -> list[str]:
    """Which of fs and sf gives the larger pFET leakage, from the figures."""
    fs_c = next((c for c in corners if c.section == "fs"), None)
    sf_c = next((c for c in corners if c.section == "sf"), None)
    if fs_c is None or sf_c is None:
        return []
    if (fs_c.temp, fs_c.vddh, fs_c.vddl) != (sf_c.temp, sf_c.vddh, sf_c.vddl):
        return [f"{fs_c.name} and {sf_c.name} are swept under different "
                f"conditions, so the skew is not compared.", ""]
    fs, sf = results.get(fs_c.name), results.get(sf_c.name)
    if not fs or not sf:
        return []
    pairs = [(d, fs[d.key], sf[d.key]) for d in devices
             if d.role == "pullup" and d.model == HVT
             and d.key in fs and d.key in sf
             and fs[d.key].error is None and sf[d.key].error is None]
    if not pairs:
        return ["No hvt pull-up ran at both fs and sf, so the skew is not measured.", ""]
    more_sf = sum(1 for _, a, b in pairs if b.figures["lk"] > a.figures["lk"])
    winner, loser = ("sf", "fs") if more_sf * 2 > len(pairs) else ("fs", "sf")
    ref = next((t for t in pairs if (t[0].w, t[0].l, t[0].stack) == (0.64, 0.35, 1)),
               pairs[0])
    d, a, b = ref
    count = more_sf if winner == "sf" else len(pairs) - more_sf
    nfets = [(d2, fs[d2.key], sf[d2.key]) for d2 in devices if d2.role == "pulldown"
             and d2.key in fs and d2.key in sf
             and fs[d2.key].error is None and sf[d2.key].error is None]
    lines = [
        f"**The fast-pFET skew is the** ``{winner}`` **section.** At "
        f"{fs_c.temp:g} C, VDDH {fs_c.vddh:.2f} V and the gate at VDDL = "
        f"{fs_c.vddl:.2f} V, the {d.label} pull-up leaks "
        f"{_na(b.figures['lk'])} nA at sf and {_na(a.figures['lk'])} nA at fs, "
        f"and {count} of {len(pairs)} hvt pull-ups leak more at {winner} than "
        f"at {loser}."]
    if nfets:
        n = max(nfets, key=lambda t: t[0].w)
        slow_n = "fs" if n[1].figures["on"] < n[2].figures["on"] else "sf"
        verdict = "agree" if slow_n == winner else "disagree"
        lines[0] += (f" The nFETs {verdict}: the {n[0].label} pull-down carries "
                     f"{_ua(n[1].figures['on'])} uA at fs and "
                     f"{_ua(n[2].figures['on'])} uA at sf with its gate at VDDL, "
                     f"so the nFET is slow at {slow_n}.")
    if winner == "sf":
        lines[0] += (" This matches the header comment of the kit's "
                     "``sky130.lib.spice`` (sf is \"Slow N/Fast P\"), not the "
                     "architecture plan, which calls fs the fast-pFET corner. "
                     f"The specification corner {fs_c.name} therefore does not "
                     f"hold the fast pFET, and its leakage bound belongs at sf.")
    else:
        lines[0] += (" This matches the architecture plan. The header comment of "
                     "the kit's ``sky130.lib.spice``, which calls fs \"Fast N/Slow "
                     "P\" and sf \"Slow N/Fast P\", has the skew the wrong way "
                     "round: go by the numbers, not by that comment. The "
                     f"specification corner {fs_c.name} is the fast-pFET corner.")
    return lines + [""]


def width_spread(corners: Sequence[Corner], devices: Sequence[Device],
                 results: Results) -> tuple[list[float], list[float]]:
    """Widest over narrowest single hvt device of each swept length, without
    a model error at ss and fs: fs leakage at VDDL and ss on-current."""
    slow, fs = slow_corner(corners), fs_corner(corners)
    leak, drive = [], []
    for length in sorted({d.l for d in devices if d.role == "pullup"}):
        same = [d for d in devices if d.role == "pullup" and d.model == HVT
                and d.stack == 1 and d.l == length
                and not any_error(d, (slow, fs), results)]
        if len(same) < 2:
            continue
        narrow = min(same, key=lambda d: d.w)
        wide = max(same, key=lambda d: d.w)
        leak.append(figure_of(wide, fs, results, "lk") / figure_of(narrow, fs, results, "lk"))
        drive.append(figure_of(wide, slow, results, "on") / figure_of(narrow, slow, results, "on"))
    return leak, drive


def width_reason(corners: Sequence[Corner], devices: Sequence[Device],
                 results: Results) -> str:
    """Why the narrowest width, with the spread that the sweep shows."""
    slow, fs = slow_corner(corners), fs_corner(corners)
    leak, drive = width_spread(corners, devices, results)
    if not leak:
        return "because on-current and gate area grow with width."
    text = ("because leakage does not grow with width in these bins while "
            "on-current and gate area do." if max(leak) <= 1 else
            "because on-current and gate area grow with width.")
    return text + (
        f" At each of the {len(leak)} swept lengths, the widest single hvt device "
        f"without a model error leaks {min(leak):.2f} to {max(leak):.2f} times as "
        f"much at {fs.section} with its gate at VDDL as the narrowest one and "
        f"carries {min(drive):.2f} to {max(drive):.2f} times its on-current at "
        f"{slow.section}.")


def render_doc(corners: Sequence[Corner], devices: Sequence[Device], results: Results,
               command: str, modcheck: bool = True) -> str:
    spec = [c for c in corners if c.spec]
    info = [c for c in corners if not c.spec]
    pus = [d for d in devices if d.role == "pullup"]
    pds = [d for d in devices if d.role == "pulldown"]
    pu = recommend_pullup(devices, corners, results)
    pd = recommend_pulldown(pu, devices, corners, results)
    slow = slow_corner(corners)
    fs = fs_corner(corners)
    cands = qualifying_pullups(devices, corners, results)
    knee = f"{round(RATIO_KNEE * 100, 6):g} %"
    gap = f"{round((1 - RATIO_KNEE) * 100, 6):g} %"

    def ratio_of(d: Device) -> float | None:
        if any_error(d, (slow, fs), results):
            return None
        return drive_ratio(d, corners, results)

    out = [f".. Generated by wadegate.characterise.devbin with ``{command}``.",
           "   Do not edit by hand: run the command again.", "",
           "Receiver device bins", "====================", "",
           "This page helps you size the first stage of a wade-gate receiver: the "
           "long-channel pfet_01v8_hvt pull-up that sees VDDH - VDDL = 0.6 V of gate "
           "drive when its input sits at VDDL, and the nFET that holds the output "
           "low against it. Every figure comes from ngspice on the kit's combined "
           "models, one instance per device and condition, with no layout "
           "parasitics and no diffusion areas. Before you freeze a size, look it "
           "up here; a size that is not in the table has not been swept.", "",
           "How the figures are taken", "-------------------------", "",
           "- Pull-up leakage: source and n-well at VDDH, drain at 0 V (output held "
           "low), gate at VDDL and at 0.95 VDDL. The figure is the VDDH current. A "
           "stack is two equal devices in series with both gates driven and the "
           "n-well at VDDH.",
           "- Pull-up on-current: gate at 0 V, drain at VDDH/2.",
           f"- Ratio: a pull-up's on-current at {slow.section} over its leakage at "
           f"{fs.section} with the gate at VDDL, so drive at the slow corner "
           f"against leakage at the fast-pFET corner.",
           "- Pull-down on-current: source and body at 0 V, drain at VDDH/2, gate at "
           "VDDL and at 0.7 V. Off leakage: gate at 0 V, drain at VDDH.",
           ("- ngspice's model-parameter check is on (no ``ng_nomodcheck``), so a "
            "bin whose parameters the check rejects (a fatal error, or a "
            "parameter that is negative) is a model error, not a figure. Benches "
            "that set ``ng_nomodcheck`` for speed get figures from such a bin "
            "without a complaint." if modcheck else
            "- ngspice's model-parameter check is off (``ng_nomodcheck``), so a "
            "bad bin gives figures instead of a model error."),
           "- Corners: " + "; ".join(
               f"{c.name} ({c.section}, {c.temp:g} C, VDDH {c.vddh:.2f} V, VDDL "
               f"{c.vddl:.2f} V{'' if c.spec else ', information only'})"
               for c in corners) + ".",
           "- Bounds (specification, per receiver input, at VDDL and at 0.95 VDDL): "
           + ", ".join(f"{_na(c.bound)} nA at {c.section}" for c in spec) + ". "
           "``pass`` means both leakage figures are within the corner's bound.",
           f"- Pull-up rule: an hvt pull-up qualifies when it has no model error at "
           f"any swept corner and passes at every specification corner with its "
           f"leakage at 0.95 VDDL at most half the bound ({MARGIN:g}x margin). The "
           f"recommendation is taken at the narrowest width that has a qualifying "
           f"pull-up, " + width_reason(corners, devices, results)
           + " The VDDL driver charges the receiver's gate area on every "
           "transition, and the cell's own output stage gives drive more cheaply. "
           f"At that width, the qualifying pull-up with the least gate area "
           f"(W x L x devices in series) whose ratio is at least {knee} of the "
           f"best ratio at that width wins, and equal areas go to the higher "
           f"ratio. The ratio rises with L by less and less, so past that point "
           f"a longer device buys less than {gap} of ratio "
           f"with more gate area and less drive.",
           f"- Pull-down rule: the narrowest nFET whose on-current at "
           f"{slow.section} with its gate at VDDL is at least {PULLDOWN_RATIO:g}x "
           f"the recommended pull-up's on-current at {slow.section}.", "",
           "Recommendation", "--------------", ""]
    if pu is None:
        out += ["No pull-up qualifies, so there is no recommendation: none meets "
                "both bounds with the margin at every specification corner "
                "without a model error. Widen the sweep (longer L or a deeper "
                "stack).", ""]
    else:
        figs = "; ".join(
            f"{c.section}: {_na(results[c.name][pu.key].figures['lk'])} nA at VDDL, "
            f"{_na(results[c.name][pu.key].figures['lk95'])} nA at 0.95 VDDL, "
            f"{_ua(results[c.name][pu.key].figures['on'])} uA on"
            for c in spec)
        same = [d for d in cands if d.w == pu.w]
        top = best_ratio(same, corners, results)
        overall = best_ratio(cands, corners, results)
        out += [f"- Pull-up: **{pu.label}** ({figs}), ratio "
                f"{sig(drive_ratio(pu, corners, results))}. W {pu.w:.2f} um is the "
                f"narrowest width among the {len(cands)} pull-ups that qualify. "
                f"Of the {len(same)} that qualify at that width, it has the least "
                f"gate area ({sig(pu.gate_area)} um²) with a ratio within "
                f"{gap} of the best there"]
        if top == pu:
            out[-1] += ", which is its own."
        else:
            out[-1] += (f", {sig(drive_ratio(top, corners, results))} for "
                        f"{top.label} with {sig(top.gate_area)} um² of gate.")
        tied = [d for d in same if d != pu and d.gate_area == pu.gate_area]
        if tied:
            out[-1] += (" " + ", ".join(d.label for d in tied)
                        + f" {'has' if len(tied) == 1 else 'have'} the same gate "
                        f"area and no higher ratio.")
        if overall not in same:
            out[-1] += (f" For comparison, the best ratio at any width is "
                        f"{sig(drive_ratio(overall, corners, results))} "
                        f"({overall.label}, {sig(overall.gate_area)} um² of gate).")
        if pd is None:
            ok = [d for d in pds if not any_error(d, corners, results)]
            tail = ""
            if ok:
                widest = max(ok, key=lambda d: d.w)
                r = (results[slow.name][widest.key].figures["on"]
                     / results[slow.name][pu.key].figures["on"])
                tail = f" (the widest, {widest.label}, gives {r:.1f}x)"
            out += [f"- Pull-down: no swept nFET without a model error reaches "
                    f"{PULLDOWN_RATIO:g}x the pull-up's on-current at "
                    f"{slow.section}{tail}; widen the sweep."]
        else:
            ratio = (results[slow.name][pd.key].figures["on"]
                     / results[slow.name][pu.key].figures["on"])
            out += [f"- Pull-down: **{pd.label}** ("
                    f"{_ua(results[slow.name][pd.key].figures['on'])} uA at "
                    f"{slow.section} with its gate at VDDL, {ratio:.1f}x the pull-up)."]
        out += [""]
    errors = [(c, d, results[c.name][d.key].error) for c in corners for d in devices
              if d.key in results.get(c.name, {})
              and results[c.name][d.key].error is not None]
    if errors:
        out += ["Model errors (never recommended):", ""]
        out += [f"- {d.label} at {c.name}: {_err(e)}" for c, d, e in errors]
        out += [""]
    else:
        out += ["No device stopped ngspice at any swept corner.", ""]

    header = ["pull-up"]
    for c in spec:
        header += [f"{c.section} leak VDDL (nA)", f"{c.section} leak 0.95 VDDL (nA)",
                   f"{c.section} on (uA)", f"{c.section} mark"]
    header += [f"{MARGIN:g}x margin", "gate area (um²)",
               f"ratio, {slow.section} on / {fs.section} leak", "qualifies"]
    rows = []
    for d in pus:
        row = [d.label]
        for c in spec:
            p = results.get(c.name, {}).get(d.key)
            row += _cells(p, ("lk", "lk95", "on"), (_na, _na, _ua))
            mark = pullup_mark(c, p)
            row.append("--" if mark.startswith("model error") else mark)
        margin = (all(has_margin(c, results[c.name][d.key]) for c in spec)
                  if not any_error(d, spec, results) else False)
        ratio = ratio_of(d)
        row += ["yes" if margin else "no", sig(d.gate_area),
                "--" if ratio is None else sig(ratio),
                "yes" if d in cands else "no"]
        if d == pu:
            row[0] = f"**{row[0]}** (recommended)"
        rows.append(row)
    out += ["Pull-ups at the specification corners",
            "--------------------------------------", ""]
    out += _table("Pull-up leakage and drive", header, rows)

    if info:
        out += ["Skewed corners", "--------------", ""]
        out += skew_summary(corners, devices, results)
        if pu is not None:
            for c in info:
                p = results[c.name].get(pu.key)
                if p is None or p.error is not None:
                    continue
                over = p.figures["lk95"] > fs.bound
                out += [f"At {c.section}, the recommended pull-up leaks "
                        f"{_na(p.figures['lk'])} nA at VDDL and "
                        f"{_na(p.figures['lk95'])} nA at 0.95 VDDL, "
                        + ("more than" if over else "within")
                        + f" the {fs.section} bound of {_na(fs.bound)} nA.", ""]
        names = ", ".join(c.name for c in info)
        header = ["device"]
        for c in info:
            header += [f"{c.section} leak VDDL (nA)", f"{c.section} leak 0.95 VDDL (nA)",
                       f"{c.section} on (uA)"]
        rows = []
        for d in pus:
            row = [d.label]
            for c in info:
                row += _cells(results.get(c.name, {}).get(d.key), ("lk", "lk95", "on"),
                              (_na, _na, _ua))
            rows.append(row)
        out += _table(f"Pull-ups at {names}", header, rows)
        header = ["pull-down"]
        for c in info:
            header += [f"{c.section} on, gate VDDL (uA)", f"{c.section} off (nA)"]
        rows = []
        for d in pds:
            row = [d.label]
            for c in info:
                row += _cells(results.get(c.name, {}).get(d.key), ("on", "off"),
                              (_ua, _na))
            rows.append(row)
        out += _table(f"Pull-downs at {names}", header, rows)

    out += ["Pull-downs", "----------", ""]
    header = ["pull-down"]
    for c in spec:
        header += [f"{c.section} on, gate VDDL (uA)", f"{c.section} on, gate 0.7 V (uA)",
                   f"{c.section} off (nA)"]
    if pu is not None:
        header.append(f"{slow.section} on / pull-up on")
    rows = []
    for d in pds:
        row = [d.label]
        for c in spec:
            row += _cells(results.get(c.name, {}).get(d.key), ("on", "on07", "off"),
                          (_ua, _ua, _na))
        if pu is not None:
            p = results.get(slow.name, {}).get(d.key)
            row.append("--" if p is None or p.error else
                       f"{p.figures['on'] / results[slow.name][pu.key].figures['on']:.1f}")
        if d == pd:
            row[0] = f"**{row[0]}** (recommended)"
        rows.append(row)
    out += _table("Pull-down drive and leakage", header, rows)
    return "\n".join(out).rstrip() + "\n"


# ------------------------------------------------------------ main

def sweep(corners: Sequence[Corner], devices: Sequence[Device], build: Path,
          jobs: int = 2, ngspice: str = "ngspice",
          modcheck: bool = True) -> list[CornerRun]:
    """Run every corner in a pool of `jobs` workers, one ngspice each.

    A corner whose deck fails is split into one process per device, and
    those processes go to the same pool.
    """
    runs = {c.name: CornerRun(c, {}, 0.0, 0, False) for c in corners}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        pending = {pool.submit(_run_whole, c, devices, build, ngspice, modcheck):
                   (c, None) for c in corners}
        try:
            while pending:
                done, _ = wait(pending, return_when=FIRST_COMPLETED)
                for fut in done:
                    corner, dev = pending.pop(fut)
                    run = runs[corner.name]
                    result, seconds = fut.result()
                    run.seconds += seconds
                    run.runs += 1
                    if dev is not None:
                        run.points[dev.key] = result
                    elif result is not None:
                        run.points.update(result)
                    else:
                        run.fallback = True
                        for d in devices:
                            pending[pool.submit(_run_one, corner, d, build,
                                                ngspice, modcheck)] = (corner, d)
        except BaseException:
            for fut in pending:
                fut.cancel()
            raise
    for run in runs.values():
        run.points = {d.key: run.points[d.key] for d in devices}
        errors = [p.error for p in run.points.values() if p.error is not None]
        if devices and len(errors) == len(devices):
            # a bad bin stops its own devices, not all of them: this is the bench
            raise NgspiceRunError(f"{run.corner.name} (every device)", errors[0])
    return [runs[c.name] for c in corners]


def main(argv: Sequence[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m wadegate.characterise.devbin",
                                 description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=2,
                    help="corners run at once, one ngspice each (default 2)")
    ap.add_argument("--out", default=DEFAULT_OUT, help=f"doc to write ({DEFAULT_OUT})")
    ap.add_argument("--build", default=DEFAULT_BUILD,
                    help=f"run folders go under here ({DEFAULT_BUILD})")
    ap.add_argument("--no-modcheck", action="store_true",
                    help="skip ngspice's model-parameter check (bad bins then "
                    "give figures instead of model errors)")
    args = ap.parse_args(argv)
    command = "python -m wadegate.characterise.devbin"
    if args.no_modcheck:
        command += " --no-modcheck"
    if args.out != DEFAULT_OUT:
        command += f" --out {args.out}"
    try:
        find_ngspice()
        for c in CORNERS:
            model_lib_line(c.section)
        start = time.monotonic()
        runs = sweep(CORNERS, DEVICES, Path(args.build), args.jobs,
                     modcheck=not args.no_modcheck)
        wall = time.monotonic() - start
    except NgspiceError as err:
        print(f"devbin: {err}", file=sys.stderr)
        return 1
    results = {r.corner.name: r.points for r in runs}
    for r in runs:
        errors = sum(1 for p in r.points.values() if p.error is not None)
        how = "one deck" if not r.fallback else f"fallback, {r.runs} ngspice runs"
        print(f"{r.corner.name}: {r.seconds:.1f} s of ngspice ({how}), "
              f"{errors} model error(s)")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render_doc(CORNERS, DEVICES, results, command,
                              modcheck=not args.no_modcheck))
    pu = recommend_pullup(DEVICES, CORNERS, results)
    pd = recommend_pulldown(pu, DEVICES, CORNERS, results)
    ratio = f", ratio {sig(drive_ratio(pu, CORNERS, results))}" if pu else ""
    print(f"recommended pull-up: {pu.label if pu else 'none'}{ratio}; "
          f"pull-down: {pd.label if pd else 'none'}")
    print(f"wrote {out} ({wall:.1f} s with {args.jobs} worker(s))")
    return 0


if __name__ == "__main__":
    sys.exit(main())
