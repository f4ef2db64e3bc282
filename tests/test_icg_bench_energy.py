"""Clock-gate energy comparison tests"""

import math
import re

import pytest

from wadegate.characterise import kit_clock_gate
from wadegate.characterise.kit_clock_gate import (EDGE, PERIOD, KitClockGateError, deck,
                                                  measured_rise, ratio, results, sides)
from wadegate.ngspice import run_deck

PORTS = "CLK GATE VGND VNB VPB VPWR GCLK"
VDD, VDDL = 1.8, 1.2


def empty_cell(path, name, ports=PORTS):
    path.write_text(f".subckt {name} {ports}\n.ends\n")
    return path


@pytest.fixture
def pair(tmp_path):
    return sides(empty_cell(tmp_path / "ours.spice", "wg_icgrx_1"),
                 empty_cell(tmp_path / "kit.spice", "sky130_fd_sc_hd__dlclkp_1"))


# deck

def test_each_instance_has_its_own_supply_and_clock(pair):
    text, want = deck(pair, "* no models", VDD, VDDL)
    print(text)
    sources = re.findall(r"^vclk_(\w+) \S+ 0 (.*)$", text, re.M)
    assert [tag for tag, _ in sources] == ["ours_closed", "ours_open", "kit_closed", "kit_open"]
    assert len({waveform for _, waveform in sources}) == 1
    assert len(re.findall(r"^cload_\w+ gclk_\w+ 0 1e-14$", text, re.M)) == 4
    assert "vgate_ours_open gate_ours_open 0 {vddl}" in text
    assert "vgate_kit_open gate_kit_open 0 {vdd}" in text
    assert "vgate_ours_closed gate_ours_closed 0 0" in text
    assert len(want) == 4 * 2 + 2 * 2


def test_supply_over_one_period_and_clock_over_its_rising_half(pair):
    text, _ = deck(pair, "* no models", VDD, VDDL)
    supply = re.search(r"qsupply_kit_closed integ i\(vh_kit_closed\) from=(\S+) to=(\S+)", text)
    clock = re.search(r"qclock_kit_closed integ i\(vclk_kit_closed\) from=(\S+) to=(\S+)", text)
    start, stop = (float(value) for value in supply.groups())
    rise, fall = (float(value) for value in clock.groups())
    assert stop - start == pytest.approx(PERIOD)
    assert start < rise < stop
    assert rise == pytest.approx(measured_rise()) and fall == pytest.approx(rise + PERIOD / 2 - EDGE)


def test_wrong_ports_are_refused(tmp_path):
    ours = empty_cell(tmp_path / "ours.spice", "wg_icgrx_1", "CLK GATE VGND VPWR GCLK")
    kit = empty_cell(tmp_path / "kit.spice", "sky130_fd_sc_hd__dlclkp_1")
    with pytest.raises(KitClockGateError, match="wg_icgrx_1 in .* has ports CLK GATE VGND VPWR GCLK"):
        deck(sides(ours, kit), "* no models", VDD, VDDL)


# answers

def answers(pair, supply=-1e-15, clock=-2e-15, rise=150e-12, fall=130e-12):
    figures = {}
    for side in pair:
        for state in ("closed", "open"):
            figures[f"qsupply_{side.name}_{state}"] = supply
            figures[f"qclock_{side.name}_{state}"] = clock
        figures[f"delay_rise_{side.name}_open"] = rise
        figures[f"delay_fall_{side.name}_open"] = fall
    return figures


def test_charges_become_energy_in_femtojoules(pair):
    ours, kit = results(pair, answers(pair), VDD)
    assert ours.energy["closed"].supply_fj == pytest.approx(1.8)
    assert ours.energy["closed"].clock_fj == pytest.approx(3.6)
    assert ours.energy["closed"].total_fj == pytest.approx(5.4)
    assert (ours.rise_ps, ours.fall_ps) == (pytest.approx(150), pytest.approx(130))


@pytest.mark.parametrize("label", ["qclock_kit_closed", "delay_fall_ours_open"])
def test_missing_answer_fails(pair, label):
    figures = answers(pair)
    del figures[label]
    with pytest.raises(KitClockGateError, match=f"ngspice printed no {label}"):
        results(pair, figures, VDD)


@pytest.mark.parametrize("delay", [-1e-12, 6e-9])
def test_delay_outside_half_a_period_fails(pair, delay):
    with pytest.raises(KitClockGateError, match="rise delay .* is not within half a period"):
        results(pair, answers(pair, rise=delay), VDD)


@pytest.mark.parametrize("ours_clock, kit_clock, expected", [(-1e-15, -4e-15, 0.25),
                                                             (-4e-15, -1e-15, 4.0)])
