#!/usr/bin/env python3
# -- sizing.py: RBA_X1 data inverter length study ----------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
import library
import study

CELL = library.RBA_X1

# A multiplexer's data falls through its inverter's nfet faster than it rises
# through the hvt pfet, so the data arcs come out fast on the rising output.
# The study lengthens those nfets: HIN (hinb), anbb and bnbb, and AP (apb),
# which also drives the and-or-invert gates.
INVERTER = {"HIN": "xn5", "anbb": "xn7", "AP": "xn1", "bnbb": "xn8"}
LENGTHS  = {"base":          {},
            "hin25":         {"HIN": 0.25},
            "hin25_anbb25":  {"HIN": 0.25, "anbb": 0.25},
            "all25":         {"HIN": 0.25, "anbb": 0.25, "AP": 0.25, "bnbb": 0.25},
            "hin30_anbb30":  {"HIN": 0.30, "anbb": 0.30},
            "hin25_anbb30":  {"HIN": 0.25, "anbb": 0.30, "AP": 0.25}}

CANDIDATES = {name: {device: {"l": plan.get(pin, 0.15)} for pin, device in INVERTER.items()}
              for name, plan in LENGTHS.items()}


def describe(name):
    plan = LENGTHS[name]
    lengths = ", ".join(f"{pin} {plan.get(pin, 0.15):.2f}" for pin in INVERTER)
    return f"inverter nfet L {lengths}"


if __name__ == "__main__":
    study.main(CELL, CANDIDATES, describe, "python3 cells/RBA_X1/sizing.py")
