"""Device-bin sweep tests"""

import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

from wadegate.characterise import devbin  # noqa: E402
from wadegate.characterise.devbin import (  # noqa: E402
    CORNERS, DEVICES, HVT, NFET, PFET, Device, Point, build_deck, meets_bound,
    pullup_mark, recommend_pulldown, recommend_pullup)

TT, SS, FS, SF = CORNERS
SPEC = [TT, SS]


def pu(w, l, stack=1, model=HVT):
    return Device("pullup", model, w, l, stack)


def pd(w):
    return Device("pulldown", NFET, w, 0.15)


def good_pu(on_tt, on_ss, lk=0.1e-9):
    """A pull-up point pair that passes both bounds with margin."""
    return {"tt": Point({"lk": lk, "lk95": 2 * lk, "on": on_tt}),
            "ss": Point({"lk": 10 * lk, "lk95": 20 * lk, "on": on_ss})}


def results_of(table, corners=SPEC):
    """table: device -> {"tt": Point, "ss": Point, ...}"""
    out = {c.name: {} for c in corners}
    for dev, pts in table.items():
        for c in corners:
            out[c.name][dev.key] = pts[c.section]
    return out


# ------------------------------------------------------------ bounds

@pytest.mark.parametrize("corner,current,ok", [
    (TT, 0.99e-9, True), (TT, 1.00e-9, True), (TT, 1.01e-9, False),
    (SS, 9.9e-9, True), (SS, 10.0e-9, True), (SS, 10.1e-9, False)])
def test_bound_just_either_side(corner, current, ok):
    assert meets_bound(corner, current) is ok


def test_info_corner_has_no_bound():
    with pytest.raises(ValueError):
        meets_bound(FS, 1e-9)


@pytest.mark.parametrize("corner,lk,lk95,mark", [
    (TT, 0.2e-9, 0.99e-9, "pass"), (TT, 0.2e-9, 1.01e-9, "fail"),
    (TT, 1.01e-9, 0.5e-9, "fail"), (SS, 3e-9, 9.9e-9, "pass"),
    (SS, 3e-9, 10.1e-9, "fail")])
def test_pullup_mark_checks_both_gate_levels(corner, lk, lk95, mark):
    assert pullup_mark(corner, Point({"lk": lk, "lk95": lk95, "on": 1e-5})) == mark


def test_pullup_mark_of_model_error():
    assert pullup_mark(SS, Point(error="Fatal: Dsub = -0.05 is negative.")) == \
        "model error: Fatal: Dsub = -0.05 is negative."


# ------------------------------------------------------------ recommendation

@pytest.mark.parametrize("order", [0, 1])
def test_recommendation_picks_most_on_current_in_either_order(order):
    a, b = pu(0.64, 0.5), pu(0.84, 0.5)
    table = {a: good_pu(25e-6, 14e-6), b: good_pu(32e-6, 19e-6)}
    devices = [a, b] if order == 0 else [b, a]
    assert recommend_pullup(devices, SPEC, results_of(table)) == b


@pytest.mark.parametrize("order", [0, 1])
def test_recommendation_ranks_by_ss_then_tt(order):
    a, b = pu(0.64, 0.5), pu(0.84, 0.75)
    table = {a: good_pu(40e-6, 15e-6), b: good_pu(30e-6, 16e-6)}
    devices = [a, b] if order == 0 else [b, a]
    assert recommend_pullup(devices, SPEC, results_of(table)) == b


def test_recommendation_needs_2x_margin_at_095_vddl():
    strong, weak = pu(1.0, 0.35), pu(0.64, 1.0)
    table = {strong: good_pu(50e-6, 30e-6), weak: good_pu(12e-6, 7e-6)}
    table[strong]["ss"] = Point({"lk": 3e-9, "lk95": 5.1e-9, "on": 30e-6})  # passes, < 2x
    assert recommend_pullup([strong, weak], SPEC, results_of(table)) == weak
    table[strong]["ss"] = Point({"lk": 3e-9, "lk95": 5.0e-9, "on": 30e-6})  # exactly 2x
    assert recommend_pullup([strong, weak], SPEC, results_of(table)) == strong


