# -- test_sizing.py: FA_X1 study cell and candidates --------------------------

import itertools
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import second_sim

ROOT      = Path(__file__).resolve().parents[1]
SCRIPT    = ROOT / "cells/FA_X1/sizing.py"
SCHEMATIC = ROOT / "cells/FA_X1/FA_X1.spice"

sizing  = second_sim.load_script(SCRIPT)
study   = sizing.study
library = sizing.library
CELL    = sizing.CELL
TEXT   = SCHEMATIC.read_text()


def devices(text):
    """Nets and model, W and L of each device line, keyed by device name."""
    found = {}
    for line in text.splitlines():
        if line[:1].lower() != "x":
            continue
        fields = line.split()
        values = dict(field.split("=") for field in fields if "=" in field)
        found[fields[0]] = ([field for field in fields if "=" not in field],
                            float(values["w"]), float(values["l"]))
    return found


def level(output, ones):
    """SUM or COUT with ones of the three inputs high."""
    return ones % 2 if output == "SUM" else int(ones >= 2)


# ---------------------------------------------------------------------------
# tests
# ---------------------------------------------------------------------------

class Cell(unittest.TestCase):

    def test_arcs(self):
        expected = []
        for output, pin in itertools.product(CELL.outputs, CELL.inputs):
            for bits in itertools.product((0, 1), repeat=2):
                for in_edge in ("rise", "fall"):
                    before = level(output, sum(bits) + (in_edge == "fall"))
                    after = level(output, sum(bits) + (in_edge == "rise"))
                    if before != after:
                        expected.append((output, pin, "".join(map(str, bits)), in_edge,
                                         "rise" if after else "fall"))
        found = library.arcs(CELL)
        self.assertEqual(len(found), 36)
        self.assertEqual(sorted(found), sorted(expected))
        self.assertEqual(sum(arc[0] == "COUT" for arc in found), 12)

        # the Liberty's timing groups: COUT positive unate, SUM both senses
        self.assertEqual(study.expected_arcs(CELL),
                         {(output, pin, sense) for pin in CELL.inputs
                          for output, sense in (("COUT", "pos"), ("SUM", "pos"), ("SUM", "neg"))})

    def test_skew_limit(self):
        self.assertEqual((CELL.skew_pair, CELL.skew_limit), (("SUM", "COUT"), 0.60))


class Candidates(unittest.TestCase):

    def test_grid(self):
        grid = itertools.product((0.15, 0.25, 0.30, 0.35), (0.55, 0.65), (1.0, 0.84))
        self.assertEqual(sorted(sizing.PLAN.values()), sorted(grid))
        self.assertEqual(sizing.PLAN["l0.35_n0.55_p0.84"], (0.35, 0.55, 0.84))
        self.assertEqual(sizing.describe("l0.15_n0.65_p1.00"),
                         "mirror nfet L 0.15, inverter nfet 0.65, pfet 2 x 1.00")

    def test_resizes_intended_devices(self):
        drawn = devices(TEXT)
        others = [line for line in TEXT.splitlines() if line[:1].lower() != "x"]
        for name, (length, wn, wp) in sizing.PLAN.items():
            with self.subTest(name):
                expected = dict(drawn)
                for device, (nets, width, drawn_length) in drawn.items():
                    if device in {f"xn{index}" for index in range(1, 13)}:
                        expected[device] = (nets, width, length)
                    elif device in ("xn13", "xn15"):
                        expected[device] = (nets, wn, drawn_length)
                    elif device in ("xp13", "xp14", "xp15", "xp16"):
                        expected[device] = (nets, wp, drawn_length)
                resized = study.sized(TEXT, sizing.CANDIDATES[name])
                self.assertEqual(devices(resized), expected)
                self.assertEqual([line for line in resized.splitlines()
                                  if line[:1].lower() != "x"], others)

    def test_area_follows_length(self):
        # study.py picks the least input gate area, which here is the shortest length
        areas = {}
        for name, (length, _, _) in sizing.PLAN.items():
            area = sum(study.gate_area(CELL, study.sized(TEXT, sizing.CANDIDATES[name])).values())
            areas.setdefault(length, set()).add(round(area, 6))
        self.assertTrue(all(len(values) == 1 for values in areas.values()))
        ordered = [areas[length].pop() for length in sorted(areas)]
        self.assertEqual(ordered, sorted(set(ordered)))



if __name__ == "__main__":
    unittest.main()
