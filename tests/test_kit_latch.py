"""Kit latch comparison tests"""

from pathlib import Path

import numpy as np
import pytest

from wadegate.characterise import cells, kit_latch, latch, liberty_read
from wadegate.characterise.kit_latch import KitLatchError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "liberty" / "kit_latch.lib"
LIMITS = ROOT / "signoff" / "wg.limits.toml"


def kit_folder(tmp_path, liberty_text=None):
    """A stand-in PDK_ROOT whose tt Liberty is the case file."""
    root = tmp_path / "pdk"
    folder = root / kit_latch.LIBERTY_FOLDER
    folder.mkdir(parents=True)
    text = CASE.read_text() if liberty_text is None else liberty_text
    (folder / "sky130_fd_sc_hd__tt_025C_1v80.lib").write_text(text)
    return root


def edited(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new, 1))
    return path


# description

def test_kit_latch_is_one_full_swing_bit_without_a_receiver():
    cell = kit_latch.describe()
    assert cell.name == "sky130_fd_sc_hd__dlxtp_1"
    assert cell.inputs == ("D", "GATE") and cell.outputs == ("Q",)
    assert cell.receivers == ()
    assert cell.swing("D", 1.8, 1.2) == 1.8 and cell.swing("GATE", 1.6, 1.0) == 1.6
    assert cell.loads == ()


def test_state_of_a_latch_without_receivers_keeps_its_data_level():
    cell = kit_latch.describe()
    state = latch.state_of(cell, {"GATE": 0, "D": 1, "Q": 0})
    print(state)
    assert state == (("GATE", 0), ("D", 1), ("Q", 0))
    states = latch.leakage_states(cell)
    assert len(states) == 2 + 4 == len(set(states))
    assert all(dict(state)["D"] == dict(state)["Q"] for state in states if dict(state)["GATE"])


# kit tables

def test_kit_tables_are_three_by_three_for_both_edges():
    kit = kit_latch.read_kit(CASE)
    print(kit)
    assert sorted(kit.constraints) == sorted([("setup", "rise"), ("setup", "fall"),
                                              ("hold", "rise"), ("hold", "fall")])
    assert all(table.shape == (3, 3) for table in kit.constraints.values())
    assert kit.gate_slews == kit.data_slews == cells.CLOCK_SLEWS


def test_kit_tables_keep_kind_edge_and_axes_apart():
    kit = kit_latch.read_kit(CASE)
    assert kit.constraints[("setup", "rise")][0, 0] == pytest.approx(190.0)
    assert kit.constraints[("setup", "fall")][0, 0] == pytest.approx(41.0)
    assert kit.constraints[("hold", "rise")][0, 0] == pytest.approx(-182.0)
    assert kit.constraints[("hold", "fall")][0, 0] == pytest.approx(-28.0)

    # rows are GATE slews and columns D slews
    assert kit.constraints[("setup", "rise")][0, 2] == pytest.approx(312.0)
    assert kit.constraints[("setup", "rise")][2, 0] == pytest.approx(48.0)


FIRST_ROWS = ('"-0.1310000000, 0.0240000000, 0.1850000000", \\\n'
              '                        "-0.3070000000, -0.1520000000, 0.0060000000");')


@pytest.mark.parametrize("old, new, message", [
    ('cell ("sky130_fd_sc_hd__dlxtp_1")', 'cell ("nokit_dlatch_1")', "no cell 'sky130_fd_sc_hd__dlxtp_1'"),
    ('"hold_falling"', '"hold_rising"', "0 timing groups with timing_type hold_falling"),
    ('"setup_falling"', '"hold_falling"', "0 timing groups with timing_type setup_falling"),
    ('rise_constraint ("vio_3_3_1")', 'rise_power ("vio_3_3_1")', "0 rise_constraint tables"),
    ('related_pin : "GATE"', 'related_pin : "CLK"', "related to CLK, not GATE"),
    ('0.2020000000', '0.20x', "not a number"),
    ('index_2("0.0100000000, 0.5000000000, 1.5000000000");\n                    values("0.0410000000',
     'index_2("0.0100000000, 0.6000000000, 1.5000000000");\n                    values("0.0410000000',
     "2 different grids"),
])
def test_kit_liberty_without_a_part_fails(tmp_path, old, new, message):
    with pytest.raises(liberty_read.LibertyError, match=message):
        kit_latch.read_kit(edited(tmp_path, old, new))


def test_kit_table_that_is_not_three_by_three_fails(tmp_path):
    path = edited(tmp_path, FIRST_ROWS, FIRST_ROWS.split(", \\")[0] + ");")
    text = path.read_text().replace('index_1("0.0100000000, 0.5000000000, 1.5000000000")',
                                    'index_1("0.0100000000, 0.5000000000")', 1)
    path.write_text(text)
    with pytest.raises(liberty_read.LibertyError, match="is 2 by 3, not 3 by 3"):
        kit_latch.read_kit(path)


def test_missing_kit_liberty_file_fails(tmp_path):
    with pytest.raises(liberty_read.LibertyError, match="absent.lib: Liberty file not found"):
        kit_latch.read_kit(tmp_path / "absent.lib")


