# -- test_study.py: arc study checks on synthetic SRBA_X1P inputs ------------

import importlib.util
import math
import re
import sys
import unittest
from pathlib import Path
from unittest import mock

ROOT   = Path(__file__).resolve().parents[1]
STUDY  = ROOT / "cells/lib/study.py"
SCRIPT = ROOT / "cells/SRBA_X1P/sizing.py"
CORNER = "tt_025C_1v80"
FIRST  = (0.01, 0.0005)
LAST   = (0.06, 0.1566)
DELAY  = 100e-12


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# sizing.py imports study by name, so it is handed the module loaded here.
study = load("study", STUDY)
with mock.patch.dict(sys.modules, {"study": study}):
    sizing = load("sizing", SCRIPT)
CELL = sizing.CELL

# full adder, whose S arcs have two side states an edge
ADDER = study.Cell("ADD_X1", inputs=("A", "B", "C"), outputs=("CO", "S"),
                   function=lambda v: {"S":  v["A"] ^ v["B"] ^ v["C"],
                                       "CO": int(v["A"] + v["B"] + v["C"] >= 2)},
                   skew_pair=("S", "CO"), skew_limit=0.5)

# SRBA_X1P with CP cut off from B
SPLIT = study.Cell("SRBA_X1P", inputs=("A", "B"), outputs=("CP", "SN"),
                   function=lambda v: {"SN": v["A"] ^ v["B"], "CP": v["A"]},
                   skew_pair=("SN", "CP"), skew_limit=0.25)


# ---------------------------------------------------------------------------
# synthetic inputs
# ---------------------------------------------------------------------------

def points():
    return [(slew, cap) for slew in study.SLEWS for cap in study.CORNERS[CORNER]["loads"]]


def log_lines():
    """One RES line per measurement, each with its own delay."""
    lines = ["Circuit: * synthetic arc study", ""]
    for index, (slew, cap, arc) in enumerate(
            (slew, cap, arc) for slew, cap in points() for arc in study.arcs(CELL)):
        lines.append(f"RES {slew} {cap} {' '.join(arc)} {(index + 1) * 1e-12:.5E}")
    return lines


def flat(cell=CELL):
    return {(*point, *arc): DELAY for point in points() for arc in study.arcs(cell)}


def set_ratio(delays, point, output, pin, sense, ratio, cell=CELL):
    """Rise/fall of one arc and unateness, the slower edge left at DELAY."""
    for arc in study.arcs(cell):
        output_, pin_, _, in_edge, out_edge = arc
        if (output_, pin_) != (output, pin) or (in_edge == out_edge) != (sense == "pos"):
            continue
        if out_edge == "rise" and ratio < 1:
            delays[(*point, *arc)] = ratio * DELAY
        if out_edge == "fall" and ratio >= 1:
            delays[(*point, *arc)] = DELAY / ratio


def set_delay(delays, point, pin, output, value):
    """Every arc of pin to output at point, both edges alike."""
    for arc in study.arcs(CELL):
        if arc[:2] == (output, pin):
            delays[(*point, *arc)] = value


def label(point):
    slew, cap = point
    return f"{slew:g}ns/{cap * 1000:g}fF"


# ---------------------------------------------------------------------------
# tests
# ---------------------------------------------------------------------------

class Arcs(unittest.TestCase):

    def test_srba_x1p(self):
        expected = [("CP", "A", "0", "rise", "rise"), ("CP", "A", "0", "fall", "fall"),
                    ("CP", "B", "0", "rise", "rise"), ("CP", "B", "0", "fall", "fall"),
                    ("SN", "A", "0", "rise", "rise"), ("SN", "A", "0", "fall", "fall"),
                    ("SN", "A", "1", "rise", "fall"), ("SN", "A", "1", "fall", "rise"),
                    ("SN", "B", "0", "rise", "rise"), ("SN", "B", "0", "fall", "fall"),
                    ("SN", "B", "1", "rise", "fall"), ("SN", "B", "1", "fall", "rise")]
        found = study.arcs(CELL)
        self.assertEqual(len(found), 12)
        self.assertEqual(sorted(found), sorted(expected))

    def test_output_toggles(self):
        for output, pin, side, in_edge, out_edge in study.arcs(CELL):
            with self.subTest(output=output, pin=pin, side=side, edge=in_edge):
                other = "B" if pin == "A" else "A"
                before = CELL.function({pin: int(in_edge == "fall"), other: int(side)})
                after = CELL.function({pin: int(in_edge == "rise"), other: int(side)})
                self.assertNotEqual(before[output], after[output])
                self.assertEqual(after[output], int(out_edge == "rise"))

        # CP is held high whenever the other input is 1
        self.assertNotIn("1", [side for output, _, side, _, _ in study.arcs(CELL)
                               if output == "CP"])


