"""Receiver clock gate layout tests"""

from pathlib import Path

import pytest

from test_dlrx2_layout import rail_shapes, side_crowders, stray_met1
from test_double_height import expected_boxes
from test_template import drawn_devices, netlist_devices, off_grid, track_points
from wadegate.cells import icgrx
from wadegate.geometry import Rect
from wadegate.tech import RULES, SITES

NETLIST = Path(__file__).resolve().parent.parent / "cells" / "icgrx" / "wg_icgrx_1.spice"
SIGNAL_PINS = ["CLK", "GATE", "GCLK"]
MIDDLE = 2720

# a router's via on a pin: an mcon inside the pin's li1 and a met1 pad
# 0.03 um past the mcon across and 0.06 um along, kept a met1 space from other met1
MCON_HALF = RULES["mcon_size"] // 2
PAD_HALF = (MCON_HALF + RULES["met1_mcon_enclosure_end"], MCON_HALF + RULES["met1_mcon_enclosure"])
MET1_SPACE = RULES["met1_space"]


@pytest.fixture(scope="module")
def gate():
    return icgrx.cells()["wg_icgrx_1"]


def via_spots(cell, name):
    """Track points of a pin where a router's via fits."""
    pin = cell.port_named(name).shapes
    keep_out = (PAD_HALF[0] + MET1_SPACE, PAD_HALF[1] + MET1_SPACE)
    spots = []
    for shape in pin:
        for x, y in track_points(shape):
            inside = any(other.x0 <= x - MCON_HALF and x + MCON_HALF <= other.x1
                         and other.y0 <= y - MCON_HALF and y + MCON_HALF <= other.y1 for other in pin)
            crowded = [metal for metal in cell.layer_shapes("met1")
                       if metal.x0 < x + keep_out[0] and metal.x1 > x - keep_out[0]
                       and metal.y0 < y + keep_out[1] and metal.y1 > y - keep_out[1]]
            if inside and not crowded:
                spots.append((x, y))
    return sorted(set(spots))


def crossing_poly(cell):
    """x spans of poly that runs on across the middle VPWR rail, drawn in one piece or two."""
    below = {(shape.x0, shape.x1) for shape in cell.layer_shapes("poly") if shape.y0 < MIDDLE <= shape.y1}
    above = {(shape.x0, shape.x1) for shape in cell.layer_shapes("poly") if shape.y0 <= MIDDLE < shape.y1}
    return sorted(below & above)


def test_gate_sits_on_whole_wgdbl_sites(gate):
    site_width, height = SITES["wgdbl"]
    print(f"wg_icgrx_1: {gate.width / 1000} x {gate.height / 1000} um, {gate.width * gate.height / 1e6:.2f} um2")
    assert gate.width > 0 and gate.width % site_width == 0
    assert (gate.height, gate.site) == (height, "wgdbl")


def test_gate_keeps_the_double_height_template(gate):
    for layer, boxes in expected_boxes(gate.width).items():
        assert set(boxes) <= {shape.box for shape in gate.layer_shapes(layer)}, layer
    assert gate.layer_shapes("tap") == []
    assert len(rail_shapes(gate, "met1")) == 3 and len(rail_shapes(gate, "li1")) == 3


def test_gate_signal_pins_cover_a_track(gate):
    signals = [port for port in gate.ports if port.use == "signal"]
    assert sorted(port.name for port in signals) == SIGNAL_PINS
    for port in signals:
        points = [point for shape in port.shapes for point in track_points(shape)]
        print(f"{port.name}: {len(points)} track points, first {points[:1]}")
        assert points and all(shape.layer == "li1" for shape in port.shapes), port.name


def test_gate_pins_have_room_for_a_via(gate):
    for name in SIGNAL_PINS:
        spots = via_spots(gate, name)
        print(f"{name}: via spots {spots}")
        assert spots, name


def test_gate_pins_sit_in_their_halves(gate):
    assert all(shape.y1 < MIDDLE for shape in gate.port_named("GATE").shapes)
    for name in ("CLK", "GCLK"):
        assert all(shape.y0 > MIDDLE for shape in gate.port_named(name).shapes), name


def test_gate_is_on_grid(gate):
    assert off_grid(gate) == []


def test_gate_li1_clears_side_edges(gate):
    assert side_crowders(gate) == []


def test_gate_inner_met1_keeps_off_the_rails(gate):
    assert stray_met1(gate) == []


def test_gate_devices_match_hand_netlist(gate):
    drawn = drawn_devices(gate)
    wanted = netlist_devices(NETLIST)
    print(f"wg_icgrx_1: {len(drawn)} devices drawn, {len(wanted)} in the netlist")
    assert len(wanted) == 17 and drawn == wanted


def test_three_columns_cross_the_middle(gate):
    x = icgrx.columns(1250)
    crossing = crossing_poly(gate)
    print(f"poly across the middle: {crossing}")
    assert [box[0] for box in crossing] == [x["a"], x["ipc"], x["b"]]


# the via check sees a case just past each limit

def test_via_check_sees_met1_one_step_close(gate):
    x, y = via_spots(gate, "GATE")[0]
    right = x + PAD_HALF[0] + MET1_SPACE
    close = Rect("met1", right - 5, y - 100, right + 195, y + 100)
    clear = Rect("met1", right, y - 100, right + 200, y + 100)
    for metal, spots in ((clear, True), (close, False)):
        gate.shapes.append(metal)
        try:
            assert ((x, y) in via_spots(gate, "GATE")) == spots, metal
        finally:
            gate.shapes.pop()


def test_via_check_wants_the_whole_mcon_on_the_pin(gate):
    port = gate.port_named("GATE")
    x, y = via_spots(gate, "GATE")[0]
    saved = port.shapes
    try:
        port.shapes = [Rect("li1", x - MCON_HALF, y - MCON_HALF, x + MCON_HALF, y + MCON_HALF)]
        assert via_spots(gate, "GATE") == [(x, y)]
        port.shapes = [Rect("li1", x - MCON_HALF + 5, y - MCON_HALF, x + MCON_HALF + 5, y + MCON_HALF)]
        assert via_spots(gate, "GATE") == []
    finally:
        port.shapes = saved


def test_crossing_check_sees_a_column_stopping_one_step_short(gate):
    column = [shape for shape in gate.layer_shapes("poly") if shape.y0 < MIDDLE <= shape.y1][0]
    index = gate.shapes.index(column)
    gate.shapes[index] = Rect("poly", column.x0, column.y0, column.x1, MIDDLE - 5)
    try:
        assert len(crossing_poly(gate)) == 2
    finally:
        gate.shapes[index] = column
