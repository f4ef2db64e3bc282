"""Receiver clock gate generator"""

from .. import devices
from ..devices import COLUMN_TO_EDGE, GATE_REACH, LANDING_HALF
from ..geometry import Cell, Transform
from ..tech import RULES, SITES, nm
from ..template import EDGE_MARGIN, double_height

# The lower half holds the receiver and the latch, the upper half (drawn in
# the same frame, then mirrored about the VPWR rail) the NAND and the output
# inverter. Three poly columns cross the middle: the latch's gclk_n column
# (pull-up keeper and input pull-down), its CLK column (input pull-up, with
# the low keeper wired to it) and the keeper inverter's input, which is also
# the NAND's enable gate. The first two end in the upper band, where each one
# taps the line of its clock phase.

GATE = RULES["poly_width"]
ENDCAP = RULES["poly_endcap"]
LICON = RULES["licon_size"]
HALF_LI = RULES["li_width"] // 2
LI_SPACE = RULES["li_space"]
POLY_SPACE = RULES["poly_space"]
MCON_HALF = RULES["mcon_size"] // 2
PAD_HALF_HEIGHT = LICON // 2 + RULES["licon_poly_enclosure"]
NPC_WIDTH = 270
ROW_TOP = SITES["unithd"][1]

# met1 around an mcon: long sides in x
LINE_HALF = MCON_HALF + RULES["met1_mcon_enclosure"]
LINE_END = MCON_HALF + RULES["met1_mcon_enclosure_end"]

# device rows, in nm
NDIFF = (235, 655)
NDIFF_WIDE = (235, 885)
PDIFF = (2065, 2485)
PDIFF_NAND = (1845, 2485)
PDIFF_OUT = (1485, 2485)

# Magic keeps a poly contact 0.235 um from p diffusion, and wide diffusion
# runs 0.25 um past a gate before it narrows
POLYCONT_PDIFF = 235
DIFF_PAST_GATE = 250

# band heights of the lower half
LOW = 930
EN_LINE = 1270
TOP_PAD_Y = PDIFF[0] - POLYCONT_PDIFF - LICON // 2
KN_PAD_Y = 1170
CLK_LINE, EN_N_LINE, GATE_N_LINE = 740, 1120, 1490

# the GATE pin reaches up to the track at y = 1.87 um
GATE_PIN_TOP = 1955

# band heights of the upper half, in its own frame
OUT_PAD_Y = 1160
TAP_PAD_Y = 885
UPPER_LINES = {"gn": 715, "CLK": 1190, "gclk_n": 1565}

# the CLK pin's via spot on the track at x = 1.15 um stays clear of the CLK line's end
CLK_MCON_X = 1580

# GCLK widens to the left around the track at x = 0.23 um
GCLK_TAB = (145, 1020, 1360)

# Clock phase of each latch clock column: the line its upper pad taps. One
# column gates the keeper pull-up XMKP and the input pull-down XMINC, the
# other the input pull-up XMIPC and, through a met1 line, the keeper
# pull-down XMKN.
PHASE_TAPS = {"kp_inc": "gclk_n", "ipc_kn": "CLK"}


def pad(canvas, x, y):
    """Poly contact at (x, y); returns its li1 landing."""
    _, _, landing = devices.gate_poly_contact(canvas, x, y)
    return landing


def mcon(canvas, x, y):
    """mcon with its li1 and met1 cover."""
    canvas.rect("mcon", x - MCON_HALF, y - MCON_HALF, x + MCON_HALF, y + MCON_HALF)
    canvas.rect("li1", x - MCON_HALF, y - MCON_HALF, x + MCON_HALF, y + MCON_HALF)
    canvas.rect("met1", x - LINE_END, y - LINE_HALF, x + LINE_END, y + LINE_HALF)


def line(canvas, y, x0, x1):
    """met1 line at height y between two mcon centres."""
    canvas.rect("met1", x0 - LINE_END, y - LINE_HALF, x1 + LINE_END, y + LINE_HALF)


def strap(canvas, x, low, high):
    return canvas.rect("li1", x - HALF_LI, low, x + HALF_LI, high)


def poly(canvas, x0, low, high):
    return canvas.rect("poly", x0, low, x0 + GATE, high)