class Parse(unittest.TestCase):

    def parse(self, lines):
        return study.parse(CELL, "\n".join(lines), "synthetic", CORNER)

    def assert_fails(self, lines, message):
        with self.assertRaisesRegex(study.StudyError, re.escape(message)):
            self.parse(lines)

    def test_complete(self):
        delays = self.parse(log_lines())
        self.assertEqual(len(delays), 72)
        self.assertEqual(delays[(*FIRST, "CP", "A", "0", "rise", "rise")], 1e-12)
        self.assertEqual(delays[(*LAST, "SN", "B", "1", "fall", "rise")], 72e-12)

    def test_missing_line(self):
        lines = log_lines()
        del lines[30]
        self.assert_fails(lines, "1 of 72 measurements missing")

    def test_duplicate_line(self):
        lines = log_lines()
        fields = lines[30].split()
        self.assert_fails(lines + [" ".join(fields[:8] + ["9.9E-11"])], "duplicate result")

    def test_garbled_line(self):
        cases = {
            "failed meas": ("RES 0.01 0.005 SN A 1 rise fall failed", "malformed or missing"),
            "no delay":    ("RES 0.01 0.005 SN A 1 rise fall",        "malformed result"),
            "bare tag":    ("RES",                                    "malformed result"),
        }
        for case, (line, message) in cases.items():
            with self.subTest(case):
                lines = log_lines()
                lines[30] = line
                self.assert_fails(lines, message)

    def test_error_line(self):
        lines = log_lines()
        lines.insert(20, "Error: measure  delay  (TARG) : out of interval")
        self.assert_fails(lines, "ngspice reported 'Error: measure")

    def test_delay_bounds(self):
        for delay, passes in (("0", False), ("-1.0E-11", False), ("1.0E-15", True),
                              ("2.0E-08", False), ("3.0E-08", False), ("1.999E-08", True)):
            with self.subTest(delay=delay):
                lines = log_lines()
                lines[30] = " ".join(lines[30].split()[:8] + [delay])
                if passes:
                    self.assertEqual(len(self.parse(lines)), 72)
                else:
                    self.assert_fails(lines, "implausible delay")


class Ratios(unittest.TestCase):

    def table(self, delays, cell=CELL, point=LAST):
        return {name: ratio for ratio, name in study.ratios(cell, delays, *point)}

    def test_srba_x1p_arcs(self):
        self.assertEqual(list(self.table(flat())),
                         ["A->CP pos", "B->CP pos", "A->SN pos", "A->SN neg",
                          "B->SN pos", "B->SN neg"])

    def test_slowest_side_state(self):
        # A->S pos has sides (B C) 00 and 11 for either edge
        for slow, fast in (("00", "11"), ("11", "00")):
            with self.subTest(slowest_side=slow):
                delays = flat(ADDER)
                delays[(*LAST, "S", "A", slow, "rise", "rise")] = 3 * DELAY
                delays[(*LAST, "S", "A", fast, "rise", "rise")] = 2 * DELAY
                table = self.table(delays, ADDER)
                self.assertAlmostEqual(table["A->S pos"], 3.0)
                self.assertAlmostEqual(table["A->S neg"], 1.0)

                delays = flat(ADDER)
                delays[(*LAST, "S", "A", slow, "fall", "fall")] = 4 * DELAY
                delays[(*LAST, "S", "A", fast, "fall", "fall")] = 2 * DELAY
                self.assertAlmostEqual(self.table(delays, ADDER)["A->S pos"], 0.25)

    def test_worst_arc_moves(self):
        for low, high, worst in ((0.80, 0.90, "A->SN pos"), (0.90, 0.80, "B->SN neg")):
            with self.subTest(worst=worst):
                delays = flat()
                set_ratio(delays, FIRST, "SN", "A", "pos", low)
                set_ratio(delays, FIRST, "SN", "B", "neg", high)
                ratio, name = min(study.ratios(CELL, delays, *FIRST))
                self.assertAlmostEqual(ratio, 0.80)
                self.assertEqual(name, worst)

                summary = study.summarise(CELL, delays, CORNER)
                self.assertEqual(summary["low"][1], f"{worst} @ {label(FIRST)}")


class Skews(unittest.TestCase):

    def test_either_output_slower(self):
        for sn, cp in ((120e-12, 100e-12), (100e-12, 120e-12)):
            with self.subTest(sn=sn, cp=cp):
                delays = flat()
                set_delay(delays, FIRST, "B", "SN", sn)
                set_delay(delays, FIRST, "B", "CP", cp)
                table = {name.split(":")[0]: (value, name)
                         for value, name in study.skews(CELL, delays, *FIRST)}
                self.assertAlmostEqual(table["B"][0], 20 / 120)
                self.assertEqual(table["B"][1], f"B: SN {sn * 1e12:.0f} ps, "
                                                f"CP {cp * 1e12:.0f} ps")
                self.assertEqual(table["A"][0], 0.0)

    def test_worst_input(self):
        for worse, better in (("A", "B"), ("B", "A")):
            with self.subTest(worse=worse):
                delays = flat()
                set_delay(delays, FIRST, worse, "SN", 125e-12)
                set_delay(delays, LAST, better, "CP", 90e-12)
                skew, name = study.summarise(CELL, delays, CORNER)["skew"]
                self.assertAlmostEqual(skew, 0.2)
                self.assertEqual(name, f"{worse}: SN 125 ps, CP 100 ps @ {label(FIRST)}")

    def test_one_output_only(self):
        with self.assertRaisesRegex(study.StudyError, "B reaches only one of SN and CP"):
            study.skews(SPLIT, flat(SPLIT), *FIRST)


