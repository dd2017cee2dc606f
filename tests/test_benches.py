# -- test_benches.py: own bench decks and the figures read from them ---------

import collections
import contextlib
import io
import itertools
import re
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "cells/lib")]
import figures
import generate
import library

CASE = ROOT / "tests/cases/srba_x1p_measures.txt"
CELL = library.SRBA_X1P

# figures of the case, worked by hand
FIGURES = {"ratio_min":     0.8,     # A->CP pos, 100 / 125 ps
           "ratio_max":     1.2,     # B->CP pos, 120 / 100 ps
           "delay_max":     160.0,   # B->SN
           "skew":          0.25,    # B: SN 160 ps, CP 120 ps
           "energy":        60.0,    # 480 fJ over 8 steps
           "kit_ratio_min": 0.5,
           "kit_ratio_max": 2.0,
           "kit_delay_max": 200.0,
           "kit_skew":      70 / 180,
           "kit_energy":    45.0,
           "delay_to_kit":  0.8,
           "energy_to_kit": 4 / 3}

KIT_LOGIC = {
    generate.FA_1:  lambda v: {"COUT": library.maj(v["A"], v["B"], v["CIN"]),
                               "SUM":  v["A"] ^ v["B"] ^ v["CIN"]},
    generate.INV_1: lambda v: {"Y": 1 - v["A"]},
    generate.OR2_1: lambda v: {"X": v["A"] | v["B"]},
    generate.XOR_1: lambda v: {"X": v["A"] ^ v["B"]},
}

KIT_INPUTS = ("A", "B", "CIN")

# Inputs from the fastest, by the slowest delays of the extracted fa_1 at tt
# with 50 ps ramps and 5 fF (to SUM and COUT, CIN 545 and 405 ps, B 575 and
# 436 ps, A 609 and 468 ps).
FASTEST = {generate.FA_1: ("CIN", "B", "A")}


def case_lines():
    return CASE.read_text().splitlines()


def swapped(text):
    """The case with the measures of A and B exchanged."""
    return re.sub(r"_([ab])_", lambda match: "_b_" if match[1] == "a" else "_a_", text)


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

class Figures(unittest.TestCase):

    def test_case(self):
        found = figures.figures(CELL, figures.read(CELL, CASE.read_text()))
        self.assertEqual(list(found), list(FIGURES))
        for name, value in FIGURES.items():
            with self.subTest(name):
                self.assertAlmostEqual(found[name], value, places=9)

    def test_picks_in_both_orders(self):
        text = CASE.read_text()
        self.assertNotEqual(swapped(text), text)
        for order, case in (("as written", text), ("A and B exchanged", swapped(text))):
            found = figures.figures(CELL, figures.read(CELL, case))
            for name in ("ratio_min", "ratio_max", "delay_max", "skew"):
                with self.subTest(order=order, figure=name):
                    self.assertAlmostEqual(found[name], FIGURES[name], places=9)

    def test_right_way_up(self):
        values = figures.read(CELL, CASE.read_text())
        found = figures.figures(CELL, values)
        self.assertAlmostEqual(found["delay_to_kit"], found["delay_max"] / found["kit_delay_max"])
        self.assertAlmostEqual(found["energy_to_kit"], found["energy"] / found["kit_energy"])
        self.assertLess(found["delay_to_kit"], 1)
        self.assertGreater(found["energy_to_kit"], 1)

    def test_broken(self):
        good = case_lines()
        cases = {
            "missing":      good[1:],
            "no energy":    good[:-1],
            "garbled":      [good[0].replace("1.000000e-10", "1.0000.00e-10")] + good[1:],
            "failed":       [good[0].split("=")[0] + "=  failed"] + good[1:],
            "no value":     [good[0].split("=")[0] + "="] + good[1:],
            "nan":          [good[0].replace("1.000000e-10", "nan")] + good[1:],
            "duplicate":    good + [good[3]],
            "unknown":      good + ["cell_cp_a_1_rise = 1.0e-10"],
            "stray line":   good + ["Warning: vector cell_cp not found"],
            "zero delay":   [good[0].replace("1.000000e-10", "0.000000e+00")] + good[1:],
            "negative":     [good[0].replace("1.000000e-10", "-1.000000e-10")] + good[1:],
            "past a step":  [good[0].replace("1.000000e-10", "2.600000e-09")] + good[1:],
            "no energy used": good[:-2] + [good[-2].replace("4.800000e-13", "0.000000e+00"),
                                           good[-1]],
        }
        for case, lines in cases.items():
            with self.subTest(case):
                self.assertNotEqual(lines, good)
                with self.assertRaises(figures.FigureError):
                    figures.figures(CELL, figures.read(CELL, "\n".join(lines)))

    def test_main(self):
        def run(argv, environment):
            output, errors = io.StringIO(), io.StringIO()
            with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
                code = figures.main(argv, environment)
            return code, output.getvalue(), errors.getvalue()

        with tempfile.TemporaryDirectory() as folder:
            for case, argv, environment, status, says in (
                    ("missing log", ["figures.py", "srba_x1p"], {"SIGNOFF_DIR": folder}, 1,
                     "measures.txt is missing"),
                    ("no folder", ["figures.py", "srba_x1p"], {}, 1, "SIGNOFF_DIR"),
                    ("unknown bench", ["figures.py", "srba_x1"], {"SIGNOFF_DIR": folder}, 2,
                     "usage")):
                with self.subTest(case):
                    code, output, errors = run(argv, environment)
                    self.assertEqual((code, output), (status, ""))
                    self.assertIn(says, errors)

            (Path(folder) / generate.OUTPUT).write_text(CASE.read_text())
            code, output, errors = run(["figures.py", "srba_x1p"], {"SIGNOFF_DIR": folder})
            self.assertEqual((code, errors), (0, ""))
            printed = dict(line.split(" = ") for line in output.splitlines())
            self.assertEqual(list(printed), list(FIGURES))
            for name, value in FIGURES.items():
                self.assertAlmostEqual(float(printed[name]), value, places=5)