def test_ratio_in_either_order(pair, ours_clock, kit_clock, expected):
    figures = answers(pair, supply=0.0)
    for state in ("closed", "open"):
        figures[f"qclock_ours_{state}"] = ours_clock
        figures[f"qclock_kit_{state}"] = kit_clock
    ours, kit = results(pair, figures, VDD)
    assert ratio(ours, kit) == pytest.approx(expected)


def test_report_names_run_models_and_verdict(pair):
    text = kit_clock_gate.report(results(pair, answers(pair), VDD), "abc1234", "make kit-clock-gate")
    assert "commit abc1234, make kit-clock-gate" in text
    assert "device models " in text and "libs.tech/combined, section tt" in text
    assert re.search(r"closed-gate energy ratio \d\.\d{3} of sky130_fd_sc_hd__dlclkp_1, (meets|misses)", text)


def test_kit_without_energy_fails(pair):
    ours, kit = results(pair, answers(pair, supply=0.0, clock=0.0), VDD)
    with pytest.raises(KitClockGateError, match="closed-gate energy is 0 fJ, not positive"):
        ratio(ours, kit)


def test_missing_netlist_fails_before_simulation(tmp_path, pair):
    def runner(*args, **kwargs):
        raise AssertionError("no simulation expected")

    with pytest.raises(KitClockGateError, match="absent.spice is missing"):
        kit_clock_gate.compare(tmp_path / "absent.spice", pair[1].netlist, tmp_path, runner)


@pytest.mark.parametrize("output, message", [
    ("", "figure 'qsupply_ours_closed' was not printed"),
    ("qsupply_ours_closed = garbled\n", "figure 'qsupply_ours_closed' is not a number"),
])
def test_garbled_or_missing_ngspice_output_fails(tmp_path, capsys, monkeypatch, pair,
                                                 fake_signoff, output, message):
    fake_signoff(output)
    status = kit_clock_gate.main(["--netlist", str(pair[0].netlist), "--kit-netlist",
                                  str(pair[1].netlist), "--run", str(tmp_path / "run")])
    captured = capsys.readouterr()
    print(captured.err)
    assert status == 1
    assert message in captured.err
    assert not (tmp_path / "run" / "energy.txt").exists()


# a capacitor and a resistor against the hand figures

def stand_in(path, name, capacitance, resistance, tau_resistance):
    """CLK loads a capacitor, VPWR a resistor, and GCLK follows CLK through an RC."""
    path.write_text("\n".join([
        f".subckt {name} {PORTS}",
        f"cclk CLK VGND {capacitance}",
        f"rleak VPWR VGND {resistance}",
        "efollow copy VGND CLK VGND 1",
        f"rfollow copy GCLK {tau_resistance}",
        ".ends", ""]))
    return path


def ramp_delay(tau, ramp):
    """50% delay of an RC after a linear ramp, for a ramp that ends below half the swing."""
    crossing = tau * math.log(2 * (tau / ramp) * (math.exp(ramp / tau) - 1))
    return crossing - ramp / 2


@pytest.mark.sim
def test_plain_capacitor_gives_c_v_squared(tmp_path):
    pair = sides(stand_in(tmp_path / "ours.spice", "wg_icgrx_1", 5e-15, 1e6, 10e3),
                 stand_in(tmp_path / "kit.spice", "sky130_fd_sc_hd__dlclkp_1", 20e-15, 2e6, 10e3))
    text, want = deck(pair, "* no models\n.temp 25", VDD, VDDL)
    print(f"running the stand-in deck in {tmp_path}")
    figures = run_deck(text, tmp_path, want, name="stand_in")
    ours, kit = results(pair, figures, VDD)
    for result, capacitance, resistance in ((ours, 5e-15, 1e6), (kit, 20e-15, 2e6)):
        for state in ("closed", "open"):
            energy = result.energy[state]
            print(result.side.cell, state, energy)
            assert energy.clock_fj == pytest.approx(capacitance * VDD ** 2 * 1e15, rel=0.01)
            assert energy.supply_fj == pytest.approx(VDD ** 2 / resistance * PERIOD * 1e15, rel=0.01)
        hand = ramp_delay(10e3 * kit_clock_gate.LOAD, EDGE) * 1e12
        print(f"delays {result.rise_ps:.1f} and {result.fall_ps:.1f} ps against {hand:.1f} ps by hand")
        assert result.rise_ps == pytest.approx(hand, abs=2)
        assert result.fall_ps == pytest.approx(hand, abs=2)
    assert ratio(ours, kit) == pytest.approx((16.2 + 32.4) / (64.8 + 16.2), rel=0.01)
