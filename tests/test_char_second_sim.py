# -- test_char_second_sim.py: FA_X1 Liberty values, second simulations -------

import re
import sys
import unittest
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tests"), str(ROOT / "lib")]
import second_sim
from liberty import only, parse, table

LIBERTY = ROOT / "lib/arith__tt_025C_1v80.lib"
NETLIST = ROOT / "build/extracted/FA_X1.spice"
WORK    = ROOT / "build/second_sim_char"
CELL    = "FA_X1"
VDD     = 1.8

# CIN->SUM positive unate cell_rise at slew index 6 and load index 4
DELAY_DECK      = ROOT / "tests/cases/fa_x1_cin_sum_tt.sp"
DELAY_DATA      = "cin_sum.txt"
DELAY_POINT     = (1.5, 0.0230561)       # ns, pF
DELAY_SIDES     = ("00", "11")           # A B, where SUM rises with CIN
DELAY_TOLERANCE = 0.02
DISTINCT        = 0.10

# CIN->COUT rise_power at slew index 0 and load index 0 of the energy table
ENERGY_DECK      = ROOT / "tests/cases/fa_x1_cin_cout_tt.sp"
ENERGY_DATA      = "cin_cout.txt"
ENERGY_POINT     = (0.01, 0.0005)        # ns, pF
ENERGY_SIDES     = ("01", "10")          # A B, where COUT rises with CIN
ENERGY_TOLERANCE = 0.15
SETTLED          = 0.05
OUTPUTS          = ("COUT", "SUM")


# ---------------------------------------------------------------------------
# Liberty
# ---------------------------------------------------------------------------

def position(index, value):
    found = [i for i, entry in enumerate(index) if abs(entry - value) <= 1e-4 * value]
    if len(found) != 1:
        raise ValueError(f"{value} is not in the index {index}")
    return found[0]


def table_value(library, pin, kind, point, **arc):
    """Value, (row, column) and shape of the FA_X1 table at point (ns, pF)."""
    cell = only(library, "cell", CELL)
    output = only(cell, "pin", pin)
    owner = only(output, "timing" if "timing_sense" in arc else "internal_power", **arc)
    slews, loads, values = table(only(owner, kind))
    row, column = position(slews, point[0]), position(loads, point[1])
    return values[row][column], (row, column), (len(slews), len(loads))


# ---------------------------------------------------------------------------
# waveforms and netlist
# ---------------------------------------------------------------------------

def waveforms(path):
    """Columns of a wrdata file by vector name."""
    lines = path.read_text().splitlines()
    if not lines:
        raise ValueError(f"{path.name} is empty")
    names = lines[0].split()
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            if len(fields) != len(names):
                raise ValueError
            for column, field in zip(columns, fields):
                column.append(float(field))
        except ValueError:
            raise ValueError(f"{path.name} line {number} is malformed") from None
    if names[0] != "time" or len(columns[0]) < 2:
        raise ValueError(f"{path.name} holds no transient")
    return dict(zip(names, columns))


def crossing(time, values, level, edge):
    """First time values pass level on edge, interpolated linearly."""
    for k in range(1, len(time)):
        before, after = values[k - 1], values[k]
        if (before < level <= after) if edge == "rise" else (before > level >= after):
            return time[k - 1] + (level - before) * (time[k] - time[k - 1]) / (after - before)
    raise ValueError(f"no {edge} through {level:.2f} V")