# ---------------------------------------------------------------------------
# walk
# ---------------------------------------------------------------------------

class Walk(unittest.TestCase):

    def test_each_directed_step_once(self):
        for cell in (library.FA_X1, library.CMP42_X1):
            count = len(cell.inputs)
            steps = generate.sequence(cell)
            with self.subTest(cell.name, check="n 2^n steps"):
                self.assertEqual(len(steps), count * 2 ** count)

            before = dict.fromkeys(cell.inputs, 0)
            directed = collections.Counter()
            visits = collections.Counter()
            for index, (after, pin, side) in enumerate(steps):
                with self.subTest(cell.name, step=index):
                    self.assertEqual([name for name in cell.inputs if after[name] != before[name]],
                                     [pin])
                    self.assertEqual(side, "".join(str(after[name]) for name in cell.inputs
                                                   if name != pin))
                edge = "rise" if after[pin] else "fall"
                directed[(pin, side, edge)] += 1
                visits[tuple(after[name] for name in cell.inputs)] += 1
                before = after

            with self.subTest(cell.name, check="closed at all low"):
                self.assertEqual(before, dict.fromkeys(cell.inputs, 0))
            with self.subTest(cell.name, check="every pin, side state and edge once"):
                every = {(pin, side, edge) for pin in cell.inputs
                         for side, _ in library.sides(cell, pin) for edge in ("rise", "fall")}
                self.assertEqual(len(every), count * 2 ** count)
                self.assertEqual(set(directed), every)
                self.assertEqual(set(directed.values()), {1})
            with self.subTest(cell.name, check="every state n times"):
                self.assertEqual(len(visits), 2 ** count)
                self.assertEqual(set(visits.values()), {count})

    def test_fixed(self):
        for cell in library.CENTRAL:
            with self.subTest(cell.name):
                self.assertEqual(generate.sequence(cell), generate.sequence(cell))

    def test_arc_on_its_step(self):
        for cell in library.CENTRAL:
            steps = generate.sequence(cell)
            found = generate.arc_steps(cell)
            with self.subTest(cell.name):
                self.assertEqual(set(found), set(library.arcs(cell)))
                for (_, pin, side, in_edge, _), index in found.items():
                    after, changed, step_side = steps[index]
                    self.assertEqual((changed, step_side, after[pin]),
                                     (pin, side, int(in_edge == "rise")))


# ---------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------

