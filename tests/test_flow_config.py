"""Flow fragment for designs that use the cells"""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FRAGMENT = ROOT / "flow" / "wadegate.mk"
CELLS = "wg_rxinv_1 wg_dlrx2_1"
SHOWN = ["CORNERS", "TT_LIB_FILES", "SS_LIB_FILES", "DONT_USE_CELLS", "DONT_BUFFER_PORTS",
         "ADDITIONAL_SITES", "ADDITIONAL_LEFS", "PRE_FLOORPLAN_TCL", "PRE_CTS_TCL", "POST_CTS_TCL",
         "WG_VDDL_PORTS"]


def views(home: Path) -> None:
    """Stand-in built views of a wade-gate checkout."""
    for path in ["lef/wg_site.lef", "lef/wg_rxinv_1.lef", "lef/wg_dlrx2_1.lef", "gds/wg_rxinv_1.gds",
                 "gds/wg_dlrx2_1.gds", "lib/wg__tt_025C_1v80.lib", "lib/wg__ss_100C_1v60.lib"]:
        (home / "build" / path).parent.mkdir(parents=True, exist_ok=True)
        (home / "build" / path).write_text("")
    (home / "flow").mkdir(exist_ok=True)
    shutil.copy(FRAGMENT, home / "flow" / "wadegate.mk")


def design(folder: Path, settings: str) -> Path:
    """A user's design configuration that includes the fragment and prints its variables."""
    config = folder / "config.mk"
    shown = "\n".join(f"\t@echo '{name}=$({name})'" for name in SHOWN)
    config.write_text(f"PLATFORM_DIR = /platform\n{settings}\n"
                      f"include $(WG_HOME)/flow/wadegate.mk\n\nshow:\n{shown}\n")
    return config


