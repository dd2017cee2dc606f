# -- test_schematics.py: each schematic at its study's chosen sizing ---------

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import second_sim

ROOT  = Path(__file__).resolve().parents[1]
CELLS = ("FA_X1", "CMP42_X1", "SRBA_X1P", "RBA_X1")


class Schematics(unittest.TestCase):

    def test_at_chosen_sizing(self):
        for cell in CELLS:
            with self.subTest(cell):
                folder = ROOT / "cells" / cell
                try:
                    name, text, resized = second_sim.chosen_schematic(
                        folder / "sizing.py", folder / "sizing.txt", folder / f"{cell}.spice")
                except ValueError as error:
                    self.fail(error)
                self.assertEqual(resized, text, f"{cell}.spice is not at the chosen sizing {name}")


if __name__ == "__main__":
    unittest.main()
