"""Receiver drive against the kit"""

from pathlib import Path

import pytest

from wadegate.characterise import liberty_read
from wadegate.characterise.liberty_read import LibertyError

ROOT = Path(__file__).resolve().parent.parent
COUNTERPARTS = {"wg_rxinv_1": "sky130_fd_sc_hd__inv_1", "wg_rxnor2_1": "sky130_fd_sc_hd__nor2_1"}
SHARE = 0.5


def drive_misses(ours, kit, counterparts, share=SHARE):
    """Cells whose Y may drive less than `share` of their kit counterpart's max_capacitance."""
    found = {}
    for cell, counterpart in counterparts.items():
        own = liberty_read.max_capacitance(ours, cell, "Y")
        floor = share * liberty_read.max_capacitance(kit, counterpart, "Y")
        print(f"{cell}: max_capacitance {own * 1e15:.2f} fF, floor {floor * 1e15:.2f} fF ({counterpart})")
        if own < floor:
            found[cell] = (own, floor)
    return found


def small_library(cells, unit="1,pf"):
    body = "".join(f"  cell ({name}) {{\n    pin (Y) {{\n      direction : output;\n"
                   f"      max_capacitance : {value};\n    }}\n  }}\n" for name, value in cells.items())
    text = f"library (small) {{\n  capacitive_load_unit ({unit});\n{body}}}\n"
    return liberty_read.parse(text)


@pytest.fixture(scope="module")
def kit_ss(kit_liberty_ss):
    return liberty_read.read(kit_liberty_ss)


# committed views

def test_receivers_drive_half_their_kit_counterpart_at_ss(kit_ss):
    ours = liberty_read.read(ROOT / "lib" / "wg__ss_100C_1v60.lib")
    assert drive_misses(ours, kit_ss, COUNTERPARTS) == {}


def test_kit_figures_are_the_ones_the_floor_names(kit_ss):
    assert liberty_read.max_capacitance(kit_ss, "sky130_fd_sc_hd__inv_1", "Y") * 1e15 == pytest.approx(115.366)
    assert liberty_read.max_capacitance(kit_ss, "sky130_fd_sc_hd__nor2_1", "Y") * 1e15 == pytest.approx(50.364)


# the floor itself

def test_floor_passes_exactly_half_and_fails_just_under():
    kit = small_library({"kit_inv": 0.1})
    assert drive_misses(small_library({"wg_inv": 0.05}), kit, {"wg_inv": "kit_inv"}) == {}
    missed = drive_misses(small_library({"wg_inv": 0.0499}), kit, {"wg_inv": "kit_inv"})
    assert list(missed) == ["wg_inv"]
    assert missed["wg_inv"][0] * 1e15 == pytest.approx(49.9)


def test_floor_reads_each_library_in_its_own_unit():
    """Hand figures: 60 ff against half of 0.1 pf passes, 40 ff fails."""
    kit = small_library({"kit_inv": 0.1})
    assert drive_misses(small_library({"wg_inv": 60}, "1,ff"), kit, {"wg_inv": "kit_inv"}) == {}
    assert list(drive_misses(small_library({"wg_inv": 40}, "1,ff"), kit, {"wg_inv": "kit_inv"})) == ["wg_inv"]


def test_floor_refuses_a_missing_cell_or_figure():
    kit = small_library({"kit_inv": 0.1})
    with pytest.raises(LibertyError, match="wg_nor"):
        drive_misses(small_library({"wg_inv": 0.06}), kit, {"wg_nor": "kit_inv"})
    text = "library (small) {\n  capacitive_load_unit (1,pf);\n  cell (wg_inv) {\n    pin (Y) {\n    }\n  }\n}\n"
    with pytest.raises(LibertyError, match="wg_inv pin Y has no max_capacitance"):
        drive_misses(liberty_read.parse(text), kit, {"wg_inv": "kit_inv"})


def test_floor_refuses_a_garbled_figure_or_unit():
    kit = small_library({"kit_inv": 0.1})
    with pytest.raises(LibertyError, match="not a number"):
        drive_misses(small_library({"wg_inv": "0.0x5"}), kit, {"wg_inv": "kit_inv"})
    with pytest.raises(LibertyError, match="capacitive_load_unit"):
        drive_misses(small_library({"wg_inv": 0.06}, "1,nf"), kit, {"wg_inv": "kit_inv"})
