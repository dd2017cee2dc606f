#!/usr/bin/env python3
# -- sizing.py: CMP42_X1 data inverter and ab/bb inverter study --------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
import library
import study

CELL = library.CMP42_X1

# A multiplexer's data falls through its inverter's nfet faster than it rises
# through the hvt pfet, so the data arcs come out fast on the rising output.
# The study lengthens those nfets: CIN (cinb), X3 (x3b), and X1 and X4 (x1b,
# x4b), which also drive the and-or-invert gates. It also widens the nfets of
# the inverters that form ab and bb.
INVERTER = {"CIN": "xn5", "X3": "xn3", "X1": "xn1", "X4": "xn4"}
SELECT   = ("xn15", "xn25")
PLANS    = {"base":          ({}, 0.42),
            "cin25":         ({"CIN": 0.25}, 0.42),
            "cin25_x3_25":   ({"CIN": 0.25, "X3": 0.25}, 0.42),
            "cin25_x3_25_w": ({"CIN": 0.25, "X3": 0.25}, 0.55),
            "all25":         ({"CIN": 0.25, "X3": 0.25, "X1": 0.25, "X4": 0.25}, 0.42),
            "cin30_x3_30":   ({"CIN": 0.30, "X3": 0.30}, 0.42)}

CANDIDATES, describe = study.inverter_plans(INVERTER, SELECT, PLANS)


if __name__ == "__main__":
    study.main(CELL, CANDIDATES, describe, "python3 cells/CMP42_X1/sizing.py")
