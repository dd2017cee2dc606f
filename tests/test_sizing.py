# -- test_sizing.py: FA_X1 sizing study parse and ratio checks ---------------

import contextlib
import importlib.util
import io
import math
import os
import unittest
from pathlib import Path
from unittest import mock

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "cells/FA_X1/sizing.py"
CORNER = "tt_025C_1v80"
SIZING = (0.35, 0.55, 0.84)
FIRST  = (0.01, 0.0005)
LAST   = (0.06, 0.1566)


def load():
    spec = importlib.util.spec_from_file_location("sizing", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sizing = load()


# ---------------------------------------------------------------------------
# synthetic inputs
# ---------------------------------------------------------------------------

def points():
    return [(slew, cap) for slew in sizing.SLEWS
            for cap in sizing.CORNERS[CORNER]["loads"]]


def log_lines():
    """One RES line per measurement, each with its own delay."""
    lines = ["Circuit: * synthetic sizing run", ""]
    for index, (slew, cap, arc) in enumerate(
            (slew, cap, arc) for slew, cap in points() for arc in sizing.arcs()):
        lines.append(f"RES {slew} {cap} {' '.join(arc)} {(index + 1) * 1e-12:.5E}")
    return lines


def flat_delays(value=1.0):
    return {(*SIZING, slew, cap, *arc): value
            for slew, cap in points() for arc in sizing.arcs()}


def set_ratio(delays, point, output, pin, ratio, candidate=SIZING):
    """Rise/fall ratio of pin->output at point, fall delays left at 1.0."""
    for arc in sizing.arcs():
        if arc[:2] == (output, pin) and arc[4] == "rise":
            delays[(*candidate, *point, *arc)] = ratio


def study(ratio, length):
    """Flat delays at both corners for every sizing at length, A->COUT ratio set."""
    candidates = [(length, wn, wp) for wp in sizing.PFET_W for wn in sizing.NFET_W]
    results = {}
    for corner, setup in sizing.CORNERS.items():
        results[corner] = {(*candidate, slew, cap, *arc): 1.0
                           for candidate in candidates for slew in sizing.SLEWS
                           for cap in setup["loads"] for arc in sizing.arcs()}
    for candidate in candidates:
        set_ratio(results[CORNER], FIRST, "COUT", "A", ratio, candidate)
    return results


def label(point):
    slew, cap = point
    return f"{slew:g}ns/{cap * 1000:g}fF"


# ---------------------------------------------------------------------------
# tests
# ---------------------------------------------------------------------------

class ModelPath(unittest.TestCase):

    def test_follows_pdk_root(self):
        with mock.patch.dict(os.environ, {"PDK_ROOT": "/tmp/kit"}):
            module = load()
        self.assertEqual(module.MODELS,
                         "/tmp/kit/sky130A/libs.tech/combined/sky130.lib.spice")
        self.assertIn(f".lib {module.MODELS} tt", module.bin_deck("tt", 0.35))

    def test_default(self):
        with mock.patch.dict(os.environ):
            os.environ.pop("PDK_ROOT", None)
            module = load()
        self.assertEqual(module.MODELS,
                         "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice")


class Parse(unittest.TestCase):

    def parse(self, lines):
        return sizing.parse("\n".join(lines), "synthetic", CORNER)

    def assert_fails(self, lines, message):
        errors = io.StringIO()
        with contextlib.redirect_stderr(errors), self.assertRaises(SystemExit) as caught:
            self.parse(lines)
        self.assertNotEqual(caught.exception.code, 0)
        self.assertIn(message, errors.getvalue())

    def test_complete(self):
        delays = self.parse(log_lines())
        self.assertEqual(len(delays), 216)
        self.assertEqual(delays[(0.01, 0.0005, "SUM", "A", "00", "rise", "rise")], 1e-12)
        self.assertEqual(delays[(0.06, 0.1566, "COUT", "CIN", "10", "fall", "fall")], 216e-12)

    def test_missing_line(self):
        lines = log_lines()
        del lines[50]
        self.assert_fails(lines, "1 of 216 measurements missing")

    def test_garbled_line(self):
        cases = {
            "no delay":    ("RES 0.06 0.005 SUM B 10 fall rise", "malformed result"),
            "bad delay":   ("RES 0.06 0.005 SUM B 10 fall rise failed", "measurement missing"),
            "bad slew":    ("RES slew 0.005 SUM B 10 fall rise 3.6E-10", "malformed result"),
            "extra field": ("RES 0.06 0.005 SUM B 10 fall rise 3.6E-10 x", "malformed result"),
        }
        for case, (line, message) in cases.items():
            with self.subTest(case):
                lines = log_lines()
                lines[50] = line
                self.assert_fails(lines, message)

    def test_duplicate_line(self):
        lines = log_lines()
        fields = lines[50].split()
        cases = {
            "appended":  lines + [" ".join(fields[:8] + ["9.9E-11"])],
            "replacing": lines[:51] + [lines[50]] + lines[52:],
            "respelled": lines + [" ".join([fields[0], f"{float(fields[1]):.3f}"] + fields[2:])],
        }
        for case, broken in cases.items():
            with self.subTest(case):
                self.assert_fails(broken, "duplicate result")

    def test_error_line(self):
        lines = log_lines()
        lines.insert(20, "Error: measure  delay  (TRIG) : out of interval")
        self.assert_fails(lines, "ngspice reported 'Error: measure")

    def test_delay_bounds(self):
        for delay, passes in (("0", False), ("-1.0E-11", False), ("1.0E-15", True),
                              ("2.0E-08", False), ("1.999E-08", True)):
            with self.subTest(delay=delay):
                lines = log_lines()
                fields = lines[50].split()
                lines[50] = " ".join(fields[:8] + [delay])
                if passes:
                    self.assertEqual(len(self.parse(lines)), 216)
                else:
                    self.assert_fails(lines, "implausible delay")


class Ratios(unittest.TestCase):

    def ratio(self, delays, name):
        table = dict((label, ratio) for ratio, label in
                     sizing.ratios(delays, SIZING, *LAST))
        return table[name]

    def test_slowest_side_state(self):
        # B->SUM neg rises on B fall at sides 01 and 10, falls on B rise there
        for slow, fast in (("01", "10"), ("10", "01")):
            with self.subTest(slowest_side=slow):
                delays = flat_delays()
                delays[(*SIZING, *LAST, "SUM", "B", slow, "fall", "rise")] = 3.0
                delays[(*SIZING, *LAST, "SUM", "B", fast, "fall", "rise")] = 2.0
                self.assertEqual(self.ratio(delays, "B->SUM neg"), 3.0)
                self.assertEqual(self.ratio(delays, "B->SUM pos"), 1.0)

                delays = flat_delays()
                delays[(*SIZING, *LAST, "SUM", "B", slow, "rise", "fall")] = 4.0
                delays[(*SIZING, *LAST, "SUM", "B", fast, "rise", "fall")] = 2.0
                self.assertEqual(self.ratio(delays, "B->SUM neg"), 0.25)


class Summarise(unittest.TestCase):

    def summary(self, first, last):
        delays = flat_delays()
        set_ratio(delays, FIRST, "COUT", "A", first)
        set_ratio(delays, LAST, "COUT", "A", last)
        return sizing.summarise(delays, CORNER, SIZING)

    def test_least_and_greatest(self):
        for first, last in ((0.8, 1.2), (1.2, 0.8)):
            with self.subTest(first=first, last=last):
                summary = self.summary(first, last)
                low, high = (FIRST, LAST) if first < last else (LAST, FIRST)
                self.assertEqual(summary["low"], (0.8, f"A->COUT @ {label(low)}"))
                self.assertEqual(summary["high"], (1.2, f"A->COUT @ {label(high)}"))

        for first, last in ((0.8, 0.9), (0.9, 0.8)):
            with self.subTest(first=first, last=last):
                low = FIRST if first < last else LAST
                self.assertEqual(self.summary(first, last)["low"],
                                 (0.8, f"A->COUT @ {label(low)}"))

        for first, last in ((1.1, 1.2), (1.2, 1.1)):
            with self.subTest(first=first, last=last):
                high = FIRST if first > last else LAST
                self.assertEqual(self.summary(first, last)["high"],
                                 (1.2, f"A->COUT @ {label(high)}"))

    def test_window_limits(self):
        for ratio, out in ((0.7499, 1), (0.75, 0), (1.3301, 1), (1.33, 0)):
            with self.subTest(ratio=ratio):
                summary = self.summary(ratio, 1.0)
                self.assertEqual(summary["out"], out)
                self.assertEqual(summary["count"], 54)
                if out:
                    self.assertLess(summary["margin"], 0)
                else:
                    self.assertGreaterEqual(summary["margin"], 0)

    def test_slowest_delay(self):
        point = (sizing.REF_SLEW, sizing.REF_LOAD)
        rise = ("SUM", "B", "10", "fall", "rise")
        fall = ("SUM", "B", "01", "rise", "fall")
        for slow, fast, name in ((rise, fall, "B->SUM rise"), (fall, rise, "B->SUM fall")):
            with self.subTest(slowest=name):
                delays = flat_delays()
                delays[(*SIZING, *point, *slow)] = 3.0
                delays[(*SIZING, *point, *fast)] = 2.0
                self.assertEqual(sizing.summarise(delays, CORNER, SIZING)["ref"],
                                 (3.0, name))


class Choose(unittest.TestCase):
    SHORT = (0.30, 0.55, 0.84)
    LONG  = (0.35, 0.55, 0.84)

    def test_close_limit(self):
        for best in (0.148, -0.010):
            for gap, pick in ((sizing.CLOSE - 1e-6, self.SHORT),
                              (sizing.CLOSE + 1e-6, self.LONG)):
                for order in ((self.SHORT, self.LONG), (self.LONG, self.SHORT)):
                    with self.subTest(best=best, gap=gap, order=order):
                        values = {self.SHORT: best - gap, self.LONG: best}
                        margins = {candidate: values[candidate] for candidate in order}
                        self.assertEqual(sizing.choose(margins), (pick, best))

    def test_best_at_shortest_length(self):
        other = (0.30, 0.65, 0.84)
        for order in ((self.SHORT, other), (other, self.SHORT)):
            with self.subTest(order=order):
                values = {self.SHORT: 0.125, other: 0.130, self.LONG: 0.148}
                margins = {candidate: values[candidate] for candidate in (*order, self.LONG)}
                self.assertEqual(sizing.choose(margins), (other, 0.148))


class Report(unittest.TestCase):

    def printed(self, ratio):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            sizing.report([0.35], study(ratio, 0.35))
        return output.getvalue()

    def test_sign_of_best_margin(self):
        low, high = sizing.LOW, sizing.HIGH
        cases = ((low * math.exp(1e-6), True), (low, True), (low * math.exp(-1e-6), False),
                 (high * math.exp(-1e-6), True), (high, True), (high * math.exp(1e-6), False))
        for ratio, passes in cases:
            with self.subTest(ratio=ratio):
                text = self.printed(ratio)
                self.assertEqual("\nChosen: mirror nfet L 0.35 um" in text, passes)
                self.assertEqual("\nNo sizing keeps every ratio within" in text, not passes)
                self.assertEqual("\nNearest: mirror nfet L 0.35 um" in text, not passes)
                if not passes:
                    bound = "min" if ratio < 1 else "max"
                    self.assertIn(f"  {CORNER} ratio {bound} {ratio:.3f} at "
                                  f"A->COUT @ {label(FIRST)}, 0.000 ", text)


if __name__ == "__main__":
    unittest.main()
