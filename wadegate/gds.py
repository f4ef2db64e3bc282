"""GDS writer"""

import datetime

import gdstk

from .geometry import Polygon, Rect
from .output import write_atomically
from .tech import LABEL_LAYERS, LAYERS, PIN_LAYERS, on_track, um

# text layer of the kit's cell-name comment
NAME_LAYER = (83, 44)

# keeps rebuilt files byte for byte equal
FIXED_TIME = datetime.datetime(2000, 1, 1)


def label_point(shape):
    """A point inside a port shape, on a track where it can be."""
    x0, y0, x1, y1 = shape.box
    for x in range(x0, x1 + 1, 5):
        for y in range(y0, y1 + 1, 5):
            if on_track(x, y) and shape.contains(x, y):
                return x, y
    return (x0 + x1) // 2 // 5 * 5, (y0 + y1) // 2 // 5 * 5


def to_gdstk(shape):
    layer, datatype = LAYERS[shape.layer]
    if isinstance(shape, Rect):
        return gdstk.rectangle((um(shape.x0), um(shape.y0)), (um(shape.x1), um(shape.y1)),
                               layer=layer, datatype=datatype)
    if isinstance(shape, Polygon):
        return gdstk.Polygon([(um(x), um(y)) for x, y in shape.points], layer=layer, datatype=datatype)
    raise TypeError(f"not a shape: {shape!r}")


def gds_cell(cell):
    top = gdstk.Cell(cell.name)
    for shape in cell.shapes:
        top.add(to_gdstk(shape))

    # pins, and a label on each piece of a port that the row joins
    for port in cell.ports:
        for shape in port.shapes:
            layer, datatype = PIN_LAYERS[shape.layer]
            x0, y0, x1, y1 = shape.box
            top.add(gdstk.rectangle((um(x0), um(y0)), (um(x1), um(y1)), layer=layer, datatype=datatype))
        for shape in port.shapes if port.abutment else port.shapes[:1]:
            x, y = label_point(shape)
            layer, texttype = LABEL_LAYERS[shape.layer]
            top.add(gdstk.Label(port.name, (um(x), um(y)), layer=layer, texttype=texttype))
    top.add(gdstk.Label(cell.name, (0, 0), layer=NAME_LAYER[0], texttype=NAME_LAYER[1]))
    return top


def write(cell, path):
    """Write one cell to a GDS file."""
    library = gdstk.Library("wadegate", unit=1e-6, precision=1e-9)
    library.add(gds_cell(cell))
    write_atomically(path, lambda temporary: library.write_gds(temporary, timestamp=FIXED_TIME))
