# -- test_study_second_sim.py: SRBA_X1P B skew and ratio, second simulation --

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import second_sim
from second_sim import results

ROOT      = Path(__file__).resolve().parents[1]
DECK      = ROOT / "tests/cases/srba_x1p_b_tt.sp"
TABLE     = ROOT / "cells/SRBA_X1P/sizing.txt"
WORK      = ROOT / "build/second_sim_srba"
CORNER    = "tt_025C_1v80"
VDD       = 1.8
TOLERANCE = 0.03
SKEW_GAP  = 0.02

# input and point the deck drives
INPUT     = "B"
POINT     = "0.01ns/0.5fF"

# The tt minimum ratio of 0.810 reveals a swapped edge, which would give
# 1/0.810 = 1.235. SN follows B while A is low, so this arc has one side state.
RATIO     = "B->SN pos @ 0.01ns/0.5fF"

# SN or CP edge for each (A level, B edge, output) of the deck
EDGES     = {("0", "rise", "SN"): "rise", ("0", "rise", "CP"): "rise",
             ("0", "fall", "SN"): "fall", ("0", "fall", "CP"): "fall",
             ("1", "rise", "SN"): "fall", ("1", "fall", "SN"): "rise"}

# CP held high by A at either B edge
HELD      = {("1", "rise", "CP"), ("1", "fall", "CP")}


def table_skew(text):
    return second_sim.table_skew(text, CORNER, ("SN", "CP"))


def table_ratio(text):
    return second_sim.table_ratio(text, CORNER)


# ---------------------------------------------------------------------------
# tests
# ---------------------------------------------------------------------------

class Readers(unittest.TestCase):
    ROWS = ["r0.65_w0.55_s0.25 tt_025C_1v80  0.811  B->SN pos @ 0.01ns/0.5fF     1.206  "
            "A->SN pos @ 0.01ns/156.6fF   0.079   0/36 +0.078   236 ps A->SN fall",
            "r0.65_w0.58_s0.25 ss_100C_1v60  0.797  A->SN neg @ 0.01ns/0.5fF     1.170  "
            "A->SN pos @ 0.01ns/341fF     0.111   0/36 +0.061   361 ps A->SN rise",
            "r0.65_w0.58_s0.25 tt_025C_1v80  0.812  B->SN pos @ 0.01ns/0.5fF     1.217  "
            "B->SN neg @ 0.06ns/156.6fF   0.080   0/36 +0.079   236 ps A->SN fall",
            "r0.80_w0.58_s0.25 tt_025C_1v80  0.894  A->SN neg @ 0.01ns/0.5fF     1.227  "
            "A->SN pos @ 0.01ns/156.6fF   0.114   0/36 +0.080   253 ps A->SN rise",
            "",
            "Chosen: r0.65_w0.58_s0.25 (nr nfet L 0.65, SN stack nfet W 0.58, SN and CP "
            "single nfet L 0.25), the least input gate area within 0.03 of the best margin.",
            "It meets every limit, with margin +0.061 over both corners.",
            "  tt_025C_1v80 ratio 0.812 to 1.217, skew 0.080 "
            "(B: SN 162 ps, CP 149 ps @ 0.01ns/0.5fF)",
            "  ss_100C_1v60 ratio 0.797 to 1.170, skew 0.111 "
            "(A: SN 275 ps, CP 244 ps @ 0.01ns/0.5fF)",
            "  tt_025C_1v80 slowest 236 ps at 0.06 ns / 5 fF (A->SN fall), 1374 ps at "
            "the largest load (A->SN rise)"]
    TEXT = "\n".join(ROWS)

    def test_table_skew(self):
        table = table_skew(self.TEXT)
        self.assertEqual((table["skew"], table["input"], table["point"]), (0.080, "B", POINT))
        self.assertAlmostEqual(table["SN"], 162e-12)
        self.assertAlmostEqual(table["CP"], 149e-12)

        for case, broken in (("no choice", self.TEXT.replace("Chosen:", "Nearest:")),
                             ("no corner", self.TEXT.replace("  tt_025C_1v80 ratio",
                                                             "  tt ratio")),
                             ("no delay",  self.TEXT.replace("CP 149 ps", "CP ps"))):
            with self.subTest(case):
                self.assertNotEqual(broken, self.TEXT)
                with self.assertRaises(ValueError):
                    table_skew(broken)

    def test_table_ratio(self):
        self.assertEqual(table_ratio(self.TEXT), (0.812, RATIO))
        self.assertEqual(table_ratio(self.TEXT.replace("Chosen: r0.65", "Chosen: r0.80")),
                         (0.894, "A->SN neg @ 0.01ns/0.5fF"))

        for case, broken in (("no choice", self.TEXT.replace("Chosen:", "Nearest:")),
                             ("no row",    self.TEXT.replace("s0.25 tt_025C", "s0.25 tt"))):
            with self.subTest(case):
                self.assertNotEqual(broken, self.TEXT)
                with self.assertRaises(ValueError):
                    table_ratio(broken)

    def test_log_broken(self):
        good = ["ARC 0 rise SN 1.31E-10 2.0E-08 1.8",
                "ARC 0 rise CP 1.27E-10 1.0E-08 1.8",
                "ARC 0 fall SN 1.62E-10 1.8 -2.5E-05",
                "ARC 0 fall CP 1.49E-10 1.8 3.7E-08",
                "ARC 1 rise SN 4.35E-11 1.8 0.00048",
                "HOLD 1 rise CP 1.76 1.86",
                "ARC 1 fall SN 4.52E-11 3.8E-08 1.79",
                "HOLD 1 fall CP 1.75 1.86"]
        log = "\n".join(good)
        self.assertEqual(results(log, "ARC", EDGES, 3)[("0", "fall", "SN")],
                         (1.62e-10, 1.8, -2.5e-05))
        self.assertEqual(results(log, "HOLD", HELD, 2)[("1", "fall", "CP")], (1.75, 1.86))

        cases = {
            "missing":     (good[:3] + good[4:], "ARC", EDGES, 3),
            "failed meas": (good[:3] + ["ARC 0 fall CP failed 1.8 3.7E-08"] + good[4:],
                            "ARC", EDGES, 3),
            "no delay":    (good[:3] + ["ARC 0 fall CP  1.8 3.7E-08"] + good[4:],
                            "ARC", EDGES, 3),
            "no toggle":   (good + ["ARC 1 rise CP 4.0E-11 1.8 1.8"], "ARC", EDGES, 3),
            "duplicate":   (good + ["HOLD 1 fall CP 1.70 1.86"], "HOLD", HELD, 2),
            "error":       (good + ["Error: measure  sn_1f  trig(TARG) : out of interval"],
                            "HOLD", HELD, 2),
        }
        for case, (lines, tag, expected, count) in cases.items():
            with self.subTest(case):
                with self.assertRaises(ValueError):
                    results("\n".join(lines), tag, expected, count)



