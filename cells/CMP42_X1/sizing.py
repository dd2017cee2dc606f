#!/usr/bin/env python3
# -- sizing.py: CMP42_X1 stage length and inverter sizing study --------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
import library
import study

CELL = library.CMP42_X1

# stage nfets of both adders, and the inverters that drive s1 and the outputs
STAGE_L   = (0.30, 0.35)
INVERTERS = ((0.55, 0.84), (0.65, 0.84))
STAGE     = [f"xn{index}" for index in (*range(1, 13), *range(21, 33))]
INVERTER  = {"n": ("xn13", "xn15", "xn33", "xn35"),
             "p": ("xp13", "xp14", "xp15", "xp16", "xp33", "xp34", "xp35", "xp36")}

CANDIDATES = {}
PLAN = {}
for length in STAGE_L:
    for wn, wp in INVERTERS:
        name = f"l{length:.2f}_n{wn:.2f}"
        sizes = {device: {"l": length} for device in STAGE}
        sizes.update({device: {"w": wn} for device in INVERTER["n"]})
        sizes.update({device: {"w": wp} for device in INVERTER["p"]})
        CANDIDATES[name] = sizes
        PLAN[name] = (length, wn, wp)


def describe(name):
    length, wn, wp = PLAN[name]
    return f"stage nfet L {length:.2f}, inverter nfet {wn:.2f} pfet 2 x {wp:.2f}"


if __name__ == "__main__":
    study.main(CELL, CANDIDATES, describe, "python3 cells/CMP42_X1/sizing.py")
