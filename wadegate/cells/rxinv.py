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

    # pull-up columns from the left edge
    vpwr_x = EDGE_MARGIN + column_to_edge
    pgate_left = vpwr_x + reach
    output_x = pgate_left + pmos_length + reach
    pgate = (pgate_left, pgate_left + pmos_length)

    # pull-down columns, drain under the pull-up's drain
    vgnd_x = output_x - 2 * reach - gate
    ngate = (vgnd_x + reach, vgnd_x + reach + gate)

    # cell width and centring
    right = output_x + column_to_edge + EDGE_MARGIN
    sites = -(-right // TRACK_PITCH_X)
    cell = single_height(name, sites)
    shift = output_shift(name, output_x, cell.width - right)

    def at(x):
        return x + shift

    # diffusion
    pdiff = (PDIFF_TOP - pmos_width, PDIFF_TOP)
    ndiff = (NDIFF[1] - nmos_width, NDIFF[1])
    cell.rect("diff", at(vpwr_x - column_to_edge), pdiff[0], at(output_x + column_to_edge), pdiff[1])
    cell.rect("diff", at(vgnd_x - column_to_edge), ndiff[0], at(output_x + column_to_edge), ndiff[1])

    # gate poly joined by a bar in the middle band
    endcap = RULES["poly_endcap"]
    cell.rect("poly", at(pgate[0]), POLY_BAR[0], at(pgate[1]), pdiff[1] + endcap)
    cell.rect("poly", at(ngate[0]), ndiff[0] - endcap, at(ngate[1]), POLY_BAR[1])
    gate_xs = [*pgate, *ngate]

    # input contact on a track left of the output
    contact_half = RULES["licon_size"] // 2 + RULES["li_licon_enclosure_end"]
    half = RULES["li_width"] // 2
    highest = at(output_x) - half - RULES["li_space"] - contact_half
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
    vgnd_cuts = devices.licon_column(cell, at(vgnd_x), ndiff[0] + inset, ndiff[1] - inset)
    cell.rect("li1", at(vgnd_x) - half, 0, at(vgnd_x) + half, vgnd_cuts[-1].y1 + end)

    # output contacts and strap
    clear = RULES["li_space"] + end
    top_cuts = devices.licon_column(cell, at(output_x), pdiff[0] + inset,
                                    min(pdiff[1] - inset, LI_VPWR_BOTTOM - clear))
    bottom_cuts = devices.licon_column(cell, at(output_x), max(ndiff[0] + inset, LI_VGND_TOP + clear),
                                       ndiff[1] - inset)
    output = cell.rect("li1", at(output_x) - half, bottom_cuts[0].y0 - end,
                       at(output_x) + half, top_cuts[-1].y1 + end)

    # antenna areas for the LEF, in um2
    gate_area = pmos_length * pmos_width + gate * nmos_width
    drain_area = (reach + column_to_edge) * (pmos_width + nmos_width)
    cell.antenna = {"A": {"gate": gate_area / 1e6}, "Y": {"diff": drain_area / 1e6}}

    # ports
    cell.port("A", "input", [landing])
    cell.port("Y", "output", [output])
    return cell


SIZES = {"wg_rxinv_1": Sizes(nmos_width=0.65, pmos_width=0.42, pmos_length=0.75)}


def cells():
    return {name: build(name, sizes) for name, sizes in SIZES.items()}
