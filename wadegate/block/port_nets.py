"""Port nets of an OpenROAD database"""

# OpenROAD runs this file with its own Python, which cannot import wadegate,
# so it uses nothing but the standard library and odb.

import json
import sys

import odb


def pin(iterm):
    return {"instance": iterm.getInst().getName(),
            "cell": iterm.getInst().getMaster().getName(),
            "pin": iterm.getMTerm().getName(),
            "direction": iterm.getMTerm().getIoType()}


def port(bterm):
    net = bterm.getNet()
    entry = {"name": bterm.getName(), "direction": bterm.getIoType(),
             "net": None, "pins": [], "ports": []}
    if net is not None:
        entry["net"] = net.getName()
        entry["pins"] = [pin(iterm) for iterm in net.getITerms()]
        entry["ports"] = [other.getName() for other in net.getBTerms()
                          if other.getName() != bterm.getName()]
    return entry


def main(database, dump):
    db = odb.dbDatabase.create()
    odb.read_db(db, database)
    chip = db.getChip()
    block = chip.getBlock() if chip is not None else None
    if block is None:
        sys.exit("the database holds no block")

    # dump every port
    text = json.dumps({"database": database, "block": block.getName(),
                       "ports": [port(bterm) for bterm in block.getBTerms()]})
    with open(dump, "w", encoding="utf-8") as stream:
        stream.write(text)


if len(sys.argv) != 3:
    sys.exit("usage: openroad -python -exit port_nets.py DATABASE DUMP")
main(sys.argv[1], sys.argv[2])
