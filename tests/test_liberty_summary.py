# -- test_liberty_summary.py: the datasheet summary of the Liberty files ------

import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "lib"))
import summary

# a two-by-two table: slews 0.01 and 0.1 ns, loads 0.001 and 0.011 pF
GRID = ([0.01, 0.1], [0.001, 0.011], [[0.10, 0.20], [0.30, 0.40]])


def library(rise_a, fall_a, rise_b, fall_b, leakage=(1.0, 3.0)):
    """One cell with two arcs to Y and two leakage states."""
    def arc(pin, rise, fall):
        def block(kind, values):
            rows = ", ".join(f"\"{a}, {b}\"" for a, b in values)
            return (f"{kind} (\"delay_2x2\") {{ index_1 (\"0.01, 0.1\"); "
                    f"index_2 (\"0.001, 0.011\"); values ({rows}); }}")
        return (f"timing () {{ related_pin : \"{pin}\"; timing_sense : \"positive_unate\"; "
                f"{block('cell_rise', rise)} {block('cell_fall', fall)} }}")
    states = " ".join(f"leakage_power () {{ value : {v}; when : \"A\"; }}" for v in leakage)
    return (f"library (\"sample__tt\") {{ default_operating_conditions : \"tt\"; "
            f"cell (\"SAMPLE\") {{ {states} "
            f"pin (\"A\") {{ direction : \"input\"; capacitance : 0.002; }} "
            f"pin (\"B\") {{ direction : \"input\"; capacitance : 0.003; }} "
            f"pin (\"Y\") {{ direction : \"output\"; function : \"A&B\"; "
            f"{arc('A', rise_a, fall_a)} {arc('B', rise_b, fall_b)} }} }} }}")


def run(text):
    """The summary's one row, as the cells of its table."""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "sample.lib"
        path.write_text(text)
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            summary.main([str(path)])
        lines = out.getvalue().splitlines()
        start = max(i for i, line in enumerate(lines) if line.startswith("   * - "))
        return [line[7:] for line in lines[start:]]


class Summary(unittest.TestCase):

    def test_lookup_interpolates_inside_the_index(self):
        # 50 ps and 5 fF: halfway in slew less 0.0556, and 0.4 of the load step
        x, y = (0.05 - 0.01) / 0.09, (0.005 - 0.001) / 0.01
        by_hand = (1 - x) * (1 - y) * 0.1 + x * (1 - y) * 0.3 + (1 - x) * y * 0.2 + x * y * 0.4
        self.assertAlmostEqual(summary.lookup(GRID, 0.05, 0.005), by_hand, places=12)
        self.assertAlmostEqual(summary.lookup(GRID, 0.01, 0.001), 0.10, places=12)
        self.assertAlmostEqual(summary.lookup(GRID, 0.1, 0.011), 0.40, places=12)

    def test_slowest_arc_and_ratios_in_either_order(self):
        slow = ([[0.4, 0.4], [0.4, 0.4]], [[0.2, 0.2], [0.2, 0.2]])
        fast = ([[0.1, 0.1], [0.1, 0.1]], [[0.1, 0.1], [0.1, 0.1]])
        for first, second, name in ((slow, fast, "A->Y"), (fast, slow, "B->Y")):
            row = run(library(*first, *second))
            self.assertEqual(row[3], f"400 ({name} pos)")
            self.assertEqual(row[4:6], ["1.00 to 2.00", "1.00 to 2.00"])

    def test_region_holds_only_fast_slews(self):
        # the slow row (0.1 ns) has a ratio of 4, outside the balance region
        rise = [[0.2, 0.2], [0.8, 0.8]]
        fall = [[0.2, 0.2], [0.2, 0.2]]
        row = run(library(rise, fall, rise, fall))
        self.assertEqual(row[5], "1.00 to 1.00")
        self.assertNotEqual(row[4], "1.00 to 1.00")

    def test_leakage_least_mean_greatest(self):
        flat = [[0.1, 0.1], [0.1, 0.1]]
        for states in ((1.0, 3.0), (3.0, 1.0)):
            row = run(library(flat, flat, flat, flat, states))
            self.assertEqual(row[6], "1.0000, 2.0000, 3.0000")

    def test_a_short_values_row_fails(self):
        text = library([[0.1, 0.1], [0.1, 0.1]], [[0.1, 0.1], [0.1, 0.1]],
                       [[0.1, 0.1], [0.1, 0.1]], [[0.1, 0.1], [0.1, 0.1]])
        with self.assertRaises(summary.SummaryError):
            run(text.replace("\"0.1, 0.1\"", "\"0.1\"", 1))

    def test_an_unclosed_group_fails(self):
        flat = [[0.1, 0.1], [0.1, 0.1]]
        with self.assertRaises(summary.SummaryError):
            run(library(flat, flat, flat, flat)[:-2])


if __name__ == "__main__":
    unittest.main()
