#!/usr/bin/env python3
# -- sizing.py: FA_X1 mirror length and inverter sizing study ----------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
import library
import study

CELL = library.FA_X1

# mirror-stage nfets, and the nfet and pfet fingers of the output inverters
MIRROR_L = (0.15, 0.25, 0.30, 0.35)
NFET_W   = (0.55, 0.65)
PFET_W   = (1.0, 0.84)
MIRROR   = [f"xn{index}" for index in range(1, 13)]
INVERTER = {"n": ("xn13", "xn15"),
            "p": ("xp13", "xp14", "xp15", "xp16")}


def sizes(length, wn, wp):
    found = {device: {"l": length} for device in MIRROR}
    found.update({device: {"w": wn} for device in INVERTER["n"]})
    found.update({device: {"w": wp} for device in INVERTER["p"]})
    return found


CANDIDATES = {}
PLAN = {}
for length in MIRROR_L:
    for wp in PFET_W:
        for wn in NFET_W:
            name = f"l{length:.2f}_n{wn:.2f}_p{wp:.2f}"
            CANDIDATES[name] = sizes(length, wn, wp)
            PLAN[name] = (length, wn, wp)


def describe(name):
    length, wn, wp = PLAN[name]
    return f"mirror nfet L {length:.2f}, inverter nfet {wn:.2f}, pfet 2 x {wp:.2f}"


if __name__ == "__main__":
    study.main(CELL, CANDIDATES, describe, "python3 cells/FA_X1/sizing.py")
