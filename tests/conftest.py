"""Shared test fixtures"""

import os
import sys
from pathlib import Path

import pytest


@pytest.fixture
def fake_signoff(monkeypatch, tmp_path):
    """Set the SIGNOFF_* variables of one tt run and put a fake ngspice on PATH.

    The returned function takes the text that the fake ngspice prints.
    """
    def set_output(output):
        binary = tmp_path / "bin"
        binary.mkdir(exist_ok=True)
        fake = binary / "ngspice"
        fake.write_text("#!/bin/sh\ncat \"$FAKE_NGSPICE_OUTPUT\"\n")
        fake.chmod(0o755)
        printed = tmp_path / "printed.txt"
        printed.write_text(output)
        header = tmp_path / "header.spice"
        header.write_text(".temp 25\n")
        netlist = tmp_path / "cells.spice"
        netlist.write_text(".subckt wg_rxinv_1 A VGND VNB VPB VPWR Y\n.ends\n")
        monkeypatch.setenv("PATH", f"{binary}:/usr/bin:/bin")
        monkeypatch.setenv("FAKE_NGSPICE_OUTPUT", str(printed))
        for key, value in {"CORNER": "tt_025C_1v80", "VDD": "1.8", "VDDL": "1.2",
                           "TEMP": "25", "HEADER": str(header), "NETLIST": str(netlist),
                           "DIR": str(tmp_path / "run")}.items():
            monkeypatch.setenv(f"SIGNOFF_{key}", value)

    return set_output


@pytest.fixture
def stand_in_ngspice(tmp_path):
    """A folder holding tests/cases/fake_ngspice.py as an ngspice executable."""
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    executable = folder / "ngspice"
    source = (Path(__file__).parent / "cases" / "fake_ngspice.py").read_text()
    executable.write_text(f"#!{sys.executable}\n{source}")
    executable.chmod(0o755)
    return folder


def kit_liberty_path(corner):
    """The kit's Liberty file of one corner under PDK_ROOT, which must be there."""
    relative = Path("sky130A", "libs.ref", "sky130_fd_sc_hd", "lib", f"sky130_fd_sc_hd__{corner}.lib")
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail(f"PDK_ROOT is not set, so the kit Liberty {relative} cannot be found")
    path = Path(root) / relative
    if not path.is_file():
        pytest.fail(f"kit Liberty file missing: {path}")
    return path


@pytest.fixture(scope="session")
def kit_liberty():
    """The kit's tt Liberty file under PDK_ROOT, read in place."""
    return kit_liberty_path("tt_025C_1v80")


@pytest.fixture(scope="session")
def kit_liberty_ss():
    """The kit's ss Liberty file under PDK_ROOT, read in place."""
    return kit_liberty_path("ss_100C_1v60")
