# -- test_study.py: sizing study checks on synthetic SRBA_X1P Liberty --------

import contextlib
import importlib.util
import io
import math
import re
import subprocess
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path
from unittest import mock

ROOT   = Path(__file__).resolve().parents[1]
STUDY  = ROOT / "cells/lib/study.py"
SCRIPT = ROOT / "cells/SRBA_X1P/sizing.py"
CORNER = "tt_025C_1v80"
DELAY  = 0.1

sys.path[:0] = [str(ROOT / "cells/lib")]
import library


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

# index positions of the corner's first and last point
FIRST = (0, 0)
LAST  = (1, 2)

# SRBA_X1P with CP cut off from B
SPLIT = study.Cell("SRBA_X1P", inputs=("A", "B"), outputs=("CP", "SN"),
                   function=lambda v: {"SN": v["A"] ^ v["B"], "CP": v["A"]},
                   skew_pair=("SN", "CP"), skew_limit=0.25)


# ---------------------------------------------------------------------------
# synthetic Liberty
# ---------------------------------------------------------------------------

def flat(cell=CELL):
    """Every arc's cell_rise and cell_fall, DELAY ns at every point."""
    return {(output, pin, sense, edge): [[DELAY] * 3 for _ in study.SLEWS]
            for output, pin, sense in study.expected_arcs(cell) for edge in ("rise", "fall")}


def liberty_text(cell, values, corner=CORNER, slews=study.SLEWS):
    """The Liberty groups that study.tables reads, values in ns."""
    index = (f'index_1 ("{", ".join(map(str, slews))}"); '
             f'index_2 ("{", ".join(map(str, study.LOADS[corner]))}");')
    lines = ['library ("synthetic") {', f'  cell ("{cell.name}") {{', "    area : 1.0;"]
    for output in cell.outputs:
        lines.append(f'    pin ("{output}") {{')
        for pin in cell.inputs:
            for sense, word in (("pos", "positive_unate"), ("neg", "negative_unate")):
                if (output, pin, sense, "rise") not in values:
                    continue
                lines += ["      timing () {", f'        related_pin : "{pin}";',
                          f'        timing_sense : "{word}";']
                for edge in ("rise", "fall"):
                    rows = ", ".join(f'"{", ".join(f"{value:.9f}" for value in row)}"'
                                     for row in values[(output, pin, sense, edge)])
                    lines.append(f'        cell_{edge} ("delay_2x3") {{ {index} '
                                 f'values ({rows}); }}')
                lines.append("      }")
        lines.append("    }")
    lines += ["  }", "}"]
    return "\n".join(lines) + "\n"


def found(values, cell=CELL):
    return study.tables(cell, liberty_text(cell, values), CORNER)


def set_ratio(values, point, output, pin, sense, ratio):
    """Rise/fall of one arc and sense, the slower edge left at DELAY."""
    i, j = point
    if ratio < 1:
        values[(output, pin, sense, "rise")][i][j] = ratio * DELAY
    else:
        values[(output, pin, sense, "fall")][i][j] = DELAY / ratio


def set_delay(values, point, pin, output, value):
    """Every table of pin to output at point."""
    i, j = point
    for key, grid in values.items():
        if key[:2] == (output, pin):
            grid[i][j] = value


def label(point):
    i, j = point
    return f"{study.SLEWS[i]:g}ns/{study.LOADS[CORNER][j] * 1000:g}fF"


# ---------------------------------------------------------------------------
# tests
# ---------------------------------------------------------------------------

