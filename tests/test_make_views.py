"""Make targets of the built views, run in a scratch copy with stand-in steps"""

import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from wadegate.characterise import corners, liberty

ROOT = Path(__file__).resolve().parents[1]
COPIED = ["Makefile", "requirements.txt", "wadegate", "cells", "signoff/wg.toml", "signoff/wg.limits.toml",
          "lef", "lib", "verilog"]
LISTS = ["GDS", "MAG", "LEF", "EXTRACTED", "LIBS", "MODELS", "COMMITTED"]

# a piece of each step's recipe line
STEPS = {"layout": "-m wadegate.build ", "extract": "extract signoff/wg.toml", "lib": "-m wadegate.characterise --jobs",
         "verilog": "-m wadegate.characterise.verilog ", "copy": "cp build/"}


def make(folder, *words):
    return subprocess.run(["make", "--no-print-directory", "-C", str(folder), *words],
                          capture_output=True, text=True)


def built_lists(folder) -> dict[str, list[str]]:
    shown = "".join(f"$(info {name} $({name}))" for name in LISTS)
    found = make(folder, "-s", f"--eval=show: ; @: {shown}", "show")
    assert found.returncode == 0, found.stderr
    lists = {}
    for line in found.stdout.splitlines():
        name, *paths = line.split()
        lists[name] = paths
    assert sorted(lists) == sorted(LISTS) and all(lists.values()), found.stdout
    return lists


