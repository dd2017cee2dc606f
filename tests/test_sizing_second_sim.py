# -- test_sizing_second_sim.py: FA_X1 B->SUM delays, second simulation -------

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import second_sim
from second_sim import results

ROOT      = Path(__file__).resolve().parents[1]
DECK      = ROOT / "tests/cases/fa_x1_b_sum_tt.sp"
TABLE     = ROOT / "cells/FA_X1/sizing.txt"
WORK      = ROOT / "build/second_sim"
CORNER    = "tt_025C_1v80"
VDD       = 1.8
TOLERANCE = 0.03

# The slowest SUM rise and fall at 5 fF lie within 1 ps of each other and cannot
# reveal a swapped edge. The tt minimum ratio of 0.870 can, because a swap gives
# 1/0.870 = 1.149 and the negative unate arc gives about 0.99.
POINT     = "B->SUM pos @ 0.06ns/0.5fF"

# side state (A CIN) and B edge of every B->SUM rise arc in the deck
SLOWEST   = {("00", "rise"), ("11", "rise"), ("01", "fall"), ("10", "fall")}

# side state (A CIN) and B edge where SUM follows B
UNATE     = {("00", "rise"), ("11", "rise"), ("00", "fall"), ("11", "fall")}


def table_slowest(text):
    return second_sim.table_slowest(text, CORNER)


# ---------------------------------------------------------------------------
# tests
# ---------------------------------------------------------------------------

class Readers(unittest.TestCase):
    ROWS = ["l0.30_n0.55_p0.84 tt_025C_1v80  0.787  B->SUM pos @ 0.06ns/0.5fF    1.089  "
            "A->SUM neg @ 0.06ns/156.6fF  0.301   0/54 +0.048   345 ps B->SUM rise",
            "l0.35_n0.55_p0.84 tt_025C_1v80  0.870  B->SUM pos @ 0.06ns/0.5fF    1.078  "
            "A->SUM neg @ 0.06ns/156.6fF  0.296   0/54 +0.148   368 ps B->SUM rise",
            "",
            "Chosen: l0.35_n0.55_p0.84 (mirror nfet L 0.35, inverter nfet 0.55, pfet 2 x "
            "0.84), the least input gate area within 0.03 of the best margin +0.148.",
            "It meets every limit, with margin +0.148 over both corners.",
            "  tt_025C_1v80 ratio 0.870 to 1.078, skew 0.296 "
            "(B: SUM 368 ps, COUT 259 ps @ 0.06ns/5fF)",
            "  tt_025C_1v80 slowest 368 ps at 0.06 ns / 5 fF (B->SUM rise), 1048 ps at "
            "the largest load (B->SUM fall)"]
    TEXT = "\n".join(ROWS)

    def test_table_slowest(self):
        delay, arc = table_slowest(self.TEXT)
        self.assertAlmostEqual(delay, 368e-12)
        self.assertEqual(arc, "B->SUM rise")

        for case, broken in (("no choice", self.TEXT.replace("Chosen:", "Nearest:")),
                             ("no corner", self.TEXT.replace("  tt_025C_1v80 slowest",
                                                             "  tt slowest")),
                             ("no point",  self.TEXT.replace("0.06 ns / 5 fF",
                                                             "0.01 ns / 5 fF"))):
            with self.subTest(case):
                self.assertNotEqual(broken, self.TEXT)
                with self.assertRaises(ValueError):
                    table_slowest(broken)

    def test_log_broken(self):
        good = ["ARC 00 rise 1.8E-10 1.0E-08 1.8",
                "ARC 11 rise 2.4E-10 1.0E-08 1.8",
                "ARC 01 fall 3.5E-10 1.0E-08 1.8",
                "ARC 10 fall 3.6E-10 1.0E-08 1.8",
                "POS 00 rise 1.5E-10 1.0E-08 1.8",
                "POS 11 rise 2.0E-10 1.0E-08 1.8",
                "POS 00 fall 2.3E-10 1.8 1.0E-06",
                "POS 11 fall 1.7E-10 1.8 1.0E-06"]
        log = "\n".join(good)
        self.assertEqual(results(log, "ARC", SLOWEST, 3)[("10", "fall")], (3.6e-10, 1e-08, 1.8))
        self.assertEqual(results(log, "POS", UNATE, 3)[("00", "fall")], (2.3e-10, 1.8, 1e-06))

        cases = {
            "missing":    (good[:3] + good[4:], "ARC", SLOWEST),
            "garbled":    (good[:3] + ["ARC 10 fall  1.0E-08 1.8"] + good[4:], "ARC", SLOWEST),
            "wrong edge": (good[:3] + ["ARC 10 rise 3.6E-10 1.0E-08 1.8"] + good[4:],
                           "ARC", SLOWEST),
            "wrong side": (good[:7] + ["POS 01 fall 1.7E-10 1.8 1.0E-06"], "POS", UNATE),
            "duplicate":  (good + ["POS 00 fall 2.5E-10 1.8 1.0E-06"], "POS", UNATE),
            "error":      (good + ["Error: measure  delay_f00  (TRIG) : out of interval"],
                           "POS", UNATE),
        }
        for case, (lines, tag, expected) in cases.items():
            with self.subTest(case):
                with self.assertRaises(ValueError):
                    results("\n".join(lines), tag, expected, 3)


class SecondSimulation(second_sim.Simulation):
    DECK  = DECK
    WORK  = WORK
    TABLE = TABLE

    def test_slowest_b_sum_rise(self):
        table, arc = self.table(table_slowest)
        self.assertEqual(arc, "B->SUM rise", "the deck measures B->SUM rise only")
        found = self.simulated("ARC", SLOWEST, 3)

        # SUM low before the B edge and high after it
        for state, (delay, start, end) in found.items():
            with self.subTest(state=state):
                self.assertGreater(delay, 0)
                self.assertLess(start, 0.1 * VDD)
                self.assertGreater(end, 0.9 * VDD)

        slowest = max(delay for delay, _, _ in found.values())
        self.assertLessEqual(abs(slowest - table), TOLERANCE * table,
                             f"second simulation {slowest * 1e12:.1f} ps, "
                             f"sizing.txt {table * 1e12:.0f} ps")

    def test_b_sum_positive_unate_ratio(self):
        table, where = self.table(second_sim.table_ratio, CORNER)
        self.assertEqual(where, POINT, f"the deck measures {POINT} only")
        found = self.simulated("POS", UNATE, 3)

        # SUM at the level of B before and after its edge
        for (state, edge), (delay, start, end) in found.items():
            with self.subTest(state=state, edge=edge):
                low, high = (start, end) if edge == "rise" else (end, start)
                self.assertGreater(delay, 0)
                self.assertLess(low, 0.1 * VDD)
                self.assertGreater(high, 0.9 * VDD)

        slowest = {edge: max(delay for (_, edge_), (delay, _, _) in found.items()
                             if edge_ == edge)
                   for edge in ("rise", "fall")}
        ratio = slowest["rise"] / slowest["fall"]
        self.assertLessEqual(abs(ratio - table), TOLERANCE * table,
                             f"second simulation {ratio:.3f} "
                             f"({slowest['rise'] * 1e12:.1f} / {slowest['fall'] * 1e12:.1f} ps), "
                             f"sizing.txt {table:.3f}")


if __name__ == "__main__":
    unittest.main()
