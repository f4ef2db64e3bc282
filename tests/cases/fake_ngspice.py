"""Stand-in for ``ngspice -b DECK`` used by the device-bin tests (no models).

For each ``let NAME = ...`` line of a device-bin deck it prints
``NAME = value``, with a value made from the W, L and stack in NAME
(pull-up leakage 5e-11 * W/L/stack, twice that at 0.95 VDDL, on-current
1e-5 * W/L/stack; pull-down on-current 1e-5 * W/L, 5e-7 * W/L at 0.7 V,
off 1e-12 * W). It fails like ngspice's model check does when the deck
holds the instance size in FAKE_BAD_SIZE (e.g. ``w=1.0 l=0.35``) and the
``.lib`` section is FAKE_BAD_SECTION. It also fails when the run folder has
no ``.spiceinit``. With FAKE_FLOOD=N it prints N lines and exits 0.
"""

import os
import re
import sys


def value(name):
    m = re.match(r"p([ud])_\w+?_w([\dp]+)_l([\dp]+)_s(\d+)_(\w+)$", name)
    if not m:
        return None
    role, w, l, stack, fig = m.groups()
    w = float(w.replace("p", "."))
    l = float(l.replace("p", "."))
    ratio = w / l / int(stack)
    if role == "u":
        return {"lk": 5e-11 * ratio, "lk95": 1e-10 * ratio, "on": 1e-5 * ratio}[fig]
    return {"on": 1e-5 * ratio, "on07": 5e-7 * ratio, "off": 1e-12 * w}[fig]


def main():
    flood = int(os.environ.get("FAKE_FLOOD", "0"))
    if flood:
        for i in range(flood):
            print(f"line {i}")
        return 0
    if sys.argv[1:2] != ["-b"] or len(sys.argv) != 3:
        print("Error: fake ngspice wants -b DECK")
        return 1
    if not os.path.exists(".spiceinit"):
        print("Error: no .spiceinit in the run folder")
        return 1
    text = open(sys.argv[2]).read()
    section = re.search(r'^\.lib\s+"[^"]*"\s+(\w+)', text, re.M)
    bad = os.environ.get("FAKE_BAD_SIZE")
    if (bad and f" {bad}" in text and section
            and section.group(1) == os.environ.get("FAKE_BAD_SECTION")):
        print("Checking parameters for BSIM 4.5 model x0:phighvt_model.45")
        print("Fatal: Dsub = -0.0586198 is negative.")
        print("op simulation(s) aborted")
        return 1
    print("\nNote: Compatibility modes selected: hs a\n")
    for name in re.findall(r"^let\s+(\w+)\s*=", text, re.M):
        v = value(name)
        print(f"{name} = {v:.6E}" if v is not None else f"{name} = failed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
