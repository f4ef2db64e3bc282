"""Row template and receiver layout tests"""

from pathlib import Path

import pytest

from wadegate.cells import rxinv, rxnor2
from wadegate.devices import Sizes
from wadegate.geometry import Cell, Rect
from wadegate.magic import Grid
from wadegate.tech import GRID, LAYERS, SITES, TRACK_PITCH_X, TRACK_PITCH_Y, TRACK_X0, TRACK_Y0, nm
from wadegate.template import EDGE_MARGIN, single_height

# single-height row: layer, GDS layer, y from, y to (um)
ROW_TABLE = [
    ("met1", (68, 20), -0.24, 0.24),
    ("met1", (68, 20), 2.48, 2.96),
    ("li1", (67, 20), -0.085, 0.085),
    ("li1", (67, 20), 2.635, 2.805),
    ("nwell", (64, 20), 1.305, 2.91),
    ("psdm", (94, 20), 1.355, 2.91),
    ("nsdm", (93, 44), -0.19, 1.015),
    ("hvtp", (78, 44), 1.25, 2.72),
    ("areaid_sc", (81, 4), 0.0, 2.72),
]
NWELL_OVERHANG = 0.19
LI1_EDGE_CLEARANCE = 85
NETLISTS = Path(__file__).resolve().parent.parent / "cells"
LIBRARY = {"wg_rxinv_1": rxinv, "wg_rxnor2_1": rxnor2}
SIGNAL_PINS = {rxinv: ["A", "Y"], rxnor2: ["A", "B", "Y"]}

# pull-up lengths of the device-bin table and between them, at the narrowest width and two wider ones
SWEEP_LENGTHS = (0.35, 0.4, 0.45, 0.5, 0.55, 0.75, 1.0, 1.25, 1.5, 2.0)
SWEEP_WIDTHS = (0.42, 0.64, 1.0)


def expected_boxes(width):
    boxes = {}
    for layer, _, low, high in ROW_TABLE:
        left, right = (-nm(NWELL_OVERHANG), width + nm(NWELL_OVERHANG)) if layer == "nwell" else (0, width)
        boxes.setdefault(layer, []).append((left, nm(low), right, nm(high)))
    return boxes


def rail_boxes(cell):
    return {(0, nm(low), cell.width, nm(high)) for layer, _, low, high in ROW_TABLE if layer == "li1"}