def make(config: Path, kit: Path):
    environment = dict(os.environ, PDK_ROOT=str(kit))
    return subprocess.run(["make", "-s", "-f", str(config), "show"], cwd=config.parent, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


@pytest.fixture
def kit(tmp_path):
    lib = tmp_path / "pdk" / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    lib.mkdir(parents=True)
    (lib / "sky130_fd_sc_hd__ss_100C_1v60.lib").write_text("")
    return tmp_path / "pdk"


def test_fragment_sets_corners_hooks_and_dont_use(tmp_path, kit):
    home = tmp_path / "wadegate"
    views(home)
    ports = tmp_path / "mine" / "ports.txt"
    ports.parent.mkdir()
    ports.write_text("EN\n")
    config = design(ports.parent, f"WG_HOME = {home}\nWG_CELLS = {CELLS}\nWG_VDDL_PORTS = {ports}")
    done = make(config, kit)
    print(done.stdout)
    assert done.returncode == 0
    shown = dict(line.split("=", 1) for line in done.stdout.splitlines())
    assert shown["CORNERS"] == "tt ss"
    assert shown["TT_LIB_FILES"].split() == [
        "/platform/lib/sky130_fd_sc_hd__tt_025C_1v80.lib", f"{home}/build/lib/wg__tt_025C_1v80.lib"]
    assert shown["SS_LIB_FILES"].split() == [
        f"{kit}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib",
        f"{home}/build/lib/wg__ss_100C_1v60.lib"]
    assert shown["DONT_USE_CELLS"].split() == ["wg_*", "sky130_fd_sc_hd__buf_16"]
    assert shown["DONT_BUFFER_PORTS"] == "1"
    assert shown["ADDITIONAL_SITES"] == "wgdbl"
    assert shown["ADDITIONAL_LEFS"].split()[0].endswith("build/lef/wg_site.lef")
    assert shown["PRE_FLOORPLAN_TCL"] == f"{home}/flow/dont_touch.tcl"
    assert shown["PRE_CTS_TCL"] == f"{home}/flow/cts_pre.tcl"
    assert shown["POST_CTS_TCL"] == f"{home}/flow/cts_post.tcl"
    assert shown["WG_VDDL_PORTS"] == str(ports)


@pytest.mark.parametrize("drop", ["WG_HOME", "WG_CELLS", "WG_VDDL_PORTS"])
def test_fragment_refuses_a_missing_setting(tmp_path, kit, drop):
    home = tmp_path / "wadegate"
    views(home)
    ports = tmp_path / "ports.txt"
    ports.write_text("EN\n")
    settings = {"WG_HOME": home, "WG_CELLS": CELLS, "WG_VDDL_PORTS": ports}
    settings.pop(drop)
    text = "\n".join(f"{name} = {value}" for name, value in settings.items())
    if drop == "WG_HOME":
        text += f"\ninclude {home}/flow/wadegate.mk"
    done = make(design(tmp_path, text.replace("$(WG_HOME)", str(home))), kit)
    assert done.returncode != 0
    assert "WG_HOME, WG_CELLS and WG_VDDL_PORTS must be set" in done.stdout


def test_fragment_refuses_a_missing_port_list(tmp_path, kit):
    home = tmp_path / "wadegate"
    views(home)
    config = design(tmp_path, f"WG_HOME = {home}\nWG_CELLS = {CELLS}\nWG_VDDL_PORTS = {tmp_path}/absent")
    done = make(config, kit)
    assert done.returncode != 0
    assert f"missing VDDL port list {tmp_path}/absent" in done.stdout


def test_fragment_refuses_a_missing_view(tmp_path, kit):
    home = tmp_path / "wadegate"
    views(home)
    (home / "build" / "lib" / "wg__ss_100C_1v60.lib").unlink()
    ports = tmp_path / "ports.txt"
    ports.write_text("EN\n")
    config = design(tmp_path, f"WG_HOME = {home}\nWG_CELLS = {CELLS}\nWG_VDDL_PORTS = {ports}")
    done = make(config, kit)
    assert done.returncode != 0
    assert f"missing view {home}/build/lib/wg__ss_100C_1v60.lib" in done.stdout


def test_block_configuration_uses_the_fragment():
    text = (ROOT / "block" / "config.mk").read_text()
    assert "include $(WG_HOME)/flow/wadegate.mk" in text
    assert "WG_VDDL_PORTS ?= $(WG_HOME)/block/vddl_ports" in text


# clock tree hooks on a placed case

CASES = ROOT / "tests" / "cases" / "block"


def run_hooks(tmp_path, liberty):
    """Load the clock-gate case, apply the hooks in the flow's order and print each instance's dont_touch."""
    openroad = shutil.which("openroad")
    flow = os.environ.get("FLOW_HOME")
    if openroad is None or not flow:
        pytest.fail("openroad and FLOW_HOME are needed for the clock tree hook tests")
    platform = Path(flow) / "platforms" / "sky130hd" / "lef"
    lefs = [platform / "sky130_fd_sc_hd.tlef", platform / "sky130_fd_sc_hd_merged.lef",
            ROOT / "lef" / "wg_site.lef", ROOT / "lef" / "wg_dlrx2_1.lef", ROOT / "lef" / "wg_rxinv_1.lef",
            CASES / "clock_gate.lef"]
    lines = [f"read_lef {{{lef}}}" for lef in lefs]
    lines += [f"read_liberty {{{path}}}" for path in liberty]
    lines.append(f"read_def {{{CASES / 'clock_gate.def'}}}")
    for stage, hook in (("floorplan", "dont_touch.tcl"), ("cts", "cts_pre.tcl"), ("after", "cts_post.tcl")):
        lines.append(f"source {{{ROOT / 'flow' / hook}}}")
        lines.append("foreach inst [[ord::get_db_block] getInsts] "
                     f"{{ puts \"{stage} [$inst getName] [$inst isDoNotTouch]\" }}")
    script = tmp_path / "hooks.tcl"
    script.write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, WG_VDDL_PORTS=str(CASES / "clock_gate_ports"), DESIGN_NAME="wg_case_clock_gate")
    done = subprocess.run([openroad, "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                          cwd=tmp_path, env=environment, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(done.stdout)
    states = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in ("floorplan", "cts", "after"):
            states[(words[0], words[1])] = words[2] == "1"
    return done, states


def test_cts_opens_the_latch_and_keeps_the_clock_gate(tmp_path):
    done, states = run_hooks(tmp_path, [CASES / "latch_inverter.lib", CASES / "clock_gate.lib"])
    assert done.returncode == 0
    assert "wade-gate: 1 latches open to CTS" in done.stdout
    assert "wade-gate: 1 clock gates stay dont_touch (u_cg0)" in done.stdout
    for inst in ("u_cg0", "u_latch", "u_inv"):
        assert states[("floorplan", inst)] and states[("after", inst)]
    assert (states[("cts", "u_cg0")], states[("cts", "u_latch")], states[("cts", "u_inv")]) == (True, False, True)


def test_cts_hook_refuses_a_cell_without_liberty(tmp_path):
    done, states = run_hooks(tmp_path, [CASES / "latch_inverter.lib"])
    assert done.returncode != 0
    assert "wade-gate: no Liberty cell for u_cg0 (wg_icgrx_1)" in done.stdout
    assert ("cts", "u_cg0") not in states
