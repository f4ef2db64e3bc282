"""Row template and receiver inverter layout tests"""

import pytest

from wadegate.cells import rxinv
from wadegate.geometry import Cell, Rect
from wadegate.tech import GRID, LAYERS, SITES, TRACK_PITCH_X, TRACK_PITCH_Y, TRACK_X0, TRACK_Y0, nm
from wadegate.template import single_height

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


def off_grid(cell):
    shapes = list(cell.shapes) + [shape for port in cell.ports for shape in port.shapes]
    values = [(shape, value) for shape in shapes for value in shape.box]
    values += [(shape, value) for shape in shapes if not isinstance(shape, Rect)
               for point in shape.points for value in point]
    return [shape for shape, value in values if value % GRID]


# the library's inverter and the generator at the plan's first pull-up size
VARIANTS = {
    "wg_rxinv_1": rxinv.SIZES["wg_rxinv_1"],
    "wg_rxinv_long": rxinv.Sizes(nmos_width=0.65, pmos_width=0.64, pmos_length=1.0),
}


@pytest.fixture(scope="module", params=sorted(VARIANTS))
def inverter(request):
    return rxinv.build(request.param, VARIANTS[request.param])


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


# receiver inverter

def test_inverter_width_is_whole_sites(inverter):
    assert inverter.width > 0 and inverter.width % SITES["unithd"][0] == 0
    assert (inverter.height, inverter.site) == (2720, "unithd")


def test_inverter_signal_pins_cover_a_track(inverter):
    signals = [port for port in inverter.ports if port.use == "signal"]
    assert sorted(port.name for port in signals) == ["A", "Y"]
    for port in signals:
        for shape in port.shapes:
            assert shape.layer == "li1", port.name
        points = [point for shape in port.shapes for point in track_points(shape)]
        print(f"{port.name}: {len(points)} track points, first {points[:1]}")
        assert points, f"pin {port.name} covers no hd li1 track point"


def test_inverter_is_on_grid(inverter):
    assert off_grid(inverter) == []


def test_inverter_li1_clears_side_edges(inverter):
    assert edge_crowders(inverter) == []
    assert len(inverter.layer_shapes("li1")) > len(rail_boxes(inverter))


def test_inverter_keeps_template_row(inverter):
    for layer, boxes in expected_boxes(inverter.width).items():
        drawn = {shape.box for shape in inverter.layer_shapes(layer)}
        assert set(boxes) <= drawn, layer
    assert inverter.layer_shapes("tap") == []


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