def track_points(shape):
    """hd li1 track points covered by a shape, edges included."""
    x0, y0, x1, y1 = shape.box
    first_x = TRACK_X0 + -(-(x0 - TRACK_X0) // TRACK_PITCH_X) * TRACK_PITCH_X
    first_y = TRACK_Y0 + -(-(y0 - TRACK_Y0) // TRACK_PITCH_Y) * TRACK_PITCH_Y
    return [(x, y) for x in range(first_x, x1 + 1, TRACK_PITCH_X)
            for y in range(first_y, y1 + 1, TRACK_PITCH_Y) if shape.contains(x, y)]


def edge_crowders(cell):
    """li1 shapes other than the rails closer to a side edge than the clearance."""
    rails = rail_boxes(cell)
    return [shape for shape in cell.layer_shapes("li1") if shape.box not in rails
            and (shape.box[0] < LI1_EDGE_CLEARANCE or shape.box[2] > cell.width - LI1_EDGE_CLEARANCE)]


def untracked_pins(cell):
    """Signal pins that are not li1 or cover no hd li1 track point."""
    untracked = []
    for port in cell.ports:
        if port.use != "signal":
            continue
        points = [point for shape in port.shapes for point in track_points(shape)]
        if not points or any(shape.layer != "li1" for shape in port.shapes):
            untracked.append(port.name)
    return untracked


def missing_row_shapes(cell):
    """Template layers whose row shapes the cell lost."""
    missing = []
    for layer, boxes in expected_boxes(cell.width).items():
        if not set(boxes) <= {shape.box for shape in cell.layer_shapes(layer)}:
            missing.append(layer)
    return missing


def off_grid(cell):
    shapes = list(cell.shapes) + [shape for port in cell.ports for shape in port.shapes]
    values = [(shape, value) for shape in shapes for value in shape.box]
    values += [(shape, value) for shape in shapes if not isinstance(shape, Rect)
               for point in shape.points for value in point]
    return [shape for shape, value in values if value % GRID]



def geometry_faults(cell):
    """Every geometry check of a receiver cell at once."""
    faults = []
    if cell.width <= 0 or cell.width % SITES["unithd"][0] or (cell.height, cell.site) != (2720, "unithd"):
        faults.append(f"{cell.width} x {cell.height} on {cell.site} is not whole unithd sites")
    faults += [f"pin {name} covers no track point" for name in untracked_pins(cell)]
    faults += [f"off grid: {shape}" for shape in off_grid(cell)]
    faults += [f"li1 near a side edge: {shape.box}" for shape in edge_crowders(cell)]
    faults += [f"template {layer} lost" for layer in missing_row_shapes(cell)]
    if cell.layer_shapes("tap"):
        faults.append("holds a tap")
    return faults


def gate_regions(mask):
    """Connected regions of a gate mask, each as a list of (row, column) cells."""
    seen = set()
    regions = []
    for start in zip(*mask.nonzero()):
        if start in seen:
            continue
        seen.add(start)
        region, queue = [], [start]
        while queue:
            row, col = queue.pop()
            region.append((row, col))
            for near in ((row - 1, col), (row + 1, col), (row, col - 1), (row, col + 1)):
                inside = 0 <= near[0] < mask.shape[0] and 0 <= near[1] < mask.shape[1]
                if inside and mask[near] and near not in seen:
                    seen.add(near)
                    queue.append(near)
        regions.append(region)
    return regions


def drawn_devices(cell):
    """(model, w, l) in um of every gate, from diffusion under poly and the implants over it."""
    grid = Grid(cell.shapes)
    mask = {layer: grid.mask(cell.layer_shapes(layer)) for layer in ("diff", "poly", "psdm", "hvtp")}
    devices = []
    for region in gate_regions(mask["diff"] & mask["poly"]):
        rows, cols = [row for row, _ in region], [col for _, col in region]
        assert len(region) == (max(rows) - min(rows) + 1) * (max(cols) - min(cols) + 1), "gate is not a rectangle"
        x0, x1 = grid.xs[min(cols)], grid.xs[max(cols) + 1]
        y0, y1 = grid.ys[min(rows)], grid.ys[max(rows) + 1]
        if not mask["psdm"][region[0]]:
            model = "sky130_fd_pr__nfet_01v8"
        elif mask["hvtp"][region[0]]:
            model = "sky130_fd_pr__pfet_01v8_hvt"
        else:
            model = "sky130_fd_pr__pfet_01v8"

        # every gate runs vertically, so the channel length lies along x
        devices.append((model, round(float(y1 - y0)) / 1000, round(float(x1 - x0)) / 1000))
    return sorted(devices)


def netlist_devices(path):
    """(model, w, l) in um of every transistor of a hand netlist."""
    devices = []
    for line in path.read_text().splitlines():
        if line[:1] in ("X", "x"):
            fields = line.split()
            values = dict(field.lower().split("=") for field in fields if "=" in field)
            model = [field for field in fields if "=" not in field][-1]
            devices.append((model, float(values["w"]), float(values["l"])))
    return sorted(devices)


# the library's cells, the plan's first pull-up size, and the sweep
VARIANTS = {
    "wg_rxinv_1": (rxinv, rxinv.SIZES["wg_rxinv_1"]),
    "wg_rxinv_long": (rxinv, Sizes(nmos_width=0.65, pmos_width=0.64, pmos_length=1.0)),
    "wg_rxnor2_1": (rxnor2, rxnor2.SIZES["wg_rxnor2_1"]),
}
for family, stem in ((rxinv, "wg_rxinv"), (rxnor2, "wg_rxnor2")):
    for width in SWEEP_WIDTHS:
        for length in SWEEP_LENGTHS:
            sizes = Sizes(nmos_width=0.65, pmos_width=width, pmos_length=length)
            VARIANTS[f"{stem}_w{width}_l{length}"] = (family, sizes)


@pytest.fixture(scope="module", params=sorted(VARIANTS))
def receiver(request):
    family, sizes = VARIANTS[request.param]
    return family.build(request.param, sizes)


# row table


def test_table_layers_match_the_layer_map():
    for layer, gds, _, _ in ROW_TABLE:
        assert LAYERS[layer] == gds, layer


@pytest.mark.parametrize("sites", [1, 2, 4, 7])
def test_single_height_edges(sites):
    cell = single_height("wg_row", sites)
    assert (cell.width, cell.height, cell.site) == (sites * 460, 2720, "unithd")

    for layer, boxes in expected_boxes(cell.width).items():
        drawn = sorted(shape.box for shape in cell.layer_shapes(layer))
        assert drawn == sorted(boxes), layer


@pytest.mark.parametrize("sites", [1, 3])
def test_single_height_supply_ports(sites):
    cell = single_height("wg_row", sites)
    expected = {"VGND": ("ground", (0, -240, cell.width, 240)), "VPWR": ("power", (0, 2480, cell.width, 2960))}
    for name, (use, box) in expected.items():
        port = cell.port_named(name)
        assert (port.direction, port.use, port.abutment) == ("inout", use, True), name
        assert [(shape.layer, shape.box) for shape in port.shapes] == [("met1", box)], name


def test_single_height_has_no_tap():
    for sites in (1, 2, 5):
        assert single_height("wg_row", sites).layer_shapes("tap") == []


def test_single_height_rail_contacts_stay_inside():
    cell = single_height("wg_row", 3)
    for shape in cell.layer_shapes("mcon"):
        assert 0 <= shape.x0 and shape.x1 <= cell.width
        assert shape.box[1:4:2] in ((-85, 85), (2635, 2805))


# receiver cells

def test_receiver_width_is_whole_sites(receiver):
    assert receiver.width > 0 and receiver.width % SITES["unithd"][0] == 0
    assert (receiver.height, receiver.site) == (2720, "unithd")


def test_receiver_signal_pins_cover_a_track(receiver):
    family, _ = VARIANTS[receiver.name]
    signals = [port for port in receiver.ports if port.use == "signal"]
    assert sorted(port.name for port in signals) == SIGNAL_PINS[family]
    for port in signals:
        points = [point for shape in port.shapes for point in track_points(shape)]
        print(f"{port.name}: {len(points)} track points, first {points[:1]}")
    assert untracked_pins(receiver) == []


def test_receiver_is_on_grid(receiver):
    assert off_grid(receiver) == []


def test_receiver_li1_clears_side_edges(receiver):
    assert edge_crowders(receiver) == []
    assert len(receiver.layer_shapes("li1")) > len(rail_boxes(receiver))


def test_receiver_keeps_template_row(receiver):
    assert missing_row_shapes(receiver) == []
    assert receiver.layer_shapes("tap") == []


@pytest.mark.parametrize("family", [rxinv, rxnor2], ids=["rxinv", "rxnor2"])
@pytest.mark.parametrize("width", [0.42, 1.0])
def test_every_pullup_length_draws(family, width):
    lengths = range(350, 2001, 5)
    for length in lengths:
        sizes = Sizes(nmos_width=0.65, pmos_width=width, pmos_length=length / 1000)
        cell = family.build(f"wg_sweep_l{length}", sizes)
        assert geometry_faults(cell) == [], f"W {width} um, L {length / 1000} um"
    print(f"{family.__name__} W {width} um: {len(lengths)} lengths from 0.35 to 2.0 um drawn and checked")


@pytest.mark.parametrize("name", sorted(LIBRARY))
def test_receiver_is_as_narrow_as_its_devices_allow(name):
    cell = LIBRARY[name].cells()[name]
    diffusion = cell.layer_shapes("diff")
    span = max(shape.x1 for shape in diffusion) - min(shape.x0 for shape in diffusion)
    print(f"{name}: {cell.width / 1000} um wide, diffusion {span / 1000} um")
    assert span + 2 * EDGE_MARGIN > cell.width - SITES["unithd"][0]


# hand netlists against the drawn devices

@pytest.mark.parametrize("name", sorted(LIBRARY))
def test_drawn_devices_match_hand_netlist(name):
    family = LIBRARY[name]
    drawn = drawn_devices(family.cells()[name])
    folder = family.__name__.rsplit(".", 1)[1]
    wanted = netlist_devices(NETLISTS / folder / f"{name}.spice")
    for device in drawn:
        print(f"{name}: drawn {device}")
    assert wanted and drawn == wanted


def test_device_check_sees_plain_pullup():
    cell = rxinv.cells()["wg_rxinv_1"]
    cell.shapes = [shape for shape in cell.shapes if shape.layer != "hvtp"]
    assert drawn_devices(cell) == [("sky130_fd_pr__nfet_01v8", 0.42, 0.15),
                                   ("sky130_fd_pr__nfet_01v8", 0.65, 0.15),
                                   ("sky130_fd_pr__nfet_01v8", 0.65, 0.15),
                                   ("sky130_fd_pr__pfet_01v8", 0.42, 0.15),
                                   ("sky130_fd_pr__pfet_01v8", 0.42, 1.25),
                                   ("sky130_fd_pr__pfet_01v8", 1.0, 0.15)]


def test_every_check_fails_a_bad_cell():
    cell = rxinv.cells()["wg_rxinv_1"]
    cell.width += 5
    cell.ports = [port for port in cell.ports if port.name != "A"]
    cell.port("A", "input", [Rect("li1", 1800, 1075, 1840, 1245)])
    faults = geometry_faults(cell)
    assert any("whole unithd sites" in fault for fault in faults)
    assert any("pin A" in fault for fault in faults)
    assert any("li1 near a side edge" in fault for fault in faults)
    assert any("template" in fault for fault in faults)


# the checks above catch a case just past each limit

def test_track_check_sees_one_step_short():
    assert track_points(Rect("li1", 235, 175, 405, 345)) == []
    assert track_points(Rect("li1", 230, 170, 400, 340)) == [(230, 170)]
    assert track_points(Rect("li1", 60, 0, 230, 170)) == [(230, 170)]
    assert track_points(Rect("li1", 60, 0, 225, 165)) == []


def test_edge_check_sees_one_step_close():
    cell = single_height("wg_row", 2)
    cell.rect("li1", 85, 500, 255, 900)
    cell.rect("li1", 665, 500, 835, 900)
    assert edge_crowders(cell) == []
    left = cell.rect("li1", 80, 1000, 250, 1400)
    right = cell.rect("li1", 670, 1000, 840, 1400)
    assert edge_crowders(cell) == [left, right]


def test_grid_check_sees_off_grid_value():
    cell = Cell("wg_test", 460, 2720)
    cell.rect("li1", 0, 0, 170, 170)
    assert off_grid(cell) == []

    # Rect refuses off-grid values, so plant one behind its back.
    stray = Rect("li1", 0, 0, 170, 170)
    object.__setattr__(stray, "x1", 172)
    cell.shapes.append(stray)
    assert off_grid(cell) == [stray]
