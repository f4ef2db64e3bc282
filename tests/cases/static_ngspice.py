"""Stand-in for ``ngspice -b DECK`` used by the static bench tests (no models).

A deck with a ``wrnodev FILE`` line is the bench's transient: the stand-in
copies the file named by FAKE_NODES to FILE, or writes nothing when that is
unset. Any other deck is the operating point, and the stand-in prints the
file named by FAKE_OP_OUTPUT.
"""

import os
import re
import shutil
import sys


def main():
    if sys.argv[1:2] != ["-b"] or len(sys.argv) != 3:
        print("Error: stand-in ngspice wants -b DECK")
        return 1
    text = open(sys.argv[2]).read()
    written = re.search(r"^wrnodev\s+(\S+)$", text, re.M)
    if written:
        nodes = os.environ.get("FAKE_NODES")
        if nodes:
            shutil.copyfile(nodes, written.group(1))
        print("Note: Simulation executed from .control section")
        return 0
    print(open(os.environ["FAKE_OP_OUTPUT"]).read(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
