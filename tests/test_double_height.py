"""Double-height template tests"""

from collections import Counter

import pytest

from wadegate.geometry import Cell, Rect, Transform
from wadegate.magic import Grid
from wadegate.tech import GRID, LAYERS, SITES, nm
from wadegate.template import double_height, single_height

HEIGHT = 5440
MIDDLE = 2720
NWELL_OVERHANG = 190

# double-height row: layer, GDS layer, y from, y to (um)
DOUBLE_TABLE = [
    ("met1", (68, 20), -0.24, 0.24),
    ("met1", (68, 20), 5.20, 5.68),
    ("met1", (68, 20), 2.48, 2.96),
    ("nwell", (64, 20), 1.305, 4.135),
    ("psdm", (94, 20), 1.355, 4.085),
    ("nsdm", (93, 44), -0.19, 1.015),
    ("nsdm", (93, 44), 4.425, 5.63),
    ("hvtp", (78, 44), 1.25, 4.19),
    ("areaid_sc", (81, 4), 0.0, 5.44),
]

# li1 rails are the single-height ones, mirrored for the top rail
LI1_RAILS = [(-0.085, 0.085), (2.635, 2.805), (5.355, 5.525)]
RAIL_LAYERS = ("met1", "li1")
ROW_LAYERS = ("met1", "li1", "nwell", "psdm", "nsdm", "hvtp", "areaid_sc")
TEMPLATE_LAYERS = {"met1", "li1", "mcon", "nwell", "psdm", "nsdm", "hvtp", "areaid_sc"}
FAR = 10**6


def expected_boxes(width):
    boxes = {}
    for layer, _, low, high in DOUBLE_TABLE:
        left, right = (-NWELL_OVERHANG, width + NWELL_OVERHANG) if layer == "nwell" else (0, width)
        boxes.setdefault(layer, []).append((left, nm(low), right, nm(high)))
    boxes["li1"] = [(0, nm(low), width, nm(high)) for low, high in LI1_RAILS]
    return boxes


def flip_about_middle():
    return Transform(mirror_y=True, dy=HEIGHT)


def placed(cell, transform):
    """A copy of a cell's shapes put down with a transform."""
    copy = Cell(cell.name, cell.width, cell.height, cell.site)
    copy.place(cell, transform)
    return copy


def moved(cell, layer, y0, step):
    """A copy of a cell with the shape on layer starting at y0 moved up by step, ports included."""
    def shift(shape):
        if shape.layer == layer and shape.y0 == y0:
            return Rect(layer, shape.x0, shape.y0 + step, shape.x1, shape.y1 + step)
        return shape

    copy = Cell(cell.name, cell.width, cell.height, cell.site)
    copy.shapes = [shift(shape) for shape in cell.shapes]
    for port in cell.ports:
        copy.port(port.name, port.direction, [shift(shape) for shape in port.shapes], port.use, port.abutment)
    assert copy.shapes != cell.shapes, f"no {layer} shape starts at y = {y0}"
    return copy


def clipped(shapes, low, high):
    """Shapes cut to the band low <= y <= high."""
    kept = []
    for shape in shapes:
        y0, y1 = max(shape.y0, low), min(shape.y1, high)
        if y1 > y0:
            kept.append(Rect(shape.layer, shape.x0, y0, shape.x1, y1))
    return kept


def layer_differences(first, second):
    """Layers whose drawn area differs between two shape lists."""
    grid = Grid(first + second)
    differ = []
    for layer in sorted({shape.layer for shape in first + second}):
        one = grid.mask([shape for shape in first if shape.layer == layer])
        other = grid.mask([shape for shape in second if shape.layer == layer])
        if not (one == other).all():
            differ.append(layer)
    return differ


def asymmetric_layers(cell):
    """Layers that do not map onto themselves when the cell is flipped about its middle."""
    drawn = Counter((shape.layer, shape.box) for shape in cell.shapes)
    flipped = Counter((shape.layer, shape.transformed(flip_about_middle()).box) for shape in cell.shapes)
    return sorted({layer for layer, _ in (drawn - flipped) + (flipped - drawn)})


# seams between placed cells

def spans(shape, axis):
    """A shape's span along a seam line and across it (axis x: a vertical seam)."""
    if axis == "x":
        return (shape.y0, shape.y1), (shape.x0, shape.x1)
    return (shape.x0, shape.x1), (shape.y0, shape.y1)


def merged(intervals):
    out = []
    for low, high in sorted(intervals):
        if out and low <= out[-1][1]:
            out[-1] = (out[-1][0], max(out[-1][1], high))
        else:
            out.append((low, high))
    return out


