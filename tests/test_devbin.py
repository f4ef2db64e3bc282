"""Device-bin sweep tests"""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

from wadegate.characterise import devbin  # noqa: E402
from wadegate.characterise.devbin import (  # noqa: E402
    CORNERS, DEVICES, HVT, MARGIN, NFET, PFET, RATIO_KNEE, Device, Point, ResultError,
    build_deck, drive_ratio, meets_bound, near_best, pullup_mark, recommend_pulldown,
    recommend_pullup, render_doc, sig)

TT, SS, FS, SF = CORNERS
SPEC = [TT, SS]
RULE = [TT, SS, FS]


def pu(w, l, stack=1, model=HVT):
    return Device("pullup", model, w, l, stack)


def pd(w):
    return Device("pulldown", NFET, w, 0.15)


def good_pu(on_ss=4e-6, lk_fs=1.6e-9):
    """Pull-up points within every bound with the margin; ratio on_ss / lk_fs."""
    return {"tt": Point({"lk": 0.013e-9, "lk95": 0.054e-9, "on": 7.5e-6}),
            "ss": Point({"lk": 0.25e-9, "lk95": 0.63e-9, "on": on_ss}),
            "fs": Point({"lk": lk_fs, "lk95": 4.7e-9, "on": 8.7e-6}),
            "sf": Point({"lk": 0.15e-9, "lk95": 0.5e-9, "on": 6.8e-6})}


def good_pd(on_ss=30e-6):
    return {s: Point({"on": on_ss, "on07": 1e-6, "off": 4e-12})
            for s in ("tt", "ss", "fs", "sf")}


def results_of(table, corners=RULE):
    """table: device -> {"tt": Point, "ss": Point, ...}"""
    out = {c.name: {} for c in corners}
    for dev, pts in table.items():
        for c in corners:
            out[c.name][dev.key] = pts[c.section]
    return out


def with_figure(point, name, value):
    figures = dict(point.figures)
    figures[name] = value
    return Point(figures)


# ------------------------------------------------------------ corners and bounds

def test_corners_follow_the_specification():
    assert [c.name for c in CORNERS] == ["tt_025C_1v80", "ss_100C_1v60",
                                         "fs_100C_1v80", "sf_100C_1v80"]
    assert (FS.section, FS.temp, FS.vddh, FS.vddl, FS.bound) == ("fs", 100.0, 1.80, 1.20, 10e-9)
    assert (SF.section, SF.temp, SF.vddh, SF.vddl, SF.spec) == ("sf", 100.0, 1.80, 1.20, False)
    assert not hasattr(devbin, "FS_BOUND")
    assert MARGIN == 2.0 and RATIO_KNEE == 0.95


@pytest.mark.parametrize("corner,current,ok", [
    (TT, 0.99e-9, True), (TT, 1.00e-9, True), (TT, 1.01e-9, False),
    (SS, 9.9e-9, True), (SS, 10.0e-9, True), (SS, 10.1e-9, False),
    (FS, 9.9e-9, True), (FS, 10.0e-9, True), (FS, 10.1e-9, False)])
def test_bound_just_either_side(corner, current, ok):
    assert meets_bound(corner, current) is ok


def test_info_corner_has_no_bound():
    with pytest.raises(ValueError):
        meets_bound(SF, 1e-9)


@pytest.mark.parametrize("corner,lk,lk95,mark", [
    (TT, 0.2e-9, 0.99e-9, "pass"), (TT, 0.2e-9, 1.01e-9, "fail"),
    (TT, 1.01e-9, 0.5e-9, "fail"), (SS, 3e-9, 9.9e-9, "pass"),
    (SS, 3e-9, 10.1e-9, "fail"), (FS, 3e-9, 10.0e-9, "pass"),
    (FS, 10.1e-9, 4e-9, "fail")])
def test_pullup_mark_checks_both_gate_levels(corner, lk, lk95, mark):
    assert pullup_mark(corner, Point({"lk": lk, "lk95": lk95, "on": 1e-5})) == mark


def test_pullup_mark_of_model_error():
    assert pullup_mark(SS, Point(error="Fatal: Dsub = -0.05 is negative.")) == \
        "model error: Fatal: Dsub = -0.05 is negative."


# ------------------------------------------------------------ ratio