class SecondSimulation(second_sim.Simulation):
    DECK  = DECK
    WORK  = WORK
    TABLE = TABLE

    def arcs(self):
        """Delays of every arc, each output checked to toggle."""
        found = self.simulated("ARC", EDGES, 3)
        for key, (delay, start, end) in found.items():
            with self.subTest(arc=key):
                low, high = (start, end) if EDGES[key] == "rise" else (end, start)
                self.assertGreater(delay, 0)
                self.assertLess(low, 0.1 * VDD)
                self.assertGreater(high, 0.9 * VDD)
        return found

    def test_b_skew(self):
        table = self.table(table_skew)
        self.assertEqual((table["input"], table["point"]), (INPUT, POINT),
                         f"the deck drives {INPUT} at {POINT} only")
        found = self.arcs()

        # CP high throughout while A is high
        for key, (low, _) in self.simulated("HOLD", HELD, 2).items():
            with self.subTest(held=key):
                self.assertGreater(low, 0.9 * VDD)

        slowest = {output: max(delay for (_, _, output_), (delay, _, _) in found.items()
                               if output_ == output)
                   for output in ("SN", "CP")}
        for output, delay in slowest.items():
            with self.subTest(output=output):
                self.assertLessEqual(abs(delay - table[output]), TOLERANCE * table[output],
                                     f"second simulation {delay * 1e12:.1f} ps, "
                                     f"sizing.txt {table[output] * 1e12:.0f} ps")

        skew = abs(slowest["SN"] - slowest["CP"]) / max(slowest.values())
        self.assertLessEqual(abs(skew - table["skew"]), SKEW_GAP,
                             f"second simulation {skew:.3f}, sizing.txt {table['skew']:.3f}")

    def test_b_sn_positive_unate_ratio(self):
        table, where = self.table(table_ratio)
        self.assertEqual(where, RATIO, f"the deck measures {RATIO} only")
        self.assertGreater(abs(1 / table - table), 0.1 * table,
                           f"a swapped edge would hardly change {table:.3f}")
        found = self.arcs()

        rise = found[("0", "rise", "SN")][0]
        fall = found[("0", "fall", "SN")][0]
        ratio = rise / fall
        self.assertLessEqual(abs(ratio - table), TOLERANCE * table,
                             f"second simulation {ratio:.3f} "
                             f"({rise * 1e12:.1f} / {fall * 1e12:.1f} ps), "
                             f"sizing.txt {table:.3f}")


if __name__ == "__main__":
    unittest.main()
