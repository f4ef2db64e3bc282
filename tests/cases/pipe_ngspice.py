"""Pipe-mode ngspice stand-in"""

import os
import sys

# answer every meas with the same value, so that FAKE_PIPE_VALUE=failed garbles them all
value = os.environ.get("FAKE_PIPE_VALUE", "1.5e-10")
for line in sys.stdin:
    words = line.split()
    if not words:
        continue
    if words[0] == "echo":
        print(" ".join(words[1:]).strip('"'), flush=True)
    elif words[:2] == ["meas", "tran"]:
        print(f"{words[2]} = {value}", flush=True)
    elif words[0] == "quit":
        sys.exit(0)