def test_ratio_against_a_hand_calculation():
    a = pu(0.42, 1.25)
    res = results_of({a: good_pu(on_ss=4.12e-6, lk_fs=1.59e-9)})
    # 4.12e-6 / 1.59e-9 = 2591.19
    assert drive_ratio(a, RULE, res) == pytest.approx(2591.19, abs=0.01)
    assert sig(drive_ratio(a, RULE, res)) == "2590"


def test_ratio_reads_ss_on_and_fs_leak_only():
    a = pu(0.42, 1.25)
    table = {a: good_pu(on_ss=4e-6, lk_fs=2e-9)}
    table[a]["tt"] = with_figure(table[a]["tt"], "on", 99e-6)
    table[a]["fs"] = with_figure(table[a]["fs"], "on", 99e-6)
    table[a]["ss"] = with_figure(table[a]["ss"], "lk", 0.01e-9)
    assert drive_ratio(a, RULE, results_of(table)) == pytest.approx(2000)


@pytest.mark.parametrize("value,text", [
    (2591.19, "2590"), (2689.4, "2690"), (7733, "7730"), (999.4, "999"),
    (12.34, "12.3"), (0.0272, "0.0272")])
def test_sig_keeps_three_digits(value, text):
    assert sig(value) == text


@pytest.mark.parametrize("share,near", [(RATIO_KNEE, True), (RATIO_KNEE * 0.99, False)])
def test_near_best_at_the_knee_and_just_below(share, near):
    assert near_best(share * 2689.4, 2689.4) is near


# ------------------------------------------------------------ qualifying

@pytest.mark.parametrize("section,lk95,kept", [
    ("tt", 0.50e-9, True), ("tt", 0.505e-9, False),
    ("ss", 5.0e-9, True), ("ss", 5.05e-9, False),
    ("fs", 5.0e-9, True), ("fs", 5.05e-9, False)])
def test_margin_at_half_the_bound_and_one_percent_above(section, lk95, kept):
    # lk95 is within the bound itself in every case, so only the margin decides
    short, long = pu(0.42, 1.25), pu(0.42, 2.0)
    table = {short: good_pu(), long: good_pu()}
    table[short][section] = with_figure(table[short][section], "lk95", lk95)
    assert recommend_pullup([short, long], RULE, results_of(table)) == \
        (short if kept else long)


@pytest.mark.parametrize("section,bound", [("tt", 1e-9), ("ss", 10e-9), ("fs", 10e-9)])
def test_leak_at_vddl_just_past_the_bound(section, bound):
    # both at the bound, so that the fs ratios stay equal
    short, long = pu(0.42, 1.25), pu(0.42, 2.0)
    table = {short: good_pu(), long: good_pu()}
    for dev in table:
        table[dev][section] = with_figure(table[dev][section], "lk", bound)
    res = results_of(table)
    assert recommend_pullup([short, long], RULE, res) == short
    res[{"tt": TT, "ss": SS, "fs": FS}[section].name][short.key] = \
        with_figure(table[short][section], "lk", 1.01 * bound)
    assert recommend_pullup([short, long], RULE, res) == long


def test_model_error_at_fs_alone_disqualifies():
    short, long = pu(0.42, 1.25), pu(0.42, 2.0)
    table = {short: good_pu(), long: good_pu()}
    table[short]["fs"] = Point(error="Fatal: Dsub = -0.05 is negative.")
    assert recommend_pullup([short, long], RULE, results_of(table)) == long


def test_model_error_at_ss_or_sf_disqualifies():
    short, long = pu(0.42, 1.25), pu(0.42, 2.0)
    table = {short: good_pu(), long: good_pu()}
    table[short]["ss"] = Point(error="Warning: Pdibl1 = -0.0567 is negative.")
    assert recommend_pullup([short, long], RULE, results_of(table)) == long
    # sf has no bound, but a model error there still counts
    table = {short: good_pu(), long: good_pu()}
    table[short]["sf"] = Point(error="Fatal: Dsub = -0.05 is negative.")
    assert recommend_pullup([short, long], CORNERS, results_of(table, CORNERS)) == long


def test_pfet_01v8_never_recommended():
    svt, fault, hvt = pu(0.42, 0.35, model=PFET), pu(0.42, 1.25, model=PFET), pu(0.42, 2.0)
    table = {svt: good_pu(27e-6), fault: good_pu(5e-6), hvt: good_pu(2.4e-6, 0.9e-9)}
    assert recommend_pullup([svt, fault, hvt], RULE, results_of(table)) == hvt


# ------------------------------------------------------------ picking

