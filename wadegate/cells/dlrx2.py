"""Two-bit receiver latch generator"""

from .. import devices
from ..devices import COLUMN_TO_EDGE, GATE_REACH, LANDING_HALF
from ..geometry import Cell, Transform
from ..tech import RULES, SITES, nm
from ..template import EDGE_MARGIN, double_height

# The lower half is drawn in a single-height frame and the upper half is its
# mirror about the shared VPWR rail, so bit 1 sits upside down above bit 0.
# The clocked pull-ups of the input stage (gate_n) and of the feedback
# (gate_p) run their poly straight across the middle, which carries both
# clocks from one half to the other.

# gate contact heights in the lower half, nm
LOW, MID, HIGH, PIN = 930, 1300, 1670, 1160

# device rows of the lower half: narrow and wide devices
NDIFF = (235, 655)
NDIFF_WIDE = (235, 885)
PDIFF = (2065, 2485)
PDIFF_WIDE = (1485, 2485)

GATE = RULES["poly_width"]
ENDCAP = RULES["poly_endcap"]
LICON = RULES["licon_size"]
HALF_LI = RULES["li_width"] // 2
LI_SPACE = RULES["li_space"]
POLY_SPACE = RULES["poly_space"]
MCON_HALF = RULES["mcon_size"] // 2

# met1 clock and storage lines, half height around an mcon
LINE_HALF = MCON_HALF + RULES["met1_mcon_enclosure"]
LINE_END = MCON_HALF + RULES["met1_mcon_enclosure_end"]


def pad(canvas, x, y):
    """Poly contact at (x, y); returns the pad and its li1 landing."""
    _, poly, landing = devices.gate_poly_contact(canvas, x, y)
    return poly, landing


def mcon(canvas, x, y):
    """mcon with its li1 and met1 cover."""
    canvas.rect("mcon", x - MCON_HALF, y - MCON_HALF, x + MCON_HALF, y + MCON_HALF)
    canvas.rect("li1", x - MCON_HALF, y - MCON_HALF, x + MCON_HALF, y + MCON_HALF)
    canvas.rect("met1", x - LINE_END, y - LINE_HALF, x + LINE_END, y + LINE_HALF)


def landing_mcon(canvas, landing, x, y):
    """mcon beside a contact landing, joined to it on li1 (Magic cannot stack the two)."""
    mcon(canvas, x, y)
    canvas.rect("li1", min(landing.x0, x - MCON_HALF), min(landing.y0, y - MCON_HALF),
                max(landing.x1, x + MCON_HALF), max(landing.y1, y + MCON_HALF))


def line(canvas, y, x0, x1):
    """met1 line at height y between two mcon centres."""
    canvas.rect("met1", x0 - LINE_END, y - LINE_HALF, x1 + LINE_END, y + LINE_HALF)


def strap(canvas, x, low, high):
    return canvas.rect("li1", x - HALF_LI, low, x + HALF_LI, high)


