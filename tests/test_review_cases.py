"""Second review cases at tt"""

from pathlib import Path

import pytest

from wadegate.characterise import corners
from wadegate.ngspice import run_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "review"
NETLIST = ROOT / "build" / "extracted" / "wg_rxinv_1.spice"
TT = corners.corner_named("tt_025C_1v80", ROOT / "signoff" / "wg.limits.toml")

pytestmark = pytest.mark.sim


def header(include=None):
    lines = ["* second review case at tt", corners.header(TT).rstrip()]
    if include is not None:
        if not include.is_file():
            pytest.fail(f"{include.relative_to(ROOT)} is missing; run `make extract` first")
        lines.append(f".include {include}")
    return "\n".join(lines) + "\n"


def test_nor_with_one_input_at_vddl_draws_more_per_input(tmp_path):
    body = (CASES / "nor_partial_static.sp").read_text().split("\n", 1)[1]
    figures = run_deck(header() + body, tmp_path, ["idd_per_input_both_na", "idd_only_a_na",
                                                    "idd_only_b_na"], name="nor_partial")
    print(f"per input: both at VDDL {figures['idd_per_input_both_na']:.4f} nA, "
          f"A alone {figures['idd_only_a_na']:.4f} nA, B alone {figures['idd_only_b_na']:.4f} nA")
    assert figures["idd_only_a_na"] > 2 * figures["idd_per_input_both_na"]
    assert figures["idd_only_b_na"] > 2 * figures["idd_per_input_both_na"]


@pytest.fixture(scope="module")
def slew_bend(tmp_path_factory):
    body = (CASES / "rxinv_slew_bend.sp").read_text().split("\n", 1)[1]
    names = ["fall_200_ps", "fall_200_line_ps", "rise_200_ps", "rise_200_line_ps"]
    figures = run_deck(header(NETLIST) + body, tmp_path_factory.mktemp("slew_bend"), names, name="slew_bend")
    print(", ".join(f"{name} {figures[name]:.1f}" for name in names))
    return figures


def test_receiver_rise_delay_leaves_a_straight_line_between_grid_ramps(slew_bend):
    figures = slew_bend
    assert abs(figures["rise_200_line_ps"] - figures["rise_200_ps"]) > 2


# Listed miss: behind the output stage the fall delay at a 200 ps ramp lies
# 1.5 ps off the straight line (222.7 against 221.2 ps), under the case's 2 ps.
# The bare receiver of the review bent on both edges.
@pytest.mark.xfail(strict=True, reason="listed miss: the fall no longer bends by 2 ps behind the output stage")
def test_receiver_fall_delay_leaves_a_straight_line_between_grid_ramps(slew_bend):
    figures = slew_bend
    assert abs(figures["fall_200_line_ps"] - figures["fall_200_ps"]) > 2