class Tables(unittest.TestCase):

    def assert_fails(self, text, message):
        with self.assertRaisesRegex(study.StudyError, re.escape(message)):
            study.tables(CELL, text, CORNER, "synthetic.lib")

    def test_complete(self):
        self.assertEqual(study.expected_arcs(CELL),
                         {("CP", "A", "pos"), ("CP", "B", "pos"), ("SN", "A", "pos"),
                          ("SN", "A", "neg"), ("SN", "B", "pos"), ("SN", "B", "neg")})
        values = flat()
        values[("SN", "B", "neg", "fall")][1][2] = 0.25
        tables = found(values)
        self.assertEqual(len(tables), 12)
        self.assertAlmostEqual(tables[("SN", "B", "neg", "fall")][1][2], 0.25e-9)
        self.assertAlmostEqual(tables[("CP", "A", "pos", "rise")][0][0], DELAY * 1e-9)

    def test_missing_group(self):
        values = flat()
        del values[("SN", "A", "neg", "rise")]
        self.assert_fails(liberty_text(CELL, values), "arcs differ from its function at SN A neg")
        text = liberty_text(CELL, flat()).replace("cell_fall", "cell_fell", 1)
        self.assert_fails(text, "0 groups cell_fall in timing")
        self.assert_fails(liberty_text(CELL, flat()).replace('cell ("SRBA_X1P")', 'cell ("X")'),
                          "0 groups cell SRBA_X1P")

    def test_garbled(self):
        text = liberty_text(CELL, flat())
        cases = {
            "value":    (text.replace("0.100000000", "0.1x0000000", 1), "malformed values"),
            "shape":    (text.replace(', 0.100000000")', '")', 1), "values are not 2 x 3"),
            "sense":    (text.replace("negative_unate", "non_unate", 1), "timing_sense non_unate"),
            "brace":    (text[:-2], "not one closed library group"),
            "twice":    (text.replace('related_pin : "B"', 'related_pin : "A"'), "given twice"),
            "zero":     (text.replace("0.100000000", "0.000000000", 1), "not positive"),
            "negative": (text.replace("0.100000000", "-0.100000000", 1), "not positive"),
            "points":   (liberty_text(CELL, flat(), slews=(0.01, 0.0230506)),
                         "not the study's points"),
        }
        for case, (broken, message) in cases.items():
            with self.subTest(case):
                self.assertNotEqual(broken, text)
                self.assert_fails(broken, message)

    def test_missing_file(self):
        with self.assertRaisesRegex(study.StudyError, "nowhere.lib"):
            study.read_tables(CELL, ROOT / "build/nowhere.lib", CORNER)


class Ratios(unittest.TestCase):

    def test_srba_x1p_arcs(self):
        delays = study.at(found(flat()), *LAST)
        self.assertEqual([name for _, name in study.ratios(CELL, delays)],
                         ["A->CP pos", "B->CP pos", "A->SN pos", "A->SN neg",
                          "B->SN pos", "B->SN neg"])

    def test_worst_arc_moves(self):
        for low, high, worst in ((0.80, 0.90, "A->SN pos"), (0.90, 0.80, "B->SN neg")):
            with self.subTest(worst=worst):
                values = flat()
                set_ratio(values, FIRST, "SN", "A", "pos", low)
                set_ratio(values, FIRST, "SN", "B", "neg", high)
                ratio, name = min(study.ratios(CELL, study.at(found(values), *FIRST)))
                self.assertAlmostEqual(ratio, 0.80)
                self.assertEqual(name, worst)

                summary = study.summarise(CELL, found(values), CORNER)
                self.assertEqual(summary["low"][1], f"{worst} @ {label(FIRST)}")

    def test_highest_point_moves(self):
        for high, low, point in ((LAST, FIRST, LAST), (FIRST, LAST, FIRST)):
            with self.subTest(point=point):
                values = flat()
                set_ratio(values, high, "CP", "B", "pos", 1.25)
                set_ratio(values, low, "CP", "B", "pos", 1.20)
                summary = study.summarise(CELL, found(values), CORNER)
                self.assertAlmostEqual(summary["high"][0], 1.25, places=4)
                self.assertEqual(summary["high"][1], f"B->CP pos @ {label(point)}")


