# -- test_liberty_compare.py: one cell's tables in two Liberty files ---------

import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "lib"), str(ROOT / "tests")]
import compare
import summary

FLAT = [[0.1, 0.1], [0.1, 0.1]]


def library(rise_a, fall_a, rise_b, fall_b):
    """One cell with two arcs to Y, 2 by 2 tables, flat slews."""
    def block(kind, values):
        rows = ", ".join(f"\"{a}, {b}\"" for a, b in values)
        return (f"{kind} (\"delay_2x2\") {{ index_1 (\"0.01, 0.1\"); "
                f"index_2 (\"0.001, 0.011\"); values ({rows}); }}")

    def arc(pin, rise, fall):
        tables = [block("cell_rise", rise), block("cell_fall", fall),
                  block("rise_transition", FLAT), block("fall_transition", FLAT)]
        return (f"timing () {{ related_pin : \"{pin}\"; timing_sense : \"positive_unate\"; "
                f"{' '.join(tables)} }}")
    return (f"library (\"sample__tt\") {{ cell (\"SAMPLE\") {{ "
            f"pin (\"Y\") {{ direction : \"output\"; function : \"A&B\"; "
            f"{arc('A', rise_a, fall_a)} {arc('B', rise_b, fall_b)} }} }} }}")


def run(first, second, cell="SAMPLE"):
    with tempfile.TemporaryDirectory() as folder:
        paths = [Path(folder) / "first.lib", Path(folder) / "second.lib"]
        for path, text in zip(paths, (first, second)):
            path.write_text(text)
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            compare.main(str(paths[0]), str(paths[1]), cell)
        return out.getvalue().splitlines()


class Compare(unittest.TestCase):

    def test_mean_least_and_greatest_in_either_order(self):
        # A's rise doubles at one point and B's halves at another; the rest stay
        doubled = [[0.2, 0.1], [0.1, 0.1]]
        halved = [[0.1, 0.1], [0.1, 0.05]]
        before = library(FLAT, FLAT, FLAT, FLAT)
        after = library(doubled, FLAT, halved, FLAT)
        lines = run(before, after)
        self.assertEqual(lines[0], "delays: 16 points, mean +3.1%, least -50.0% "
                                   "(B Y positive_unate cell_rise), greatest +100.0% "
                                   "(A Y positive_unate cell_rise)")
        self.assertEqual(lines[2], "slowest delay at the centre point: 100.0 ps and 100.0 ps")
        lines = run(after, before)
        self.assertEqual(lines[0], "delays: 16 points, mean +3.1%, least -50.0% "
                                   "(A Y positive_unate cell_rise), greatest +100.0% "
                                   "(B Y positive_unate cell_rise)")

    def test_slowest_centre_delay_in_either_order(self):
        slow = [[0.1, 0.1], [0.1, 0.3]]
        before = library(FLAT, FLAT, FLAT, FLAT)
        after = library(FLAT, slow, FLAT, FLAT)
        self.assertEqual(run(before, after)[2], "slowest delay at the centre point: 100.0 ps and 300.0 ps")
        self.assertEqual(run(after, before)[2], "slowest delay at the centre point: 300.0 ps and 100.0 ps")

    def test_a_missing_cell_fails(self):
        text = library(FLAT, FLAT, FLAT, FLAT)
        with self.assertRaises(summary.SummaryError):
            run(text, text, "OTHER")

    def test_other_index_points_fail(self):
        text = library(FLAT, FLAT, FLAT, FLAT)
        with self.assertRaises(summary.SummaryError):
            run(text, text.replace("index_1 (\"0.01, 0.1\")", "index_1 (\"0.01, 0.2\")", 1))

    def test_other_arcs_fail(self):
        text = library(FLAT, FLAT, FLAT, FLAT)
        with self.assertRaises(summary.SummaryError):
            run(text, text.replace("related_pin : \"B\"", "related_pin : \"C\""))


if __name__ == "__main__":
    unittest.main()
