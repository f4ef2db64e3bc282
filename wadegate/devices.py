"""Transistors, contacts and straps"""

from .tech import RULES

LICON = RULES["licon_size"]
LICON_PITCH = RULES["licon_size"] + RULES["licon_space"]
MCON = RULES["mcon_size"]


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