def profile(cell, layer, axis, at, side):
    """What a layer covers of the line just before (side -1) or just after (side 1) a seam."""
    covered = []
    for shape in cell.layer_shapes(layer):
        along, (low, high) = spans(shape, axis)
        if (low < at <= high) if side < 0 else (low <= at < high):
            covered.append(along)
    return merged(covered)


def overlap_area(first, second):
    width = min(first.x1, second.x1) - max(first.x0, second.x0)
    height = min(first.y1, second.y1) - max(first.y0, second.y0)
    return width * height if width > 0 and height > 0 else 0


def seam_faults(first, second, axis, at):
    """Faults where cell first (left or below) meets cell second along x = at or y = at."""
    faults = []

    # check every row layer runs on across the seam
    for layer in ROW_LAYERS:
        before = profile(first, layer, axis, at, -1)
        after = profile(second, layer, axis, at, 1)
        if before != after:
            faults.append(f"{layer} does not meet across {axis} = {at}: {before} against {after}")

    # check shared rails are centred on the seam
    for cell in (first, second):
        for layer in RAIL_LAYERS:
            for shape in cell.layer_shapes(layer):
                _, (low, high) = spans(shape, axis)
                if low < at < high and low + high != 2 * at:
                    faults.append(f"{layer} rail {shape.box} is off centre on {axis} = {at}")

    # check no p implant lands on n implant
    shapes = first.shapes + second.shapes
    for p_implant in [shape for shape in shapes if shape.layer == "psdm"]:
        for n_implant in [shape for shape in shapes if shape.layer == "nsdm"]:
            if overlap_area(p_implant, n_implant):
                faults.append(f"psdm {p_implant.box} overlaps nsdm {n_implant.box}")

    # check the cells do not overlap
    for one in first.layer_shapes("areaid_sc"):
        for other in second.layer_shapes("areaid_sc"):
            if overlap_area(one, other):
                faults.append(f"cells overlap: {one.box} and {other.box}")

    # check wells that reach a side seam overlap across it
    if axis == "x":
        wells = [(one, other) for one in first.layer_shapes("nwell") for other in second.layer_shapes("nwell")]
        reaching = profile(first, "nwell", axis, at, -1) or profile(second, "nwell", axis, at, 1)
        if reaching and not any(overlap_area(one, other) for one, other in wells):
            faults.append(f"nwells do not overlap across x = {at}")
    return faults


def kit_rows(sites, dx):
    """Single-height template cells on a unithd row and the flipped row above, as kit cells sit."""
    row = single_height("wg_kit_row", sites)
    pair = Cell("wg_kit_rows", row.width, HEIGHT, "unithd")
    pair.place(row, Transform(dx=dx))
    pair.place(row, Transform(mirror_y=True, dx=dx, dy=2 * MIDDLE))
    return pair


def placements(cell):
    """Every neighbour of a double-height cell on a row pair: name, first, second, axis, seam."""
    width = cell.width
    kit_sites = 2
    kit_width = kit_sites * SITES["unithd"][0]
    return [
        ("beside itself", placed(cell, Transform()), placed(cell, Transform(dx=width)), "x", width),
        ("beside its mirror image", placed(cell, Transform()),
         placed(cell, Transform(mirror_x=True, dx=2 * width)), "x", width),
        ("mirror image beside it", placed(cell, Transform(mirror_x=True, dx=width)),
         placed(cell, Transform(dx=width)), "x", width),
        ("MX copy above", placed(cell, Transform()),
         placed(cell, Transform(mirror_y=True, dy=2 * HEIGHT)), "y", HEIGHT),
        ("MX copy below", placed(cell, Transform(mirror_y=True)), placed(cell, Transform()), "y", 0),
        ("unithd rows on the right", placed(cell, Transform()), kit_rows(kit_sites, width), "x", width),
        ("unithd rows on the left", kit_rows(kit_sites, -kit_width), placed(cell, Transform()), "x", 0),
    ]


def placement_faults(cell):
    faults = []
    for name, first, second, axis, at in placements(cell):
        faults += [f"{name}: {fault}" for fault in seam_faults(first, second, axis, at)]
    return faults


# row table

def test_table_layers_match_the_layer_map():
    for layer, gds, _, _ in DOUBLE_TABLE:
        assert LAYERS[layer] == gds, layer


@pytest.mark.parametrize("sites", [1, 2, 4, 7])
def test_double_height_edges(sites):
    cell = double_height("wg_dbl", sites)
    assert (cell.width, cell.height, cell.site) == (sites * 460, 5440, "wgdbl")
    assert cell.width % SITES["wgdbl"][0] == 0 and SITES["wgdbl"][1] == cell.height
    assert {shape.layer for shape in cell.shapes} == TEMPLATE_LAYERS

    for layer, boxes in expected_boxes(cell.width).items():
        drawn = sorted(shape.box for shape in cell.layer_shapes(layer))
        print(f"{sites} sites, {layer}: {drawn}")
        assert drawn == sorted(boxes), layer


