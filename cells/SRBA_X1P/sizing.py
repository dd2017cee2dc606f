#!/usr/bin/env python3
# -- sizing.py: SRBA_X1P channel length and inverter sizing study ------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
import library
import study

CELL = library.SRBA_X1P

# nr stage nfets, the A-B stack of SN, and the SN and CP pull-down nfets
NOR_L    = (0.5, 0.65, 0.8)
STACK_W  = (0.42, 0.55, 0.58, 0.6, 0.65)
SINGLE_L = (0.15, 0.25, 0.3)


def sizes(nor, stack, single):
    return {"xn1": {"l": nor}, "xn2": {"l": nor},
            "xn3": {"w": stack}, "xn4": {"w": stack},
            "xn5": {"l": single}, "xn6": {"l": single}}


CANDIDATES = {}
PLAN = {}
for nor in NOR_L:
    for stack in STACK_W:
        for single in SINGLE_L:
            name = f"r{nor:.2f}_w{stack:.2f}_s{single:.2f}"
            CANDIDATES[name] = sizes(nor, stack, single)
            PLAN[name] = (nor, stack, single)


def describe(name):
    nor, stack, single = PLAN[name]
    return (f"nr nfet L {nor:.2f}, SN stack nfet W {stack:.2f}, "
            f"SN and CP single nfet L {single:.2f}")


if __name__ == "__main__":
    study.main(CELL, CANDIDATES, describe, "python3 cells/SRBA_X1P/sizing.py")
