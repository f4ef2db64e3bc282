"""Build the drawn views"""

import argparse
import os
import sys

from . import gds, lef, magic
from .cells import dlrx2, icgrx, rxinv, rxnor2

FAMILIES = (rxinv, rxnor2, dlrx2, icgrx)

# The kit declares unithd, so only the project's own sites go in its site LEF.
OWN_SITES = ("wgdbl",)
SITE_LEF = "wg_site.lef"


def all_cells():
    cells = {}
    for family in FAMILIES:
        cells.update(family.cells())
    return cells


def layout(names, out):
    cells = all_cells()
    unknown = [name for name in names if name not in cells]
    if unknown:
        raise SystemExit(f"wadegate.build: unknown cell {', '.join(unknown)} (known: {', '.join(sorted(cells))})")
    for view in ("gds", "mag", "lef"):
        os.makedirs(os.path.join(out, view), exist_ok=True)

    # declare the own sites
    print(f"sites {', '.join(OWN_SITES)}: lef/{SITE_LEF}", flush=True)
    lef.write_sites(OWN_SITES, os.path.join(out, "lef", SITE_LEF))

    # draw the cells
    for name in names or sorted(cells):
        cell = cells[name]
        print(f"layout {name}: {cell.width / 1000:.3f} x {cell.height / 1000:.3f} um", flush=True)
        gds.write(cell, os.path.join(out, "gds", f"{name}.gds"))
        magic.write(cell, os.path.join(out, "mag", f"{name}.mag"))
        lef.write([cell], os.path.join(out, "lef", f"{name}.lef"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wadegate.build")
    parser.add_argument("cells", nargs="*", help="cells to draw (default: all)")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    layout(args.cells, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