def npc(canvas, *boxes):
    for box in boxes:
        canvas.rect("npc", *box)


def licon_box(x, y):
    """npc opening around a poly contact centred at (x, y)."""
    margin = RULES["npc_licon_enclosure"] + LICON // 2
    return (x - margin, y - margin, x + margin, y + margin)


def columns(pmos_length):
    """x of every gate, contact and pad column, left to right."""
    x = {}

    # receiver, with the low keeper stacked under its long pull-up
    x["db"] = EDGE_MARGIN + COLUMN_TO_EDGE
    x["r"] = x["db"] + GATE_REACH
    x["g0"] = x["r"] + GATE + GATE_REACH
    x["s1"] = x["r"] + pmos_length + GATE_REACH
    x["r_pad"] = x["db"] + HALF_LI + LI_SPACE + LANDING_HALF

    # low keeper: its pad clear of the receiver gate, the next gate clear of that pad
    x["kn_pad"] = x["r"] + GATE + POLY_SPACE + LANDING_HALF
    x["kn"] = x["g0"] + COLUMN_TO_EDGE + RULES["poly_diff_space"]
    x["kn_mcon"] = x["kn_pad"] + 105
    x["knc"] = x["kn_pad"] + LANDING_HALF + POLY_SPACE
    x["knc_pad"] = x["knc"] + LANDING_HALF

    # latch input stage
    x["e0"] = x["knc_pad"] + LANDING_HALF + LI_SPACE + HALF_LI
    x["a"] = x["e0"] + GATE_REACH
    x["m"] = x["a"] + GATE + GATE_REACH
    x["ipc"] = x["m"] + GATE_REACH
    x["ipc_pad"] = x["a"] + GATE + POLY_SPACE + LANDING_HALF
    x["c"] = x["ipc_pad"] + LANDING_HALF + POLY_SPACE
    x["c_pad"] = x["ipc"] + GATE + POLY_SPACE + LANDING_HALF
    x["s3"] = x["c"] + GATE + GATE_REACH
    x["b"] = x["s3"] + GATE_REACH
    x["b_pad"] = x["c"] + GATE + POLY_SPACE + LANDING_HALF
    x["en_n"] = x["b_pad"] + LANDING_HALF + LI_SPACE + HALF_LI
    x["right"] = x["en_n"] + COLUMN_TO_EDGE + EDGE_MARGIN
    x["width"] = -(-x["right"] // SITES["wgdbl"][0]) * SITES["wgdbl"][0]

    # upper half: output inverter and the NAND's CLK leg on the left
    x["q"] = x["db"]
    x["o"] = x["q"] + GATE_REACH
    x["vo"] = x["o"] + GATE + GATE_REACH
    x["o_pad"] = x["q"] + HALF_LI + LI_SPACE + LANDING_HALF
    x["g2"] = x["o_pad"] + LANDING_HALF + POLY_SPACE
    x["g2_pad"] = x["g2"] + LANDING_HALF
    x["gn"] = x["g2"] + GATE + GATE_REACH

    # NAND enable leg on the keeper inverter's column
    x["gn1"] = x["b"] - GATE_REACH
    x["vg"] = x["b"] + GATE + GATE_REACH

    # upper pads of the two latch clock columns, side by side
    x["a_pad"] = x["a"] + 10
    x["ipc_tap"] = x["a_pad"] + 2 * LANDING_HALF + POLY_SPACE
    return x


def lower_half(x, pmos_length):
    """Receiver, latch and keeper inverter."""
    canvas = Cell("lower", x["width"], ROW_TOP)
    nets = {}
    end = RULES["li_licon_enclosure_end"]

    # diffusion
    right = x["en_n"] + COLUMN_TO_EDGE
    canvas.rect("diff", x["db"] - COLUMN_TO_EDGE, PDIFF[0], right, PDIFF[1])
    canvas.rect("diff", x["db"] - COLUMN_TO_EDGE, NDIFF_WIDE[0], x["g0"] + COLUMN_TO_EDGE, NDIFF_WIDE[1])
    canvas.rect("diff", x["g0"] - COLUMN_TO_EDGE, NDIFF[0], right, NDIFF[1])

    # receiver: long pull-up over a short pull-down, its contact in the band
    canvas.rect("poly", x["r"], TOP_PAD_Y - PAD_HALF_HEIGHT, x["r"] + pmos_length, PDIFF[1] + ENDCAP)
    poly(canvas, x["r"], NDIFF_WIDE[0] - ENDCAP, TOP_PAD_Y - PAD_HALF_HEIGHT)
    landing = pad(canvas, x["r_pad"], TOP_PAD_Y)
    nets["GATE"] = canvas.rect("li1", landing.x0, landing.y0, landing.x1, GATE_PIN_TOP)

    # low keeper stubs under the receiver pull-up
    poly(canvas, x["kn"], NDIFF[0] - ENDCAP, KN_PAD_Y)
    kn = pad(canvas, x["kn_pad"], KN_PAD_Y)
    poly(canvas, x["knc"], NDIFF[0] - ENDCAP, LOW)
    knc = pad(canvas, x["knc_pad"], LOW)

    # latch columns: gclk_n and enable cross the middle, CLK is a pull-up stub that does too
    for column in ("a", "b"):
        poly(canvas, x[column], NDIFF[0] - ENDCAP, ROW_TOP)
    poly(canvas, x["ipc"], LOW, ROW_TOP)
    ipc = pad(canvas, x["ipc_pad"], LOW)
    poly(canvas, x["c"], NDIFF[0] - ENDCAP, PDIFF[1] + ENDCAP)
    c_pad = pad(canvas, x["c_pad"], TOP_PAD_Y)
    b_pad = pad(canvas, x["b_pad"], LOW)

    # supplies
    devices.supply_column(canvas, x["s1"], PDIFF, ROW_TOP)
    devices.supply_column(canvas, x["g0"], NDIFF, 0)
    devices.supply_column(canvas, x["s3"], PDIFF, ROW_TOP)
    devices.supply_column(canvas, x["s3"], NDIFF, 0)

    # receiver output and keeper inverter output, straight across the band
    for column, ndiff in (("db", NDIFF_WIDE), ("en_n", NDIFF)):
        top = devices.drain_column(canvas, x[column], PDIFF)
        bottom = devices.drain_column(canvas, x[column], ndiff)
        strap(canvas, x[column], bottom[0].y0 - end, top[-1].y1 + end)

    # latch node: n and p contacts joined above the CLK pad, down to the keeper inverter's pad
    bottom = devices.drain_column(canvas, x["e0"], NDIFF)
    strap(canvas, x["e0"], bottom[0].y0 - end, EN_LINE + HALF_LI)
    top = devices.drain_column(canvas, x["m"], PDIFF)
    strap(canvas, x["m"], EN_LINE - HALF_LI, top[-1].y1 + end)
    canvas.rect("li1", x["e0"] - HALF_LI, EN_LINE - HALF_LI, x["b_pad"] + HALF_LI, EN_LINE + HALF_LI)
    strap(canvas, x["b_pad"], b_pad.y0, EN_LINE)

    # CLK: input pull-up stub to the low keeper, on met1 below the band
    canvas.rect("li1", x["kn_mcon"] - MCON_HALF, CLK_LINE - MCON_HALF, x["kn_mcon"] + MCON_HALF, kn.y1)
    mcon(canvas, x["kn_mcon"], CLK_LINE)
    canvas.rect("li1", x["ipc_pad"] - MCON_HALF, CLK_LINE - MCON_HALF, x["ipc_pad"] + MCON_HALF, ipc.y0 + 10)
    mcon(canvas, x["ipc_pad"], CLK_LINE)
    line(canvas, CLK_LINE, x["kn_mcon"], x["ipc_pad"])

    # en_n: keeper inverter output back to the low keeper's stacked gate
    canvas.rect("li1", x["knc_pad"] - MCON_HALF, knc.y1 - 10, x["knc_pad"] + MCON_HALF, EN_N_LINE + MCON_HALF)
    mcon(canvas, x["knc_pad"], EN_N_LINE)
    mcon(canvas, x["en_n"], EN_N_LINE)
    line(canvas, EN_N_LINE, x["knc_pad"], x["en_n"])

    # gate_n: receiver output to the input stage's data gate
    c_mcon = c_pad.x0 - MCON_HALF
    canvas.rect("li1", c_mcon - MCON_HALF, c_pad.y0, c_pad.x0 + 10, c_pad.y1)
    mcon(canvas, c_mcon, TOP_PAD_Y)
    mcon(canvas, x["db"], GATE_N_LINE)
    line(canvas, GATE_N_LINE, x["db"], c_mcon)
    canvas.rect("met1", c_mcon - LINE_END, GATE_N_LINE, c_mcon + LINE_END, TOP_PAD_Y)

    # nitride openings
    gate_box = licon_box(x["r_pad"], TOP_PAD_Y)
    kn_box = licon_box(x["kn_pad"], KN_PAD_Y)
    knc_box = licon_box(x["knc_pad"], LOW)
    npc(canvas, (gate_box[0], kn_box[1], kn_box[2], gate_box[3]), knc_box,
        (kn_box[2], kn_box[1], knc_box[2], kn_box[1] + NPC_WIDTH))
    ipc_box, c_box = licon_box(x["ipc_pad"], LOW), licon_box(x["c_pad"], TOP_PAD_Y)
    npc(canvas, (ipc_box[0], ipc_box[1], licon_box(x["b_pad"], LOW)[2], c_box[3]))
    return canvas, nets


def upper_half(x):
    """NAND and output inverter, in the lower-half frame; the latch clock columns end in pads here."""
    canvas = Cell("upper", x["width"], ROW_TOP)
    nets = {}
    end = RULES["li_licon_enclosure_end"]

    # diffusion: output inverter and CLK leg on the left, enable leg on the right
    left, middle = x["q"] - COLUMN_TO_EDGE, x["gn"] + COLUMN_TO_EDGE
    canvas.rect("diff", left, PDIFF_OUT[0], x["o"] + GATE + DIFF_PAST_GATE, PDIFF_OUT[1])
    canvas.rect("diff", left, NDIFF_WIDE[0], x["o"] + GATE + DIFF_PAST_GATE, NDIFF_WIDE[1])
    canvas.rect("diff", left, PDIFF_NAND[0], middle, PDIFF_NAND[1])
    canvas.rect("diff", left, NDIFF[0], middle, NDIFF[1])
    canvas.rect("diff", x["gn1"] - COLUMN_TO_EDGE, PDIFF_NAND[0], x["vg"] + COLUMN_TO_EDGE, PDIFF_NAND[1])
    canvas.rect("diff", x["gn1"] - COLUMN_TO_EDGE, NDIFF[0], x["vg"] + COLUMN_TO_EDGE, NDIFF[1])

    # gates
    poly(canvas, x["o"], NDIFF_WIDE[0] - ENDCAP, PDIFF_OUT[1] + ENDCAP)
    o_pad = pad(canvas, x["o_pad"], OUT_PAD_Y)
    poly(canvas, x["g2"], NDIFF[0] - ENDCAP, PDIFF_NAND[1] + ENDCAP)
    nets["CLK"] = pad(canvas, x["g2_pad"], UPPER_LINES["CLK"])
    poly(canvas, x["b"], NDIFF[0] - ENDCAP, ROW_TOP)
    poly(canvas, x["a"], TAP_PAD_Y - PAD_HALF_HEIGHT, ROW_TOP)
    poly(canvas, x["ipc"], TAP_PAD_Y - PAD_HALF_HEIGHT, ROW_TOP)
    taps = {"kp_inc": pad(canvas, x["a_pad"], TAP_PAD_Y), "ipc_kn": pad(canvas, x["ipc_tap"], TAP_PAD_Y)}

    # supplies
    devices.supply_column(canvas, x["vo"], PDIFF_NAND, ROW_TOP)
    devices.supply_column(canvas, x["vo"], NDIFF, 0)
    devices.supply_column(canvas, x["vg"], PDIFF_NAND, ROW_TOP)

    # GCLK straight across the band
    top = devices.drain_column(canvas, x["q"], PDIFF_OUT)
    bottom = devices.drain_column(canvas, x["q"], NDIFF_WIDE)
    nets["GCLK"] = [strap(canvas, x["q"], bottom[0].y0 - end, top[-1].y1 + end),
                    canvas.rect("li1", GCLK_TAB[0], GCLK_TAB[1], x["q"] + HALF_LI, GCLK_TAB[2])]

    # gclk_n: NAND drains and the output inverter's pad on li1, joined on met1
    high = UPPER_LINES["gclk_n"]
    for column in ("gn", "gn1"):
        top = devices.drain_column(canvas, x[column], PDIFF_NAND)
        strap(canvas, x[column], high - HALF_LI, top[-1].y1 + end)
        bottom = devices.drain_column(canvas, x[column], NDIFF)
        strap(canvas, x[column], bottom[0].y0 - end, UPPER_LINES["gn"] + MCON_HALF)
        mcon(canvas, x[column], UPPER_LINES["gn"])
    bottom = devices.drain_column(canvas, x["vg"], NDIFF)
    strap(canvas, x["vg"], bottom[0].y0 - end, high + HALF_LI)
    canvas.rect("li1", x["gn1"] - HALF_LI, high - HALF_LI, x["vg"] + HALF_LI, high + HALF_LI)
    canvas.rect("li1", o_pad.x0, o_pad.y0, o_pad.x0 + 2 * HALF_LI, high + HALF_LI)
    canvas.rect("li1", o_pad.x0, high - HALF_LI, x["gn"] + HALF_LI, high + HALF_LI)
    mcon(canvas, x["gn"], high)
    mcon(canvas, x["gn1"], high)
    line(canvas, high, x["gn"], x["gn1"])

    # gn on met1 between the two NAND pull-down legs
    line(canvas, UPPER_LINES["gn"], x["gn"], x["gn1"])

    # CLK on met1 from the NAND's CLK leg to the latch columns
    clk = nets["CLK"]
    canvas.rect("li1", clk.x1 - 10, clk.y0, CLK_MCON_X + MCON_HALF, clk.y1)
    mcon(canvas, CLK_MCON_X, UPPER_LINES["CLK"])
    line(canvas, UPPER_LINES["CLK"], CLK_MCON_X, x["ipc_tap"])

    # each latch clock column taps the line of its phase
    for column, landing in taps.items():
        y = UPPER_LINES[PHASE_TAPS[column]]
        centre = (landing.x0 + landing.x1) // 2
        canvas.rect("li1", centre - MCON_HALF, landing.y0, centre + MCON_HALF, y + MCON_HALF)
        mcon(canvas, centre, y)

    # nitride openings
    o_box, clk_box = licon_box(x["o_pad"], OUT_PAD_Y), licon_box(x["g2_pad"], UPPER_LINES["CLK"])
    npc(canvas, o_box, clk_box, (o_box[0], clk_box[1], clk_box[2], o_box[3]))
    a_box, ipc_box = licon_box(x["a_pad"], TAP_PAD_Y), licon_box(x["ipc_tap"], TAP_PAD_Y)
    npc(canvas, (a_box[0], a_box[1], ipc_box[2], ipc_box[3]))
    return canvas, nets


def build(name, pmos_length):
    length = nm(pmos_length)
    x = columns(length)
    lower, lower_nets = lower_half(x, length)
    upper, upper_nets = upper_half(x)
    cell = double_height(name, x["width"] // SITES["wgdbl"][0])
    flip = Transform(dy=cell.height, mirror_y=True)
    cell.place(lower, Transform())
    cell.place(upper, flip)

    # antenna areas for the LEF, in um2
    receiver = (length * 420 + GATE * 650) / 1e6
    clock = GATE * (420 + 420 + 640 + 420) / 1e6
    output = (GATE_REACH + COLUMN_TO_EDGE) * (1000 + 650) / 1e6
    cell.antenna = {"GATE": {"gate": receiver}, "CLK": {"gate": clock}, "GCLK": {"diff": output}}

    # ports
    cell.port("CLK", "input", [upper_nets["CLK"].transformed(flip)])
    cell.port("GATE", "input", [lower_nets["GATE"]])
    cell.port("GCLK", "output", [shape.transformed(flip) for shape in upper_nets["GCLK"]])
    return cell


LENGTHS = {"wg_icgrx_1": 1.25}


def cells():
    return {name: build(name, length) for name, length in LENGTHS.items()}