def imported(module: str) -> list[str]:
    """Project files that importing `module` loads."""
    code = ("import importlib, sys; importlib.import_module(sys.argv[1]); "
            "print('\\n'.join(sorted(m.__file__ for n, m in sys.modules.items() "
            "if n.split('.')[0] == 'wadegate' and getattr(m, '__file__', None))))")
    found = subprocess.run([sys.executable, "-c", code, module], capture_output=True, text=True, cwd=ROOT,
                           env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert found.returncode == 0, found.stderr
    files = [str(Path(line).relative_to(ROOT)) for line in found.stdout.split()]
    assert f"{module.replace('.', '/')}.py" in files or f"{module.replace('.', '/')}/__init__.py" in files
    return files


START = 1_700_000_000
EDITED = START + 100


def stamp(folder):
    """Sources first, then each built view, then the committed copies, each newer than the last."""
    for path in folder.rglob("*"):
        if path.is_file():
            os.utime(path, (START, START))
    lists = built_lists(folder)
    order = [[".venv/installed"], lists["GDS"] + lists["MAG"] + lists["LEF"], lists["EXTRACTED"], lists["LIBS"],
             lists["MODELS"], lists["COMMITTED"]]
    for number, paths in enumerate(order, 1):
        for name in paths:
            path = folder / name
            path.parent.mkdir(parents=True, exist_ok=True)
            path.touch()
            os.utime(path, (START + 10 * number, START + 10 * number))


# Stands in for Python and signoff: touches what its step writes, so
# make sees real timestamps.
STAND_IN = """#!/bin/sh
case " $* " in
  *" $STAND_IN_FAILS "*) touch ${STAND_IN_WRITES%% *}; exit 1 ;;
  *" -m wadegate.build "*) touch $STAND_IN_LAYOUT ;;
  *" extract signoff/wg.toml "*) touch $STAND_IN_EXTRACT ;;
  *" -m wadegate.characterise --jobs "*) touch $STAND_IN_LIB ;;
  *" -m wadegate.characterise.verilog "*) touch $STAND_IN_VERILOG ;;
  *) echo "stand-in: unknown step: $*" >&2; exit 1 ;;
esac
"""


@pytest.fixture
def scratch(tmp_path):
    for name in COPIED:
        source, target = ROOT / name, tmp_path / name
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy(source, target)
    stand_in = tmp_path / "stand_in"
    stand_in.write_text(STAND_IN)
    stand_in.chmod(0o755)
    return tmp_path


class StepError(Exception):
    pass


def steps(folder, target, changed=(), missing=(), stale=(), fails="no step") -> set[str]:
    """The steps that make runs for `target` on a built tree after `changed` were edited, `missing`
    removed and `stale` left older than their sources; the step whose command holds `fails` writes
    the first extracted netlist and stops."""
    stamp(folder)
    for name in changed:
        os.utime(folder / name, (EDITED, EDITED))
    for name in stale:
        os.utime(folder / name, (START + 1, START + 1))
    for name in missing:
        (folder / name).unlink()
    lists = built_lists(folder)
    outputs = {"LAYOUT": lists["GDS"] + lists["MAG"] + lists["LEF"], "EXTRACT": lists["EXTRACTED"],
               "LIB": lists["LIBS"], "VERILOG": lists["MODELS"]}
    env = {**os.environ, **{f"STAND_IN_{step}": " ".join(paths) for step, paths in outputs.items()},
           "STAND_IN_FAILS": fails, "STAND_IN_WRITES": " ".join(outputs["EXTRACT"])}
    stand_in = folder / "stand_in"
    found = subprocess.run(["make", "--no-print-directory", "-C", str(folder), f"PYTHON={stand_in}",
                            f"SIGNOFF={stand_in}", target], capture_output=True, text=True, env=env)
    if found.returncode:
        raise StepError(found.stderr)
    return {step for step, line in STEPS.items() if line in found.stdout}



def test_built_tree_is_up_to_date(scratch):
    for target in ("layout", "extract", "lib", "verilog", "views"):
        assert steps(scratch, target) == set(), target


def test_verilog_after_lib_runs_no_ngspice(scratch):
    assert steps(scratch, "verilog", missing=built_lists(scratch)["MODELS"]) == {"verilog"}


def test_views_after_a_build_only_copy(scratch):
    committed = built_lists(scratch)["COMMITTED"]
    assert steps(scratch, "views", stale=committed) == {"copy"}
    for name in committed:
        assert (scratch / name).stat().st_mtime > EDITED, name


def test_changed_schematic_extracts_and_characterises_again(scratch):
    assert steps(scratch, "views", ["cells/dlrx2/wg_dlrx2_1.spice"]) == {"extract", "lib", "verilog", "copy"}


@pytest.mark.parametrize("config", ["signoff/wg.toml", "signoff/wg.limits.toml"])
def test_changed_configuration_extracts_and_characterises_again(scratch, config):
    assert steps(scratch, "verilog", [config]) == {"extract", "lib", "verilog"}


def test_every_characteriser_source_characterises_again(scratch):
    layout = set(imported("wadegate.build"))
    for name in imported("wadegate.characterise.__main__"):
        expected = {"layout", "extract", "lib", "verilog"} if name in layout else {"lib", "verilog"}
        assert steps(scratch, "verilog", [name]) == expected, name


def test_every_layout_source_draws_extracts_and_characterises_again(scratch):
    for name in imported("wadegate.build"):
        assert steps(scratch, "verilog", [name]) == {"layout", "extract", "lib", "verilog"}, name


def test_every_model_writer_source_writes_the_models_again(scratch):
    upstream = set(imported("wadegate.characterise.__main__")) | set(imported("wadegate.build"))
    for name in imported("wadegate.characterise.verilog"):
        found = steps(scratch, "verilog", [name])
        assert "verilog" in found and (name in upstream or found == {"verilog"}), name


@pytest.mark.parametrize("source", ["wadegate/block/timing.py", "wadegate/characterise/kit_latch.py"])
def test_other_sources_rebuild_no_view(scratch, source):
    assert steps(scratch, "views", [source]) == set()


@pytest.mark.parametrize("source,target", [("wadegate/characterise/latch.py", "lib"),
                                           ("cells/dlrx2/wg_dlrx2_1.spice", "extract")])
def test_missing_source_fails(scratch, source, target):
    (scratch / source).unlink()
    found = make(scratch, "-n", target)
    assert found.returncode != 0 and f"No rule to make target '{source}'" in found.stderr


def test_failed_extraction_leaves_no_view_newer_than_its_layout(scratch):
    first = scratch / built_lists(scratch)["EXTRACTED"][0]
    with pytest.raises(StepError, match="Deleting file"):
        steps(scratch, "lib", ["cells/rxinv/wg_rxinv_1.spice"], fails=STEPS["extract"])
    assert not first.exists()
    assert steps(scratch, "lib", missing=[first.relative_to(scratch)]) == {"extract", "lib"}


def test_views_cover_every_cell_and_liberty_corner():
    config = tomllib.loads((ROOT / "signoff/wg.toml").read_text())
    lists = built_lists(ROOT)
    found = corners.liberty_corners(ROOT / corners.CONFIG, ROOT / corners.LIMITS)
    assert lists["LIBS"] == [f"build/lib/{liberty.library_name(corner)}.lib" for corner in found]
    assert lists["GDS"] == [f"build/gds/{cell}.gds" for cell in config["library"]["cells"]]
