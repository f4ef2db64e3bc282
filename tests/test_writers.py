"""GDS, LEF and build writer tests"""

import os
import subprocess
import sys
from collections import Counter
from pathlib import Path

import gdstk
import pytest

from wadegate import build, gds, lef, magic
from wadegate.cells import rxinv
from wadegate.geometry import Polygon
from wadegate.tech import LABEL_LAYERS, LAYERS, LEF_LAYERS, PIN_LAYERS, SITES
from wadegate.template import double_height, single_height

ROOT = Path(__file__).resolve().parent.parent
KIT_TECH_LEF = Path("sky130A", "libs.ref", "sky130_fd_sc_hd", "techlef", "sky130_fd_sc_hd__nom.tlef")
L_SHAPE = ((295, 415), (1085, 415), (1085, 585), (465, 585), (465, 1245), (295, 1245))


def to_nm(value):
    return int(round(value * 1000))


def polygon_box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (to_nm(x0), to_nm(y0), to_nm(x1), to_nm(y1))


def box_contains(box, x, y):
    return box[0] <= x <= box[2] and box[1] <= y <= box[3]


def is_rectangle(polygon):
    points = {(to_nm(x), to_nm(y)) for x, y in polygon.points}
    x0, y0, x1, y1 = polygon_box(polygon)
    return len(polygon.points) == 4 and points == {(x0, y0), (x1, y0), (x1, y1), (x0, y1)}


def read_top(path):
    library = gdstk.read_gds(str(path))
    tops = library.top_level()
    assert len(tops) == 1, f"{path}: {len(tops)} top cells"
    return library, tops[0]


def polygon_cell():
    """A small cell with an L-shaped li1 signal pin."""
    cell = single_height("wg_ell", 3)
    cell.port("A", "input", [Polygon("li1", L_SHAPE)])
    return cell


@pytest.fixture(scope="module")
def inverter():
    return rxinv.cells()["wg_rxinv_1"]