def columns(pmos_length):
    """x of every gate and contact column of a half, left to right."""
    x = {}
    x["db"] = EDGE_MARGIN + COLUMN_TO_EDGE
    x["d"] = x["db"] + GATE_REACH
    x["s1"] = x["d"] + pmos_length + GATE_REACH
    x["x1"] = x["s1"] + GATE_REACH

    # input stage data gate, its contact pulled left clear of the gate_n pad
    x["x1_pad"] = max(x["x1"] + GATE - LANDING_HALF, x["d"] + pmos_length + POLY_SPACE + LANDING_HALF)
    x["x2"] = x["x1_pad"] + LANDING_HALF + POLY_SPACE + (LANDING_HALF - (GATE // 2))
    x["x2_pad"] = x["x2"] + GATE // 2

    # storage node between the clocked gates
    x["m"] = max(x["x2"] + GATE + GATE_REACH, x["x2_pad"] + LANDING_HALF + LI_SPACE + HALF_LI)
    x["x3"] = x["m"] + GATE_REACH

    # feedback clocked gates: pads right of the gate, each with a strap to the far line
    x["x3_pad_p"] = x["m"] + HALF_LI + LI_SPACE + LANDING_HALF
    x["x3_pad_n"] = x["x3_pad_p"] + LANDING_HALF + LI_SPACE + HALF_LI
    x["x4"] = x["x3_pad_n"] + LANDING_HALF + POLY_SPACE
    x["x4_pad"] = x["x4"] + GATE // 2
    x["s2"] = x["x4"] + GATE + GATE_REACH
    x["mm"] = max(x["s2"] + GATE_REACH, x["x4_pad"] + LANDING_HALF + POLY_SPACE)

    # storage inverter, its pad right of the gate and clear of the x4 pad
    x["mm_pad"] = max(x["mm"] + LANDING_HALF, x["x4_pad"] + 2 * LANDING_HALF + POLY_SPACE)
    x["mb"] = max(x["mm"] + GATE + GATE_REACH, x["mm_pad"] + LANDING_HALF + LI_SPACE + HALF_LI)

    # output inverter
    x["so"] = x["mb"] + 2 * COLUMN_TO_EDGE + RULES["diff_space"]
    x["o"] = x["so"] + GATE_REACH
    x["q"] = x["o"] + GATE + GATE_REACH
    x["o_pad"] = x["q"] - HALF_LI - LI_SPACE - LANDING_HALF

    # clock inverter
    x["cd"] = x["q"] + 2 * COLUMN_TO_EDGE + RULES["diff_space"]
    x["c"] = x["cd"] + GATE_REACH
    x["s3"] = x["c"] + GATE + GATE_REACH
    x["right"] = x["s3"] + COLUMN_TO_EDGE + EDGE_MARGIN
    x["width"] = -(-x["right"] // SITES["wgdbl"][0]) * SITES["wgdbl"][0]
    return x


def diffusion(canvas, x, pmos_length):
    """Both device rows of a half."""
    left, right = x["db"] - COLUMN_TO_EDGE, x["mb"] + COLUMN_TO_EDGE
    canvas.rect("diff", left, PDIFF[0], right, PDIFF[1])
    canvas.rect("diff", left, NDIFF_WIDE[0], x["s1"] - COLUMN_TO_EDGE, NDIFF_WIDE[1])
    canvas.rect("diff", x["s1"] - COLUMN_TO_EDGE, NDIFF[0], right, NDIFF[1])
    for low, high, diff in ((x["so"], x["q"], (PDIFF_WIDE, NDIFF_WIDE)), (x["cd"], x["s3"], (PDIFF, NDIFF))):
        for span in diff:
            canvas.rect("diff", low - COLUMN_TO_EDGE, span[0], high + COLUMN_TO_EDGE, span[1])


def full_gate(canvas, x0, ndiff, pdiff):
    canvas.rect("poly", x0, ndiff[0] - ENDCAP, x0 + GATE, pdiff[1] + ENDCAP)


def half(name, pmos_length, upper):
    """One latch bit with its receiver, output and clock inverter, in the lower-half frame."""
    x = columns(pmos_length)
    canvas = Cell(f"{name}_half", x["right"], SITES["unithd"][1])
    row_top = SITES["unithd"][1]
    diffusion(canvas, x, pmos_length)
    nets = {}

    # receiver: a long pull-up over a short pull-down, joined in the band
    canvas.rect("poly", x["d"], 1025, x["d"] + pmos_length, PDIFF[1] + ENDCAP)
    canvas.rect("poly", x["d"], NDIFF_WIDE[0] - ENDCAP, x["d"] + GATE, 1295)
    pin_x = devices.gate_contact_x(x["d"] + pmos_length // 2, x["d"] + LANDING_HALF,
                                   x["d"] + pmos_length - LANDING_HALF)
    _, nets["d"] = pad(canvas, pin_x, PIN)

    # plain gates
    for column in ("x1", "x4", "mm"):
        full_gate(canvas, x[column], NDIFF, PDIFF)
    full_gate(canvas, x["o"], NDIFF_WIDE, PDIFF_WIDE)
    full_gate(canvas, x["c"], NDIFF, PDIFF)

    # clocked gates: pull-up stubs run on across the middle to the other half
    for column in ("x2", "x3"):
        canvas.rect("poly", x[column], HIGH - 135, x[column] + GATE, row_top)
        canvas.rect("poly", x[column], NDIFF[0] - ENDCAP, x[column] + GATE, LOW + 135)

    # gate contacts
    _, nets["x1"] = pad(canvas, x["x1_pad"], HIGH)
    _, gate_n = pad(canvas, x["x2_pad"], HIGH)
    _, gate_p = pad(canvas, x["x2_pad"], LOW)
    _, feedback_p = pad(canvas, x["x3_pad_p"], HIGH)
    bridge, feedback_n = pad(canvas, x["x3_pad_n"], LOW)
    canvas.rect("poly", x["x3"], bridge.y0, bridge.x1, bridge.y1)
    _, nets["x4"] = pad(canvas, x["x4_pad"], HIGH)
    _, nets["mm"] = pad(canvas, x["mm_pad"], MID)
    _, nets["o"] = pad(canvas, x["o_pad"], PIN)
    clock_x = devices.gate_contact_x(x["c"] + GATE // 2, x["cd"] + HALF_LI + LI_SPACE + LANDING_HALF,
                                     x["c"] + GATE + LANDING_HALF - 5)
    _, nets["c"] = pad(canvas, clock_x, PIN)

    # supplies
    for column, pdiff, ndiff in (("s1", PDIFF, NDIFF), ("s2", PDIFF, NDIFF),
                                 ("so", PDIFF_WIDE, NDIFF_WIDE), ("s3", PDIFF, NDIFF)):
        devices.supply_column(canvas, x[column], pdiff, row_top)
        devices.supply_column(canvas, x[column], ndiff, 0)

    # drains joined by straps across the band
    end = RULES["li_licon_enclosure_end"]
    for column, pdiff, ndiff in (("db", PDIFF, NDIFF_WIDE), ("m", PDIFF, NDIFF), ("mb", PDIFF, NDIFF),
                                 ("q", PDIFF_WIDE, NDIFF_WIDE), ("cd", PDIFF, NDIFF)):
        top = devices.drain_column(canvas, x[column], pdiff)
        bottom = devices.drain_column(canvas, x[column], ndiff)
        nets[f"{column}_strap"] = strap(canvas, x[column], bottom[0].y0 - end, top[-1].y1 + end)

    # receiver output to the input stage
    canvas.rect("li1", x["db"] - HALF_LI, HIGH - HALF_LI, x["x1_pad"], HIGH + HALF_LI)

    # feedback clocked gates reach the far line through li1 straps
    strap(canvas, x["x3_pad_p"], LOW - HALF_LI, HIGH + HALF_LI)
    strap(canvas, x["x3_pad_n"], LOW - HALF_LI, HIGH + HALF_LI)

    # storage output to the feedback and output gates
    canvas.rect("li1", x["x4_pad"], HIGH - HALF_LI, x["mb"], HIGH + HALF_LI)
    canvas.rect("li1", x["mb"], PIN - HALF_LI, x["o_pad"], PIN + HALF_LI)

    # met1: gate_n on HIGH, gate_p on LOW, storage node on MID
    beside = RULES["mcon_size"]
    landing_mcon(canvas, gate_n, x["x2_pad"], HIGH + beside)
    landing_mcon(canvas, gate_p, x["x2_pad"], LOW - beside)
    mcon(canvas, x["x3_pad_n"], HIGH)
    mcon(canvas, x["x3_pad_p"], LOW)
    mcon(canvas, x["m"], MID)
    landing_mcon(canvas, nets["mm"], x["mm_pad"] - beside, MID)
    line(canvas, MID, x["m"], x["mm_pad"] - beside)
    if upper:
        landing_mcon(canvas, nets["c"], clock_x, PIN + beside)
        canvas.rect("met1", clock_x - LINE_END, PIN + beside, clock_x + LINE_END, HIGH)
        mcon(canvas, x["cd"], LOW)
        line(canvas, HIGH, x["x2_pad"], clock_x)
        line(canvas, LOW, x["x2_pad"], x["cd"])
    else:
        mcon(canvas, x["cd"], HIGH)
        line(canvas, HIGH, x["x2_pad"], x["cd"])
        line(canvas, LOW, x["x2_pad"], x["x3_pad_p"])

    # nitride openings over the poly contacts
    margin = RULES["npc_licon_enclosure"] + LICON // 2
    canvas.rect("npc", x["x1_pad"] - margin, LOW - margin, x["mm_pad"] + margin, HIGH + margin)
    for centre in (pin_x, x["o_pad"]):
        canvas.rect("npc", centre - margin, PIN - margin, centre + margin, PIN + margin)

    # The clock contact's opening runs to the side edge, where it meets the
    # neighbour's band instead of leaving a gap narrower than the npc spacing.
    canvas.rect("npc", clock_x - margin, PIN - margin, x["width"], PIN + margin)
    return canvas, nets, x


def build(name, pmos_length):
    length = nm(pmos_length)
    lower, lower_nets, x = half(name, length, upper=False)
    upper, upper_nets, _ = half(name, length, upper=True)
    cell = double_height(name, x["width"] // SITES["wgdbl"][0])
    flip = Transform(dy=cell.height, mirror_y=True)
    cell.place(lower, Transform())
    cell.place(upper, flip)

    # antenna areas for the LEF, in um2
    receiver = (length * 420 + GATE * 650) / 1e6
    clock = GATE * 840 / 1e6
    output = (GATE_REACH + COLUMN_TO_EDGE) * 1650 / 1e6
    cell.antenna = {"D0": {"gate": receiver}, "D1": {"gate": receiver}, "GATE": {"gate": clock},
                    "Q0": {"diff": output}, "Q1": {"diff": output}}

    # ports
    cell.port("D0", "input", [lower_nets["d"]])
    cell.port("D1", "input", [upper_nets["d"].transformed(flip)])
    cell.port("GATE", "input", [lower_nets["c"]])
    cell.port("Q0", "output", [lower_nets["q_strap"]])
    cell.port("Q1", "output", [upper_nets["q_strap"].transformed(flip)])
    return cell


LENGTHS = {"wg_dlrx2_1": 1.25}


def cells():
    return {name: build(name, length) for name, length in LENGTHS.items()}
