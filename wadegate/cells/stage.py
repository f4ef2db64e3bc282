"""Full-swing output stage"""

from dataclasses import dataclass

from .. import devices
from ..devices import COLUMN_TO_EDGE, GATE_REACH, LANDING_HALF
from ..tech import RULES, TRACK_PITCH_X, TRACK_X0, nm
from ..template import NDIFF, PDIFF_TOP, POLY_BAR, POLYCONT_Y

GATE = RULES["poly_width"]
HALF_LI = RULES["li_width"] // 2

# A gate's contact sits left of its gate, over the source column, so that its
# landing keeps a li1 space from the drain strap on the right. The line that
# feeds it crosses the source column in the band, where no supply strap runs.
PAD_OFFSET = LANDING_HALF + RULES["li_space"] + HALF_LI - GATE - GATE_REACH


# a via on the track must land mostly on the output strap
TRACK_INSET = 40


@dataclass(frozen=True)
class Inverter:
    nmos_width: float
    pmos_width: float


# first inverter small, so the receiver sees little load; last of the kit's _1 drive
FIRST = Inverter(nmos_width=0.42, pmos_width=0.42)
LAST = Inverter(nmos_width=0.65, pmos_width=1.0)


def on_track(x):
    """True when a li1 strap centred at x covers a track."""
    offset = (x - TRACK_X0) % TRACK_PITCH_X
    return min(offset, TRACK_PITCH_X - offset) <= HALF_LI - TRACK_INSET


def columns(left):
    """x of the stage's columns, given the x where the receiver's diffusion ends."""
    x = {}
    x["s1"] = left + RULES["diff_space"] + COLUMN_TO_EDGE
    x["g1"] = x["s1"] + GATE_REACH
    x["b"] = x["g1"] + GATE + GATE_REACH
    x["s2"] = x["b"] + 2 * COLUMN_TO_EDGE + RULES["diff_space"]
    x["g2"] = x["s2"] + GATE_REACH
    x["y"] = x["g2"] + GATE + GATE_REACH
    x["right"] = x["y"] + COLUMN_TO_EDGE
    return x


def diffusions(inverter):
    pmos, nmos = nm(inverter.pmos_width), nm(inverter.nmos_width)
    return (PDIFF_TOP - pmos, PDIFF_TOP), (NDIFF[1] - nmos, NDIFF[1])


def inverter(cell, source_x, gate_x, drain_x, sizes, input_x):
    """One inverter; returns its drain strap and its input landing."""
    pdiff, ndiff = diffusions(sizes)
    for span in (pdiff, ndiff):
        cell.rect("diff", source_x - COLUMN_TO_EDGE, span[0], drain_x + COLUMN_TO_EDGE, span[1])

    # gate with its contact in the band
    endcap = RULES["poly_endcap"]
    cell.rect("poly", gate_x, ndiff[0] - endcap, gate_x + GATE, pdiff[1] + endcap)
    _, pad, landing = devices.gate_poly_contact(cell, input_x, POLYCONT_Y)
    cell.rect("poly", pad.x0, POLY_BAR[0], gate_x + GATE, POLY_BAR[1])

    # supplies
    devices.supply_column(cell, source_x, pdiff, cell.height)
    devices.supply_column(cell, source_x, ndiff, 0)

    # drains
    end = RULES["li_licon_enclosure_end"]
    top = devices.drain_column(cell, drain_x, pdiff)
    bottom = devices.drain_column(cell, drain_x, ndiff)
    drain = cell.rect("li1", drain_x - HALF_LI, bottom[0].y0 - end, drain_x + HALF_LI, top[-1].y1 + end)
    return drain, landing


def band_line(cell, x0, x1):
    """li1 line in the band at the height of the gate contacts."""
    half = RULES["licon_size"] // 2
    return cell.rect("li1", x0, POLYCONT_Y - half, x1, POLYCONT_Y + half)


def draw(cell, x, rx_x, rx_line=None):
    """Both inverters at columns x, fed from the receiver's output strap at rx_x; returns Y.

    The receiver's output comes in along the band, or along rx_line (y0, y1) above it.
    """
    first_pad = x["g1"] - PAD_OFFSET
    buffer, first = inverter(cell, x["s1"], x["g1"], x["b"], FIRST, first_pad)
    if rx_line is None:
        band_line(cell, rx_x - HALF_LI, first.x0)
    else:
        cell.rect("li1", rx_x - HALF_LI, rx_line[0], first.x0 + RULES["li_width"], rx_line[1])
        cell.rect("li1", first.x0, first.y0, first.x0 + RULES["li_width"], rx_line[1])

    last_pad = x["g2"] - PAD_OFFSET
    output, last = inverter(cell, x["s2"], x["g2"], x["y"], LAST, last_pad)
    band_line(cell, x["b"] - HALF_LI, last.x0)
    return output


def drain_area():
    """Output drain diffusion of the last inverter, in nm2."""
    return (GATE_REACH + COLUMN_TO_EDGE) * (nm(LAST.pmos_width) + nm(LAST.nmos_width))