def test_model_error_point_never_recommended():
    strong, weak = pu(1.0, 0.5), pu(0.84, 0.5)
    table = {strong: good_pu(38e-6, 23e-6), weak: good_pu(32e-6, 19e-6)}
    table[strong]["ss"] = Point(error="Warning: Pdibl1 = -0.0567 is negative.")
    assert recommend_pullup([strong, weak], SPEC, results_of(table)) == weak
    # an error at an information-only corner disqualifies too
    table = {strong: good_pu(38e-6, 23e-6), weak: good_pu(32e-6, 19e-6)}
    for t in table.values():
        t["fs"] = Point({"lk": 9e-9, "lk95": 21e-9, "on": 26e-6})
    table[strong]["fs"] = Point(error="Fatal: Dsub = -0.05 is negative.")
    res = results_of(table, [TT, SS, FS])
    assert recommend_pullup([strong, weak], [TT, SS, FS], res) == weak
    # nothing left: no recommendation
    table[weak]["tt"] = Point(error="Error on line 3")
    assert recommend_pullup([strong, weak], [TT, SS, FS],
                            results_of(table, [TT, SS, FS])) is None


def test_pfet_01v8_reference_never_recommended():
    ref, hvt = pu(0.64, 0.35, model=PFET), pu(0.64, 1.0)
    table = {ref: good_pu(40e-6, 27e-6), hvt: good_pu(12e-6, 7e-6)}
    assert recommend_pullup([ref, hvt], SPEC, results_of(table)) == hvt


def test_pulldown_is_narrowest_with_3x_and_no_error():
    p = pu(0.84, 0.5)
    n1, n2, n3, n4 = pd(0.42), pd(0.84), pd(1.0), pd(1.26)
    table = {p: good_pu(32e-6, 19e-6)}
    for n, on in ((n1, 15e-6), (n2, 41e-6), (n3, 57.1e-6), (n4, 67e-6)):
        table[n] = {"tt": Point({"on": 3 * on, "on07": 1e-6, "off": 2e-12}),
                    "ss": Point({"on": on, "on07": 1e-6, "off": 4e-12})}
    res = results_of(table)
    assert recommend_pulldown(p, [n4, n3, n2, n1], SPEC, res) == n3  # 57.1 >= 3*19
    res["ss_100C_1v60"][n3.key] = Point(error="Warning: Eta0 = -0.03 is negative.")
    assert recommend_pulldown(p, [n1, n2, n3, n4], SPEC, res) == n4
    res["ss_100C_1v60"][n4.key] = Point({"on": 56e-6, "on07": 1e-6, "off": 4e-12})
    assert recommend_pulldown(p, [n1, n2, n3, n4], SPEC, res) is None


# ------------------------------------------------------------ decks

def test_sweep_has_the_planned_devices():
    pus = [d for d in DEVICES if d.role == "pullup"]
    assert len([d for d in pus if d.model == HVT and d.stack == 1]) == 20
    assert len([d for d in pus if d.stack == 2]) == 8
    assert [d for d in pus if d.model == PFET] == [pu(0.64, 0.35, model=PFET)]
    assert sorted(d.w for d in DEVICES if d.role == "pulldown") == [0.42, 0.65, 0.84, 1.0, 1.26]
    assert len({d.key for d in DEVICES}) == len(DEVICES)


def test_deck_biases_and_stack_wiring():
    stack = pu(0.55, 0.35, 2)
    deck, want = build_deck(SS, [stack, pd(0.65)], '.lib "x/sky130.lib.spice" ss')
    lines = deck.splitlines()
    assert lines[1] == '.lib "x/sky130.lib.spice" ss' and ".temp 100.0" in lines
    assert "vgl gl 0 1.0" in lines and "vgl95 gl95 0 0.95" in lines
    assert "vmid mid 0 0.8" in lines
    # stack at VDDL: top device from VDDH to the middle node, bottom to 0 V, n-well at VDDH
    assert "vd0lk hd0lk 0 1.6" in lines
    assert f"xd0lk0 md0lk0 gl hd0lk hd0lk {HVT} w=0.55 l=0.35" in lines
    assert f"xd0lk1 0 gl md0lk0 hd0lk {HVT} w=0.55 l=0.35" in lines
    assert f"xd0on1 mid 0 md0on0 hd0on {HVT} w=0.55 l=0.35" in lines
    assert f"xd1off nd1off 0 0 0 {NFET} w=0.65 l=0.15" in lines
    assert "vd1off nd1off 0 1.6" in lines and "vd1on nd1on 0 0.8" in lines
    assert want == [f"{stack.key}_lk", f"{stack.key}_lk95", f"{stack.key}_on",
                    "pd_n_w0p65_l0p15_s1_on", "pd_n_w0p65_l0p15_s1_on07",
                    "pd_n_w0p65_l0p15_s1_off"]
    assert f'echo "{stack.key}_lk = $&{stack.key}_lk"' in lines


