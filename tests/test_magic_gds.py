"""Magic view against the GDS view"""

import dataclasses
import os
import shutil
import subprocess
from pathlib import Path

import gdstk
import pytest

from wadegate import gds, magic
from wadegate.cells import rxinv, rxnor2
from wadegate.geometry import Polygon, Rect
from wadegate.template import single_height

COMPARED = {
    "diff": (65, 20),
    "poly": (66, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "nwell": (64, 20),
    "areaid_sc": (81, 4),
}
RC_FILE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
SHIFT = 50
LIBRARY = {"wg_rxinv_1": rxinv, "wg_rxnor2_1": rxnor2}


def run_magic(cell_name, folder):
    """Load folder/<cell>.mag in batch Magic and return the GDS it writes."""
    executable = shutil.which("magic")
    if executable is None:
        pytest.fail("magic is not on PATH, so the .mag view cannot be compared with the GDS view")
    if not RC_FILE.is_file():
        pytest.fail(f"Magic rc file {RC_FILE} is missing; point PDK_ROOT at the sky130A kit")

    output = folder / "magic.gds"
    script = folder / "write_gds.tcl"
    script.write_text(f"addpath {folder}\nload {cell_name}\ngds write {output}\nquit -noprompt\n")
    print(f"magic: load {cell_name} from {folder}", flush=True)
    result = subprocess.run([executable, "-dnull", "-noconsole", "-rcfile", str(RC_FILE), str(script)],
                            cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    (folder / "magic.log").write_text(log)

    # Magic exits 0 and writes an empty cell when it cannot read the .mag
    if result.returncode != 0 or not output.is_file():
        pytest.fail(f"magic failed on {cell_name} (exit {result.returncode}), see {folder / 'magic.log'}")
    if "couldn't be read" in log:
        pytest.fail(f"magic could not read {cell_name}.mag, see {folder / 'magic.log'}")
    return output


def layer_polygons(path):
    """Flattened polygons of the single top cell, by compared layer."""
    library = gdstk.read_gds(str(path))
    tops = library.top_level()
    if len(tops) != 1:
        pytest.fail(f"{path} holds {len(tops)} top cells: {[top.name for top in tops]}")
    top = tops[0]
    return {name: top.get_polygons(layer=layer, datatype=datatype)
            for name, (layer, datatype) in COMPARED.items()}


def xor_areas(reference_gds, magic_gds):
    """XOR area in um^2 per compared layer."""
    reference, drawn = layer_polygons(reference_gds), layer_polygons(magic_gds)
    if not any(drawn.values()):
        pytest.fail(f"{magic_gds} holds no drawn geometry; Magic loaded an empty cell")
    areas = {}
    for name in COMPARED:
        difference = gdstk.boolean(reference[name], drawn[name], "xor", precision=1e-4)
        areas[name] = round(sum(polygon.area() for polygon in difference), 6)
        print(f"  {name:7s} {len(reference[name]):3d} vs {len(drawn[name]):3d} polygons, xor {areas[name]} um2")
    return areas


def compare(reference_cell, mag_cell, folder):
    """Write the GDS of one cell and the .mag of another, let Magic convert, and XOR."""
    reference_gds = folder / "reference.gds"
    gds.write(reference_cell, reference_gds)
    magic.write(mag_cell, folder / f"{mag_cell.name}.mag")
    return reference_gds, xor_areas(reference_gds, run_magic(mag_cell.name, folder))


def shifted_pin(cell, port_name, dx):
    """A copy of the cell with one port's li1 shape moved along x."""
    old = cell.port_named(port_name).shapes[0]
    new = Rect(old.layer, old.x0 + dx, old.y0, old.x1 + dx, old.y1)
    shapes = [new if shape is old else shape for shape in cell.shapes]
    ports = [dataclasses.replace(port, shapes=[new if shape is old else shape for shape in port.shapes])
             for port in cell.ports]
    return dataclasses.replace(cell, shapes=shapes, ports=ports)


def polygon_cell():
    cell = single_height("wg_ell", 3)
    ell = Polygon("li1", ((295, 415), (1085, 415), (1085, 585), (465, 585), (465, 1245), (295, 1245)))
    cell.port("A", "input", [ell])
    cell.add(Polygon("met1", ((295, 700), (1085, 700), (1085, 1300), (915, 1300), (915, 870), (295, 870))))
    return cell


@pytest.mark.parametrize("name", sorted(LIBRARY))
def test_cell_mag_matches_gds(tmp_path, name):
    cell = LIBRARY[name].cells()[name]
    reference_gds, areas = compare(cell, cell, tmp_path)
    for name, polygons in layer_polygons(reference_gds).items():
        assert polygons, f"no {name} in the GDS view, the comparison would be empty"
    assert areas == {name: 0 for name in COMPARED}


def test_moved_li1_shape_shows_on_li1(tmp_path):
    cell = rxinv.cells()["wg_rxinv_1"]
    moved = shifted_pin(cell, "A", SHIFT)
    assert moved.port_named("A").shapes[0].x0 == cell.port_named("A").shapes[0].x0 + SHIFT

    _, areas = compare(cell, moved, tmp_path)
    height = cell.port_named("A").shapes[0].height
    assert areas["li1"] == pytest.approx(2 * SHIFT * height / 1e6)
    assert {name: area for name, area in areas.items() if name != "li1"} == {
        name: 0 for name in COMPARED if name != "li1"}


def test_polygon_cell_mag_matches_gds(tmp_path):
    cell = polygon_cell()
    _, areas = compare(cell, cell, tmp_path)

    # Skip 81/4 here, because Magic derives it from transistors and this cell has none.
    assert {name: area for name, area in areas.items() if name != "areaid_sc"} == {
        name: 0 for name in COMPARED if name != "areaid_sc"}


# failures that must not pass silently

def test_missing_magic_fails_clearly(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="magic is not on PATH"):
        run_magic("wg_rxinv_1", tmp_path)


def test_missing_mag_fails_clearly(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="could not read wg_nosuch_1.mag"):
        run_magic("wg_nosuch_1", tmp_path)


def test_garbled_mag_fails_clearly(tmp_path):
    gds.write(rxinv.cells()["wg_rxinv_1"], tmp_path / "reference.gds")
    (tmp_path / "wg_rxinv_1.mag").write_text("magic\ntech sky130A\nrect 0 0 oops\n")
    with pytest.raises(pytest.fail.Exception, match="no drawn geometry"):
        xor_areas(tmp_path / "reference.gds", run_magic("wg_rxinv_1", tmp_path))
