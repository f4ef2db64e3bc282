"""Transistors, contacts and straps"""

from dataclasses import dataclass

from .tech import GRID, RULES, TRACK_PITCH_X, TRACK_X0, nm
from .template import NDIFF, PDIFF_LOWEST, PDIFF_TOP, ROW

LICON = RULES["licon_size"]
LICON_PITCH = RULES["licon_size"] + RULES["licon_space"]
MCON = RULES["mcon_size"]

# contact column centre to the gate edge, and to the end of the diffusion
GATE_REACH = RULES["licon_gate_space"] + LICON // 2
COLUMN_TO_EDGE = LICON // 2 + RULES["licon_diff_enclosure"]

# half the x extent of a gate contact's li1 landing
LANDING_HALF = LICON // 2 + RULES["li_licon_enclosure_end"]


@dataclass(frozen=True)
class Sizes:
    nmos_width: float
    pmos_width: float
    pmos_length: float


def drawn_sizes(name, sizes):
    """Sizes in nm, checked against the row's device bands."""
    nmos_width, pmos_width, pmos_length = nm(sizes.nmos_width), nm(sizes.pmos_width), nm(sizes.pmos_length)
    if nmos_width > NDIFF[1] - NDIFF[0]:
        raise ValueError(f"{name}: nmos finger {sizes.nmos_width} um is taller than the row allows")
    if pmos_width > PDIFF_TOP - PDIFF_LOWEST:
        raise ValueError(f"{name}: pmos {sizes.pmos_width} um is taller than the row allows")
    return nmos_width, pmos_width, pmos_length


def row_diffusions(nmos_width, pmos_width):
    """y spans of the pull-up and pull-down diffusions."""
    return (PDIFF_TOP - pmos_width, PDIFF_TOP), (NDIFF[1] - nmos_width, NDIFF[1])


def contact_count(span, size, pitch):
    """How many cuts fit in a span."""
    return max(0, (span - size) // pitch + 1)


def licon_column(cell, x_center, low, high):
    """Column of licon cuts centred in x, spread evenly with every cut inside low..high."""
    span = high - low
    count = contact_count(span, LICON, LICON_PITCH)
    if count < 1:
        raise ValueError(f"{cell.name}: no room for a contact between {low} and {high}")
    used = LICON + (count - 1) * LICON_PITCH
    start = low + (span - used) // 2
    start -= start % 5
    cuts = []
    for index in range(count):
        y = start + index * LICON_PITCH
        cuts.append(cell.rect("licon1", x_center - LICON // 2, y, x_center + LICON // 2, y + LICON))
    return cuts


def supply_column(cell, x_center, diff, rail_y):
    """Contacts across a source diffusion and the li1 strap that joins them to the rail at rail_y."""
    end = RULES["li_licon_enclosure_end"]
    inset = RULES["licon_diff_enclosure_end"]
    half = RULES["li_width"] // 2
    cuts = licon_column(cell, x_center, diff[0] + inset, diff[1] - inset)
    if rail_y > cuts[-1].y1:
        return cell.rect("li1", x_center - half, cuts[0].y0 - end, x_center + half, rail_y)
    return cell.rect("li1", x_center - half, rail_y, x_center + half, cuts[-1].y1 + end)


def drain_column(cell, x_center, diff):
    """Contacts across a drain diffusion, kept clear of both li1 rails."""
    clear = RULES["li_space"] + RULES["li_licon_enclosure_end"]
    inset = RULES["licon_diff_enclosure_end"]
    low = max(diff[0] + inset, ROW["li1_vgnd"][1] + clear)
    high = min(diff[1] - inset, ROW["li1_vpwr"][0] - clear)
    return licon_column(cell, x_center, low, high)


def track_x_near(x, lowest, highest):
    """Track x nearest to x within lowest..highest, or None."""
    index = round((x - TRACK_X0) / TRACK_PITCH_X)
    for step in (0, -1, 1, -2, 2):
        track = TRACK_X0 + (index + step) * TRACK_PITCH_X
        if lowest <= track <= highest:
            return track
    return None


def gate_contact_x(x, lowest, highest):
    """Centre for a gate contact near x within lowest..highest, or None.

    A centre on a track is taken where one fits. Otherwise the centre nearest x whose
    landing still covers a track is taken, which short pull-ups need in a narrow cell.
    """
    track = track_x_near(x, lowest, highest)
    if track is not None:
        return track
    x = x // GRID * GRID
    first = -(-(lowest - LANDING_HALF - TRACK_X0) // TRACK_PITCH_X)
    last = (highest + LANDING_HALF - TRACK_X0) // TRACK_PITCH_X
    centres = []
    for index in range(first, last + 1):
        track = TRACK_X0 + index * TRACK_PITCH_X
        low, high = max(lowest, track - LANDING_HALF), min(highest, track + LANDING_HALF)
        if low <= high:
            centres.append(min(max(x, low), high))
    return min(centres, key=lambda centre: abs(centre - x), default=None)


def gate_poly_contact(cell, x_center, y_center):
    """Poly pad with one licon and its li1 landing, wider in x."""
    half = LICON // 2
    cut = cell.rect("licon1", x_center - half, y_center - half, x_center + half, y_center + half)
    end = RULES["licon_poly_enclosure_end"]
    side = RULES["licon_poly_enclosure"]
    pad = cell.rect("poly", x_center - half - end, y_center - half - side,
                    x_center + half + end, y_center + half + side)
    landing_end = RULES["li_licon_enclosure_end"]
    landing = cell.rect("li1", x_center - half - landing_end, y_center - half,
                        x_center + half + landing_end, y_center + half)
    return cut, pad, landing


def rail_strap(cell, x0, x1, y_from, y_to):
    """li1 strap from a contact column to a rail."""
    return cell.rect("li1", x0, min(y_from, y_to), x1, max(y_from, y_to))
