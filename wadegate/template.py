"""Row templates"""

from .geometry import Cell, Rect
from .tech import GRID, RULES, SITES

# single-height row, in nm
ROW = {
    "met1_vgnd": (-240, 240),
    "met1_vpwr": (2480, 2960),
    "li1_vgnd": (-85, 85),
    "li1_vpwr": (2635, 2805),
    "nwell": (1305, 2910),
    "psdm": (1355, 2910),
    "nsdm": (-190, 1015),
    "hvtp": (1250, 2720),
    "areaid_sc": (0, 2720),
}
NWELL_OVERHANG = 190
RAIL_MCON_X0 = 145
NPC_BAND = (975, 1345)

# device bands of a single-height row, in nm
NDIFF = (235, 885)
PDIFF_TOP = 2485
PDIFF_LOWEST = 1485
POLY_BAR = (1025, 1295)
POLYCONT_Y = 1160
EDGE_MARGIN = 135
LI_EDGE = 85


def rail_mcons(cell, width, y_center):
    size = RULES["mcon_size"]
    pitch = SITES["unithd"][0]
    for x in range(RAIL_MCON_X0, width - size + 1, pitch):
        cell.rect("mcon", x, y_center - size // 2, x + size, y_center + size // 2)


def single_height(name, sites):
    """A single-height cell on unithd with rails, wells, implants and supply ports."""
    site_width, height = SITES["unithd"]
    width = sites * site_width
    cell = Cell(name, width, height, "unithd")

    # rails
    vgnd = cell.rect("met1", 0, ROW["met1_vgnd"][0], width, ROW["met1_vgnd"][1])
    vpwr = cell.rect("met1", 0, ROW["met1_vpwr"][0], width, ROW["met1_vpwr"][1])
    cell.rect("li1", 0, ROW["li1_vgnd"][0], width, ROW["li1_vgnd"][1])
    cell.rect("li1", 0, ROW["li1_vpwr"][0], width, ROW["li1_vpwr"][1])
    rail_mcons(cell, width, 0)
    rail_mcons(cell, width, height)

    # wells and implants
    nwell = cell.rect("nwell", -NWELL_OVERHANG, ROW["nwell"][0], width + NWELL_OVERHANG, ROW["nwell"][1])
    for layer in ("psdm", "nsdm", "hvtp", "areaid_sc"):
        cell.rect(layer, 0, ROW[layer][0], width, ROW[layer][1])

    # supply ports
    cell.port("VGND", "inout", [vgnd], use="ground", abutment=True)
    cell.port("VPWR", "inout", [vpwr], use="power", abutment=True)
    cell.port("VPB", "inout", [nwell], use="power")
    cell.port("VNB", "inout", [Rect("pwell", RAIL_MCON_X0, -85, RAIL_MCON_X0 + 170, 85)], use="ground")
    return cell


def double_height(name, sites):
    """A double-height cell on wgdbl: a normal row below and a flipped one above, sharing VPWR."""
    site_width, height = SITES["wgdbl"]
    row = ROW["areaid_sc"][1]
    width = sites * site_width
    cell = Cell(name, width, height, "wgdbl")

    def flipped(span):
        return (height - span[1], height - span[0])

    # rails
    vgnd = [cell.rect("met1", 0, span[0], width, span[1]) for span in (ROW["met1_vgnd"], flipped(ROW["met1_vgnd"]))]
    vpwr = cell.rect("met1", 0, ROW["met1_vpwr"][0], width, ROW["met1_vpwr"][1])
    for span in (ROW["li1_vgnd"], ROW["li1_vpwr"], flipped(ROW["li1_vgnd"])):
        cell.rect("li1", 0, span[0], width, span[1])
    for y in (0, row, height):
        rail_mcons(cell, width, y)

    # wells and implants, merged across the shared VPWR rail
    nwell = cell.rect("nwell", -NWELL_OVERHANG, ROW["nwell"][0], width + NWELL_OVERHANG, height - ROW["nwell"][0])
    for layer in ("psdm", "hvtp"):
        cell.rect(layer, 0, ROW[layer][0], width, height - ROW[layer][0])
    for span in (ROW["nsdm"], flipped(ROW["nsdm"])):
        cell.rect("nsdm", 0, span[0], width, span[1])
    cell.rect("areaid_sc", 0, 0, width, height)

    # supply ports
    cell.port("VGND", "inout", vgnd, use="ground", abutment=True)
    cell.port("VPWR", "inout", [vpwr], use="power", abutment=True)
    cell.port("VPB", "inout", [nwell], use="power")
    cell.port("VNB", "inout", [Rect("pwell", RAIL_MCON_X0, -85, RAIL_MCON_X0 + 170, 85)], use="ground")
    return cell


def npc_band(cell):
    """Nitride opening across the cell for poly contacts in the middle band."""
    cell.rect("npc", 0, NPC_BAND[0], cell.width, NPC_BAND[1])


def shifts(slack):
    """Every shift from 0 to slack on the grid, nearest the centre first."""
    centre = slack // 2 // GRID * GRID
    return sorted(range(0, slack + 1, GRID), key=lambda value: abs(value - centre))
