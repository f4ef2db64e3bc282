"""Characterisation corners and model headers"""

from __future__ import annotations

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from wadegate.ngspice import COMBINED_LIB, PdkError

LIMITS = Path("signoff/wg.limits.toml")
CONFIG = Path("signoff/wg.toml")


class CornerError(ValueError):
    """The corner table cannot be read."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    vddl: float
    temp: float


def read_toml(path: Path, what: str) -> dict:
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CornerError(f"{what} {path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None


def read_corners(path: Path = LIMITS) -> list[Corner]:
    """The corners of the locked limits file, in its order."""
    data = read_toml(path, "corner file")

    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append(Corner(name=entry["name"], process=entry["process"],
                                  vdd=float(entry["vdd"]), vddl=float(entry["params"]["vddl"]),
                                  temp=float(entry["temp"])))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {entry.get('name', '?')} lacks {error}") from None
    if not corners:
        raise CornerError(f"{path} names no [[corner]]")
    return corners


def liberty_corners(config: Path = CONFIG, limits: Path = LIMITS) -> list[Corner]:
    """The corners to which the sign-off configuration gives a Liberty file, in the limits' order.

    The fs corner is a bench corner with no Liberty, so it is left out here.
    """
    data = read_toml(config, "configuration")
    named = [entry.get("name") for entry in data.get("corner", []) if entry.get("lib")]
    known = {corner.name: corner for corner in read_corners(limits)}
    unknown = [name for name in named if name not in known]
    if unknown:
        raise CornerError(f"{config} gives a Liberty file to {', '.join(map(str, unknown))}, "
                          f"which {limits} does not name")
    if not named:
        raise CornerError(f"{config} gives no [[corner]] a Liberty file")
    return [corner for name, corner in known.items() if name in named]


def corner_named(name: str, path: Path = LIMITS) -> Corner:
    for corner in read_corners(path):
        if corner.name == name:
            return corner
    raise CornerError(f"no corner {name!r} in {path}")


def model_includes(process: str, pdk_root: str | None = None, library: Path = COMBINED_LIB) -> list[str]:
    """The .lib section of one of the kit's model sets as absolute .include lines.

    ngspice reads the same files about twenty times faster through plain
    includes than through .lib, and signoff's own header does the same.
    `library` is the set's file under PDK_ROOT, the combined models unless
    another is named.
    """
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise PdkError("PDK_ROOT is not set; point it at the folder that holds sky130A/")
    path = Path(root) / library
    if not path.is_file():
        raise PdkError(f"model library {path} not found (PDK_ROOT={root})")
    if not re.fullmatch(r"[a-z]{2}", process):
        raise PdkError(f"bad model section {process!r}")

    lines, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", process]:
            inside = True
            continue
        if inside and words[:1] == [".endl"]:
            return lines
        if inside and words[:1] == [".include"]:
            lines.append(f".include {path.parent / words[1].strip(chr(34))}")
        elif inside and words[:1] == [".param"]:
            lines.append(line.strip())
    raise PdkError(f"{path} has no complete .lib {process} section")


def header(corner: Corner, pdk_root: str | None = None) -> str:
    lines = [f"* {corner.name}", *model_includes(corner.process, pdk_root),
             f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
             f".param vddl={corner.vddl:g}"]
    return "\n".join(lines) + "\n"
