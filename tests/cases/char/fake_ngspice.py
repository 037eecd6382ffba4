"""A stand-in for ngspice in the characteriser's tests: reads the deck's meas and print lines and prints made-up figures.

FAKE_NGSPICE sets what it does: ok (the default), die (exit 1), kill (killed by a signal), silent (prints nothing),
error (prints an ngspice error line), error_exit (prints it and exits 1), drop=NAME (that measure fails, as ngspice says it).
"""

import os
import re
import signal
import sys

mode = os.environ.get("FAKE_NGSPICE", "ok")
deck = open(sys.argv[-1]).read()
if mode == "die":
    print("ngspice stand-in: giving up")
    sys.exit(1)
if mode == "kill":
    os.kill(os.getpid(), signal.SIGKILL)
if mode == "silent":
    sys.exit(0)
if mode in ("error", "error_exit"):
    print("Error: unknown subckt: xdut a y vdd vss inv_x1")
if mode == "error_exit":
    sys.exit(1)

vdd = float(re.search(r"^\.param vdd=(\S+)", deck, re.M)[1])
ways = {}
for line in deck.split("\n"):
    words = line.split()
    if line.startswith("meas tran "):
        name = words[2]
        if mode == f"drop={name}":
            print(f"\nError: measure  {name}  when(WHEN) : out of interval\n {line} failed!\n")
            continue
        k = int(re.match(r"[a-z]+(\d+)", name)[1])
        if re.match(r"t\d+_\d+[mlh]$", name):
            way = re.search(r"(rise|fall)=1", line)[1]
            ways[name[:-1].lstrip("t")] = way
            td = float(re.search(r"td=(\S+)", line)[1])
            shift = {"m": 50e-12, "l": 40e-12 if way == "rise" else 60e-12, "h": 60e-12 if way == "rise" else 40e-12}[name[-1]]
            value = td + shift + k * 1e-13
        elif name.startswith("v"):
            value = vdd if ways.get(name[1:]) == "rise" else 0.0
        elif name.startswith("q"):
            value = -(10 + k) * 1e-15
        else:
            value = 0.0
        print(f"{name:<20}=  {value:e}")
    elif line.startswith("print p") and mode != f"drop={words[1]}":
        k = int(words[1][1:])
        print(f"{words[1]} = {(k + 1) * 1e-12:.10e}")
print("ngspice-45 done")