def ports(netlist):
    match = re.search(rf"^\.subckt\s+{CELL}\s+(.*)$", netlist, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ValueError(f"no .subckt {CELL} in {NETLIST.name}")
    return match.group(1).split()


def capacitors(netlist):
    """(net, net, farad) of every capacitor line of the netlist."""
    found = []
    for line in netlist.splitlines():
        if line[:1] not in ("C", "c"):
            continue
        fields = line.split()
        try:
            found.append((fields[1], fields[2], float(fields[3])))
        except (IndexError, ValueError):
            raise ValueError(f"unparsed capacitor line '{line}'") from None
    if not found:
        raise ValueError(f"no capacitor lines in {NETLIST.name}")
    return found


def instance(deck, side, pins, nets, data):
    """Waveform of each net of the FA_X1 instance of side, by netlist name."""
    match = re.search(rf"^x{side}\s+(.*)\s+{CELL}\s*$", deck, re.MULTILINE)
    if not match:
        raise ValueError(f"no instance x{side} in the deck")
    nodes = match.group(1).split()
    if len(nodes) != len(pins):
        raise ValueError(f"x{side} does not connect every port of {CELL}")
    nodes = dict(zip(pins, nodes))

    waves = {}
    for net in nets:
        node = nodes.get(net, f"x{side}.{net}").lower()
        if node == "0":
            waves[net] = [0.0] * len(data["time"])
        elif f"v({node})" in data:
            waves[net] = data[f"v({node})"]
        else:
            raise ValueError(f"the deck writes no waveform of {net} in x{side}")
    return waves


# ---------------------------------------------------------------------------
# energy
# ---------------------------------------------------------------------------

def settled(waves):
    """Index at which the ramp has ended and every switched output is at its rail."""
    ramp = waves["CIN"]
    index = next((k for k, value in enumerate(ramp) if value >= VDD - 1e-6), None)
    if index is None:
        raise ValueError("CIN never reaches the supply")

    for output in OUTPUTS:
        values = waves[output]
        rail = VDD if values[-1] > VDD / 2 else 0.0
        if abs(values[0] - rail) < VDD / 2:
            continue
        away = [k for k, value in enumerate(values) if abs(value - rail) > SETTLED * VDD]
        if away[-1] == len(values) - 1:
            raise ValueError(f"{output} does not settle before the end of the run")
        index = max(index, away[-1] + 1)
    return index


def supply_energy(time, current, stop):
    """Supply energy up to sample stop, less the leakage at time 0 (J)."""
    # ngspice gives a source's current into its positive node, so a supply
    # that delivers charge reads negative.
    drawn = [-value for value in current[:stop + 1]]
    charge = sum((drawn[k] + drawn[k - 1]) / 2 * (time[k] - time[k - 1])
                 for k in range(1, stop + 1))
    return VDD * (charge - drawn[0] * (time[stop] - time[0]))


def wire_bound(waves, wires, internal, stop):
    """C V2 of the wire capacitance of the rising internal and output nets (J)."""
    def rise(net):
        return waves[net][stop] - waves[net][0]

    rising = {net for net in internal | set(OUTPUTS) if rise(net) > VDD / 2}
    steady = {net for net in internal
              if min(waves[net][0], waves[net][stop]) > VDD / 2 and net not in rising}

    # A capacitor to VPWR or VPB, or to a net held high, hands its charge
    # back to the same supply, and one between two rising nets holds none.
    energy = 0.0
    for first, second, farad in wires:
        for net, other in ((first, second), (second, first)):
            if net in rising and other not in rising | steady | {"VPWR", "VPB"}:
                energy += farad * VDD * max(0.0, rise(net) - rise(other))
    return energy, sorted(rising)


# ---------------------------------------------------------------------------
# tests
# ---------------------------------------------------------------------------

class Readers(unittest.TestCase):
    TEXT = """\
/* test library */
library ("test") {
    time_unit : "1ns";
    cell ("FA_X1") {
        pin ("SUM") {
            timing () {
                related_pin : "CIN";
                timing_sense : "positive_unate";
                cell_rise ("delay_2x3") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.0230561, 0.156565");
                    values ("0.1, 0.2, 0.3", \\
                            "0.4, 0.5, 0.6");
                }
            }
        }
    }
}
"""

    def test_table_value(self):
        library = parse(self.TEXT)
        value, where, shape = table_value(library, "SUM", "cell_rise", (1.5, 0.0230561),
                                          related_pin="CIN", timing_sense="positive_unate")
        self.assertEqual((value, where, shape), (0.5, (1, 1), (2, 3)))

        cases = {"no sense":  ("SUM", (1.5, 0.0230561), "negative_unate"),
                 "no pin":    ("COUT", (1.5, 0.0230561), "positive_unate"),
                 "no point":  ("SUM", (1.5, 0.0600815), "positive_unate")}
        for case, (pin, point, sense) in cases.items():
            with self.subTest(case):
                with self.assertRaises(ValueError):
                    table_value(library, pin, "cell_rise", point,
                                related_pin="CIN", timing_sense=sense)

    def test_broken(self):
        cases = {"unparsed":  self.TEXT.replace('time_unit : "1ns";', "time_unit = 1ns"),
                 "unclosed":  self.TEXT.rstrip()[:-1],
                 "short row": self.TEXT.replace('"0.4, 0.5, 0.6"', '"0.4, 0.5"')}
        for case, text in cases.items():
            with self.subTest(case):
                self.assertNotEqual(text, self.TEXT)
                with self.assertRaises(ValueError):
                    table_value(parse(text), "SUM", "cell_rise", (1.5, 0.0230561),
                                related_pin="CIN", timing_sense="positive_unate")

    def test_crossing(self):
        time = [0.0, 1.0, 2.0, 3.0]
        self.assertAlmostEqual(crossing(time, [0.0, 0.0, 1.8, 1.8], 0.9, "rise"), 1.5)
        self.assertAlmostEqual(crossing(time, [1.8, 1.2, 0.0, 0.0], 0.9, "fall"), 1.25)
        with self.assertRaises(ValueError):
            crossing(time, [1.8, 1.2, 0.0, 0.0], 0.9, "rise")

    def test_supply_energy(self):
        # 1 uA of leakage and a 2 uA square of 1 ns on top
        time = [0.0, 1e-9, 1e-9, 2e-9, 2e-9, 3e-9]
        current = [-1e-6, -1e-6, -3e-6, -3e-6, -1e-6, -1e-6]
        self.assertAlmostEqual(supply_energy(time, current, 5), VDD * 2e-15, delta=1e-24)


class SecondSimulation(unittest.TestCase):
    """Both hand-written decks, once."""

    @classmethod
    def setUpClass(cls):
        cls.problem = None
        if not NETLIST.is_file():
            cls.problem = f"{NETLIST} is missing; make extract writes it"
            return

        # A stale waveform file would pass for this run's.
        jobs = [(DELAY_DECK, WORK / "delay"), (ENERGY_DECK, WORK / "energy")]
        for (_, folder), data in zip(jobs, (DELAY_DATA, ENERGY_DATA)):
            (folder / data).unlink(missing_ok=True)
        with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
            cls.runs = dict(zip(("delay", "energy"),
                                pool.map(lambda job: second_sim.simulate(*job), jobs)))

    def data(self, name, file):
        if self.problem:
            self.fail(self.problem)
        _, problem = self.runs[name]
        if problem:
            self.fail(f"{name}: {problem}")
        try:
            return waveforms(WORK / name / file)
        except (OSError, ValueError) as error:
            self.fail(f"{name}: {error}")

    def library(self):
        try:
            return parse(LIBERTY.read_text())
        except OSError:
            self.fail(f"{LIBERTY} is missing; aplint characterise writes it")
        except ValueError as error:
            self.fail(f"{LIBERTY.name}: {error}")

    def value(self, library, *args, **arc):
        try:
            return table_value(library, *args, **arc)
        except ValueError as error:
            self.fail(f"{LIBERTY.name}: {error}")

    def ramp(self, time, values, slew, side):
        measured = (crossing(time, values, 0.8 * VDD, "rise")
                    - crossing(time, values, 0.2 * VDD, "rise"))
        self.assertAlmostEqual(measured, slew * 1e-9, delta=0.01 * slew * 1e-9,
                               msg=f"the CIN ramp of x{side} is not the table's slew")

    def test_cin_sum_cell_rise(self):
        library = self.library()
        arc = {"related_pin": "CIN", "timing_sense": "positive_unate"}
        table, where, shape = self.value(library, "SUM", "cell_rise", DELAY_POINT, **arc)
        fall, _, _ = self.value(library, "SUM", "cell_fall", DELAY_POINT, **arc)
        negative, _, _ = self.value(library, "SUM", "cell_rise", DELAY_POINT,
                                    related_pin="CIN", timing_sense="negative_unate")

        # a point that tells the arc from its other edge and sense
        self.assertNotEqual(where, (shape[0] // 2, shape[1] // 2), "the point is the centre")
        for name, other in (("cell_fall", fall), ("negative_unate cell_rise", negative)):
            self.assertGreater(abs(other - table), DISTINCT * table,
                               f"{name} {other:.5f} ns lies too near cell_rise {table:.5f} ns")

        loads = re.findall(r"(?m)^c\w+\s+(?:sum|cout)_\d\d\s+0\s+(\S+)f$", DELAY_DECK.read_text())
        self.assertEqual(len(loads), 2 * len(DELAY_SIDES), "a load is missing from the deck")
        for load in loads:
            self.assertAlmostEqual(float(load), DELAY_POINT[1] * 1e3, places=6)

        data = self.data("delay", DELAY_DATA)
        time = data["time"]
        delays = {}
        try:
            for side in DELAY_SIDES:
                ramp, output = data[f"v(cin_{side})"], data[f"v(sum_{side})"]
                self.ramp(time, ramp, DELAY_POINT[0], side)
                self.assertLess(output[0], 0.1 * VDD, f"SUM of x{side} starts high")
                self.assertGreater(output[-1], 0.9 * VDD, f"SUM of x{side} ends low")
                delays[side] = (crossing(time, output, VDD / 2, "rise")
                                - crossing(time, ramp, VDD / 2, "rise")) * 1e9
        except (KeyError, ValueError) as error:
            self.fail(f"delay: {error}")

        slowest = max(delays, key=delays.get)
        difference = delays[slowest] / table - 1
        sides = ", ".join(f"{side} {delay:.5f} ns" for side, delay in delays.items())
        print(f"\n  CIN->SUM cell_rise at {DELAY_POINT[0]} ns / {DELAY_POINT[1]} pF: "
              f"Liberty {table:.5f} ns, second simulation {delays[slowest]:.5f} ns "
              f"(A B {sides}), difference {difference:+.2%}", file=sys.stderr)
        self.assertLessEqual(abs(difference), DELAY_TOLERANCE,
                             f"second simulation {delays[slowest]:.5f} ns, "
                             f"Liberty {table:.5f} ns")

    def test_cin_cout_rise_power(self):
        library = self.library()
        table, _, _ = self.value(library, "COUT", "rise_power", ENERGY_POINT, related_pin="CIN")
        fall, _, _ = self.value(library, "COUT", "fall_power", ENERGY_POINT, related_pin="CIN")
        self.assertNotRegex(ENERGY_DECK.read_text(), r"(?m)^c", "the deck must carry no load")

        data = self.data("energy", ENERGY_DATA)
        time = data["time"]
        try:
            netlist = NETLIST.read_text()
            pins, wires = ports(netlist), capacitors(netlist)
            nets = {net for wire in wires for net in wire[:2]} | set(pins)
            internal = nets - set(pins)
            deck = ENERGY_DECK.read_text()
            runs = {}
            for side in ENERGY_SIDES:
                waves = instance(deck, side, pins, nets, data)
                self.ramp(time, waves["CIN"], ENERGY_POINT[0], side)
                stop = settled(waves)
                current = data[f"i(vdd{side})"]
                bound, rising = wire_bound(waves, wires, internal, len(time) - 1)
                self.assertIn("COUT", rising, f"COUT of x{side} does not rise")
                runs[side] = {"energy": supply_energy(time, current, stop) * 1e12,
                              "whole":  supply_energy(time, current, len(time) - 1) * 1e12,
                              "bound":  bound * 1e12,
                              "rising": rising,
                              "stop":   time[stop]}
        except (KeyError, ValueError) as error:
            self.fail(f"energy: {error}")

        # The whole run is compared, by whose end every node has settled. sb
        # and the NMOS stack nodes still charge after the outputs are within
        # 5% of their rails, so that window is shown beside it, not compared.
        energies = [run["whole"] for run in runs.values()]
        low, high = (1 - ENERGY_TOLERANCE) * min(energies), (1 + ENERGY_TOLERANCE) * max(energies)
        bound = max(run["bound"] for run in runs.values())
        print(f"\n  CIN->COUT rise_power at {ENERGY_POINT[0]} ns / {ENERGY_POINT[1]} pF: "
              f"Liberty {table * 1e3:.3f} fJ, fall_power {fall * 1e3:.3f} fJ", file=sys.stderr)
        for side, run in runs.items():
            difference = table / run["whole"] - 1
            print(f"  A B {side} unloaded {run['whole'] * 1e3:.3f} fJ to "
                  f"{time[-1] * 1e12:.0f} ps (Liberty {difference:+.1%}), "
                  f"{run['energy'] * 1e3:.3f} fJ to {run['stop'] * 1e12:.0f} ps, "
                  f"wire C V2 {run['bound'] * 1e3:.3f} fJ of {' '.join(run['rising'])}",
                  file=sys.stderr)

        self.assertTrue(low <= table <= high,
                        f"rise_power {table:.6f} pJ outside {low:.6f} to {high:.6f} pJ")
        self.assertGreaterEqual(table, bound, f"rise_power {table:.6f} pJ below the wire "
                                              f"C V2 {bound:.6f} pJ")
        self.assertFalse(low <= fall <= high,
                         f"fall_power {fall:.6f} pJ also lies in {low:.6f} to {high:.6f} pJ, "
                         f"so a swapped edge would pass")


if __name__ == "__main__":
    unittest.main()
