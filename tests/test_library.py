# -- test_library.py: library.toml against the equations of the specification

import itertools
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells/lib"))
import library


# ---------------------------------------------------------------------------
# equations of the specification
# ---------------------------------------------------------------------------

def maj(*bits):
    return int(sum(bits) >= 2)


def add(v):
    return {"COUT": maj(v["A"], v["B"], v["CIN"]),
            "SUM":  v["A"] ^ v["B"] ^ v["CIN"]}


def compress(v):
    t = v["X1"] ^ v["X2"] ^ v["X3"] ^ v["X4"]
    return {"COUT":  maj(v["X1"], v["X2"], v["X3"]),
            "SUM":   t ^ v["CIN"],
            "CARRY": v["CIN"] if t else v["X4"]}


def digit(v):
    t = v["AP"] ^ v["AN"] ^ v["BP"] ^ v["BN"]
    return {"HOUT": maj(v["AP"], 1 - v["AN"], v["BP"]),
            "SN":   1 - (t ^ v["HIN"]),
            "CP":   v["HIN"] if t else 1 - v["BN"]}


def simple_digit(v):
    return {"SN": v["A"] ^ v["B"], "CP": v["A"] | v["B"]}


# name: (inputs, outputs, equations, skew pair, skew limit), as the Python
# library held them before library.toml
CELLS = {"FA_X1":    (("A", "B", "CIN"), ("COUT", "SUM"), add, ("SUM", "COUT"), 0.60),
         "CMP42_X1": (("X1", "X2", "X3", "X4", "CIN"), ("CARRY", "COUT", "SUM"), compress,
                      ("SUM", "CARRY"), 0.50),
         "SRBA_X1P": (("A", "B"), ("CP", "SN"), simple_digit, ("SN", "CP"), 0.25),
         "RBA_X1":   (("AP", "AN", "BP", "BN", "HIN"), ("CP", "HOUT", "SN"), digit,
                      ("SN", "CP"), 0.50)}


def vectors(inputs):
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        yield dict(zip(inputs, bits))


# ---------------------------------------------------------------------------
# malformed descriptions: (case, text of library.toml, words of the error)
# ---------------------------------------------------------------------------

def described(function, inputs='["A", "B"]', outputs='["X", "Y"]', pair='["X", "Y"]'):
    return (f'[[cell]]\nname = "BAD_X1"\ninputs = {inputs}\noutputs = {outputs}\n'
            f'skew = {{ pair = {pair}, limit = 0.5 }}\n[cell.function]\n{function}\n')


GOOD = 'X = "A & B"\nY = "A | B"'

MALFORMED = (
    ("unknown_character", described('X = "A & B"\nY = "A + B"'),
     ("BAD_X1.Y", "column 3", "'+'")),
    ("unknown_name",      described('X = "A & C"\nY = "A | B"'),
     ("BAD_X1.X", "column 5", "'C'")),
    ("unopened",          described('X = "A & B)"\nY = "A | B"'),
     ("BAD_X1.X", "column 6", "')'")),
    ("unclosed",          described('X = "(A & B"\nY = "A | B"'),
     ("BAD_X1.X", "column 7", "')' expected")),
    ("trailing",          described('X = "A & B"\nY = "A | B B"'),
     ("BAD_X1.Y", "column 7", "'B'")),
    ("operand_missing",   described('X = "A &"\nY = "A | B"'),
     ("BAD_X1.X", "column 4", "operand expected")),
    ("empty",             described('X = ""\nY = "A | B"'),
     ("BAD_X1.X", "column 1", "operand expected")),
    ("output_without",    described('X = "A & B"'),
     ("BAD_X1.Y", "without a function")),
    ("unknown_output",    described(GOOD + '\nZ = "A"'),
     ("BAD_X1.Z", "not listed")),
    ("input_twice",       described(GOOD, inputs='["A", "B", "A"]'),
     ("BAD_X1.A", "inputs[0]", "inputs[2]")),
    ("output_twice",      described(GOOD, outputs='["X", "Y", "X"]'),
     ("BAD_X1.X", "outputs[0]", "outputs[2]")),
    ("input_as_output",   described(GOOD, outputs='["X", "Y", "B"]'),
     ("BAD_X1.B", "inputs[1]", "outputs[2]")),
    ("skew_unknown",      described(GOOD, pair='["X", "Z"]'),
     ("BAD_X1.Z", "skew pair")),
)


class Library(unittest.TestCase):

    def test_cells_in_file_order(self):
        self.assertEqual([cell.name for cell in library.CENTRAL], list(CELLS))
        self.assertEqual(library.CENTRAL, (library.FA_X1, library.CMP42_X1,
                                           library.SRBA_X1P, library.RBA_X1))

    def test_pins_and_skew(self):
        for cell in library.CENTRAL:
            inputs, outputs, _, pair, limit = CELLS[cell.name]
            with self.subTest(cell=cell.name):
                self.assertEqual((cell.inputs, cell.outputs, cell.skew_pair, cell.skew_limit),
                                 (inputs, outputs, pair, limit))

    def test_functions_equal_the_equations(self):
        for cell in library.CENTRAL:
            equations = CELLS[cell.name][2]
            for v in vectors(cell.inputs):
                with self.subTest(cell=cell.name, inputs=v):
                    self.assertEqual(cell.function(v), equations(v))

    def test_maj(self):
        for v in vectors("ABC"):
            self.assertEqual(library.maj(*v.values()), maj(*v.values()))


class Parser(unittest.TestCase):

    # truth tables worked by hand over A, B, C from 000 to 111
    TABLES = {"A | B & C":     (0, 0, 0, 1, 1, 1, 1, 1),
              "(A | B) & C":   (0, 0, 0, 1, 0, 1, 0, 1),
              "!A ^ B":        (1, 1, 0, 0, 0, 0, 1, 1),
              "!A & B":        (0, 0, 1, 1, 0, 0, 0, 0),
              "!(A & B)":      (1, 1, 1, 1, 1, 1, 0, 0),
              "A ^ B & C":     (0, 0, 0, 1, 0, 1, 0, 0),
              "A ^ (B & C)":   (0, 0, 0, 1, 1, 1, 1, 0),
              "A & B | C":     (0, 1, 0, 1, 0, 1, 1, 1),
              "!A & !B":       (1, 1, 0, 0, 0, 0, 0, 0),
              "!!A":           (0, 0, 0, 0, 1, 1, 1, 1),
              "A&B^C":         (0, 0, 0, 0, 0, 1, 1, 0),
              "  ( C )  ":     (0, 1, 0, 1, 0, 1, 0, 1)}

    def test_precedence(self):
        for text, table in self.TABLES.items():
            function = library.parse(text, "ABC", "TEST.Y")
            with self.subTest(text=text):
                self.assertEqual(tuple(function(v) for v in vectors("ABC")), table)

    def test_malformed(self):
        with tempfile.TemporaryDirectory() as folder:
            for case, text, words in MALFORMED:
                path = Path(folder) / f"{case}.toml"
                path.write_text(text)
                with self.subTest(case=case):
                    with self.assertRaises(library.LibraryError) as raised:
                        library.load(path)
                    for word in words:
                        self.assertIn(word, str(raised.exception))

    def test_well_formed_case(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "good.toml"
            path.write_text(described(GOOD))
            (cell,) = library.load(path)
            self.assertEqual([cell.function(v) for v in vectors("AB")],
                             [{"X": a & b, "Y": a | b} for a, b in itertools.product((0, 1), repeat=2)])


if __name__ == "__main__":
    unittest.main()