@pytest.fixture(scope="module")
def inverter_gds(inverter, tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "wg_rxinv_1.gds"
    gds.write(inverter, path)
    return path


# GDS

def test_gds_reads_back_the_drawn_rectangles(inverter, inverter_gds):
    library, top = read_top(inverter_gds)
    assert top.name == inverter.name
    assert (library.unit, library.precision) == (1e-6, 1e-9)

    drawn_specs = set(LAYERS.values())
    read = [p for p in top.polygons if (p.layer, p.datatype) in drawn_specs]
    assert all(is_rectangle(p) for p in read)
    expected = Counter((LAYERS[s.layer], s.box) for s in inverter.shapes)
    found = Counter(((p.layer, p.datatype), polygon_box(p)) for p in read)
    print(f"{sum(found.values())} drawn rectangles on {len({spec for spec, _ in found})} layers")
    assert found == expected


def test_gds_pins_on_pin_datatype(inverter, inverter_gds):
    _, top = read_top(inverter_gds)
    pin_specs = set(PIN_LAYERS.values())
    read = Counter(((p.layer, p.datatype), polygon_box(p)) for p in top.polygons if (p.layer, p.datatype) in pin_specs)
    expected = Counter((PIN_LAYERS[s.layer], s.box) for port in inverter.ports for s in port.shapes)
    assert read == expected
    assert {port.name for port in inverter.ports} == {"A", "Y", "VGND", "VPWR", "VPB", "VNB"}


def test_gds_label_for_every_port_inside_its_pin(inverter, inverter_gds):
    _, top = read_top(inverter_gds)
    for port in inverter.ports:
        spec = LABEL_LAYERS[port.shapes[0].layer]
        labels = [label for label in top.labels if label.text == port.name]
        assert len(labels) == 1, port.name
        label = labels[0]
        assert (label.layer, label.texttype) == spec, port.name

        # the label must sit on a pin shape read back from the file
        pin_spec = PIN_LAYERS[port.shapes[0].layer]
        pins = [p for p in top.polygons if (p.layer, p.datatype) == pin_spec]
        x, y = (to_nm(value) for value in label.origin)
        assert any(box_contains(polygon_box(p), x, y) for p in pins), port.name
        assert any(shape.contains(x, y) for shape in port.shapes), port.name


def test_gds_polygon_reads_back(tmp_path):
    cell = polygon_cell()
    path = tmp_path / "wg_ell.gds"
    gds.write(cell, path)
    _, top = read_top(path)
    li1 = [p for p in top.polygons if (p.layer, p.datatype) == LAYERS["li1"] and len(p.points) == 6]
    assert len(li1) == 1
    assert {(to_nm(x), to_nm(y)) for x, y in li1[0].points} == set(L_SHAPE)
    label = next(label for label in top.labels if label.text == "A")
    assert Polygon("li1", L_SHAPE).contains(*(to_nm(value) for value in label.origin))


def test_gds_rewrite_is_byte_identical(inverter, tmp_path):
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    gds.write(inverter, first)
    gds.write(rxinv.cells()["wg_rxinv_1"], second)
    assert first.read_bytes() == second.read_bytes()


# failed writes

WRITERS = {
    "gds": lambda cell, path: gds.write(cell, path),
    "mag": lambda cell, path: magic.write(cell, path),
    "lef": lambda cell, path: lef.write([cell], path),
}


@pytest.mark.parametrize("view", sorted(WRITERS))
def test_write_into_missing_folder_leaves_nothing(view, inverter, tmp_path):
    target = tmp_path / "missing" / f"wg_rxinv_1.{view}"
    with pytest.raises(OSError):
        WRITERS[view](inverter, target)
    assert list(tmp_path.rglob("*")) == []


@pytest.mark.parametrize("view", sorted(WRITERS))
def test_failed_rename_leaves_no_part_file(view, inverter, tmp_path):
    # a folder in the way lets the temporary file be written and the rename fail
    target = tmp_path / f"wg_rxinv_1.{view}"
    target.mkdir()
    with pytest.raises(OSError):
        WRITERS[view](inverter, target)
    assert [path.name for path in tmp_path.iterdir()] == [target.name]
    assert list(target.iterdir()) == []


@pytest.mark.parametrize("view", sorted(WRITERS))
def test_write_leaves_no_part_file(view, inverter, tmp_path):
    target = tmp_path / f"wg_rxinv_1.{view}"
    WRITERS[view](inverter, target)
    assert [path.name for path in tmp_path.iterdir()] == [target.name]
    assert target.stat().st_size > 0


# LEF

def parse_lef(text):
    """Macros as {name: {"lines": [...], "pins": {pin: {"words", "rects"}}, "obs": [(layer, box)]}}."""
    macros = {}
    macro = pin = pin_name = section = layer = None
    for raw in text.splitlines():
        words = raw.replace(";", " ").split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "MACRO":
            macro = macros.setdefault(words[1], {"lines": [], "pins": {}, "obs": []})
            continue
        if macro is None:
            continue

        # section ends
        if section == "pin" and words == ["END", pin_name]:
            section = None
            continue
        if section == "obs" and words == ["END"]:
            section = None
            continue

        if words[0] == "PIN":
            pin_name, section, layer = words[1], "pin", None
            pin = macro["pins"].setdefault(pin_name, {"words": [], "rects": []})
        elif words[0] == "OBS":
            section, layer = "obs", None
        elif words[0] == "LAYER" and section:
            layer = words[1]
        elif words[0] in ("RECT", "POLYGON"):
            if section is None or layer is None or words[0] == "POLYGON":
                raise ValueError(f"unexpected LEF geometry: {raw.strip()}")
            box = tuple(to_nm(float(value)) for value in words[1:5])
            (pin["rects"] if section == "pin" else macro["obs"]).append((layer, box))
        elif section == "pin":
            pin["words"].append(" ".join(words))
        elif section is None:
            macro["lines"].append(" ".join(words))
    return macros


@pytest.fixture(scope="module")
def inverter_lef(inverter, tmp_path_factory):
    path = tmp_path_factory.mktemp("lef") / "wg_rxinv_1.lef"
    lef.write([inverter], path)
    return parse_lef(path.read_text())


def test_lef_header_lines(inverter, inverter_lef):
    assert list(inverter_lef) == [inverter.name]
    lines = inverter_lef[inverter.name]["lines"]
    assert "SIZE 4.140 BY 2.720" in lines
    assert "SITE unithd" in lines
    assert "SYMMETRY X Y R90" in lines
    assert "CLASS CORE" in lines


def test_lef_pins_hold_their_rects(inverter, inverter_lef):
    pins = inverter_lef[inverter.name]["pins"]
    assert sorted(pins) == sorted(port.name for port in inverter.ports)
    for port in inverter.ports:
        pin = pins[port.name]
        assert f"DIRECTION {port.direction.upper()}" in pin["words"], port.name
        assert f"USE {port.use.upper()}" in pin["words"], port.name
        assert ("SHAPE ABUTMENT" in pin["words"]) == port.abutment, port.name
        expected = sorted((LEF_LAYERS[shape.layer], shape.box) for shape in port.shapes)
        assert sorted(pin["rects"]) == expected, port.name


def test_lef_covers_every_li1_and_met1_shape(inverter, inverter_lef):
    macro = inverter_lef[inverter.name]
    listed = Counter(macro["obs"]) + Counter(rect for pin in macro["pins"].values() for rect in pin["rects"])
    drawn = Counter((shape.layer, shape.box) for shape in inverter.shapes if shape.layer in ("li1", "met1"))
    print(f"{sum(drawn.values())} li1/met1 shapes, {len(macro['obs'])} in OBS")
    missing = drawn - listed
    assert not missing, f"not in a PIN or OBS: {sorted(missing)}"
    assert all(layer in ("li1", "met1") for layer, _ in macro["obs"])
    assert Counter(macro["obs"]) <= drawn


def test_lef_double_height_macro(tmp_path):
    cell = double_height("wg_dbl_row", 2)
    path = tmp_path / "wg_dbl_row.lef"
    lef.write([cell], path)
    macro = parse_lef(path.read_text())["wg_dbl_row"]
    assert "SIZE 0.920 BY 5.440" in macro["lines"]
    assert "SITE wgdbl" in macro["lines"]
    assert "wgdbl" in parse_sites(lef.site_text(build.OWN_SITES))

    vgnd = macro["pins"]["VGND"]
    assert "SHAPE ABUTMENT" in vgnd["words"] and "USE GROUND" in vgnd["words"]
    assert sorted(vgnd["rects"]) == [("met1", (0, -240, 920, 240)), ("met1", (0, 5200, 920, 5680))]
    assert macro["pins"]["VPWR"]["rects"] == [("met1", (0, 2480, 920, 2960))]
    assert macro["pins"]["VPB"]["rects"] == [("nwell", (-190, 1305, 1110, 4135))]


def test_lef_polygon_pin_is_exact(tmp_path):
    cell = polygon_cell()
    path = tmp_path / "wg_ell.lef"
    lef.write([cell], path)
    rects = parse_lef(path.read_text())["wg_ell"]["pins"]["A"]["rects"]
    assert rects and all(layer == "li1" for layer, _ in rects)

    # the rectangles must tile the L exactly, neither short of it nor past it
    pieces = [gdstk.rectangle((x0, y0), (x1, y1)) for _, (x0, y0, x1, y1) in rects]
    assert gdstk.boolean(pieces, gdstk.Polygon(L_SHAPE), "xor") == []
    assert sum(piece.area() for piece in pieces) == 790 * 170 + 170 * 660


def test_lef_accepts_polygon_given_as_list(tmp_path):
    cell = single_height("wg_ell", 3)
    cell.port("A", "input", [Polygon("li1", [list(point) for point in L_SHAPE])])
    path = tmp_path / "wg_ell.lef"
    lef.write([cell], path)
    assert "PIN A" in path.read_text()


# OpenROAD warns on this LEF 5.5 statement once for every file that carries it.
@pytest.mark.parametrize("view", ["cell", "site"])
def test_lef_has_no_wire_extension_statement(view, inverter, tmp_path):
    path = tmp_path / f"{view}.lef"
    if view == "cell":
        lef.write([inverter], path)
    else:
        lef.write_sites(build.OWN_SITES, path)
    lines = path.read_text().splitlines()
    print(f"{view} LEF header: {lines[1:4]}")
    assert lines[1] == "VERSION 5.7 ;"
    assert not [line for line in lines if "NOWIREEXTENSIONATPIN" in line.upper()]


# site LEF

def parse_sites(text):
    """SITE blocks as {name: {keyword: value}}, with SIZE in nm."""
    sites = {}
    site = None
    for raw in text.splitlines():
        words = raw.replace(";", " ").split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "SITE":
            site = sites.setdefault(words[1], {})
        elif site is not None and words[0] == "END":
            site = None
        elif site is not None and words[0] == "SIZE":
            if len(words) != 4 or words[2] != "BY":
                raise ValueError(f"garbled SIZE: {raw.strip()}")
            site["SIZE"] = (to_nm(float(words[1])), to_nm(float(words[3])))
        elif site is not None:
            site[words[0]] = " ".join(words[1:])
    return sites


def test_site_lef_declares_wgdbl():
    text = lef.site_text(["wgdbl"])
    print(text)
    assert text.splitlines()[0] == lef.HEADER.splitlines()[0]
    assert text.endswith("END LIBRARY\n")
    assert "  SIZE 0.460 BY 5.440 ;" in text.splitlines()
    assert parse_sites(text) == {"wgdbl": {"SYMMETRY": "X Y", "CLASS": "CORE", "SIZE": SITES["wgdbl"]}}


def test_site_lef_follows_the_site_table(monkeypatch):
    monkeypatch.setitem(SITES, "wgdbl", (465, 5445))
    assert parse_sites(lef.site_text(["wgdbl"]))["wgdbl"]["SIZE"] == (465, 5445)
    assert "SIZE 0.465 BY 5.445" in lef.site_text(["wgdbl"])


def test_site_lef_has_the_kit_form():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail(f"PDK_ROOT is not set, so the kit tech LEF {KIT_TECH_LEF} cannot be read")
    path = Path(root) / KIT_TECH_LEF
    if not path.is_file():
        pytest.fail(f"kit tech LEF missing: {path}")
    kit = parse_sites(path.read_text())
    print(f"kit sites: {kit}")

    # the kit's own site must agree with the site table, and ours must use its keywords
    assert kit["unithd"]["SIZE"] == SITES["unithd"]
    assert kit["unithd"]["CLASS"] == "CORE"
    assert set(parse_sites(lef.site_text(["wgdbl"]))["wgdbl"]) == set(kit["unithd"])


@pytest.mark.parametrize("names, message", [
    (["wgdbl2"], "unknown site 'wgdbl2' (known: unithd, wgdbl)"),
    (["WGDBL"], "unknown site 'WGDBL' (known: unithd, wgdbl)"),
    (["wgdbl "], "unknown site 'wgdbl ' (known: unithd, wgdbl)"),
    (["wgdbl", "wg_nosuch"], "unknown site 'wg_nosuch' (known: unithd, wgdbl)"),
    (["wgdbl", "wgdbl"], "site wgdbl given twice"),
    ([], "no site to declare"),
    ("wgdbl", "site names must be a list, not the string 'wgdbl'"),
])
def test_site_lef_refuses_bad_names(names, message, tmp_path):
    target = tmp_path / "wg_site.lef"
    with pytest.raises(ValueError) as caught:
        lef.write_sites(names, target)
    print(caught.value)
    assert str(caught.value) == message
    assert list(tmp_path.iterdir()) == []


def test_site_lef_write_into_missing_folder_leaves_nothing(tmp_path):
    with pytest.raises(OSError):
        lef.write_sites(["wgdbl"], tmp_path / "missing" / "wg_site.lef")
    assert list(tmp_path.rglob("*")) == []


def test_site_lef_failed_rename_leaves_no_part_file(tmp_path):
    target = tmp_path / "wg_site.lef"
    target.mkdir()
    with pytest.raises(OSError):
        lef.write_sites(["wgdbl"], target)
    assert [path.name for path in tmp_path.iterdir()] == [target.name]
    assert list(target.iterdir()) == []


def test_site_lef_garbled_size_fails_to_parse():
    text = lef.site_text(["wgdbl"]).replace("SIZE 0.460 BY 5.440", "SIZE 0.460 5.440")
    with pytest.raises(ValueError, match="garbled SIZE"):
        parse_sites(text)


# build

def test_build_writes_three_views_and_the_site(tmp_path):
    out = tmp_path / "out"
    build.main(["wg_rxinv_1", "--out", str(out)])
    written = sorted(str(path.relative_to(out)) for path in out.rglob("*") if path.is_file())
    assert written == ["gds/wg_rxinv_1.gds", "lef/wg_rxinv_1.lef", "lef/wg_site.lef", "mag/wg_rxinv_1.mag"]
    assert (out / "lef" / "wg_site.lef").read_text() == lef.site_text(["wgdbl"])


def test_build_rewrites_the_site_every_run(tmp_path):
    out = tmp_path / "out"
    (out / "lef").mkdir(parents=True)
    stale = out / "lef" / "wg_site.lef"
    stale.write_text("SITE wgdbl\n  SIZE 0.460 BY 2.720 ;\nEND wgdbl\n")
    build.main(["wg_rxnor2_1", "--out", str(out)])
    assert stale.read_text() == lef.site_text(["wgdbl"])


def test_build_site_write_failure_stops_the_run(tmp_path):
    out = tmp_path / "out"
    (out / "lef" / "wg_site.lef").mkdir(parents=True)
    with pytest.raises(OSError):
        build.main(["wg_rxinv_1", "--out", str(out)])
    leftovers = sorted(str(path.relative_to(out)) for path in out.rglob("*") if path.is_file())
    assert leftovers == []


@pytest.mark.parametrize("names", [["wg_nosuch_1"], ["wg_rxinv_1", "wg_nosuch_1"]])
def test_build_refuses_unknown_cell(names, tmp_path):
    out = tmp_path / "out"
    with pytest.raises(SystemExit) as caught:
        build.main(names + ["--out", str(out)])
    assert "unknown cell wg_nosuch_1" in str(caught.value.code)
    assert not out.exists()


def test_build_command_refuses_unknown_cell(tmp_path):
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, "-m", "wadegate.build", "wg_nosuch_1", "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT)})
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "wg_nosuch_1" in result.stderr
    assert not out.exists()
