#!/usr/bin/env python3
# -- figures.py: figures of an own bench from its measures -------------------

import math
import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent / "cells/lib")]
import generate
import library
import study

CIRCUITS = ("cell", "kit")
LINE     = re.compile(r"^(\w+)\s*=\s*(\S+)(?:\s+(?:targ|from)=.*)?$")


class FigureError(Exception):
    pass


# ---------------------------------------------------------------------------
# measures
# ---------------------------------------------------------------------------

def expected(cell):
    """Names of the deck's measures: a delay an arc, and the energy, of each circuit."""
    return ([generate.measure_name(circuit, arc) for circuit in CIRCUITS
             for arc in library.arcs(cell)]
            + [f"{circuit}_energy" for circuit in CIRCUITS])


def read(cell, text):
    """{measure name: value} of every measure the deck wrote, each once."""
    wanted = set(expected(cell))
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise FigureError(f"unparsable line '{line.strip()}'")
        name, word = match.groups()
        if name not in wanted:
            raise FigureError(f"unknown measure '{name}'")
        if name in found:
            raise FigureError(f"measure {name} written twice")
        try:
            value = float(word)
        except ValueError:
            raise FigureError(f"measure {name} has no number: '{word}'") from None
        if not math.isfinite(value):
            raise FigureError(f"measure {name} is {word}")
        found[name] = value
    missing = [name for name in expected(cell) if name not in found]
    if missing:
        raise FigureError(f"{len(missing)} of {len(wanted)} measures missing, "
                          f"the first {missing[0]}")
    return found


def delays(cell, values, circuit):
    """Delay of every arc and side state, keyed (slew, load, *arc)."""
    table = {}
    for arc in library.arcs(cell):
        name = generate.measure_name(circuit, arc)
        if values[name] <= 0:
            raise FigureError(f"delay {name} is {values[name]:.4g} s, not positive")
        if values[name] >= generate.STEP / 2:
            raise FigureError(f"delay {name} is {values[name] * 1e9:.3f} ns, over half "
                              f"the {generate.STEP * 1e9:g} ns step")
        table[(generate.SLEW, generate.LOAD, *arc)] = values[name]
    return table


def slowest(cell, table):
    """Slowest delay over the side states, keyed as study.ratios and study.skews read it."""
    found = {}
    for (_, _, output, pin, _, in_edge, out_edge), delay in table.items():
        key = (output, pin, "pos" if in_edge == out_edge else "neg", out_edge)
        found[key] = max(found.get(key, 0.0), delay)
    return found


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

def summary(cell, values, circuit):
    table = delays(cell, values, circuit)
    ratios = study.ratios(cell, slowest(cell, table))
    if not ratios:
        raise FigureError(f"no arc of {circuit} has both a rise and a fall")
    try:
        skews = study.skews(cell, slowest(cell, table))
    except study.StudyError as error:
        raise FigureError(str(error)) from None
    energy = values[f"{circuit}_energy"]
    if energy <= 0:
        raise FigureError(f"{circuit}_energy is {energy:.4g} J, not positive")
    steps = len(generate.sequence(cell))
    return {"ratio_min": min(ratios)[0],
            "ratio_max": max(ratios)[0],
            "delay_max": max(table.values()) * 1e12,
            "skew":      max(skews)[0],
            "energy":    energy / steps * 1e15}


def figures(cell, values):
    """Figures of the cell, of its kit reference (kit_), and the two compared."""
    own = summary(cell, values, "cell")
    kit = summary(cell, values, "kit")
    return (own
            | {f"kit_{name}": value for name, value in kit.items()}
            | {"delay_to_kit":  own["delay_max"] / kit["delay_max"],
               "energy_to_kit": own["energy"] / kit["energy"]})


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------

def main(argv, environment):
    if len(argv) != 2 or argv[1] not in generate.BENCHES:
        print(f"usage: figures.py {'|'.join(generate.BENCHES)}", file=sys.stderr)
        return 2
    cell = generate.BENCHES[argv[1]]
    folder = environment.get("SIGNOFF_DIR")
    if not folder:
        print("figures.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    path = Path(folder) / generate.OUTPUT
    try:
        if not path.is_file():
            raise FigureError(f"{path} is missing")
        found = figures(cell, read(cell, path.read_text()))
    except FigureError as error:
        print(f"figures.py: {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv, os.environ))
