"""Receiver NOR generator"""

from .. import devices
from . import stage
from ..devices import COLUMN_TO_EDGE, GATE_REACH, LANDING_HALF, Sizes
from ..geometry import Polygon
from ..tech import RULES, TRACK_PITCH_X
from ..template import EDGE_MARGIN, LI_EDGE, POLY_BAR, POLYCONT_Y, npc_band, shifts, single_height

# Y crosses the cell on li1 just above the input contacts
Y_STRAP_LOW = POLYCONT_Y + RULES["licon_size"] // 2 + RULES["li_space"]


def build(name, sizes):
    """Draw the receiver NOR and its output stage."""
    gate = RULES["poly_width"]
    half = RULES["li_width"] // 2
    nmos_width, pmos_width, pmos_length = devices.drawn_sizes(name, sizes)

    # series pull-up from the left edge, A on VPWR and B on the output
    vpwr_x = EDGE_MARGIN + COLUMN_TO_EDGE
    pgate_a = (vpwr_x + GATE_REACH, vpwr_x + GATE_REACH + pmos_length)
    pgate_b = (pgate_a[1] + RULES["poly_space"], pgate_a[1] + RULES["poly_space"] + pmos_length)
    output_x = pgate_b[1] + GATE_REACH

    # parallel pull-downs around a drain under the gap between the pull-up gates
    middle = (pgate_a[1] + pgate_b[0]) // 2
    ngate_a = (middle - GATE_REACH - gate, middle - GATE_REACH)
    ngate_b = (middle + GATE_REACH, middle + GATE_REACH + gate)
    vgnd_xs = (ngate_a[0] - GATE_REACH, ngate_b[1] + GATE_REACH)

    # output stage after a diffusion break
    x = stage.columns(output_x + COLUMN_TO_EDGE)

    # cell width
    right = x["right"] + EDGE_MARGIN
    sites = -(-right // TRACK_PITCH_X)
    cell = single_height(name, sites)

    # Keep the input pads half a poly space from the side edges, so that they clear a
    # neighbour's poly, and the landings a li1 space from the output strap.
    keep_out = half + RULES["li_space"] + LANDING_HALF
    edge = max(LI_EDGE, RULES["poly_space"] // 2) + LANDING_HALF

    # centring, with both input contacts and the output on tracks
    for shift in shifts(cell.width - right):
        bounds = ((pgate_a, edge, middle + shift - keep_out),
                  (pgate_b, middle + shift + keep_out, cell.width - edge))
        inputs = [devices.gate_contact_x(sum(pgate) // 2 + shift, lowest, highest)
                  for pgate, lowest, highest in bounds]
        if None not in inputs and stage.on_track(x["y"] + shift):
            break
    else:
        raise ValueError(f"{name}: no placement puts both input contacts and the output on a track")

    def at(x):
        return x + shift

    # diffusion
    pdiff, ndiff = devices.row_diffusions(nmos_width, pmos_width)
    cell.rect("diff", at(vpwr_x - COLUMN_TO_EDGE), pdiff[0], at(output_x + COLUMN_TO_EDGE), pdiff[1])
    cell.rect("diff", at(vgnd_xs[0] - COLUMN_TO_EDGE), ndiff[0], at(vgnd_xs[1] + COLUMN_TO_EDGE), ndiff[1])

    # gates, each pull-up gate running down over its pull-down gate
    endcap = RULES["poly_endcap"]
    landings = []
    for pgate, ngate, input_x in zip((pgate_a, pgate_b), (ngate_a, ngate_b), inputs):
        cell.rect("poly", at(pgate[0]), POLY_BAR[0], at(pgate[1]), pdiff[1] + endcap)
        cell.rect("poly", at(ngate[0]), ndiff[0] - endcap, at(ngate[1]), POLY_BAR[1])
        _, pad, landing = devices.gate_poly_contact(cell, input_x, POLYCONT_Y)
        cell.rect("poly", min(at(pgate[0]), pad.x0), POLY_BAR[0], max(at(pgate[1]), pad.x1), POLY_BAR[1])
        landings.append(landing)
    npc_band(cell)

    # supply contacts and straps
    devices.supply_column(cell, at(vpwr_x), pdiff, cell.height)
    for vgnd_x in vgnd_xs:
        devices.supply_column(cell, at(vgnd_x), ndiff, 0)

    # receiver output contacts joined by a stepped strap
    end = RULES["li_licon_enclosure_end"]
    top_cuts = devices.drain_column(cell, at(output_x), pdiff)
    bottom_cuts = devices.drain_column(cell, at(middle), ndiff)
    low, high = bottom_cuts[0].y0 - end, top_cuts[-1].y1 + end
    strap = (Y_STRAP_LOW, Y_STRAP_LOW + RULES["li_width"])
    ndrain, pdrain = at(middle), at(output_x)
    cell.add(Polygon("li1", ((ndrain - half, low), (ndrain + half, low), (ndrain + half, strap[0]),
                             (pdrain + half, strap[0]), (pdrain + half, high), (pdrain - half, high),
                             (pdrain - half, strap[1]), (ndrain - half, strap[1]))))

    # output stage, fed above the band so that the B contact keeps its place
    output = stage.draw(cell, {key: at(value) for key, value in x.items()}, pdrain, strap)

    # antenna areas for the LEF, in um2
    gate_area = pmos_length * pmos_width + gate * nmos_width
    cell.antenna = {"A": {"gate": gate_area / 1e6}, "B": {"gate": gate_area / 1e6},
                    "Y": {"diff": stage.drain_area() / 1e6}}

    # ports
    cell.port("A", "input", [landings[0]])
    cell.port("B", "input", [landings[1]])
    cell.port("Y", "output", [output])
    return cell


SIZES = {"wg_rxnor2_1": Sizes(nmos_width=0.65, pmos_width=0.42, pmos_length=1.25)}


def cells():
    return {name: build(name, sizes) for name, sizes in SIZES.items()}
