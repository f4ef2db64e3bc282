"""VDDL net check tests"""

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from wadegate.block import vddl_nets
from wadegate.block.vddl_nets import CheckError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
PORTS = CASES / "vddl_ports"
BLOCK_PORTS = ROOT / "block" / "vddl_ports"
WG_LIBERTY = ROOT / "lib" / "wg__tt_025C_1v80.lib"
KIT_BUFFER = CASES / "kit_buffer.lib"
LIBERTY = (WG_LIBERTY, KIT_BUFFER)


def flow_home() -> Path:
    root = os.environ.get("FLOW_HOME")
    if not root:
        pytest.fail("FLOW_HOME is not set, so the sky130hd platform LEF cannot be found")
    return Path(root)


def build_odb(folder: Path, name: str, def_path: Path | None) -> Path:
    """Read the LEF views and a DEF case into a database with openroad."""
    openroad = shutil.which("openroad")
    if openroad is None:
        pytest.fail("openroad is not on PATH, so the DEF cases cannot be built")
    platform = flow_home() / "platforms" / "sky130hd" / "lef"
    lefs = [platform / "sky130_fd_sc_hd.tlef", platform / "sky130_fd_sc_hd_merged.lef",
            ROOT / "lef" / "wg_rxinv_1.lef", ROOT / "lef" / "wg_rxnor2_1.lef"]
    for lef in lefs:
        if not lef.is_file():
            pytest.fail(f"LEF file missing: {lef}")

    # build the no_block case from the technology LEF alone
    database = folder / f"{name}.odb"
    lines = [f"read_lef {{{lef}}}" for lef in (lefs if def_path else lefs[:1])]
    if def_path:
        lines.append(f"read_def {{{def_path}}}")
    lines.append(f"write_db {{{database}}}")
    script = folder / f"{name}.tcl"
    script.write_text("\n".join(lines) + "\n")

    started = time.monotonic()
    result = subprocess.run([openroad, "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                            cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    print(f"built {database.name} in {time.monotonic() - started:.1f} s")
    if result.returncode != 0 or not database.is_file():
        pytest.fail(f"openroad could not build {database}:\n{result.stdout}\n{result.stderr}")
    return database


@pytest.fixture(scope="module")
def odb(tmp_path_factory):
    """Database of a DEF case in tests/cases/block, built once on first use."""
    folder = tmp_path_factory.mktemp("odb")
    built = {}

    def get(name):
        if name not in built:
            def_path = None if name == "no_block" else CASES / f"{name}.def"
            built[name] = build_odb(folder, name, def_path)
        return built[name]

    return get


def run_check(capsys, database, ports=PORTS, liberty=LIBERTY):
    argv = ["--odb", str(database), "--ports", str(ports)]
    for path in liberty:
        argv += ["--liberty", str(path)]
    earlier = capsys.readouterr().out
    code = vddl_nets.main(argv)
    output = capsys.readouterr().out
    print(earlier + output, end="")
    print(f"exit {code}")
    return code, output.splitlines()


def cannot_run(code, lines, *named):
    assert code == 2
    assert lines[-1] == "VDDL nets FAIL: the check could not run"
    for name in named:
        assert name in lines[-2]


@pytest.fixture(scope="module")
def cells():
    return vddl_nets.read_cells(LIBERTY)


def pin(instance, cell, name, direction="INPUT"):
    return {"instance": instance, "cell": cell, "pin": name, "direction": direction}


def port(name, *pins, ports=(), direction="INPUT", net=True):
    return {"name": name, "direction": direction, "net": name if net else None,
            "pins": list(pins), "ports": list(ports)}


def dump(*ports):
    return {"database": "case.odb", "block": "wg_case", "ports": list(ports)}


RECEIVING = port("RA[0]", pin("rx_a", "wg_rxinv_1", "A"), pin("rx_b", "wg_rxnor2_1", "A"))
BUFFERED = port("RA[1]", pin("rx_b", "wg_rxnor2_1", "B"), pin("input2", "sky130_fd_sc_hd__buf_1", "A"))


# ports file

def test_ports_file_gives_names_in_order():
    assert vddl_nets.read_ports(PORTS) == ["RA[0]", "RA[1]"]


def test_block_lists_address_write_data_and_enable():
    expected = ["RA[0]", "RA[1]"] + [f"WD[{bit}]" for bit in range(8)] + ["WE0"]
    assert vddl_nets.read_ports(BLOCK_PORTS) == expected
    assert vddl_nets.read_ports(CASES / "reversed_ports") == ["RA[1]", "RA[0]"]
    assert vddl_nets.read_ports(CASES / "extra_ports") == ["RA[0]", "RA[1]", "RA[2]"]


@pytest.mark.parametrize("text, message", [
    (None, "ports file not found"),
    ("", "names no port"),
    ("# RA[0]\n\n", "names no port"),
    ("RA[0\n", ":1: 'RA[0' is not a port name"),
    ("RA[0]\nRA[1] RA[2]\n", ":2: expected one port name, found 2 words"),
    ("RA[0]\nRA[0]\n", ":2: port RA[0] is named twice"),
    (b"RA[0]\n\xff\xfe\n", "cannot read the ports file"),
])
def test_bad_ports_file_is_refused(tmp_path, text, message):
    path = tmp_path / "vddl_ports"
    if isinstance(text, bytes):
        path.write_bytes(text)
    elif text is not None:
        path.write_text(text)
    with pytest.raises(CheckError) as error:
        vddl_nets.read_ports(path)
    print(error.value)
    assert str(error.value).startswith(str(path))
    assert message in str(error.value)


# Liberty

def test_receiver_pins_come_from_liberty(cells):
    assert cells["wg_rxinv_1"].receivers() == ["A"]
    assert cells["wg_rxnor2_1"].receivers() == ["A", "B"]
    assert cells["sky130_fd_sc_hd__buf_1"].receivers() == []
    assert cells["wg_rxinv_1"].pins["Y"].direction == "output"


def without_inverter_level(text):
    """The library with the level taken off wg_rxinv_1's receiver pin alone."""
    head, marker, rest = text.partition('cell ("wg_rxinv_1")')
    assert marker and 'input_signal_level : "VDDL";' in rest
    return head + marker + rest.replace('input_signal_level : "VDDL";', "", 1)


def test_receiver_needs_vddl_level(tmp_path):
    path = tmp_path / "no_level.lib"
    path.write_text(without_inverter_level(WG_LIBERTY.read_text()))
    cells = vddl_nets.read_cells([path])
    assert cells["wg_rxinv_1"].receivers() == []
    assert cells["wg_rxnor2_1"].receivers() == ["A", "B"]

    results = vddl_nets.judge(dump(RECEIVING), ["RA[0]"], cells)
    print("\n".join(vddl_nets.report(results)))
    assert results[0].problems == [
        "rx_a/A of wg_rxinv_1 is not a receiver pin (input_signal_level not given)"]


def test_liberty_files_that_disagree_are_refused(tmp_path):
    path = tmp_path / "no_level.lib"
    path.write_text(without_inverter_level(WG_LIBERTY.read_text()))
    with pytest.raises(CheckError, match=r"cell wg_rxinv_1 has receiver pins A in .*wg__tt_025C_1v80.lib "
                                         r"but none in .*no_level.lib"):
        vddl_nets.read_cells([WG_LIBERTY, path])


def test_both_wade_gate_corners_agree():
    cells = vddl_nets.read_cells([WG_LIBERTY, ROOT / "lib" / "wg__ss_100C_1v60.lib"])
    assert cells["wg_rxnor2_1"].receivers() == ["A", "B"]


@pytest.mark.parametrize("name, message", [
    ("garbled.lib", "garbled.lib:5: expected ':' or '(' after 'input_signal_level'"),
    ("empty.lib", "empty.lib:1: expected a library group, found end of file"),
    ("no_cells.lib", "no_cells.lib: the Liberty file holds no cells"),
    ("absent.lib", "absent.lib: Liberty file not found"),
])
def test_bad_liberty_is_refused(name, message):
    with pytest.raises(CheckError) as error:
        vddl_nets.read_cells([WG_LIBERTY, CASES / name])
    print(error.value)
    assert message in str(error.value)


# judgement of a dump

@pytest.mark.parametrize("order", [["RA[0]", "RA[1]"], ["RA[1]", "RA[0]"]])
def test_every_port_is_judged_in_either_order(cells, order):
    results = vddl_nets.judge(dump(RECEIVING, BUFFERED), order, cells)
    print("\n".join(vddl_nets.report(results)))
    by_port = {result.port: result for result in results}
    assert [result.port for result in results] == order
    assert by_port["RA[0]"].problems == []
    assert by_port["RA[1]"].problems == [
        "input2/A of sky130_fd_sc_hd__buf_1 is not a receiver pin (input_signal_level not given)"]
    assert vddl_nets.report(results)[-1] == "VDDL nets FAIL: 1 of 2 VDDL ports (RA[1])"


@pytest.mark.parametrize("entry, message", [
    (port("RA[0]", pin("rx_a", "wg_rxinv_1", "Y", "OUTPUT")),
     "rx_a/Y of wg_rxinv_1 is not a receiver pin (output pin)"),
    (port("RA[0]", pin("rx_a", "wg_rxinv_1", "VPWR", "INOUT")),
     "rx_a/VPWR of wg_rxinv_1 has no pin group in"),
    (port("RA[0]", pin("rx_a", "wg_rxinv_1", "A"), ports=["Q[0]"]),
     "net RA[0] also reaches port Q[0] of the block"),
    (port("RA[0]"), "net RA[0] of port RA[0] reaches no pin"),
    (port("RA[0]", net=False), "port RA[0] is on no net"),
    (port("RA[0]", pin("rx_a", "wg_rxinv_1", "A"), direction="OUTPUT"),
     "port RA[0] is OUTPUT, not INPUT"),
    (port("RA[0]", pin("u1", "nokit_inv_1", "A")),
     "unknown cell nokit_inv_1 at u1/A is in none of the Liberty files "
     f"({WG_LIBERTY}, {KIT_BUFFER})"),
])
def test_bad_net_fails(cells, entry, message):
    results = vddl_nets.judge(dump(entry), ["RA[0]"], cells)
    lines = vddl_nets.report(results)
    print("\n".join(lines))
    assert any(message in problem for problem in results[0].problems)
    assert lines[-1].startswith("VDDL nets FAIL")


def test_port_missing_from_dump_fails(cells):
    results = vddl_nets.judge(dump(RECEIVING), ["RA[0]", "RA[1]"], cells, ports_path="block/vddl_ports")
    print("\n".join(vddl_nets.report(results)))
    assert results[0].problems == []
    assert results[1].problems == ["port RA[1] named in block/vddl_ports is not in block wg_case"]


def test_empty_port_list_is_refused(cells):
    with pytest.raises(CheckError, match="names no port"):
        vddl_nets.judge(dump(RECEIVING), [], cells)


@pytest.mark.parametrize("broken", [[], {"block": "wg_case"}, {"block": "wg_case", "ports": [{"name": "RA[0]"}]},
                                    {"block": "wg_case", "ports": [dict(RECEIVING, pins=[{"cell": "x"}])]}])
def test_dump_of_wrong_form_is_refused(cells, broken):
    with pytest.raises(CheckError, match="the port dump has the wrong form"):
        vddl_nets.judge(broken, ["RA[0]"], cells)


# word enable on the clock gate

CLOCK_GATE = CASES / "clock_gate.lib"


@pytest.mark.parametrize("gate_pin, problem", [
    ("GATE", None),
    ("CLK", "u_cg0/CLK of wg_icgrx_1 is not a receiver pin (input_signal_level not given)"),
    ("GCLK", "u_cg0/GCLK of wg_icgrx_1 is not a receiver pin (output pin)"),
])
def test_word_enable_reaches_only_the_clock_gate_enable(gate_pin, problem):
    cells = vddl_nets.read_cells([WG_LIBERTY, CLOCK_GATE])
    assert cells["wg_icgrx_1"].receivers() == ["GATE"]
    direction = "OUTPUT" if gate_pin == "GCLK" else "INPUT"
    enable = port("WE0", pin("u_cg0", "wg_icgrx_1", gate_pin, direction))
    results = vddl_nets.judge(dump(RECEIVING, enable), ["RA[0]", "WE0"], cells)
    lines = vddl_nets.report(results)
    print("\n".join(lines))
    assert lines[lines.index("WE0 (net WE0)") + 1].split()[:2] == [f"u_cg0/{gate_pin}", "wg_icgrx_1"]
    if problem is None:
        assert lines[-1] == "VDDL nets PASS: 2 VDDL ports reach only receiver pins"
    else:
        assert results[1].problems == [problem]
        assert lines[-1] == "VDDL nets FAIL: 1 of 2 VDDL ports (WE0)"


def test_word_enable_on_a_kit_buffer_fails():
    cells = vddl_nets.read_cells([WG_LIBERTY, CLOCK_GATE, KIT_BUFFER])
    enable = port("WE0", pin("u_cg0", "wg_icgrx_1", "GATE"), pin("input3", "sky130_fd_sc_hd__buf_1", "A"))
    results = vddl_nets.judge(dump(enable), ["WE0"], cells)
    print("\n".join(vddl_nets.report(results)))
    assert results[0].problems == [
        "input3/A of sky130_fd_sc_hd__buf_1 is not a receiver pin (input_signal_level not given)"]


# routed databases

def test_receivers_only_pass(odb, capsys):
    code, lines = run_check(capsys, odb("receivers"))
    assert code == 0
    assert lines[0] == "RA[0] (net RA[0])"
    assert lines[1].split() == ["rx_a/A", "wg_rxinv_1", "receiver"]
    assert lines[2].split() == ["rx_b/A", "wg_rxnor2_1", "receiver"]
    assert lines[3] == "RA[1] (net RA[1])"
    assert lines[4].split() == ["rx_b/B", "wg_rxnor2_1", "receiver"]
    assert lines[-1] == "VDDL nets PASS: 2 VDDL ports reach only receiver pins"


@pytest.mark.parametrize("case, failing, buffer", [
    ("buffer_first", "RA[0]", "input1/A"),
    ("buffer_second", "RA[1]", "input2/A"),
])
@pytest.mark.parametrize("ports", [PORTS, CASES / "reversed_ports"], ids=["in order", "reversed"])
def test_kit_buffer_fails_in_either_port(odb, capsys, case, failing, buffer, ports):
    code, lines = run_check(capsys, odb(case), ports)
    assert code == 1
    assert f"  FAIL {buffer} of sky130_fd_sc_hd__buf_1 is not a receiver pin " \
           f"(input_signal_level not given)" in lines
    assert lines[-1] == f"VDDL nets FAIL: 1 of 2 VDDL ports ({failing})"

    # check that the other port is judged too
    passing = "RA[1]" if failing == "RA[0]" else "RA[0]"
    assert f"{passing} (net {passing})" in lines
    assert sum(line.split()[-1] == "receiver" for line in lines) == 2


def test_receiver_output_fails(odb, capsys):
    code, lines = run_check(capsys, odb("receiver_output"))
    assert code == 1
    assert lines[1].split() == ["rx_a/Y", "wg_rxinv_1", "not", "a", "receiver", "(output", "pin)"]
    assert "  FAIL rx_a/Y of wg_rxinv_1 is not a receiver pin (output pin)" in lines
    assert lines[-1] == "VDDL nets FAIL: 1 of 2 VDDL ports (RA[0])"


def test_feedthrough_to_another_port_fails(odb, capsys):
    code, lines = run_check(capsys, odb("feedthrough"))
    assert code == 1
    assert "  FAIL net RA[0] also reaches port Q[0] of the block" in lines
    assert lines[-1] == "VDDL nets FAIL: 1 of 2 VDDL ports (RA[0])"


def test_port_reaching_no_pin_fails(odb, capsys):
    code, lines = run_check(capsys, odb("floating"))
    assert code == 1
    assert "  FAIL net RA[1] of port RA[1] reaches no pin" in lines
    assert lines[-1] == "VDDL nets FAIL: 1 of 2 VDDL ports (RA[1])"


def test_port_missing_from_block_fails(odb, capsys):
    ports = CASES / "extra_ports"
    code, lines = run_check(capsys, odb("receivers"), ports)
    assert code == 1
    assert f"  FAIL port RA[2] named in {ports} is not in block wg_case_receivers" in lines
    assert lines[-1] == "VDDL nets FAIL: 1 of 3 VDDL ports (RA[2])"


def test_unknown_cell_fails(odb, capsys):
    code, lines = run_check(capsys, odb("buffer_second"), liberty=[WG_LIBERTY])
    assert code == 1
    assert f"  FAIL unknown cell sky130_fd_sc_hd__buf_1 at input2/A is in none of the Liberty " \
           f"files ({WG_LIBERTY})" in lines


def test_garbled_database_cannot_pass(capsys, tmp_path):
    garbled = tmp_path / "garbled.odb"
    garbled.write_bytes(b"OpenDB\x00\x01 this is not a database\n")
    code, lines = run_check(capsys, garbled)
    cannot_run(code, lines, "garbled.odb", "openroad cannot read the database")


def test_truncated_database_cannot_pass(odb, capsys, tmp_path):
    whole = odb("receivers").read_bytes()
    truncated = tmp_path / "truncated.odb"
    truncated.write_bytes(whole[:len(whole) // 2])
    code, lines = run_check(capsys, truncated)
    cannot_run(code, lines, str(truncated), "openroad cannot read the database")


def test_database_without_block_cannot_pass(odb, capsys):
    database = odb("no_block")
    code, lines = run_check(capsys, database)
    cannot_run(code, lines, str(database), "the database holds no block")


def test_missing_database_cannot_pass(capsys, tmp_path):
    code, lines = run_check(capsys, tmp_path / "6_final.odb")
    cannot_run(code, lines, "6_final.odb: database not found")


def test_garbled_ports_file_cannot_pass(odb, capsys):
    code, lines = run_check(capsys, odb("receivers"), CASES / "garbled_ports")
    cannot_run(code, lines, "garbled_ports:3: expected one port name")


@pytest.mark.parametrize("name", ["garbled.lib", "empty.lib"])
def test_bad_liberty_cannot_pass(odb, capsys, name):
    code, lines = run_check(capsys, odb("receivers"), liberty=[WG_LIBERTY, CASES / name])
    cannot_run(code, lines, name)


def test_missing_openroad_cannot_pass(odb, capsys, monkeypatch, tmp_path):
    database = odb("receivers")
    monkeypatch.setenv("PATH", str(tmp_path))
    code, lines = run_check(capsys, database)
    cannot_run(code, lines, "openroad is not on PATH")


# command line with the kit Liberty

@pytest.mark.sim
@pytest.mark.parametrize("case, code", [("receivers", 0), ("buffer_second", 1)])
def test_command_line_with_kit_liberty(odb, case, code):
    kit = flow_home() / "platforms" / "sky130hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    command = [sys.executable, "-m", "wadegate.block.vddl_nets", "--odb", str(odb(case)),
               "--ports", str(PORTS), "--liberty", "lib/wg__tt_025C_1v80.lib",
               "--liberty", str(kit)]
    started = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stderr + result.stdout, end="")
    print(f"exit {result.returncode} in {time.monotonic() - started:.1f} s")
    assert result.returncode == code
    last = result.stdout.splitlines()[-1]
    if code:
        assert "input2/A of sky130_fd_sc_hd__buf_1 is not a receiver pin" in result.stdout
        assert last == "VDDL nets FAIL: 1 of 2 VDDL ports (RA[1])"
    else:
        assert last == "VDDL nets PASS: 2 VDDL ports reach only receiver pins"
