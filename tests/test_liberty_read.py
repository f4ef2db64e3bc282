"""Liberty reader tests"""

import time
from pathlib import Path

import pytest

from wadegate.characterise import liberty_read
from wadegate.characterise.liberty_read import LibertyError

CASES = Path(__file__).resolve().parent / "cases" / "liberty"



def read_error(name):
    with pytest.raises(LibertyError) as error:
        liberty_read.read(CASES / name)
    print(error.value)
    return error.value


# tree

def test_library_attributes():
    library = liberty_read.read(CASES / "inverter.lib")
    assert (library.type, library.arguments, library.line) == ("library", ["wg_cases_inverter"], 2)
    assert library.attributes["time_unit"] == "1ns"
    assert library.attributes["default_wire_load_mode"] == "top"
    assert library.attributes["default_max_transition"] == "1.5000000000"
    assert library.complex("define") == [["cell_note", "cell", "string"]]
    assert library.complex("technology") == [["cmos"]]
    assert library.complex("capacitive_load_unit") == [["1.0000000000", "pf"]]
    assert library.complex("voltage_map") == [["VPWR", "1.8000000000"], ["VGND", "0.0000000000"],
                                              ["VDDL", "1.2000000000"]]


def test_cell_groups():
    library = liberty_read.read(CASES / "inverter.lib")
    cell = library.child("cell", "wg_test_inv")
    assert cell.line == 22
    assert cell.attributes["cell_note"] == "receiver inverter, input at VDDL"
    assert [group.name for group in cell.children("pg_pin")] == ["VGND", "VNB", "VPB", "VPWR"]
    output = cell.child("pin", "Y")
    assert output.attributes == {"direction": "output", "function": "(!A)"}
    timing = output.children("timing")[0]
    assert timing.arguments == []
    rise = timing.children("cell_rise")[0]
    assert rise.name == "del_3_3"
    assert rise.complex("values") == [["0.0210000, 0.0550000, 0.3010000",
                                       "0.0480000, 0.1240000, 0.3920000",
                                       "0.0930000, 0.1870000, 0.5170000"]]


def test_missing_child_names_group():
    library = liberty_read.read(CASES / "inverter.lib")
    message = "inverter.lib:2: library 'wg_cases_inverter' has no cell 'wg_rxinv_9'"
    with pytest.raises(LibertyError, match=message):
        library.child("cell", "wg_rxinv_9")


# tables

def shapes():
    library = liberty_read.read(CASES / "shapes.lib")
    timing = library.child("cell", "wg_test_shapes").children("timing")[0]
    return library, {group.type: group for group in timing.groups}


def test_middle_of_wide_table_is_middle_row_and_column():
    library, groups = shapes()
    table = liberty_read.table(groups["cell_rise"], library)
    assert (len(table.index_1), len(table.index_2)) == (3, 5)
    assert table.middle() == 0.023
    assert (table.lowest(), table.highest()) == (0.011, 0.035)


def test_one_dimensional_table_takes_template_index():
    library, groups = shapes()
    table = liberty_read.table(groups["rise_constraint"], library)
    assert table.index_1 == [0.01, 0.1, 0.5, 1.0, 1.5]
    assert table.middle() == 0.13


def test_scalar_table():
    library, groups = shapes()
    assert liberty_read.table(groups["cell_fall"], library).middle() == 0.25


def test_continuation_inside_quotes():
    library, groups = shapes()
    table = liberty_read.table(groups["fall_transition"], library)
    assert table.values[0] == [0.041, 0.042, 0.043, 0.044, 0.045]
    assert table.values[1] == [0.051, 0.052, 0.053, 0.054, 0.055]
    assert table.middle() == 0.053


def test_seven_by_seven_middle():
    library = liberty_read.read(CASES / "nor2.lib")
    timing = library.child("cell", "wg_test_nor2").child("pin", "Y").children("timing")[0]
    table = liberty_read.table(timing.children("cell_rise")[0], library)
    assert table.values[3][3] == 0.056
    assert table.middle() == 0.056


def test_inverter_middle_uses_template_indices():
    library = liberty_read.read(CASES / "inverter.lib")
    timing = library.child("cell", "wg_test_inv").child("pin", "Y").children("timing")[0]
    fall = liberty_read.table(timing.children("cell_fall")[0], library)
    assert fall.index_2 == [0.001, 0.01, 0.1]
    assert fall.middle() == 0.083


@pytest.mark.parametrize("cell,line,message", [
    ("wg_test_short", 38, "has 2 rows of 3, 3 values, but its indices call for 3 rows of 3"),
    ("wg_test_ragged", 71, "has 3 rows of 3, 2, 3 values, but its indices call for 3 rows of 3"),
    ("wg_test_empty", 105, "has no rows of values"),
    ("wg_test_text", 137, 'not a number: "0.1, fast, 0.3"'),
])
def test_bad_tables_fail(cell, line, message):
    library = liberty_read.read(CASES / "bad_tables.lib")
    timing = library.child("cell", cell).child("pin", "Y").children("timing")[0]
    with pytest.raises(LibertyError) as error:
        liberty_read.table(timing.children("cell_rise")[0], library)
    print(error.value)
    assert f"bad_tables.lib:{line}: " in str(error.value)
    assert message in str(error.value)


