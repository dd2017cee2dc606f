#!/usr/bin/env python3
# -- sizing.py: RBA_X1 input inverter and CP inverter sizing study -----------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
import library
import study

CELL = library.RBA_X1

# The mirror stages keep CMP42_X1's chosen sizing. The input inverters drive
# four stage gates each, and the CP inverter faces the SN stage's own drive.
INPUT_L   = (0.15, 0.20, 0.25)
CARRY_N   = (0.55,)
INPUT     = ("xn41", "xn42")
CARRY     = ("xn33",)

CANDIDATES = {}
PLAN = {}
for length in INPUT_L:
    for wn in CARRY_N:
        name = f"i{length:.2f}_n{wn:.2f}"
        sizes = {device: {"l": length} for device in INPUT}
        sizes.update({device: {"w": wn} for device in CARRY})
        CANDIDATES[name] = sizes
        PLAN[name] = (length, wn)


def describe(name):
    length, wn = PLAN[name]
    return f"input inverter nfet 0.42 L {length:.2f}, CP inverter nfet {wn:.2f}"


if __name__ == "__main__":
    study.main(CELL, CANDIDATES, describe, "python3 cells/RBA_X1/sizing.py")
