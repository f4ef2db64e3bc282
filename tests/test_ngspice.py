"""ngspice runner tests"""

import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

from wadegate.ngspice import (  # noqa: E402
    SPICEINIT, FigureError, NgspiceNotFound, NgspiceRunError, PdkError,
    model_lib_line, parse_output, run_deck)

CASES = ROOT / "tests" / "cases" / "ngspice"


def case(name):
    return (CASES / name).read_text()


def test_parse_good_output():
    figs = parse_output(case("good.txt"), "good.sp", ["t50", "VMAX", "v(b)[0]", "qsum"])
    assert figs["t50"] * 1e9 == pytest.approx(1.69811)
    assert figs["t50"] * 1e9 != pytest.approx(1.69811e-3)
    assert figs["vmax"] == pytest.approx(0.9932962)  # trailing "at= ..." ignored
    assert figs["v(b)[0]"] == 0.0
    assert figs["qsum"] * 1e15 == pytest.approx(1.5)
    assert figs["qsum"] * 1e15 != pytest.approx(1.5e-3)


def test_missing_figure_fails():
    with pytest.raises(FigureError) as err:
        parse_output(case("good.txt"), "good.sp", ["t50", "tdelay"])
    assert err.value.kind == "missing"
    assert "good.sp" in str(err.value) and "tdelay" in str(err.value)


@pytest.mark.parametrize("name,token", [("ion", "failed"), ("vout", "nan"),
                                        ("tdel", "1.2e-9x")])
def test_value_that_is_not_a_number_fails(name, token):
    text = case("value_garbled.txt")
    picoamperes = parse_output(text, "g.sp", ["ileak"])["ileak"] * 1e12
    assert picoamperes == pytest.approx(125.0) and picoamperes != pytest.approx(0.125)
    with pytest.raises(FigureError) as err:
        parse_output(text, "g.sp", ["ileak", name])
    assert err.value.kind == "value"
    assert token in str(err.value) and "g.sp" in str(err.value)


def test_error_line_fails_with_first_error():
    with pytest.raises(NgspiceRunError) as err:
        parse_output(case("bad_modelname.txt"), "bad.sp", [], returncode=1)
    assert err.value.first_error == "Error on line 3 or its substitute:"
    assert "bad.sp" in str(err.value)


def test_modelname_complaint_alone_fails():
    text = "Circuit: * x\ncould not find a valid modelname\nx = 1\n"
    with pytest.raises(NgspiceRunError, match="could not find a valid modelname"):
        parse_output(text, "m.sp", ["x"])


def test_fatal_negative_model_parameter_fails():
    with pytest.raises(NgspiceRunError) as err:
        parse_output(case("dsub_fatal.txt"), "ss.sp", [], returncode=1)
    assert err.value.first_error == "Fatal: Dsub = -0.0586198 is negative."


def test_negative_warning_fails_even_with_figures():
    text = case("eta0_warning.txt")
    assert "pd_n_w0p42_l0p15_s1_on = 1.55974E-05" in text
    with pytest.raises(NgspiceRunError) as err:
        parse_output(text, "pd.sp", ["pd_n_w0p42_l0p15_s1_on"])
    assert err.value.first_error == "Warning: Eta0 = -0.0286127 is negative."


def test_failed_measure_fails_unless_ignored():
    text = case("meas_failed.txt")
    with pytest.raises(NgspiceRunError, match="measure  tcross"):
        parse_output(text, "c.sp", ["vmax"])
    figs = parse_output(text, "c.sp", ["vmax"], ignore=[r"measure", r"\.meas .* failed!"])
    assert figs["vmax"] == pytest.approx(0.9958335)


def test_nonzero_exit_without_error_line_fails():
    with pytest.raises(NgspiceRunError, match="status 3"):
        parse_output("x = 1\nsomething odd\n", "z.sp", ["x"], returncode=3)


def test_missing_binary_names_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(NgspiceNotFound, match="ngspice"):
        run_deck("* r\nR1 a 0 1\n.end\n", tmp_path, ["x"])


def test_count_guard_stops_a_flood(tmp_path, monkeypatch, stand_in_ngspice):
    monkeypatch.setenv("PATH", str(stand_in_ngspice))
    monkeypatch.setenv("FAKE_FLOOD", "5000")
    with pytest.raises(NgspiceRunError, match="count guard"):
        run_deck("* x\n.end\n", tmp_path / "run", [], name="flood", max_output_lines=100)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")
def test_real_ngspice_resistor_divider(tmp_path):
    deck = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    figs = run_deck(deck, tmp_path / "run", ["v(b)"], name="divider")
    assert figs["v(b)"] == pytest.approx(0.75)
    assert (tmp_path / "run" / ".spiceinit").read_text() == SPICEINIT
    assert "set num_threads=1" in SPICEINIT and "ng_nomodcheck" in SPICEINIT
    assert (tmp_path / "run" / "divider.log").exists()


def test_model_lib_line(tmp_path, monkeypatch):
    lib = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(PdkError, match="PDK_ROOT"):
        model_lib_line("tt")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(PdkError, match="sky130.lib.spice"):
        model_lib_line("tt")
    lib.parent.mkdir(parents=True)
    lib.write_text("* empty\n")
    assert model_lib_line("ss") == f'.lib "{lib}" ss'
