"""Geometry core tests"""

import pytest

from wadegate.geometry import Cell, Polygon, Port, Rect, Transform
from wadegate.tech import nm

L_SHAPE = ((0, 0), (1000, 0), (1000, 400), (400, 400), (400, 1000), (0, 1000))


# refused shapes

@pytest.mark.parametrize("box", [(0, 0, 172, 170), (3, 0, 170, 170), (0, 0, 170, 171), (0.0, 0, 170, 170)])
def test_off_grid_rect_is_refused(box):
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        Rect("li1", *box)


def test_off_grid_micrometres_are_refused():
    assert nm(0.17) == 170
    with pytest.raises(ValueError, match="0.172 um is off the 5 nm grid"):
        nm(0.172)


@pytest.mark.parametrize("box", [(0, 0, 0, 170), (0, 0, 170, 0), (170, 0, 0, 170), (0, 170, 170, 0)])
def test_empty_rect_is_refused(box):
    with pytest.raises(ValueError, match="empty rectangle on li1"):
        Rect("li1", *box)


def test_unknown_layer_is_refused():
    with pytest.raises(ValueError, match="unknown layer 'metal9'"):
        Rect("metal9", 0, 0, 170, 170)
    with pytest.raises(ValueError, match="unknown layer 'metal9'"):
        Polygon("metal9", L_SHAPE)


def test_non_manhattan_polygon_is_refused():
    with pytest.raises(ValueError, match="not Manhattan"):
        Polygon("li1", ((0, 0), (500, 0), (500, 500), (100, 600)))


def test_off_grid_polygon_is_refused():
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        Polygon("li1", ((0, 0), (502, 0), (502, 500), (0, 500)))


def test_short_polygon_is_refused():
    with pytest.raises(ValueError, match="fewer than four points"):
        Polygon("li1", ((0, 0), (500, 0), (500, 500)))


def test_cell_refuses_what_is_not_a_shape():
    cell = Cell("wg_test", 460, 2720)
    with pytest.raises(TypeError, match="not a shape"):
        cell.add((0, 0, 170, 170))


# transforms

def test_shift_moves_rect():
    moved = Rect("li1", 100, 200, 300, 500).transformed(Transform(dx=460, dy=-340))
    assert moved == Rect("li1", 560, -140, 760, 160)


def test_mirror_x_flips_rect_about_y_axis():
    moved = Rect("li1", 100, 200, 300, 500).transformed(Transform(mirror_x=True))
    assert moved.box == (-300, 200, -100, 500)


def test_mirror_y_flips_rect_about_x_axis():
    moved = Rect("li1", 100, 200, 300, 500).transformed(Transform(mirror_y=True))
    assert moved.box == (100, -500, 300, -200)


def test_mirror_then_shift_rect():
    # The mirror applies before the shift, as when a cell is flipped into a row.
    moved = Rect("met1", 0, -240, 920, 240).transformed(Transform(dy=2720, mirror_y=True))
    assert moved.box == (0, 2480, 920, 2960)
    moved = Rect("li1", 100, 200, 300, 500).transformed(Transform(dx=920, mirror_x=True))
    assert moved.box == (620, 200, 820, 500)


def test_transforms_move_polygon():
    polygon = Polygon("li1", L_SHAPE)

    shifted = polygon.transformed(Transform(dx=100, dy=200))
    assert shifted.box == (100, 200, 1100, 1200)
    assert shifted.contains(1000, 300) and not shifted.contains(1000, 1000)

    mirrored = polygon.transformed(Transform(mirror_x=True))
    assert mirrored.box == (-1000, 0, 0, 1000)
    assert mirrored.contains(-800, 200) and not mirrored.contains(-800, 800)

    flipped = polygon.transformed(Transform(dy=1000, mirror_y=True))
    assert flipped.box == (0, 0, 1000, 1000)
    assert flipped.contains(800, 800) and not flipped.contains(800, 200)


def test_cell_place_copies_transformed_shapes():
    part = Cell("wg_part", 460, 2720)
    part.rect("li1", 100, 200, 300, 500)
    part.add(Polygon("met1", L_SHAPE))
    whole = Cell("wg_whole", 920, 2720)
    whole.place(part, Transform(dx=920, mirror_x=True))
    assert [shape.box for shape in whole.shapes] == [(620, 200, 820, 500), (-80, 0, 920, 1000)]
    assert len(part.shapes) == 2


# polygon contains

@pytest.mark.parametrize("point", [(200, 200), (800, 200), (200, 800), (395, 995), (995, 395)])
def test_l_shape_contains_inside(point):
    assert Polygon("li1", L_SHAPE).contains(*point)


@pytest.mark.parametrize("point", [(800, 800), (405, 405), (1200, 200), (200, 1200), (-10, 500), (500, -10)])
def test_l_shape_excludes_outside(point):
    assert not Polygon("li1", L_SHAPE).contains(*point)


def test_rect_contains_its_edges():
    rect = Rect("li1", 0, 0, 170, 170)
    assert rect.contains(0, 0) and rect.contains(170, 85)
    assert not rect.contains(175, 85)


# ports

def test_duplicate_port_name_is_refused():
    cell = Cell("wg_test", 460, 2720)
    cell.port("A", "input", [Rect("li1", 100, 100, 270, 270)])
    with pytest.raises(ValueError, match="port A given twice"):
        cell.port("A", "output", [Rect("li1", 100, 500, 270, 670)])
    assert [port.name for port in cell.ports] == ["A"]
    assert len(cell.shapes) == 1


def test_unknown_port_direction_is_refused():
    cell = Cell("wg_test", 460, 2720)
    with pytest.raises(ValueError, match="port A: unknown direction 'sideways'"):
        cell.port("A", "sideways", [Rect("li1", 100, 100, 270, 270)])
    assert cell.ports == [] and cell.shapes == []
    with pytest.raises(ValueError, match="unknown direction"):
        Port("Y", "out")


def test_unknown_port_use_is_refused():
    with pytest.raises(ValueError, match="port VDD: unknown use 'supply'"):
        Port("VDD", "inout", use="supply")


def test_port_shapes_join_the_cell_but_wells_do_not():
    cell = Cell("wg_test", 460, 2720)
    pin = Rect("li1", 100, 100, 270, 270)
    well = Rect("pwell", 100, -85, 270, 85)
    cell.port("A", "input", [pin])
    cell.port("VNB", "inout", [well], use="ground")
    assert cell.shapes == [pin]
    assert cell.port_named("VNB").shapes == [well]
    with pytest.raises(KeyError, match="no port Z"):
        cell.port_named("Z")