class Skews(unittest.TestCase):

    def test_either_output_slower(self):
        for sn, cp in ((0.120, 0.100), (0.100, 0.120)):
            with self.subTest(sn=sn, cp=cp):
                values = flat()
                set_delay(values, FIRST, "B", "SN", sn)
                set_delay(values, FIRST, "B", "CP", cp)
                table = {name.split(":")[0]: (value, name) for value, name
                         in study.skews(CELL, study.at(found(values), *FIRST))}
                self.assertAlmostEqual(table["B"][0], 20 / 120)
                self.assertEqual(table["B"][1], f"B: SN {sn * 1e3:.0f} ps, "
                                                f"CP {cp * 1e3:.0f} ps")
                self.assertEqual(table["A"][0], 0.0)

    def test_slowest_edge_and_sense(self):
        # B reaches SN through both senses; the slowest table of the four counts
        for key in (("SN", "B", "pos", "rise"), ("SN", "B", "neg", "fall")):
            with self.subTest(key=key):
                values = flat()
                values[key][0][0] = 0.125
                skew, name = max(study.skews(CELL, study.at(found(values), *FIRST)))
                self.assertAlmostEqual(skew, 0.2)
                self.assertEqual(name, "B: SN 125 ps, CP 100 ps")

    def test_worst_input(self):
        for worse, better in (("A", "B"), ("B", "A")):
            with self.subTest(worse=worse):
                values = flat()
                set_delay(values, FIRST, worse, "SN", 0.125)
                set_delay(values, LAST, better, "CP", 0.090)
                skew, name = study.summarise(CELL, found(values), CORNER)["skew"]
                self.assertAlmostEqual(skew, 0.2)
                self.assertEqual(name, f"{worse}: SN 125 ps, CP 100 ps @ {label(FIRST)}")

    def test_one_output_only(self):
        with self.assertRaisesRegex(study.StudyError, "B reaches only one of SN and CP"):
            study.skews(SPLIT, study.at(found(flat(SPLIT), SPLIT), *FIRST))


class Slowest(unittest.TestCase):

    def test_reference_and_heaviest_load(self):
        for rise, fall in ((0.30, 0.20), (0.20, 0.30)):
            with self.subTest(rise=rise, fall=fall):
                values = flat()
                values[("SN", "A", "neg", "rise")][1][1] = rise
                values[("SN", "A", "neg", "fall")][1][1] = fall
                values[("CP", "B", "pos", "fall")][1][2] = 0.9
                values[("CP", "B", "pos", "rise")][0][2] = 1.5
                summary = study.summarise(CELL, found(values), CORNER)
                self.assertAlmostEqual(summary["ref"][0], 0.30e-9)
                self.assertEqual(summary["ref"][1], "A->SN " + ("rise" if rise > fall else "fall"))
                self.assertAlmostEqual(summary["heavy"][0], 0.9e-9)
                self.assertEqual(summary["heavy"][1], "B->CP fall")


class Margin(unittest.TestCase):

    def test_ratio_limits(self):
        self.assertEqual((study.LOW, study.HIGH), (0.75, 1.33))
        for ratio, out in ((0.7499, 1), (0.7501, 0), (1.3301, 1), (1.3299, 0)):
            with self.subTest(ratio=ratio):
                values = flat()
                set_ratio(values, LAST, "SN", "A", "neg", ratio)
                summary = study.summarise(CELL, found(values), CORNER)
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
                values = flat()
                set_delay(values, LAST, "B", "CP", (1 - skew) * DELAY)
                summary = study.summarise(CELL, found(values), CORNER)
                self.assertAlmostEqual(summary["skew"][0], skew)
                self.assertEqual(summary["out"], 0)
                self.assertAlmostEqual(summary["margin"], math.log(0.25 / skew))
                if skew > 0.25:
                    self.assertLess(summary["margin"], 0)
                else:
                    self.assertGreater(summary["margin"], 0)