def test_unknown_cell_is_named():
    with pytest.raises(liberty_read.LibertyError, match="no cell 'nokit_dlatch_1'"):
        kit_latch.read_kit(CASE, "nokit_dlatch_1")


def test_kit_liberty_path_needs_the_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitLatchError, match="PDK_ROOT is not set"):
        kit_latch.liberty_path("tt_025C_1v80")
    with pytest.raises(KitLatchError, match="no sky130A kit under PDK_ROOT"):
        kit_latch.liberty_path("tt_025C_1v80", str(tmp_path / "nokit"))
    root = kit_folder(tmp_path)
    assert kit_latch.liberty_path("tt_025C_1v80", str(root)).is_file()
    with pytest.raises(KitLatchError, match="sky130_fd_sc_hd__ss_100C_1v60.lib is missing"):
        kit_latch.liberty_path("ss_100C_1v60", str(root))


# window and comparison

def test_window_is_setup_plus_hold():
    setup = np.array([[205.0, 279.0], [101.0, -156.0]])
    hold = np.array([[-195.0, -271.0], [166.0, 389.0]])
    assert np.array_equal(kit_latch.window(setup, hold), [[10.0, 8.0], [267.0, 233.0]])


def test_window_needs_tables_of_one_shape():
    with pytest.raises(ValueError, match="differ in shape"):
        kit_latch.window(np.zeros((3, 3)), np.zeros((3, 2)))


def test_common_points_on_one_grid_are_all_nine():
    points = kit_latch.common_points((cells.CLOCK_SLEWS, cells.CLOCK_SLEWS), (cells.CLOCK_SLEWS, cells.CLOCK_SLEWS))
    assert points == [(j, i, j, i) for j in range(3) for i in range(3)]


def test_common_points_on_another_grid_are_the_shared_slews():
    other = (0.01, 2.5, 5.0)
    assert kit_latch.common_points((cells.CLOCK_SLEWS, cells.CLOCK_SLEWS), (other, other)) == [(0, 0, 0, 0)]
    assert kit_latch.common_points((cells.CLOCK_SLEWS, (0.01, 2.5, 5.0)), (other, other)) == [
        (0, 0, 0, 0), (0, 1, 0, 1), (0, 2, 0, 2)]


def tables(setup_rise=0.0, hold_rise=0.0, setup_fall=0.0, hold_fall=0.0):
    setup = {"rise": np.full((3, 3), setup_rise), "fall": np.full((3, 3), setup_fall)}
    hold = {"rise": np.full((3, 3), hold_rise), "fall": np.full((3, 3), hold_fall)}
    return setup, hold


def test_comparison_is_ours_less_the_kits_in_either_order():
    kit = kit_latch.read_kit(CASE)
    setup, hold = tables(setup_rise=200.0, hold_rise=-200.0, setup_fall=30.0, hold_fall=-20.0)
    found = kit_latch.compare("tt_025C_1v80", cells.CLOCK_SLEWS, cells.CLOCK_SLEWS, setup, hold, kit)
    assert found.difference[("setup", "rise")][0, 0] == pytest.approx(200.0 - 190.0)
    assert found.difference[("setup", "fall")][0, 0] == pytest.approx(30.0 - 41.0)
    assert found.difference[("hold", "rise")][0, 0] == pytest.approx(-200.0 + 182.0)
    assert found.difference[("hold", "fall")][0, 0] == pytest.approx(-20.0 + 28.0)
    assert found.ours[("window", "rise")][0, 0] == 0.0
    assert found.kit_tables[("window", "rise")][0, 0] == pytest.approx(190.0 - 182.0)
    assert found.difference[("window", "fall")][0, 0] == pytest.approx(10.0 - 13.0)


def test_comparison_on_another_grid_leaves_the_other_points_open():
    kit = kit_latch.read_kit(CASE)
    other = kit_latch.KitTables((0.01, 2.5, 5.0), (0.01, 2.5, 5.0), kit.constraints)
    found = kit_latch.compare("ss_100C_1v60", cells.CLOCK_SLEWS, cells.CLOCK_SLEWS, *tables(100.0), other)
    difference = found.difference[("setup", "rise")]
    assert difference[0, 0] == pytest.approx(100.0 - 190.0)
    assert np.isnan(difference).sum() == 8
    text = kit_latch.report(found)
    print(text)
    assert "The kit's grid differs: GATE slews 0.01 2.5 5 ns" in text
    assert "100 / 281 (-)" in text


