"""Device-bin sweep tests"""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

from wadegate.characterise import devbin  # noqa: E402
from wadegate.characterise.devbin import (  # noqa: E402
    CORNERS, DEVICES, FS_BOUND, HVT, NFET, PFET, Device, Point, build_deck,
    meets_bound, pullup_mark, recommend_pulldown, recommend_pullup, render_doc)

TT, SS, FS, SF = CORNERS
SPEC = [TT, SS]
RULE = [TT, SS, FS]


def pu(w, l, stack=1, model=HVT):
    return Device("pullup", model, w, l, stack)


def pd(w):
    return Device("pulldown", NFET, w, 0.15)


def good_pu(on_tt, on_ss, lk=0.1e-9):
    """Pull-up points that pass both bounds with margin and stay within fs."""
    return {"tt": Point({"lk": lk, "lk95": 2 * lk, "on": on_tt}),
            "ss": Point({"lk": 10 * lk, "lk95": 20 * lk, "on": on_ss}),
            "fs": Point({"lk": 30 * lk, "lk95": 60 * lk, "on": 1.4 * on_ss})}


def results_of(table, corners=RULE):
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
def test_least_gate_area_wins_in_either_order(order):
    small, large = pu(0.42, 0.75), pu(0.84, 0.75)
    table = {small: good_pu(12e-6, 7e-6), large: good_pu(21e-6, 12e-6)}
    devices = [small, large] if order == 0 else [large, small]
    assert recommend_pullup(devices, RULE, results_of(table)) == small


@pytest.mark.parametrize("order", [0, 1])
def test_gate_area_counts_the_stack(order):
    # 0.64 x 0.35 x 2 = 0.448 um2 against 0.84 x 0.5 = 0.42 um2
    stack, single = pu(0.64, 0.35, 2), pu(0.84, 0.5)
    table = {stack: good_pu(16e-6, 10e-6), single: good_pu(32e-6, 19e-6)}
    devices = [stack, single] if order == 0 else [single, stack]
    assert recommend_pullup(devices, RULE, results_of(table)) == single


@pytest.mark.parametrize("order", [0, 1])
def test_equal_gate_area_goes_to_more_ss_on_current(order):
    # both 0.42 um2, though 0.84 x 0.5 and 0.42 x 1.0 differ as floats
    a, b = pu(0.84, 0.5), pu(0.42, 1.0)
    assert a.gate_area == b.gate_area
    table = {a: good_pu(40e-6, 9e-6), b: good_pu(30e-6, 9.1e-6)}
    devices = [a, b] if order == 0 else [b, a]
    assert recommend_pullup(devices, RULE, results_of(table)) == b


@pytest.mark.parametrize("lk95,kept", [(9.9e-9, True), (10.0e-9, True),
                                       (10.1e-9, False)])
def test_fs_leakage_at_095_vddl_limit(lk95, kept):
    small, large = pu(0.42, 0.75), pu(0.84, 1.0)
    table = {small: good_pu(12e-6, 7e-6), large: good_pu(16e-6, 9e-6)}
    table[small]["fs"] = Point({"lk": 3.6e-9, "lk95": lk95, "on": 10e-6})
    assert FS_BOUND == 10e-9
    assert recommend_pullup([small, large], RULE, results_of(table)) == \
        (small if kept else large)


@pytest.mark.parametrize("section,lk95,kept", [
    ("tt", 0.50e-9, True), ("tt", 0.51e-9, False),
    ("ss", 5.0e-9, True), ("ss", 5.1e-9, False)])
def test_spec_margin_just_past_half_the_bound(section, lk95, kept):
    # lk95 passes the bound itself in every case; only the 2x margin decides
    small, large = pu(0.42, 0.75), pu(0.84, 1.0)
    table = {small: good_pu(12e-6, 7e-6), large: good_pu(16e-6, 9e-6)}
    old = table[small][section].figures
    table[small][section] = Point({"lk": old["lk"], "lk95": lk95, "on": old["on"]})
    assert recommend_pullup([small, large], RULE, results_of(table)) == \
        (small if kept else large)


def test_model_error_point_never_recommended():
    small, large = pu(0.42, 0.75), pu(0.84, 0.75)
    table = {small: good_pu(12e-6, 7e-6), large: good_pu(21e-6, 12e-6)}
    table[small]["ss"] = Point(error="Warning: Pdibl1 = -0.0567 is negative.")
    assert recommend_pullup([small, large], RULE, results_of(table)) == large
    # an error at fs disqualifies too
    table = {small: good_pu(12e-6, 7e-6), large: good_pu(21e-6, 12e-6)}
    table[small]["fs"] = Point(error="Fatal: Dsub = -0.05 is negative.")
    assert recommend_pullup([small, large], RULE, results_of(table)) == large
    # and so does one at sf, which has no limit of its own
    table = {small: good_pu(12e-6, 7e-6), large: good_pu(21e-6, 12e-6)}
    for t in table.values():
        t["sf"] = Point({"lk": 0.3e-9, "lk95": 0.7e-9, "on": 7e-6})
    table[small]["sf"] = Point(error="Fatal: Dsub = -0.05 is negative.")
    res = results_of(table, CORNERS)
    assert recommend_pullup([small, large], CORNERS, res) == large


def test_pfet_01v8_reference_never_recommended():
    ref, hvt = pu(0.42, 0.35, model=PFET), pu(0.64, 1.0)
    table = {ref: good_pu(40e-6, 27e-6), hvt: good_pu(12e-6, 7e-6)}
    assert recommend_pullup([ref, hvt], RULE, results_of(table)) == hvt