@pytest.mark.parametrize("order", [0, 1])
def test_narrowest_width_wins_over_area_and_ratio(order):
    narrow, wide = pu(0.42, 2.0), pu(0.55, 0.75)
    table = {narrow: good_pu(2.4e-6, 0.9e-9), wide: good_pu(8.4e-6, 1.5e-9)}
    devices = [narrow, wide] if order == 0 else [wide, narrow]
    assert recommend_pullup(devices, RULE, results_of(table)) == narrow


@pytest.mark.parametrize("order", [0, 1])
def test_least_gate_area_wins_at_equal_ratio(order):
    small, large = pu(0.42, 1.25), pu(0.42, 1.5)
    table = {small: good_pu(), large: good_pu()}
    devices = [small, large] if order == 0 else [large, small]
    assert recommend_pullup(devices, RULE, results_of(table)) == small


@pytest.mark.parametrize("order", [0, 1])
def test_gate_area_counts_the_stack(order):
    # 0.42 x 0.75 x 2 = 0.63 um2 against 0.42 x 1.25 = 0.525 um2
    stack, single = pu(0.42, 0.75, 2), pu(0.42, 1.25)
    table = {stack: good_pu(), single: good_pu()}
    devices = [stack, single] if order == 0 else [single, stack]
    assert recommend_pullup(devices, RULE, results_of(table)) == single


@pytest.mark.parametrize("order", [0, 1])
def test_best_ratio_at_the_width_sets_the_knee(order):
    # best 2800, so the knee is 2660: L 1.25 (2600) is out and L 1.5 (2700) wins
    devices = [pu(0.42, 1.25), pu(0.42, 1.5), pu(0.42, 2.0)]
    table = {d: good_pu(r * 1.5e-9, 1.5e-9) for d, r in zip(devices, (2600, 2700, 2800))}
    if order:
        devices.reverse()
    assert recommend_pullup(devices, RULE, results_of(table)) == pu(0.42, 1.5)


@pytest.mark.parametrize("share,pick", [(RATIO_KNEE, 1.25), (RATIO_KNEE * 0.99, 2.0)])
def test_ratio_at_the_knee_and_one_percent_below(share, pick):
    # with these figures, 0.95 x 2.37 uA / 0.881 nA comes out one bit below
    # 0.95 x (2.37 uA / 0.881 nA), yet it is on the knee
    short, long = pu(0.42, 1.25), pu(0.42, 2.0)
    table = {short: good_pu(share * 2.37e-6, 0.881e-9), long: good_pu(2.37e-6, 0.881e-9)}
    assert recommend_pullup([short, long], RULE, results_of(table)) == pu(0.42, pick)


def test_knee_ignores_a_better_ratio_at_another_width():
    # W 0.55 has 5000, but only W 0.42 counts, whose best is 2690
    short, long, wide = pu(0.42, 1.25), pu(0.42, 2.0), pu(0.55, 2.0)
    table = {short: good_pu(4.12e-6, 1.59e-9), long: good_pu(2.37e-6, 0.881e-9),
             wide: good_pu(5e-6, 1e-9)}
    assert recommend_pullup([wide, long, short], RULE, results_of(table)) == short


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("stack_ratio,pick", [(2800, "stack"), (2700, "single")])
def test_equal_gate_area_goes_to_the_higher_ratio(order, stack_ratio, pick):
    # both 0.84 um2; the other ratio is 2750
    stack, single = pu(0.42, 1.0, 2), pu(0.42, 2.0)
    assert stack.gate_area == single.gate_area
    table = {stack: good_pu(stack_ratio * 1.5e-9, 1.5e-9),
             single: good_pu(2750 * 1.5e-9, 1.5e-9)}
    devices = [stack, single] if order == 0 else [single, stack]
    assert recommend_pullup(devices, RULE, results_of(table)) == \
        (stack if pick == "stack" else single)


# ------------------------------------------------------------ missing and garbled input

@pytest.mark.parametrize("corners,section", [([TT, SS], "fs"), ([TT, FS], "ss")])
def test_missing_fs_or_ss_corner_is_a_hard_failure(corners, section):
    a = pu(0.42, 1.25)
    with pytest.raises(ResultError, match=f"needs the {section} corner"):
        recommend_pullup([a], corners, results_of({a: good_pu()}, corners))