@pytest.mark.parametrize("sites", [0, -1, 1.5, "2", None])
def test_double_height_refuses_bad_site_count(sites):
    with pytest.raises((ValueError, TypeError)) as caught:
        double_height("wg_dbl", sites)
    print(f"{sites!r}: {caught.value}")


@pytest.mark.parametrize("sites", [1, 3])
def test_double_height_supply_ports(sites):
    cell = double_height("wg_dbl", sites)
    width = cell.width
    expected = {
        "VGND": ("ground", True, [("met1", (0, -240, width, 240)), ("met1", (0, 5200, width, 5680))]),
        "VPWR": ("power", True, [("met1", (0, 2480, width, 2960))]),
        "VPB": ("power", False, [("nwell", (-190, 1305, width + 190, 4135))]),
        "VNB": ("ground", False, [("pwell", (145, -85, 315, 85))]),
    }
    assert sorted(port.name for port in cell.ports) == sorted(expected)
    for name, (use, abutment, shapes) in expected.items():
        port = cell.port_named(name)
        assert (port.direction, port.use, port.abutment) == ("inout", use, abutment), name
        assert sorted((shape.layer, shape.box) for shape in port.shapes) == shapes, name


def test_double_height_vnb_matches_single_height():
    double, single = double_height("wg_dbl", 2), single_height("wg_row", 2)
    assert double.port_named("VNB") == single.port_named("VNB")


def test_double_height_has_no_tap():
    for sites in (1, 2, 5):
        assert double_height("wg_dbl", sites).layer_shapes("tap") == []


@pytest.mark.parametrize("sites", [1, 3])
def test_double_height_rail_contacts_stay_inside(sites):
    cell = double_height("wg_dbl", sites)
    rails = {layer: cell.layer_shapes(layer) for layer in RAIL_LAYERS}
    per_rail = Counter()
    for shape in cell.layer_shapes("mcon"):
        assert 0 <= shape.x0 and shape.x1 <= cell.width, shape
        assert shape.box[1:4:2] in ((-85, 85), (2635, 2805), (5355, 5525)), shape
        for layer in RAIL_LAYERS:
            assert any(rail.x0 <= shape.x0 and shape.x1 <= rail.x1 and rail.y0 <= shape.y0 and shape.y1 <= rail.y1
                       for rail in rails[layer]), (layer, shape)
        per_rail[shape.y0] += 1
    print(f"{sites} sites: rail contacts {dict(per_rail)}")
    assert per_rail == {-85: sites, 2635: sites, 5355: sites}


# symmetry and halves

@pytest.mark.parametrize("sites", [1, 2, 5])
def test_double_height_is_symmetric_about_its_middle(sites):
    cell = double_height("wg_dbl", sites)
    assert asymmetric_layers(cell) == []

    # rails and wells of the supply ports map onto themselves
    for name in ("VGND", "VPWR", "VPB"):
        boxes = sorted(shape.box for shape in cell.port_named(name).shapes)
        flipped = sorted(shape.transformed(flip_about_middle()).box for shape in cell.port_named(name).shapes)
        assert boxes == flipped, name


def test_symmetry_check_sees_one_step():
    cell = moved(double_height("wg_dbl", 2), "psdm", 1355, GRID)
    assert asymmetric_layers(cell) == ["psdm"]


@pytest.mark.parametrize("sites", [1, 2, 5])
def test_lower_half_is_the_single_height_row(sites):
    double, single = double_height("wg_dbl", sites), single_height("wg_row", sites)
    lower = clipped(double.shapes, -FAR, MIDDLE)
    row = clipped(single.shapes, -FAR, MIDDLE)
    assert {shape.layer for shape in lower} == {shape.layer for shape in row}
    assert layer_differences(lower, row) == []


@pytest.mark.parametrize("sites", [1, 2, 5])
def test_upper_half_is_the_flipped_single_height_row(sites):
    double, single = double_height("wg_dbl", sites), single_height("wg_row", sites)
    upper = clipped(double.shapes, MIDDLE, FAR)
    row = clipped([shape.transformed(flip_about_middle()) for shape in single.shapes], MIDDLE, FAR)
    assert {shape.layer for shape in upper} == {shape.layer for shape in row}
    assert layer_differences(upper, row) == []


def test_half_check_sees_one_step():
    double, single = double_height("wg_dbl", 2), single_height("wg_row", 2)
    shifted = moved(double, "hvtp", 1250, GRID)
    assert layer_differences(clipped(shifted.shapes, -FAR, MIDDLE), clipped(single.shapes, -FAR, MIDDLE)) == ["hvtp"]