def seconds(word):
    if not word.endswith("p"):
        raise ValueError(f"time {word} is not in ps")
    return float(word[:-1]) * 1e-12


def sources(text, cell):
    """{pin: [(time, level)]} of the input sources' PWL points."""
    found = {}
    for pin in cell.inputs:
        match = re.search(rf"^v{pin.lower()}\s+{pin.lower()}\s+0\s+pwl\(((?:.|\n)*?)\)",
                          text, re.MULTILINE)
        if not match:
            raise ValueError(f"no source of {pin}")
        words = match.group(1).replace("\n+", " ").split()
        found[pin] = [(seconds(time) if time != "0" else 0.0, {"0": 0, "{vdd}": 1}[level])
                      for time, level in zip(words[0::2], words[1::2])]
    return found


def level_at(points, time):
    return [level for start, level in points if start <= time][-1]


def states(text, cell, count):
    """Inputs at the end of each step, read from the deck's sources."""
    points = sources(text, cell)
    return [{pin: level_at(points[pin], (index + 1) * generate.STEP - 1e-12)
             for pin in cell.inputs} for index in range(count)]


MEASURE = re.compile(r"^meas tran (\w+) trig v\((\w+)\) val=\$&half (rise|fall)=1 td=(\S+) "
                     r"targ v\((cell|kit)_(\w+)\) val=\$&half (rise|fall)=1 td=(\S+) >>? "
                     + re.escape(generate.OUTPUT) + "$", re.MULTILINE)


class Decks(unittest.TestCase):

    def test_committed(self):
        for name, cell in generate.BENCHES.items():
            with self.subTest(name):
                text = (ROOT / f"benches/{name}.sp").read_text()
                self.assertEqual(text, generate.deck(cell), "run make benches")
                first, second = text.splitlines()[:2]
                self.assertTrue(first.startswith(f"* -- {name}.sp: "))
                self.assertIn("benches/generate.py", second)
                self.assertIn("do not edit", second)

    def test_one_input_a_step(self):
        for name, cell in generate.BENCHES.items():
            text = generate.deck(cell)
            stop = re.search(r"^tran \S+ (\S+)$", text, re.MULTILINE)
            count = round(seconds(stop.group(1)) / generate.STEP)
            walk = states(text, cell, count)
            before = dict.fromkeys(cell.inputs, 0)
            toggles = set()
            for index, after in enumerate(walk):
                with self.subTest(name, step=index):
                    changed = [pin for pin in cell.inputs if after[pin] != before[pin]]
                    self.assertEqual(len(changed), 1)
                    pin = changed[0]
                    side = "".join(str(after[other]) for other in cell.inputs if other != pin)
                    toggles.add((pin, side, after[pin]))
                before = after
            with self.subTest(name, check="every input from every state"):
                self.assertEqual(before, dict.fromkeys(cell.inputs, 0))
                self.assertEqual(toggles, {(pin, side, level) for pin in cell.inputs
                                           for side, _ in library.sides(cell, pin)
                                           for level in (0, 1)})

    def test_one_measure_an_arc(self):
        for name, cell in generate.BENCHES.items():
            text = generate.deck(cell)
            count = len(generate.sequence(cell))
            walk = [dict.fromkeys(cell.inputs, 0)] + states(text, cell, count)
            found = {}
            for match in MEASURE.finditer(text):
                measure, pin, in_edge, start, circuit, output, out_edge, target = match.groups()
                self.assertEqual(start, target)
                index = round(seconds(start) / generate.STEP)
                before, after = walk[index], walk[index + 1]
                pin = pin.upper()
                output = output.upper()
                side = "".join(str(after[other]) for other in cell.inputs if other != pin)
                with self.subTest(name, measure=measure):
                    self.assertEqual((before[pin], after[pin]),
                                     (0, 1) if in_edge == "rise" else (1, 0))
                    self.assertEqual(sum(before[other] != after[other] for other in cell.inputs), 1)
                    levels = (cell.function(before)[output], cell.function(after)[output])
                    self.assertEqual(levels, (0, 1) if out_edge == "rise" else (1, 0))
                    self.assertNotIn((circuit, output, pin, side, in_edge), found)
                found[(circuit, output, pin, side, in_edge)] = out_edge
            arcs = library.arcs(cell)
            for circuit in ("cell", "kit"):
                with self.subTest(name, circuit=circuit):
                    self.assertEqual({key[1:] + (edge,) for key, edge in found.items()
                                      if key[0] == circuit}, set(arcs))
                    self.assertEqual(sum(key[0] == circuit for key in found), len(arcs))
            with self.subTest(name, check="energy over the whole sequence"):
                stop = re.search(r"^tran \S+ (\S+)$", text, re.MULTILINE).group(1)
                self.assertAlmostEqual(seconds(stop), count * generate.STEP, delta=1e-15)
                for circuit in ("cell", "kit"):
                    self.assertEqual(re.findall(rf"^meas tran {circuit}_energy integ "
                                                rf"{circuit}_power from=(\S+) to=(\S+) >> ",
                                                text, re.MULTILINE), [("0", stop)])

    def test_reference_logic(self):
        for name, cell in generate.BENCHES.items():
            for bits in range(2 ** len(cell.inputs)):
                inputs = {pin: (bits >> place) & 1 for place, pin in enumerate(cell.inputs)}
                nets = dict(inputs)
                for _, kit, ports in generate.REFERENCES[cell.name]:
                    given = {port: nets[net] for port, net in ports.items()
                             if port in KIT_INPUTS}
                    for port, level in KIT_LOGIC[kit](given).items():
                        nets[ports[port]] = level
                with self.subTest(name, inputs=inputs):
                    self.assertEqual({output: nets[output] for output in cell.outputs},
                                     cell.function(inputs))

    def test_cell_ports(self):
        for name, cell in generate.BENCHES.items():
            ports = library.ports((ROOT / cell.schematic).read_text(), cell.name)
            line = re.search(rf"^xcell (.*) {cell.name}$", generate.deck(cell), re.MULTILINE)
            nodes = line.group(1).split()
            with self.subTest(name):
                self.assertEqual(len(nodes), len(ports))
                for port, node in zip(ports, nodes):
                    if port in cell.inputs:
                        self.assertEqual(node, port.lower())
                    elif port in cell.outputs:
                        self.assertEqual(node, f"cell_{port.lower()}")
                    else:
                        self.assertEqual(node, "0" if port in ("VGND", "VNB") else "vpwr_cell")


