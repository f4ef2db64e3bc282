"""yosys-abc reads the library"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def read_lib(kit: Path, ours: Path):
    """Read the kit's and the library's Liberty into yosys-abc, as the flow's synthesis does."""
    abc = shutil.which("yosys-abc")
    if abc is None:
        pytest.fail("yosys-abc is not on PATH")
    return subprocess.run([abc, "-c", f"read_lib -w {kit} {ours}; print_lib"], cwd=ours.parent,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


@pytest.mark.parametrize("corner, kit", [("tt_025C_1v80", "kit_liberty"), ("ss_100C_1v60", "kit_liberty_ss")])
def test_abc_maps_with_the_committed_library(request, corner, kit):
    done = read_lib(request.getfixturevalue(kit), ROOT / "lib" / f"wg__{corner}.lib")
    print(done.stdout[-2000:])
    assert done.returncode == 0
    assert f'Library "wg__{corner}"' in done.stdout and "has 2 cells (2 skipped: 2 seq;" in done.stdout
    for cell in ("wg_dlrx2_1", "wg_icgrx_1"):
        assert f'skipped sequential cell "{cell}"' in done.stdout, cell
    for cell in ("wg_rxinv_1", "wg_rxnor2_1"):
        assert re.search(rf":\s+{cell}\s", done.stdout), cell


def test_abc_stops_on_templates_without_a_load_index(tmp_path, kit_liberty):
    text = (ROOT / "lib" / "wg__tt_025C_1v80.lib").read_text()
    for name in ('lu_table_template ("wg_delay")', 'power_lut_template ("wg_power")'):
        start = text.index(name)
        end = text.index("}", start)
        text = text[:start] + re.sub(r"\n\s*index_2\([^)]*\);", "", text[start:end]) + text[end:]
    garbled = tmp_path / "wg__tt_025C_1v80.lib"
    garbled.write_text(text)
    assert read_lib(kit_liberty, garbled).returncode != 0
