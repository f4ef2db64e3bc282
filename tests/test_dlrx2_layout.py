"""Two-bit receiver latch layout tests"""

from pathlib import Path

import pytest

from test_double_height import expected_boxes
from test_template import drawn_devices, netlist_devices, off_grid, track_points
from wadegate.cells import dlrx2
from wadegate.geometry import Rect
from wadegate.tech import SITES

NETLIST = Path(__file__).resolve().parent.parent / "cells" / "dlrx2" / "wg_dlrx2_1.spice"
SIGNAL_PINS = ["D0", "D1", "GATE", "Q0", "Q1"]
LI1_EDGE_CLEARANCE = 85
RAILS = {"met1": ((-240, 240), (2480, 2960), (5200, 5680)),
         "li1": ((-85, 85), (2635, 2805), (5355, 5525))}


@pytest.fixture(scope="module")
def latch():
    return dlrx2.cells()["wg_dlrx2_1"]


def rail_shapes(cell, layer):
    return [shape for shape in cell.layer_shapes(layer)
            if isinstance(shape, Rect) and (shape.y0, shape.y1) in RAILS[layer]
            and (shape.x0, shape.x1) == (0, cell.width)]


def side_crowders(cell):
    """li1 other than the rails closer to a side edge than the clearance."""
    rails = rail_shapes(cell, "li1")
    return [shape for shape in cell.layer_shapes("li1") if shape not in rails
            and (shape.box[0] < LI1_EDGE_CLEARANCE or shape.box[2] > cell.width - LI1_EDGE_CLEARANCE)]


def stray_met1(cell):
    """met1 other than the rails that reaches into a rail's band."""
    rails = rail_shapes(cell, "met1")
    return [shape for shape in cell.layer_shapes("met1") if shape not in rails
            and any(shape.box[1] < high + 140 and shape.box[3] > low - 140 for low, high in RAILS["met1"])]


def test_latch_sits_on_whole_wgdbl_sites(latch):
    site_width, height = SITES["wgdbl"]
    print(f"wg_dlrx2_1: {latch.width / 1000} x {latch.height / 1000} um")
    assert latch.width > 0 and latch.width % site_width == 0
    assert (latch.height, latch.site) == (height, "wgdbl")


def test_latch_keeps_the_double_height_template(latch):
    for layer, boxes in expected_boxes(latch.width).items():
        assert set(boxes) <= {shape.box for shape in latch.layer_shapes(layer)}, layer
    assert latch.layer_shapes("tap") == []


def test_latch_signal_pins_cover_a_track(latch):
    signals = [port for port in latch.ports if port.use == "signal"]
    assert sorted(port.name for port in signals) == SIGNAL_PINS
    for port in signals:
        points = [point for shape in port.shapes for point in track_points(shape)]
        print(f"{port.name}: {len(points)} track points, first {points[:1]}")
        assert points and all(shape.layer == "li1" for shape in port.shapes), port.name


def test_latch_bits_sit_in_their_halves(latch):
    middle = latch.height // 2
    for name in ("D0", "GATE", "Q0"):
        assert all(shape.box[3] < middle for shape in latch.port_named(name).shapes), name
    for name in ("D1", "Q1"):
        assert all(shape.box[1] > middle for shape in latch.port_named(name).shapes), name


def test_latch_is_on_grid(latch):
    assert off_grid(latch) == []


def test_latch_li1_clears_side_edges(latch):
    assert side_crowders(latch) == []


def test_latch_inner_met1_keeps_off_the_rails(latch):
    assert len(rail_shapes(latch, "met1")) == 3
    assert stray_met1(latch) == []


def test_latch_devices_match_hand_netlist(latch):
    drawn = drawn_devices(latch)
    wanted = netlist_devices(NETLIST)
    print(f"wg_dlrx2_1: {len(drawn)} devices drawn, {len(wanted)} in the netlist")
    assert len(wanted) == 32 and drawn == wanted


# the checks above catch a case just past each limit

def test_side_check_sees_one_step_close(latch):
    near = Rect("li1", LI1_EDGE_CLEARANCE - 5, 1000, LI1_EDGE_CLEARANCE + 165, 1170)
    clear = Rect("li1", latch.width - LI1_EDGE_CLEARANCE - 170, 1000, latch.width - LI1_EDGE_CLEARANCE, 1170)
    latch.shapes += [near, clear]
    try:
        assert side_crowders(latch) == [near]
    finally:
        latch.shapes = latch.shapes[:-2]


def test_met1_check_sees_one_step_close(latch):
    close = Rect("met1", 1000, 240 + 135, 1200, 600)
    clear = Rect("met1", 1000, 2480 - 140 - 200, 1200, 2480 - 140)
    latch.shapes += [close, clear]
    try:
        assert stray_met1(latch) == [close]
    finally:
        latch.shapes = latch.shapes[:-2]