# ---------------------------------------------------------------------------
# references
# ---------------------------------------------------------------------------

def depths(cell):
    """{net: kit cells between the cell's pins and the net} of the reference."""
    depth = dict.fromkeys(cell.inputs, 0)
    for _, _, ports in generate.REFERENCES[cell.name]:
        level = 1 + max(depth[net] for port, net in ports.items() if port in KIT_INPUTS)
        depth.update({net: level for port, net in ports.items() if port not in KIT_INPUTS})
    return depth


class References(unittest.TestCase):

    def test_later_net_faster_pin(self):
        for name, cell in generate.BENCHES.items():
            depth = depths(cell)
            for instance, kit, ports in generate.REFERENCES[cell.name]:
                given = {port: net for port, net in ports.items() if port in KIT_INPUTS}
                if kit not in FASTEST:
                    with self.subTest(name, instance=instance, check="no choice of pin"):
                        self.assertTrue(len(given) == 1
                                        or all(net in cell.inputs for net in given.values()))
                    continue
                for first, second in itertools.permutations(given, 2):
                    if depth[given[first]] > depth[given[second]]:
                        with self.subTest(name, instance=instance, net=given[first]):
                            self.assertLess(FASTEST[kit].index(first),
                                            FASTEST[kit].index(second),
                                            f"{given[first]} on {first}, "
                                            f"{given[second]} on {second}")

    def test_chained_sums_on_cin(self):
        ports = {(cell, instance): nets for cell, reference in generate.REFERENCES.items()
                 for instance, _, nets in reference}
        self.assertEqual(ports[("CMP42_X1", "fa2")]["CIN"], "s1")
        self.assertEqual(ports[("RBA_X1", "fa1")]["CIN"], "anb")
        self.assertEqual(ports[("RBA_X1", "fa2")]["CIN"], "s1")
        self.assertEqual(ports[("RBA_X1", "fa2")]["B"], "bnb")


if __name__ == "__main__":
    unittest.main()