# abutment

@pytest.mark.parametrize("sites", [1, 2, 3])
def test_double_height_abuts_every_neighbour(sites):
    cell = double_height("wg_dbl", sites)
    for name, first, second, axis, at in placements(cell):
        faults = seam_faults(first, second, axis, at)
        print(f"{sites} sites, {name} ({axis} = {at}): {len(faults)} faults")
        assert faults == [], name


def test_side_seams_merge_the_wells():
    cell = double_height("wg_dbl", 2)
    left, right = placed(cell, Transform()), placed(cell, Transform(dx=cell.width))
    assert profile(left, "nwell", "x", cell.width, 1) == [(1305, 4135)]
    assert profile(right, "nwell", "x", cell.width, -1) == [(1305, 4135)]
    assert overlap_area(left.layer_shapes("nwell")[0], right.layer_shapes("nwell")[0]) == 2 * NWELL_OVERHANG * 2830


# Each rail moved by one grid step shows up at the seam where its row convention is shared.
MOVED_RAILS = [
    ("bottom VGND", -240, "MX copy below", "off centre"),
    ("bottom VGND", -240, "unithd rows on the right", "met1 does not meet"),
    ("VPWR", 2480, "unithd rows on the left", "met1 does not meet"),
    ("top VGND", 5200, "MX copy above", "off centre"),
    ("top VGND", 5200, "unithd rows on the right", "met1 does not meet"),
]


@pytest.mark.parametrize("rail, y0, placement, message", MOVED_RAILS)
def test_abutment_check_sees_a_rail_one_step_off(rail, y0, placement, message):
    cell = moved(double_height("wg_dbl", 2), "met1", y0, GRID)
    seams = {name: (first, second, axis, at) for name, first, second, axis, at in placements(cell)}
    faults = seam_faults(*seams[placement])
    print(f"{rail} up {GRID} nm, {placement}: {faults}")
    assert any(message in fault for fault in faults)
    assert any(placement in fault for fault in placement_faults(cell))


def test_abutment_check_sees_top_rail_one_step_off_under_its_mx_copy():
    cell = moved(double_height("wg_dbl", 1), "met1", 5200, GRID)
    below = placed(cell, Transform())
    above = placed(cell, Transform(mirror_y=True, dy=2 * HEIGHT))
    assert seam_faults(below, above, "y", HEIGHT) == [
        f"met1 rail {(0, 5205, 460, 5685)} is off centre on y = {HEIGHT}",
        f"met1 rail {(0, 5195, 460, 5675)} is off centre on y = {HEIGHT}",
    ]


def test_abutment_check_sees_a_one_step_gap():
    cell = double_height("wg_dbl", 1)
    left, right = placed(cell, Transform()), placed(cell, Transform(dx=cell.width + GRID))
    faults = seam_faults(left, right, "x", cell.width)
    assert faults and all("does not meet" in fault for fault in faults)

    # the nwell overhang bridges a gap this small
    assert len(faults) == len(ROW_LAYERS) - 1


def test_abutment_check_sees_implants_one_step_into_each_other():
    cell = double_height("wg_dbl", 1)
    neighbour = moved(kit_rows(1, cell.width), "psdm", 1355, -(1355 - 1015) - GRID)
    faults = seam_faults(placed(cell, Transform()), neighbour, "x", cell.width)
    assert any("psdm (460, 1010, 920, 2565) overlaps nsdm" in fault for fault in faults)

    # touching is fine
    neighbour = moved(kit_rows(1, cell.width), "psdm", 1355, -(1355 - 1015))
    faults = seam_faults(placed(cell, Transform()), neighbour, "x", cell.width)
    assert not any("overlaps nsdm" in fault for fault in faults)


def test_abutment_check_sees_wells_stopping_at_the_edge():
    cell = double_height("wg_dbl", 1)
    trimmed = Cell(cell.name, cell.width, cell.height, cell.site)
    trimmed.shapes = [Rect("nwell", 0, shape.y0, cell.width, shape.y1) if shape.layer == "nwell" else shape
                      for shape in cell.shapes]
    faults = seam_faults(placed(trimmed, Transform()), placed(trimmed, Transform(dx=cell.width)), "x", cell.width)
    assert faults == [f"nwells do not overlap across x = {cell.width}"]


def test_abutment_check_sees_overlapping_cells():
    cell = double_height("wg_dbl", 2)
    faults = seam_faults(placed(cell, Transform()), placed(cell, Transform(dx=cell.width - GRID)), "x", cell.width)
    assert any(fault.startswith("cells overlap") for fault in faults)
