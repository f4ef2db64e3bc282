"""Receiver inverter generator"""

from .. import devices
from . import stage
from ..devices import COLUMN_TO_EDGE, GATE_REACH, LANDING_HALF, Sizes
from ..tech import RULES, TRACK_PITCH_X
from ..template import EDGE_MARGIN, LI_EDGE, POLY_BAR, POLYCONT_Y, npc_band, shifts, single_height


def output_shift(name, output_x, slack):
    """Shift nearest the centre that puts a track under the output column."""
    for shift in shifts(slack):
        if stage.on_track(output_x + shift):
            return shift
    raise ValueError(f"{name}: no placement puts the output on a track")


def build(name, sizes):
    """Draw the receiver inverter and its output stage."""
    gate = RULES["poly_width"]
    nmos_width, pmos_width, pmos_length = devices.drawn_sizes(name, sizes)

    # pull-up columns from the left edge
    vpwr_x = EDGE_MARGIN + COLUMN_TO_EDGE
    pgate_left = vpwr_x + GATE_REACH
    rx_x = pgate_left + pmos_length + GATE_REACH
    pgate = (pgate_left, pgate_left + pmos_length)

    # pull-down columns, drain under the pull-up's drain
    vgnd_x = rx_x - 2 * GATE_REACH - gate
    ngate = (vgnd_x + GATE_REACH, vgnd_x + GATE_REACH + gate)

    # output stage after a diffusion break
    x = stage.columns(rx_x + COLUMN_TO_EDGE)

    # cell width and centring
    right = x["right"] + EDGE_MARGIN
    sites = -(-right // TRACK_PITCH_X)
    cell = single_height(name, sites)
    shift = output_shift(name, x["y"], cell.width - right)

    def at(x):
        return x + shift

    # diffusion
    pdiff, ndiff = devices.row_diffusions(nmos_width, pmos_width)
    cell.rect("diff", at(vpwr_x - COLUMN_TO_EDGE), pdiff[0], at(rx_x + COLUMN_TO_EDGE), pdiff[1])
    cell.rect("diff", at(vgnd_x - COLUMN_TO_EDGE), ndiff[0], at(rx_x + COLUMN_TO_EDGE), ndiff[1])

    # gate poly joined by a bar in the middle band
    endcap = RULES["poly_endcap"]
    cell.rect("poly", at(pgate[0]), POLY_BAR[0], at(pgate[1]), pdiff[1] + endcap)
    cell.rect("poly", at(ngate[0]), ndiff[0] - endcap, at(ngate[1]), POLY_BAR[1])
    gate_xs = [*pgate, *ngate]

    # input contact left of the output
    half = RULES["li_width"] // 2
    highest = at(rx_x) - half - RULES["li_space"] - LANDING_HALF
    input_x = devices.gate_contact_x(at(pgate_left + pmos_length // 2), LI_EDGE + LANDING_HALF, highest)
    if input_x is None:
        raise ValueError(f"{name}: no track for the input contact")
    _, pad, landing = devices.gate_poly_contact(cell, input_x, POLYCONT_Y)
    cell.rect("poly", min(at(min(gate_xs)), pad.x0), POLY_BAR[0], max(at(max(gate_xs)), pad.x1), POLY_BAR[1])
    npc_band(cell)

    # supply contacts and straps
    devices.supply_column(cell, at(vpwr_x), pdiff, cell.height)
    devices.supply_column(cell, at(vgnd_x), ndiff, 0)

    # receiver output contacts and strap
    end = RULES["li_licon_enclosure_end"]
    top_cuts = devices.drain_column(cell, at(rx_x), pdiff)
    bottom_cuts = devices.drain_column(cell, at(rx_x), ndiff)
    cell.rect("li1", at(rx_x) - half, bottom_cuts[0].y0 - end, at(rx_x) + half, top_cuts[-1].y1 + end)

    # output stage
    output = stage.draw(cell, {key: at(value) for key, value in x.items()}, at(rx_x))

    # antenna areas for the LEF, in um2
    gate_area = pmos_length * pmos_width + gate * nmos_width
    cell.antenna = {"A": {"gate": gate_area / 1e6}, "Y": {"diff": stage.drain_area() / 1e6}}

    # ports
    cell.port("A", "input", [landing])
    cell.port("Y", "output", [output])
    return cell


SIZES = {"wg_rxinv_1": Sizes(nmos_width=0.65, pmos_width=0.42, pmos_length=1.25)}


def cells():
    return {name: build(name, sizes) for name, sizes in SIZES.items()}