class Description(unittest.TestCase):

    def test_one_cell_at_the_study_points(self):
        text = study.description(CELL, "r0.65_w0.58_s0.25", "python3 sizing.py")
        self.assertTrue(text.startswith("# build/sizing/SRBA_X1P_r0.65_w0.58_s0.25/library.toml: "
                                        "written by python3 sizing.py\n"))
        written, source = tomllib.loads(text), library.read()
        for key in ("library", "kit", "models"):
            self.assertEqual(written[key], source[key])
        self.assertEqual(written["cell"], [entry for entry in source["cell"]
                                           if entry["name"] == "SRBA_X1P"])
        kit = {corner["name"]: corner for corner in source["corner"]}
        for corner in written["corner"]:
            with self.subTest(corner["name"]):
                self.assertEqual(corner["slews"], [0.01, 0.06])
                self.assertEqual(corner["loads"], list(study.LOADS[corner["name"]]))
                self.assertEqual(dict(corner, slews=None, loads=None),
                                 dict(kit[corner["name"]], slews=None, loads=None))
        self.assertEqual([corner["name"] for corner in written["corner"]],
                         ["tt_025C_1v80", "ss_100C_1v60"])

    def test_centre_is_the_reference_point(self):
        # aplint characterise picks side states at index len // 2 of each axis
        for loads in study.LOADS.values():
            self.assertEqual(study.SLEWS[len(study.SLEWS) // 2], study.REF_SLEW)
            self.assertEqual(loads[len(loads) // 2], study.REF_LOAD)

    def test_missing_corner(self):
        with tempfile.TemporaryDirectory() as folder:
            source = Path(folder) / "library.toml"
            text = re.sub(r'\[\[corner\]\]\nname    = "ss_100C_1v60".*?\n\n', "",
                          library.TOML.read_text(), flags=re.DOTALL)
            self.assertNotIn("ss_100C_1v60", text)
            source.write_text(text)
            with self.assertRaisesRegex(study.StudyError, "no corner ss_100C_1v60"):
                study.description(CELL, "case", "test", source)


@contextlib.contextmanager
def scratch():
    """A temporary project root, with the kit named nokit."""
    with tempfile.TemporaryDirectory() as folder, \
         mock.patch.object(study, "ROOT", Path(folder)), \
         mock.patch.dict("os.environ", {"PDK_ROOT": "/nokit"}), \
         contextlib.redirect_stderr(io.StringIO()):
        yield Path(folder)


class Run(unittest.TestCase):

    def test_failed_run_names_the_sizing(self):
        def failing(arguments, stdout, **_):
            stdout.write("aplint: error: nokit/libs.tech/combined/sky130.lib.spice: "
                         "the kit's combined models are missing\n")
            return subprocess.CompletedProcess(arguments, 2)

        text = study.sized((ROOT / CELL.schematic).read_text(),
                           sizing.CANDIDATES["r0.65_w0.58_s0.25"])
        with scratch() as root, mock.patch.object(study.subprocess, "run", failing):
            with self.assertRaisesRegex(study.StudyError, "failed on test_case with exit code 2: "
                                        "aplint: error: nokit"):
                study.characterise(CELL, "test_case", text, "test", 1)
            written = root / study.BUILD / "SRBA_X1P_test_case"
            self.assertIn("w=0.58", (written / "SRBA_X1P.spice").read_text())
            self.assertIn("aplint: error: nokit", (written / "characterise.log").read_text())

    def test_arguments(self):
        seen = {}

        def passing(arguments, env, **_):
            seen.update(arguments=arguments, root=env["PDK_ROOT"])
            return subprocess.CompletedProcess(arguments, 0)

        with scratch() as root, mock.patch.object(study.subprocess, "run", passing):
            paths = study.characterise(CELL, "test_case", "* text", "test", 2)
        where = "build/sizing/SRBA_X1P_test_case"
        self.assertEqual(seen["arguments"][1:], [
            "characterise", "--library", f"{where}/library.toml",
            "--netlist", f"{where}/{{cell}}.spice", "--out", f"{where}/lib",
            "--work", f"{where}/char", "--cell", "SRBA_X1P", "--jobs", "2"])
        self.assertEqual(seen["root"], "/nokit")
        self.assertEqual(paths[CORNER], root / where / "lib/arith__tt_025C_1v80.lib")


class Report(unittest.TestCase):

    def test_layout(self):
        names = ["r0.65_w0.58_s0.25", "r0.80_w0.60_s0.25"]
        results = {(name, corner): study.tables(CELL, liberty_text(CELL, flat(), corner), corner)
                   for name in names for corner in study.LOADS}
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            pick = study.report(CELL, {name: sizing.CANDIDATES[name] for name in names},
                                sizing.describe, results, "python3 cells/SRBA_X1P/sizing.py")
        lines = out.getvalue().splitlines()
        self.assertEqual(pick, "r0.65_w0.58_s0.25")
        self.assertEqual(lines[0], "$ python3 cells/SRBA_X1P/sizing.py")
        self.assertIn("aplint characterise", lines[2])
        self.assertNotIn("each edge taken at its slowest side state", out.getvalue())
        row = next(line for line in lines if line.startswith("r0.65_w0.58_s0.25 tt_025C_1v80"))
        self.assertRegex(row, r"  1\.000  A->CP pos @ 0\.01ns/0\.5fF +1\.000  .* 0\.000 +0/36 "
                              r"\+0\.285   100 ps B->SN rise$")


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


if __name__ == "__main__":
    unittest.main()
