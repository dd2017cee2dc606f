#!/usr/bin/env python3
# -- sizing.py: RBA_X1 data inverter and ab/bb inverter study ----------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
import library
import study

CELL = library.RBA_X1

# A multiplexer's data falls through its inverter's nfet faster than it rises
# through the hvt pfet, so the data arcs come out fast on the rising output.
# The study lengthens those nfets: HIN (hinb), BP and AP (bpb and apb, which
# also drive the and-or-invert gates) and bnbb. It also widens the nfets of
# the inverters that form ab and bb.
INVERTER = {"HIN": "xn5", "BP": "xn3", "AP": "xn1", "bnbb": "xn7"}
SELECT   = ("xn15", "xn25")
PLANS    = {"base":          ({}, 0.42),
            "hin25":         ({"HIN": 0.25}, 0.42),
            "hin25_w":       ({"HIN": 0.25}, 0.55),
            "hin25_bp25":    ({"HIN": 0.25, "BP": 0.25}, 0.42),
            "all25":         ({"HIN": 0.25, "BP": 0.25, "AP": 0.25, "bnbb": 0.25}, 0.42),
            "hin30_bp30":    ({"HIN": 0.30, "BP": 0.30}, 0.42)}

CANDIDATES, describe = study.inverter_plans(INVERTER, SELECT, PLANS)


if __name__ == "__main__":
    study.main(CELL, CANDIDATES, describe, "python3 cells/RBA_X1/sizing.py")
