"""Receiver inverter generator"""

from dataclasses import dataclass

from .. import devices
from ..tech import RULES, TRACK_PITCH_X, TRACK_X0, nm
from ..template import npc_band, single_height

NDIFF = (235, 885)
PDIFF_TOP = 2485
POLY_BAR = (1025, 1295)
POLYCONT_Y = 1160
EDGE_MARGIN = 135
LI_EDGE = 85
LI_VGND_TOP = 85
LI_VPWR_BOTTOM = 2635
PDIFF_LOWEST = 1485

# a via on the track must land mostly on the output strip
TRACK_INSET = 40


@dataclass(frozen=True)
class Sizes:
    nmos_width: float
    nmos_fingers: int
    pmos_width: float
    pmos_length: float


def track_x_near(x, lowest, highest):
    """Track x nearest to x within lowest..highest, or None."""
    index = round((x - TRACK_X0) / TRACK_PITCH_X)
    for step in (0, -1, 1, -2, 2):
        track = TRACK_X0 + (index + step) * TRACK_PITCH_X
        if lowest <= track <= highest:
            return track
    return None


def output_shift(name, output_x, slack):
    """Shift nearest the centre that puts a track under the output column."""
    half = RULES["li_width"] // 2 - TRACK_INSET
    centre = slack // 2 // 5 * 5
    for shift in sorted(range(0, slack + 1, 5), key=lambda value: abs(value - centre)):
        low, high = output_x + shift - half, output_x + shift + half
        track = TRACK_X0 + -(-(low - TRACK_X0) // TRACK_PITCH_X) * TRACK_PITCH_X
        if track <= high:
            return shift
    raise ValueError(f"{name}: no placement puts the output on a track")


def build(name, sizes):
    """Draw the receiver inverter."""
    gate = RULES["poly_width"]
    reach = RULES["licon_gate_space"] + RULES["licon_size"] // 2
    column_to_edge = RULES["licon_size"] // 2 + RULES["licon_diff_enclosure"]
    pmos_length = nm(sizes.pmos_length)
    nmos_width = nm(sizes.nmos_width)
    pmos_width = nm(sizes.pmos_width)
    if nmos_width > NDIFF[1] - NDIFF[0]:
        raise ValueError(f"{name}: nmos finger {sizes.nmos_width} um is taller than the row allows")
    if pmos_width > PDIFF_TOP - PDIFF_LOWEST:
        raise ValueError(f"{name}: pmos {sizes.pmos_width} um is taller than the row allows")
    if sizes.nmos_fingers not in (1, 2):
        raise ValueError(f"{name}: {sizes.nmos_fingers} nmos fingers are not drawn")

    # pull-up columns from the left edge
    vpwr_x = EDGE_MARGIN + column_to_edge
    pgate_left = vpwr_x + reach
    output_x = pgate_left + pmos_length + reach
    pgates = [(pgate_left, pgate_left + pmos_length)]

    # pull-down columns, right-aligned under the pull-up
    pitch = 2 * reach + gate
    if sizes.nmos_fingers == 1:
        drain_x = output_x
        vgnd_xs = [output_x - pitch]
    else:
        drain_x = output_x - pitch
        vgnd_xs = [output_x - 2 * pitch, output_x]
    ngates = [(x + reach, x + reach + gate) for x in sorted(vgnd_xs + [drain_x])[:-1]]

    # cell width and centring
    right = max(output_x, max(vgnd_xs)) + column_to_edge + EDGE_MARGIN
    sites = -(-right // TRACK_PITCH_X)
    cell = single_height(name, sites)
    shift = output_shift(name, output_x, cell.width - right)

    def at(x):
        return x + shift

    # diffusion
    pdiff = (PDIFF_TOP - pmos_width, PDIFF_TOP)
    ndiff = (NDIFF[1] - nmos_width, NDIFF[1])
    cell.rect("diff", at(vpwr_x - column_to_edge), pdiff[0], at(output_x + column_to_edge), pdiff[1])
    nleft = min(vgnd_xs + [drain_x]) - column_to_edge
    nright = max(vgnd_xs + [drain_x]) + column_to_edge
    cell.rect("diff", at(nleft), ndiff[0], at(nright), ndiff[1])

    # gate poly joined by a bar in the middle band
    endcap = RULES["poly_endcap"]
    for x0, x1 in pgates:
        cell.rect("poly", at(x0), POLY_BAR[0], at(x1), pdiff[1] + endcap)
    for x0, x1 in ngates:
        cell.rect("poly", at(x0), ndiff[0] - endcap, at(x1), POLY_BAR[1])
    gate_xs = [x for pair in pgates + ngates for x in pair]

    # input contact on a track left of the pull-down drain
    contact_half = RULES["licon_size"] // 2 + RULES["li_licon_enclosure_end"]
    half = RULES["li_width"] // 2
    highest = at(drain_x) - half - RULES["li_space"] - contact_half
    lowest = LI_EDGE + contact_half
    input_x = track_x_near(at(pgate_left + pmos_length // 2), lowest, highest)
    if input_x is None:
        raise ValueError(f"{name}: no track for the input contact")
    _, pad, landing = devices.gate_poly_contact(cell, input_x, POLYCONT_Y)
    cell.rect("poly", min(at(min(gate_xs)), pad.x0), POLY_BAR[0], max(at(max(gate_xs)), pad.x1), POLY_BAR[1])
    npc_band(cell)

    # supply contacts and straps
    end = RULES["li_licon_enclosure_end"]
    inset = RULES["licon_diff_enclosure_end"]
    vpwr_cuts = devices.licon_column(cell, at(vpwr_x), pdiff[0] + inset, pdiff[1] - inset)
    cell.rect("li1", at(vpwr_x) - half, vpwr_cuts[0].y0 - end, at(vpwr_x) + half, cell.height)
    for x in vgnd_xs:
        cuts = devices.licon_column(cell, at(x), ndiff[0] + inset, ndiff[1] - inset)
        cell.rect("li1", at(x) - half, 0, at(x) + half, cuts[-1].y1 + end)

    # output contacts, with a jog above the input contact when the drains differ
    clear = RULES["li_space"] + end
    top_cuts = devices.licon_column(cell, at(output_x), pdiff[0] + inset,
                                    min(pdiff[1] - inset, LI_VPWR_BOTTOM - clear))
    bottom_cuts = devices.licon_column(cell, at(drain_x), max(ndiff[0] + inset, LI_VGND_TOP + clear),
                                       ndiff[1] - inset)
    top = top_cuts[-1].y1 + end
    bottom = bottom_cuts[0].y0 - end
    if drain_x == output_x:
        output = [cell.rect("li1", at(output_x) - half, bottom, at(output_x) + half, top)]
    else:
        jog = (landing.y1 + RULES["li_space"], landing.y1 + RULES["li_space"] + RULES["li_width"])
        output = [
            cell.rect("li1", at(drain_x) - half, bottom, at(drain_x) + half, jog[1]),
            cell.rect("li1", at(drain_x) - half, jog[0], at(output_x) + half, jog[1]),
            cell.rect("li1", at(output_x) - half, jog[0], at(output_x) + half, top),
        ]

    # antenna areas for the LEF, in um2
    gate_area = pmos_length * pmos_width + len(ngates) * gate * nmos_width
    nmos_drain = reach + column_to_edge if sizes.nmos_fingers == 1 else 2 * reach
    drain_area = (reach + column_to_edge) * pmos_width + nmos_drain * nmos_width
    cell.antenna = {"A": {"gate": gate_area / 1e6}, "Y": {"diff": drain_area / 1e6}}

    # ports
    cell.port("A", "input", [landing])
    cell.port("Y", "output", output)
    return cell


SIZES = {"wg_rxinv_1": Sizes(nmos_width=0.65, nmos_fingers=1, pmos_width=0.42, pmos_length=0.75)}


def cells():
    return {name: build(name, sizes) for name, sizes in SIZES.items()}