def test_missing_fs_corner_is_a_hard_failure():
    a = pu(0.42, 0.75)
    with pytest.raises(ValueError, match="fs corner"):
        recommend_pullup([a], SPEC, results_of({a: good_pu(12e-6, 7e-6)}, SPEC))


def test_missing_fs_point_never_recommended():
    a, b = pu(0.42, 0.75), pu(0.84, 0.75)
    res = results_of({a: good_pu(12e-6, 7e-6), b: good_pu(21e-6, 12e-6)})
    del res[FS.name][a.key]
    assert recommend_pullup([a, b], RULE, res) == b


def test_no_qualifying_pullup_gives_no_recommendation():
    a, b, n = pu(0.42, 0.75), pu(0.84, 0.5), pd(0.65)
    table = {a: good_pu(12e-6, 7e-6), b: good_pu(32e-6, 19e-6)}
    table[a]["fs"] = Point({"lk": 3.6e-9, "lk95": 10.1e-9, "on": 10e-6})
    table[b]["ss"] = Point(error="Warning: Eta0 = -0.0624 is negative.")
    table[n] = {s: Point({"on": 30e-6, "on07": 1e-6, "off": 4e-12})
                for s in ("tt", "ss", "fs")}
    res = results_of(table)
    assert recommend_pullup([a, b, n], RULE, res) is None
    assert recommend_pulldown(None, [n], RULE, res) is None
    text = render_doc(RULE, [a, b, n], res, "devbin")
    assert "No pull-up qualifies, so there is no recommendation" in text
    assert "(recommended)" not in text and "- Pull-up:" not in text


def test_page_states_the_rule_and_the_winner():
    small, large, n = pu(0.42, 0.75), pu(0.84, 0.75), pd(0.65)
    table = {small: good_pu(12e-6, 7e-6), large: good_pu(21e-6, 12e-6)}
    table[n] = {s: Point({"on": 30e-6, "on07": 1e-6, "off": 4e-12})
                for s in ("tt", "ss", "fs")}
    text = render_doc(RULE, [small, large, n], results_of(table), "devbin")
    assert "the one with the least gate area (W x L x devices in series) wins" in text
    assert "leaks at most 10.0 nA at 0.95 VDDL at fs" in text
    assert "- Pull-up: **hvt W 0.42 L 0.75**" in text
    assert "Its gate area of 0.315 um² is the least of the 2 pull-ups" in text
    assert "The strongest that qualifies, hvt W 0.84 L 0.75, carries 12.0 uA" in text
    assert "- Pull-down: **nfet_01v8 W 0.65 L 0.15**" in text


def test_pulldown_is_narrowest_with_3x_and_no_error():
    p = pu(0.84, 0.5)
    n1, n2, n3, n4 = pd(0.42), pd(0.84), pd(1.0), pd(1.26)
    table = {p: good_pu(32e-6, 19e-6)}
    for n, on in ((n1, 15e-6), (n2, 41e-6), (n3, 57.1e-6), (n4, 67e-6)):
        table[n] = {"tt": Point({"on": 3 * on, "on07": 1e-6, "off": 2e-12}),
                    "ss": Point({"on": on, "on07": 1e-6, "off": 4e-12})}
    res = results_of(table, SPEC)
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
def fake_env(tmp_path, monkeypatch, stand_in_ngspice):
    bin_dir = stand_in_ngspice
    lib = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    lib.parent.mkdir(parents=True)
    lib.write_text("* fake\n")
    monkeypatch.setenv("PATH", str(bin_dir))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("FAKE_BAD_SIZE", "w=1.0 l=0.35")  # the strongest pull-up
    monkeypatch.setenv("FAKE_BAD_SECTION", "ss")
    return tmp_path


def test_sweep_records_model_error_and_recommends_another(fake_env, monkeypatch):
    # the smallest pull-up fails at fs, single and stacked
    monkeypatch.setenv("FAKE_BAD_SIZE", "w=0.42 l=0.35")
    monkeypatch.setenv("FAKE_BAD_SECTION", "fs")
    out = fake_env / "doc" / "device_bins.rst"
    rc = devbin.main(["--jobs", "2", "--out", str(out), "--build", str(fake_env / "build")])
    assert rc == 0
    text = out.read_text()
    assert text.startswith(".. Generated by wadegate.characterise.devbin with "
                           "``python -m wadegate.characterise.devbin --out ")
    assert "hvt W 0.42 L 0.35 at fs_100C_1v60: model error: " \
           "``Fatal: Dsub = -0.0586198 is negative.``" in text
    # the good points of the failing corner still have figures (fallback)
    assert (fake_env / "build" / "fs_100C_1v60" / "one" / "pu_hvt_w0p55_l0p35_s1.log").exists()
    # next least area: 0.55 x 0.35 = 0.1925 um2 (0.42 x 0.5 = 0.21 um2)
    assert "- Pull-up: **hvt W 0.55 L 0.35**" in text
    assert "**hvt W 0.42 L 0.35** (recommended)" not in text
    # 3 x 1e-5*0.55/0.35 = 47.1 uA -> narrowest nFET with 1e-5*W/0.15 >= 47.1 uA is W 0.84
    assert "- Pull-down: **nfet_01v8 W 0.84 L 0.15**" in text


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