# ------------------------------------------------------------ the sweep, with a fake ngspice

@pytest.fixture
def fake_env(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    exe = bin_dir / "ngspice"
    src = (ROOT / "tests" / "cases" / "fake_ngspice.py").read_text()
    exe.write_text(f"#!{sys.executable}\n{src}")
    exe.chmod(exe.stat().st_mode | stat.S_IXUSR)
    lib = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    lib.parent.mkdir(parents=True)
    lib.write_text("* fake\n")
    monkeypatch.setenv("PATH", str(bin_dir))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("FAKE_BAD_SIZE", "w=1.0 l=0.35")  # the strongest pull-up
    monkeypatch.setenv("FAKE_BAD_SECTION", "ss")
    return tmp_path


def test_sweep_records_model_error_and_recommends_another(fake_env):
    out = fake_env / "doc" / "device_bins.rst"
    rc = devbin.main(["--jobs", "2", "--out", str(out), "--build", str(fake_env / "build")])
    assert rc == 0
    text = out.read_text()
    assert text.startswith(".. Generated by wadegate.characterise.devbin with "
                           "``python -m wadegate.characterise.devbin --out ")
    assert "hvt W 1.00 L 0.35 at ss_100C_1v60: model error: " \
           "``Fatal: Dsub = -0.0586198 is negative.``" in text
    # the good points of the failing corner still have figures (fallback)
    assert (fake_env / "build" / "ss_100C_1v60" / "one" / "pu_hvt_w0p84_l0p35_s1.log").exists()
    assert "- Pull-up: **hvt W 0.84 L 0.35**" in text
    assert "**hvt W 1.00 L 0.35** (recommended)" not in text
    # 3 x 1e-5*0.84/0.35 = 72 uA -> narrowest nFET with 1e-5*W/0.15 >= 72 uA is W 1.26
    assert "- Pull-down: **nfet_01v8 W 1.26 L 0.15**" in text


def test_run_corner_falls_back_one_by_one(fake_env):
    devs = [pu(1.0, 0.35), pu(0.64, 0.5), pd(0.65)]
    run = devbin.run_corner(SS, devs, fake_env / "build")
    assert run.fallback and run.runs == 4
    assert run.points[devs[0].key].error == "Fatal: Dsub = -0.0586198 is negative."
    assert run.points[devs[1].key].figures["on"] == pytest.approx(1e-5 * 0.64 / 0.5)
    run = devbin.run_corner(TT, devs, fake_env / "build")
    assert not run.fallback and run.runs == 1
    assert all(p.error is None for p in run.points.values())


def test_missing_ngspice_is_a_hard_failure(fake_env, monkeypatch, capsys):
    monkeypatch.setenv("PATH", "")
    out = fake_env / "doc.rst"
    assert devbin.main(["--out", str(out), "--build", str(fake_env / "b")]) == 1
    assert "ngspice" in capsys.readouterr().err
    assert not out.exists()


def test_missing_figure_is_a_hard_failure(fake_env, monkeypatch):
    # a figure that the deck never prints is a bench bug, not a model error
    real = devbin.build_deck

    def short(corner, devices, lib):
        deck, want = real(corner, devices, lib)
        return deck, want + ["never_printed"]
    monkeypatch.setattr(devbin, "build_deck", short)
    with pytest.raises(devbin.FigureError, match="never_printed"):
        devbin.run_corner(TT, [pu(0.64, 0.5)], fake_env / "build")


def test_every_device_failing_is_a_hard_failure(fake_env, monkeypatch):
    # a failure that hits every device is the bench or the set-up, not a bin
    monkeypatch.setenv("FAKE_BAD_SIZE", "l=")
    with pytest.raises(devbin.NgspiceRunError, match="every device"):
        devbin.run_corner(SS, [pu(0.64, 0.5), pd(0.65)], fake_env / "build")
    out = fake_env / "doc.rst"
    assert devbin.main(["--out", str(out), "--build", str(fake_env / "b")]) == 1
    assert not out.exists()