@pytest.mark.parametrize("rise, fall, expected", [
    (30.0, -50.0, ("fall", -50.0)),
    (-50.0, 30.0, ("rise", -50.0)),
    (50.0, -30.0, ("rise", 50.0)),
    (-30.0, 50.0, ("fall", 50.0)),
])
def test_largest_difference_in_either_order(rise, fall, expected):
    kit = kit_latch.read_kit(CASE)
    setup = {"rise": kit.constraints[("setup", "rise")].copy(), "fall": kit.constraints[("setup", "fall")].copy()}
    hold = {"rise": kit.constraints[("hold", "rise")], "fall": kit.constraints[("hold", "fall")]}
    setup["rise"][1, 2] += rise
    setup["fall"][2, 0] += fall
    found = kit_latch.compare("tt_025C_1v80", cells.CLOCK_SLEWS, cells.CLOCK_SLEWS, setup, hold, kit)
    edge, j, i, value = kit_latch.largest_difference(found, "setup")
    assert (edge, value) == pytest.approx(expected)
    assert (j, i) == ((1, 2) if edge == "rise" else (2, 0))
    assert kit_latch.largest_difference(found, "hold")[3] == 0.0


def test_largest_difference_without_a_common_point_is_none():
    kit = kit_latch.read_kit(CASE)
    other = kit_latch.KitTables((0.02, 2.5, 5.0), (0.02, 2.5, 5.0), kit.constraints)
    found = kit_latch.compare("ss_100C_1v60", cells.CLOCK_SLEWS, cells.CLOCK_SLEWS, *tables(), other)
    assert kit_latch.largest_difference(found, "window") is None
    assert "largest window difference: no common grid point" in kit_latch.report(found)


def test_comparison_needs_every_table_of_the_grid():
    kit = kit_latch.read_kit(CASE)
    setup, hold = tables()
    del hold["fall"]
    with pytest.raises(KitLatchError, match="no hold table for D fall"):
        kit_latch.compare("tt_025C_1v80", cells.CLOCK_SLEWS, cells.CLOCK_SLEWS, setup, hold, kit)
    setup, hold = tables()
    setup["rise"] = np.zeros((3, 7))
    with pytest.raises(KitLatchError, match=r"setup table for D rise is \(3, 7\), not 3 by 3"):
        kit_latch.compare("tt_025C_1v80", cells.CLOCK_SLEWS, cells.CLOCK_SLEWS, setup, hold, kit)


def test_report_puts_ours_and_the_kits_side_by_side():
    kit = kit_latch.read_kit(CASE)
    setup = {edge: kit.constraints[("setup", edge)] + 7.0 for edge in kit_latch.EDGES}
    hold = {edge: kit.constraints[("hold", edge)] - 3.0 for edge in kit_latch.EDGES}
    found = kit_latch.compare("tt_025C_1v80", cells.CLOCK_SLEWS, cells.CLOCK_SLEWS, setup, hold, kit)
    text = kit_latch.report(found)
    print(text)
    assert "grid differs" not in text
    rows = [line.split() for line in text.splitlines()]
    assert ["setup", "rise", "0.01", "197", "/", "190", "(+7)", "288", "/", "281", "(+7)", "319", "/", "312",
            "(+7)"] in rows
    assert ["window", "fall", "1.5", "22", "/", "18", "(+4)", "16", "/", "12", "(+4)", "13", "/", "9",
            "(+4)"] in rows
    assert "largest hold difference: -3 ps, D rise at GATE 0.01 ns, D 0.01 ns" in text


# runs

def test_missing_netlist_fails_before_any_simulation(tmp_path):
    root = kit_folder(tmp_path)
    run = tmp_path / "run"
    with pytest.raises(KitLatchError, match="absent.spice is missing; run `make kit-latch`"):
        kit_latch.run_corner("tt_025C_1v80", tmp_path / "absent.spice", run, str(root), LIMITS)
    assert not run.exists()


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(kit_latch.corners.CornerError, match="no corner 'nokit_corner'"):
        kit_latch.run_corner("nokit_corner", tmp_path / "absent.spice", tmp_path / "run", str(tmp_path), LIMITS)


def test_main_fails_on_a_missing_kit_and_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    run = tmp_path / "run"
    assert kit_latch.main(["--corner", "tt_025C_1v80", "--run", str(run)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "no sky130A kit under PDK_ROOT" in error
    assert not run.exists()


def test_main_fails_on_a_kit_liberty_without_the_cell(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    root = kit_folder(tmp_path, CASE.read_text().replace("sky130_fd_sc_hd__dlxtp_1", "nokit_dlatch_1"))
    monkeypatch.setenv("PDK_ROOT", str(root))
    run = tmp_path / "run"
    assert kit_latch.main(["--corner", "tt_025C_1v80", "--run", str(run)]) == 1
    assert "no cell 'sky130_fd_sc_hd__dlxtp_1'" in capsys.readouterr().err
    assert not run.exists()


# the kit's own Liberty files

@pytest.mark.sim
@pytest.mark.parametrize("corner, slews", [
    ("tt_025C_1v80", (0.01, 0.5, 1.5)),
    ("ss_100C_1v60", (0.01, 2.5, 5.0)),
])
def test_kit_liberty_tables_of_dlxtp_1(corner, slews):
    path = kit_latch.liberty_path(corner)
    print(f"reading {path}")
    kit = kit_latch.read_kit(path)
    assert kit.gate_slews == kit.data_slews == slews
    assert all(table.shape == (3, 3) for table in kit.constraints.values())