@pytest.mark.parametrize("corner", [SS, FS])
def test_corner_without_results_is_a_hard_failure(corner):
    a = pu(0.42, 1.25)
    res = results_of({a: good_pu()})
    del res[corner.name]
    with pytest.raises(ResultError, match=f"no results for {corner.name}"):
        recommend_pullup([a], RULE, res)


@pytest.mark.parametrize("corner", [SS, FS])
def test_missing_point_is_a_hard_failure(corner):
    a, b = pu(0.42, 1.25), pu(0.42, 2.0)
    res = results_of({a: good_pu(), b: good_pu()})
    del res[corner.name][a.key]
    with pytest.raises(ResultError, match=f"hvt W 0.42 L 1.25 has no result at {corner.name}"):
        recommend_pullup([a, b], RULE, res)


@pytest.mark.parametrize("section,name", [("ss", "on"), ("fs", "lk"), ("tt", "lk95")])
@pytest.mark.parametrize("value", ["missing", None, "1.2e-9x", float("nan"),
                                   float("inf"), 0.0, -1.6e-9])
def test_garbled_or_missing_figure_is_a_hard_failure(section, name, value):
    a, b = pu(0.42, 1.25), pu(0.42, 2.0)
    table = {a: good_pu(), b: good_pu()}
    figures = dict(table[a][section].figures)
    if value == "missing":
        del figures[name]
    else:
        figures[name] = value
    table[a][section] = Point(figures)
    with pytest.raises(ResultError, match=f"hvt W 0.42 L 1.25 at .*figure '{name}'"):
        recommend_pullup([a, b], RULE, results_of(table))


# ------------------------------------------------------------ the page

def test_no_qualifying_pullup_gives_no_recommendation():
    a, b, n = pu(0.42, 1.25), pu(0.42, 2.0), pd(0.65)
    table = {a: good_pu(), b: good_pu(), n: good_pd()}
    table[a]["fs"] = with_figure(table[a]["fs"], "lk95", 5.05e-9)
    table[b]["ss"] = Point(error="Warning: Eta0 = -0.0624 is negative.")
    res = results_of(table)
    assert recommend_pullup([a, b, n], RULE, res) is None
    assert recommend_pulldown(None, [n], RULE, res) is None
    text = render_doc(RULE, [a, b, n], res, "devbin")
    assert "No pull-up qualifies, so there is no recommendation" in text
    assert "(recommended)" not in text and "- Pull-up:" not in text


def test_page_states_the_rule_and_the_winner():
    short, long, stack = pu(0.42, 1.25), pu(0.42, 2.0), pu(0.42, 1.0, 2)
    wide, n = pu(1.0, 1.5), pd(0.65)
    table = {short: good_pu(4.12e-6, 1.59e-9), long: good_pu(2.37e-6, 0.881e-9),
             stack: good_pu(2.4e-6, 1.14e-9), wide: good_pu(6.96e-6, 0.9e-9),
             n: good_pd()}
    res = results_of(table, CORNERS)
    text = render_doc(CORNERS, [short, long, stack, wide, n], res, "devbin")
    assert "fs_100C_1v80 (fs, 100 C, VDDH 1.80 V, VDDL 1.20 V)" in text
    assert "sf_100C_1v80 (sf, 100 C, VDDH 1.80 V, VDDL 1.20 V, information only)" in text
    assert "1.00 nA at tt, 10.0 nA at ss, 10.0 nA at fs" in text
    assert "the narrowest width that has a qualifying pull-up" in text
    assert "whose ratio is at least 95 % of the best ratio at that width wins" in text
    assert "equal areas go to the higher ratio" in text
    assert ("- Pull-up: **hvt W 0.42 L 1.25** (tt: 0.0130 nA at VDDL, 0.0540 nA "
            "at 0.95 VDDL, 7.50 uA on; ss: 0.250 nA at VDDL, 0.630 nA at 0.95 "
            "VDDL, 4.12 uA on; fs: 1.59 nA at VDDL, 4.70 nA at 0.95 VDDL, 8.70 "
            "uA on), ratio 2590.") in text
    assert "W 0.42 um is the narrowest width among the 4 pull-ups that qualify" in text
    assert ("Of the 3 that qualify at that width, it has the least gate area "
            "(0.525 um²) with a ratio within 5 % of the best there, 2690 for "
            "hvt W 0.42 L 2.00 with 0.840 um² of gate.") in text
    assert ("For comparison, the best ratio at any width is 7730 (hvt W 1.00 "
            "L 1.50, 1.50 um² of gate).") in text
    assert "ratio, ss on / fs leak" in text
    assert "- Pull-down: **nfet_01v8 W 0.65 L 0.15**" in text
    assert "The specification corner fs_100C_1v80 is the fast-pFET corner." in text


