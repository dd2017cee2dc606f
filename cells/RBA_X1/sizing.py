#!/usr/bin/env python3
# -- sizing.py: RBA_X1 CP inverter sizing study ------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
import library
import study

CELL = library.RBA_X1

# The mirror stages keep CMP42_X1's sizing. SN comes straight from the second
# sum stage, so the CP inverter is made as weak as that stage to hold the
# skew at the largest load: one pfet finger and one nfet, both lengthened.
CARRY_L = ((0.25, 0.50), (0.25, 0.65), (0.30, 0.80))

CANDIDATES = {}
PLAN = {}
for pfet_l, nfet_l in CARRY_L:
    name = f"p{pfet_l:.2f}_n{nfet_l:.2f}"
    CANDIDATES[name] = {"xp33": {"l": pfet_l}, "xn33": {"l": nfet_l}}
    PLAN[name] = (pfet_l, nfet_l)


def describe(name):
    pfet_l, nfet_l = PLAN[name]
    return f"CP inverter pfet 1.0 L {pfet_l:.2f}, nfet 0.42 L {nfet_l:.2f}"


if __name__ == "__main__":
    study.main(CELL, CANDIDATES, describe, "python3 cells/RBA_X1/sizing.py")
