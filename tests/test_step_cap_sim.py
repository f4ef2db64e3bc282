"""Energy tables against a later input edge"""

from pathlib import Path

import pytest

from wadegate.characterise import arcs, cells, corners

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "wg_rxinv_1.spice"
TT = corners.corner_named("tt_025C_1v80", ROOT / "signoff" / "wg.limits.toml")

SHIFT = 0.1e-9
ENERGY_PERCENT = 2

pytestmark = pytest.mark.sim


def test_energy_stays_put_when_the_edge_starts_later(tmp_path, monkeypatch):
    """wg_rxinv_1 at tt is the case that a coarse step upsets most: a 10 ps step over the
    16.7 ps ramp of the fastest slew moved its fall energy by 12% there, and by 1.2% at ss."""
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} is missing; run `make extract` first")
    described = cells.describe("wg_rxinv_1")
    header = corners.header(TT)
    found = []
    for start in (arcs.START, arcs.START + SHIFT):
        monkeypatch.setattr(arcs, "START", start)
        print(f"characterising wg_rxinv_1 at tt with the input edge at {start * 1e9:.1f} ns", flush=True)
        found.append(arcs.characterise(described, TT, header, NETLIST, tmp_path / f"start_{len(found)}"))

    # compare every energy entry over one load index
    assert found[0].loads == found[1].loads
    worst, where = arcs.largest_energy_move(*found, ENERGY_PERCENT)
    print(f"largest energy move {worst:.2f}% at {where}")