def test_page_states_the_width_spread():
    narrow, wide = pu(0.42, 1.25), pu(1.0, 1.25)
    table = {narrow: good_pu(4.12e-6, 1.59e-9), wide: good_pu(8.36e-6, 1.2e-9)}
    text = render_doc(RULE, [narrow, wide], results_of(table), "devbin")
    # 1.2 / 1.59 = 0.755, 8.36 / 4.12 = 2.03
    assert ("because leakage does not grow with width in these bins while "
            "on-current and gate area do. At each of the 1 swept lengths, the "
            "widest single hvt device without a model error leaks 0.75 to 0.75 "
            "times as much at fs") in text
    assert "carries 2.03 to 2.03 times its on-current at ss" in text


def test_skew_summary_at_the_new_conditions():
    a, n = pu(0.64, 0.35), pd(1.26)
    table = {a: good_pu(), n: good_pd()}
    table[a]["fs"] = with_figure(table[a]["fs"], "lk", 35.4e-9)
    table[a]["sf"] = with_figure(table[a]["sf"], "lk", 2.05e-9)
    table[n]["fs"] = with_figure(table[n]["fs"], "on", 153e-6)
    table[n]["sf"] = with_figure(table[n]["sf"], "on", 214e-6)
    lines = devbin.skew_summary(CORNERS, [a, n], results_of(table, CORNERS))
    assert ("At 100 C, VDDH 1.80 V and the gate at VDDL = 1.20 V, the hvt W 0.64 "
            "L 0.35 pull-up leaks 2.05 nA at sf and 35.4 nA at fs, and 1 of 1 hvt "
            "pull-ups leak more at fs than at sf.") in lines[0]
    assert "153 uA at fs and 214 uA at sf" in lines[0]


def test_pulldown_is_narrowest_with_3x_and_no_error():
    p = pu(0.84, 0.5)
    n1, n2, n3, n4 = pd(0.42), pd(0.84), pd(1.0), pd(1.26)
    table = {p: good_pu(19e-6)}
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
    singles = [d for d in pus if d.model == HVT and d.stack == 1]
    stacks = [d for d in pus if d.stack == 2]
    assert len(singles) == 35 and len(stacks) == 16
    assert sorted({d.l for d in singles}) == [0.35, 0.5, 0.75, 1.0, 1.25, 1.5, 2.0]
    assert sorted({d.w for d in singles}) == [0.42, 0.55, 0.64, 0.84, 1.0]
    assert sorted({d.l for d in stacks}) == [0.35, 0.5, 0.75, 1.0]
    assert sorted({d.w for d in stacks}) == [0.42, 0.55, 0.64, 0.84]
    assert [d for d in pus if d.model == PFET] == [pu(0.64, 0.35, model=PFET),
                                                   pu(0.42, 1.25, model=PFET)]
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


def test_fs_deck_runs_at_1v80():
    deck, _ = build_deck(FS, [pu(0.42, 1.25)], '.lib "x/sky130.lib.spice" fs')
    lines = deck.splitlines()
    assert lines[0] == "* wade-gate device-bin bench, corner fs_100C_1v80"
    assert "vgl gl 0 1.2" in lines and "vgl95 gl95 0 1.14" in lines
    assert "vmid mid 0 0.9" in lines and "vd0lk hd0lk 0 1.8" in lines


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
    assert "hvt W 0.42 L 0.35 at fs_100C_1v80: model error: " \
           "``Fatal: Dsub = -0.0586198 is negative.``" in text
    # the good points of the failing corner still have figures (fallback)
    assert (fake_env / "build" / "fs_100C_1v80" / "one" / "pu_hvt_w0p55_l0p35_s1.log").exists()
    # every ratio is 1e-5 / 5e-11 = 2e5, so the least area at W 0.42 wins: 0.42 x 0.5
    assert "- Pull-up: **hvt W 0.42 L 0.50**" in text and "ratio 200000." in text
    assert "**hvt W 0.42 L 0.35** (recommended)" not in text
    # 3 x 1e-5*0.42/0.5 = 25.2 uA -> narrowest nFET with 1e-5*W/0.15 >= 25.2 uA is W 0.42
    assert "- Pull-down: **nfet_01v8 W 0.42 L 0.15**" in text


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