class Margin(unittest.TestCase):

    def test_ratio_limits(self):
        self.assertEqual((study.LOW, study.HIGH), (0.75, 1.33))
        for ratio, out in ((0.7499, 1), (0.7501, 0), (1.3301, 1), (1.3299, 0)):
            with self.subTest(ratio=ratio):
                delays = flat()
                set_ratio(delays, LAST, "SN", "A", "neg", ratio)
                summary = study.summarise(CELL, delays, CORNER)
                self.assertEqual(summary["out"], out)
                self.assertEqual(summary["count"], 36)
                self.assertEqual(summary["skew"][0], 0.0)
                if out:
                    self.assertLess(summary["margin"], 0)
                else:
                    self.assertGreater(summary["margin"], 0)

    def test_skew_limit(self):
        self.assertEqual(CELL.skew_limit, 0.25)
        for skew in (0.2501, 0.2499):
            with self.subTest(skew=skew):
                delays = flat()
                set_delay(delays, LAST, "B", "CP", (1 - skew) * DELAY)
                summary = study.summarise(CELL, delays, CORNER)
                self.assertAlmostEqual(summary["skew"][0], skew)
                self.assertEqual(summary["out"], 0)
                self.assertAlmostEqual(summary["margin"], math.log(0.25 / skew))
                if skew > 0.25:
                    self.assertLess(summary["margin"], 0)
                else:
                    self.assertGreater(summary["margin"], 0)


class Sized(unittest.TestCase):
    TEXT = (ROOT / CELL.schematic).read_text()

    def test_resizes_named_devices(self):
        resized = study.sized(self.TEXT, sizing.sizes(0.8, 0.55, 0.3)).splitlines()
        changed = [(old, new) for old, new in zip(self.TEXT.splitlines(), resized) if old != new]
        self.assertEqual([new.split()[0] for _, new in changed],
                         ["xn1", "xn2", "xn3", "xn4", "xn5", "xn6"])
        self.assertIn("w=0.42 l=0.8", changed[0][1])
        self.assertIn("w=0.55 l=0.15", changed[2][1])

    def test_unknown_device(self):
        with self.assertRaisesRegex(study.StudyError, "devices not in the schematic: xn9"):
            study.sized(self.TEXT, {"xn1": {"l": 0.8}, "xn9": {"l": 0.8}})

    def test_device_without_key(self):
        broken = re.sub(r"(?m)^(xn1 .*) l=0\.65$", r"\1", self.TEXT)
        self.assertNotEqual(broken, self.TEXT)
        for case, text, sizes in (("no l",  broken,    {"xn1": {"l": 0.8}}),
                                  ("no nf", self.TEXT, {"xn1": {"nf": 2}})):
            with self.subTest(case):
                with self.assertRaisesRegex(study.StudyError, "no single"):
                    study.sized(text, sizes)


class Choose(unittest.TestCase):
    SMALL = "r0.65_w0.55_s0.25"
    TWIN  = "r0.65_w0.55_s0.30"
    LARGE = "r0.80_w0.60_s0.25"
    AREAS = {SMALL: 1.611, TWIN: 1.611, LARGE: 1.752}

    def choose(self, values, order):
        return study.choose({name: values[name] for name in order},
                            {name: self.AREAS[name] for name in order})

    def test_close_limit(self):
        for best in (0.061, -0.010):
            for gap, pick in ((study.CLOSE - 1e-6, self.SMALL),
                              (study.CLOSE + 1e-6, self.LARGE)):
                for order in ((self.SMALL, self.LARGE), (self.LARGE, self.SMALL)):
                    with self.subTest(best=best, gap=gap, order=order):
                        values = {self.SMALL: best - gap, self.LARGE: best}
                        self.assertEqual(self.choose(values, order), (pick, best))

    def test_equal_area(self):
        for twin, pick in ((0.070, self.TWIN), (0.050, self.SMALL), (0.060, self.SMALL)):
            for order in ((self.SMALL, self.TWIN, self.LARGE),
                          (self.LARGE, self.TWIN, self.SMALL)):
                with self.subTest(twin=twin, order=order):
                    values = {self.SMALL: 0.060, self.TWIN: twin, self.LARGE: 0.075}
                    self.assertEqual(self.choose(values, order), (pick, 0.075))


class Deck(unittest.TestCase):

    def test_models_follow_pdk_root(self):
        with mock.patch.dict("os.environ", {"PDK_ROOT": "/nokit"}):
            moved = load("study_moved", STUDY)
        text = moved.deck(CELL, (ROOT / CELL.schematic).read_text(), CORNER, "case")
        self.assertIn(".lib /nokit/sky130A/libs.tech/combined/sky130.lib.spice tt", text)


if __name__ == "__main__":
    unittest.main()
