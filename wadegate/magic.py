"""Magic .mag writer"""

import numpy as np

from .geometry import Polygon
from .output import write_text
from .tech import GRID

# Magic counts in half-lambda steps of 5 nm with 'magscale 1 2'
MAG_UNIT = GRID
DRAWN = ("nwell", "diff", "poly", "licon1", "li1", "mcon", "met1", "psdm", "nsdm", "hvtp")

# type order on each plane; contacts come last so that nothing paints over them
TYPE_ORDER = ("nwell", "ndiff", "pdiff", "scnmos", "scpmos", "scpmoshvt", "poly",
              "locali", "metal1", "ndiffc", "pdiffc", "polycont", "viali")


class Grid:
    """Compressed grid over every edge of a cell's shapes."""

    def __init__(self, shapes):
        xs, ys = set(), set()
        for shape in shapes:
            x0, y0, x1, y1 = shape.box
            xs.update((x0, x1))
            ys.update((y0, y1))
            if isinstance(shape, Polygon):
                for x, y in shape.points:
                    xs.add(x)
                    ys.add(y)
        self.xs = np.array(sorted(xs))
        self.ys = np.array(sorted(ys))

    def mask(self, shapes):
        mask = np.zeros((len(self.ys) - 1, len(self.xs) - 1), dtype=bool)
        centres_x = (self.xs[:-1] + self.xs[1:]) / 2
        centres_y = (self.ys[:-1] + self.ys[1:]) / 2
        for shape in shapes:
            x0, y0, x1, y1 = shape.box
            cols = np.nonzero((centres_x > x0) & (centres_x < x1))[0]
            rows = np.nonzero((centres_y > y0) & (centres_y < y1))[0]
            for row in rows:
                for col in cols:
                    if shape.contains(centres_x[col], centres_y[row]):
                        mask[row, col] = True
        return mask

    def rects(self, mask):
        """Cover a mask with rectangles: runs along x, merged along y."""
        open_runs = {}
        done = []
        for row in range(mask.shape[0]):
            runs = []
            col = 0
            while col < mask.shape[1]:
                if mask[row, col]:
                    start = col
                    while col < mask.shape[1] and mask[row, col]:
                        col += 1
                    runs.append((start, col))
                else:
                    col += 1
            still_open = {}
            for run in runs:
                if run in open_runs:
                    still_open[run] = open_runs.pop(run)
                else:
                    still_open[run] = row
            for run, first in open_runs.items():
                done.append((run, first, row))
            open_runs = still_open
        for run, first in open_runs.items():
            done.append((run, first, mask.shape[0]))
        boxes = [(int(self.xs[a]), int(self.ys[first]), int(self.xs[b]), int(self.ys[last]))
                 for (a, b), first, last in done]
        return sorted(boxes, key=lambda box: (box[1], box[0]))


def magic_types(cell):
    """Split the drawn layers into Magic's types."""
    grid = Grid(cell.shapes)
    layer = {name: grid.mask(cell.layer_shapes(name)) for name in DRAWN}
    diff, poly, licon = layer["diff"], layer["poly"], layer["licon1"]
    p_type = layer["psdm"] | layer["nwell"]
    if (diff & ~layer["psdm"] & ~layer["nsdm"]).any():
        raise ValueError(f"{cell.name}: diffusion without an implant")
    if (licon & layer["mcon"]).any():
        raise ValueError(f"{cell.name}: stacked licon and mcon are not written")
    if (licon & ~diff & ~poly).any():
        raise ValueError(f"{cell.name}: licon on neither diffusion nor poly")

    gate = diff & poly
    types = {
        "nwell": layer["nwell"],
        "ndiffc": licon & diff & ~p_type,
        "pdiffc": licon & diff & p_type,
        "polycont": licon & poly & ~diff,

        # Write the standard-cell device types, as the kit's .mag files do, because Magic
        # derives areaid.standardc (81/4) from them and none from nmos or pmoshvt.
        "scnmos": gate & ~p_type,
        "scpmos": gate & p_type & ~layer["hvtp"],
        "scpmoshvt": gate & p_type & layer["hvtp"],
        "ndiff": diff & ~poly & ~licon & ~p_type,
        "pdiff": diff & ~poly & ~licon & p_type,
        "poly": poly & ~diff & ~licon,
        "viali": layer["mcon"],
        "locali": layer["li1"] & ~licon & ~layer["mcon"],
        "metal1": layer["met1"] & ~layer["mcon"],
    }
    if (licon & ~layer["li1"]).any():
        raise ValueError(f"{cell.name}: licon not covered by li1")
    if (layer["mcon"] & ~(layer["li1"] & layer["met1"])).any():
        raise ValueError(f"{cell.name}: mcon not covered by li1 and met1")
    return grid, types


def port_layer(shape):
    return {"li1": "locali", "met1": "metal1", "nwell": "nwell", "pwell": "pwell"}[shape.layer]


def mag_text(cell):
    grid, types = magic_types(cell)
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    for name in TYPE_ORDER:
        boxes = grid.rects(types[name])
        if not boxes:
            continue
        lines.append(f"<< {name} >>")
        for x0, y0, x1, y1 in boxes:
            lines.append(f"rect {x0 // MAG_UNIT} {y0 // MAG_UNIT} {x1 // MAG_UNIT} {y1 // MAG_UNIT}")

    # ports in the schematic's order
    lines.append("<< labels >>")
    order = sorted(port.name for port in cell.ports)
    for port in cell.ports:
        index = order.index(port.name) + 1
        use = {"signal": "signal", "power": "power", "ground": "ground"}[port.use]
        for shape in port.shapes:
            x0, y0, x1, y1 = (value // MAG_UNIT for value in shape.box)
            lines.append(f"flabel {port_layer(shape)} s {x0} {y0} {x1} {y1} 0 FreeSans 200 0 0 0 {port.name}")
            extra = " abutment" if port.abutment else ""
            lines.append(f"port {index} nsew {use} {port.direction}{extra}")

    lines.append("<< properties >>")
    lines.append(f"string FIXED_BBOX 0 0 {cell.width // MAG_UNIT} {cell.height // MAG_UNIT}")
    lines.append("string LEFclass CORE")
    lines.append(f"string LEFsite {cell.site}")
    lines.append("string LEFsymmetry X Y R90")
    lines.append("<< end >>")
    return "\n".join(lines) + "\n"


def write(cell, path):
    write_text(path, mag_text(cell))