# syntax errors

def test_unbalanced_brace():
    error = read_error("unbalanced_brace.lib")
    assert error.line == 12
    assert "unbalanced_brace.lib:12: library group opened at line 2 is never closed" in str(error)


def test_attribute_without_colon():
    error = read_error("bad_attribute.lib")
    assert "bad_attribute.lib:9: expected ':' or '(' after 'direction', found \"output\"" in str(error)


def test_unclosed_string():
    error = read_error("unclosed_string.lib")
    assert "unclosed_string.lib:10: string is never closed" in str(error)


def test_unclosed_comment():
    error = read_error("unclosed_comment.lib")
    assert "unclosed_comment.lib:5: comment is never closed" in str(error)


def test_extra_closing_brace(tmp_path):
    path = tmp_path / "extra_brace.lib"
    path.write_text((CASES / "inverter.lib").read_text() + "}\n")
    with pytest.raises(LibertyError, match=r"extra_brace.lib:69: unexpected '}' after the library group"):
        liberty_read.read(path)


def test_repeated_attribute(tmp_path):
    path = tmp_path / "repeated.lib"
    text = (CASES / "inverter.lib").read_text()
    path.write_text(text.replace('time_unit : "1ns";', 'time_unit : "1ns";\n    time_unit : "1ps";'))
    with pytest.raises(LibertyError, match=r"repeated.lib:7: attribute 'time_unit' is given twice"):
        liberty_read.read(path)


def test_missing_semicolon(tmp_path):
    path = tmp_path / "semicolon.lib"
    text = (CASES / "inverter.lib").read_text()
    path.write_text(text.replace('area : 3.7536000000;', 'area : 3.7536000000'))
    with pytest.raises(LibertyError, match=r"semicolon.lib:24: expected ';' after the value of 'area'"):
        liberty_read.read(path)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text("/* nothing */\n")
    with pytest.raises(LibertyError, match=r"empty.lib:1: expected a library group, found end of file"):
        liberty_read.read(path)


def test_missing_file(tmp_path):
    path = tmp_path / "absent.lib"
    with pytest.raises(LibertyError, match=r"absent.lib: Liberty file not found"):
        liberty_read.read(path)


# kit Liberty

@pytest.mark.sim
def test_reads_kit_liberty(kit_liberty):
    path = kit_liberty
    print(f"reading {path}")
    start = time.perf_counter()
    library = liberty_read.read(path)
    seconds = time.perf_counter() - start
    print(f"read {path.stat().st_size / 1e6:.1f} MB in {seconds:.2f} s")
    assert library.name == "sky130_fd_sc_hd__tt_025C_1v80"
    assert len(library.children("cell")) == 428
    timing = library.child("cell", "sky130_fd_sc_hd__inv_1").child("pin", "Y").children("timing")[0]
    assert liberty_read.table(timing.children("cell_rise")[0], library).middle() == 0.1211221
    assert liberty_read.table(timing.children("cell_fall")[0], library).middle() == 0.087258
    assert seconds < 20


# pin capacitance

CAPACITANCE_SAMPLE = """library (sample) {
    capacitive_load_unit(1.0000000000, "pf");
    cell ("wg_test_inv") {
        pin ("Y") {
            capacitance : 0.0100000000;
        }
        pin ("A") {
            fall_capacitance : 0.0022140000;
            capacitance : 0.0023020000;
        }
    }
}
"""


def test_pin_capacitance_in_the_library_unit():
    library = liberty_read.parse(CAPACITANCE_SAMPLE)
    femtofarads = liberty_read.pin_capacitance(library, "wg_test_inv", "A") * 1e15
    assert femtofarads == pytest.approx(2.302)
    assert femtofarads != pytest.approx(0.002302)
    library = liberty_read.parse(CAPACITANCE_SAMPLE.replace('1.0000000000, "pf"', '1, "ff"'))
    femtofarads = liberty_read.pin_capacitance(library, "wg_test_inv", "A") * 1e15
    assert femtofarads == pytest.approx(0.002302)
    assert femtofarads != pytest.approx(2.302)


@pytest.mark.parametrize("old, new, message", [
    ("capacitance : 0.0023020000", "capacitance : garbled", "not a number"),
    ("            capacitance : 0.0023020000;\n", "", "has no capacitance"),
    ('cell ("wg_test_inv")', 'cell ("wg_test_inv_2")', "no cell"),
    ('"pf"', '"nf"', "no capacitive_load_unit"),
])
def test_pin_capacitance_refuses_a_bad_library(old, new, message):
    assert old in CAPACITANCE_SAMPLE
    library = liberty_read.parse(CAPACITANCE_SAMPLE.replace(old, new))
    with pytest.raises(liberty_read.LibertyError, match=message):
        liberty_read.pin_capacitance(library, "wg_test_inv", "A")
