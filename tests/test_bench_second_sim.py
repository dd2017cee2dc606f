# -- test_bench_second_sim.py: FA_X1 bench figures, second simulations -----

import re
import sys
import unittest
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "tests"), str(ROOT / "benches"), str(ROOT / "cells/lib")]
import figures
import generate
import library
import second_sim
import study

CELL      = library.FA_X1
BENCH     = ROOT / "benches/fa_x1.sp"
DECK      = ROOT / "tests/cases/fa_x1_bench_tt.sp"
WORK      = ROOT / "build/second_sim_bench"
EXTRACTED = ROOT / "build/extracted"
CORNER    = "tt_025C_1v80"
VDD       = library.CORNERS[CORNER]["vdd"]

# The compared figures agree within 2.4%, and the skew within 3.1%, although
# single arcs differ by up to 9% between the bench and a transient from DC,
# because nodes inside the mirror stacks keep the walk's history.
TOLERANCE = 0.03
ENERGY    = 0.03

# arcs of the hand-written deck: (circuit, output, pin, side, input edge)
SLOWEST     = ("cell", "SUM", "B", "10", "fall")
KIT_SLOWEST = ("kit", "SUM", "A", "01", "fall")
RATIO       = "B->SUM pos"
RATIO_RISE  = [("cell", "SUM", "B", side, "rise") for side in ("00", "11")]
RATIO_FALL  = [("cell", "SUM", "B", side, "fall") for side in ("00", "11")]
SKEW_INPUT  = "CIN"
SKEW_SUM    = [("cell", "SUM", "CIN", side, edge)
               for side in ("00", "01", "10", "11") for edge in ("rise", "fall")]
SKEW_COUT   = [("cell", "COUT", "CIN", side, edge)
               for side in ("01", "10") for edge in ("rise", "fall")]
ARCS        = {SLOWEST, KIT_SLOWEST, *RATIO_RISE, *RATIO_FALL, *SKEW_SUM, *SKEW_COUT}

NETLISTS = [EXTRACTED / f"{name}.spice" for name in (CELL.name, generate.FA_1)]


# ---------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------

def runnable(text, title):
    """A bench deck with what signoff supplies: models, temperature, vdd, cells."""
    setup = library.CORNERS[CORNER]
    header = [f"* -- {title}: {BENCH.name} at {CORNER}, run by the test",
              f".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {setup['process']}",
              f".temp {setup['temp']}",
              f".param vdd={setup['vdd']}"]
    header += [f".include {path}" for path in NETLISTS]
    return "\n".join(header) + "\n" + text


def unloaded(text):
    """The bench with its loads removed, and supply charge as its only measure."""
    stop = re.search(r"^tran \S+ (\S+)$", text, re.MULTILINE).group(1)
    loads = re.compile(r"^c(cell|kit)_\w+ .*\n", re.MULTILINE)
    if len(loads.findall(text)) != 2 * len(CELL.outputs):
        raise ValueError("the bench's loads are not where the test looks for them")
    control = f"""\
.control
set num_threads=1
tran 10p {stop}
meas tran cell_charge integ i(vcell) from=0 to={stop}
meas tran kit_charge integ i(vkit) from=0 to={stop}
echo "CHARGE cell $&cell_charge"
echo "CHARGE kit $&kit_charge"
.endc"""
    return re.sub(r"(?ms)^\.control$.*^\.endc$", lambda _: control, loads.sub("", text))


def rises(cell):
    """0->1 transitions of each output over the bench's sequence."""
    count = dict.fromkeys(cell.outputs, 0)
    before = cell.function(dict.fromkeys(cell.inputs, 0))
    for state, _, _ in generate.sequence(cell):
        after = cell.function(state)
        for output in cell.outputs:
            count[output] += before[output] < after[output]
        before = after
    return count


# ---------------------------------------------------------------------------
# tests
# ---------------------------------------------------------------------------

class Decks(unittest.TestCase):

    def test_unloaded(self):
        text = BENCH.read_text()
        bare = unloaded(text)
        self.assertNotRegex(bare, r"(?m)^c(cell|kit)_")
        self.assertNotIn("meas tran cell_sum", bare)
        self.assertIn("meas tran cell_charge integ i(vcell)", bare)
        self.assertEqual(re.findall(r"(?m)^v\w+ .*$", bare), re.findall(r"(?m)^v\w+ .*$", text))

    def test_rises(self):
        # SUM is the parity of the inputs, so it toggles at each of the 24 steps.
        # COUT rises only as a pin rises at the two side states where the others
        # differ, and the walk takes each such step once for each of three pins.
        self.assertEqual(len(generate.sequence(CELL)), 24)
        self.assertEqual(rises(CELL), {"COUT": 6, "SUM": 12})


class SecondSimulation(unittest.TestCase):
    """The bench, the bench without loads, and the hand-written deck, once."""

    @classmethod
    def setUpClass(cls):
        cls.problem = None
        missing = [path for path in NETLISTS if not path.is_file()]
        if missing:
            cls.problem = f"{missing[0]} is missing; make extract writes it"
            return
        text = BENCH.read_text()
        jobs = [("bench", runnable(text, "bench.sp")),
                ("unloaded", runnable(unloaded(text), "unloaded.sp"))]
        decks = []
        for name, body in jobs:
            folder = WORK / name
            folder.mkdir(parents=True, exist_ok=True)
            (folder / f"{name}.sp").write_text(body)
            decks.append((folder / f"{name}.sp", folder))
        decks.append((DECK, WORK / "hand"))

        # A stale measures file would pass for this run's.
        (WORK / "bench" / generate.OUTPUT).unlink(missing_ok=True)
        with ThreadPoolExecutor(max_workers=len(decks)) as pool:
            cls.runs = dict(zip(("bench", "unloaded", "hand"),
                                pool.map(lambda job: second_sim.simulate(*job), decks)))

    def log(self, name):
        if self.problem:
            self.fail(self.problem)
        log, problem = self.runs[name]
        if problem:
            self.fail(f"{name}: {problem}")
        return log

    def bench(self):
        self.log("bench")
        try:
            values = figures.read(CELL, (WORK / "bench" / generate.OUTPUT).read_text())
            return values, figures.figures(CELL, values)
        except (OSError, figures.FigureError) as error:
            self.fail(f"bench: {error}")

    def hand(self):
        try:
            found = second_sim.results(self.log("hand"), "ARC", ARCS, 1)
        except ValueError as error:
            self.fail(f"{error}, see {WORK / 'hand' / 'run.log'}")
        for key, (delay,) in found.items():
            self.assertGreater(delay, 0, key)
        return {key: delay for key, (delay,) in found.items()}

    def close(self, second, bench, what, tolerance=TOLERANCE):
        self.assertLessEqual(abs(second - bench), tolerance * abs(bench),
                             f"{what}: second simulation {second:.4g}, bench {bench:.4g}")

    def slowest(self, values, circuit):
        delays = figures.delays(CELL, values, circuit)
        return max(delays, key=delays.get)[2:]

    def test_delay(self):
        values, found = self.bench()
        hand = self.hand()
        self.assertEqual((SLOWEST[0], *self.slowest(values, "cell")[:4]), SLOWEST,
                         "the deck measures another arc than the bench's slowest")
        self.close(hand[SLOWEST] * 1e12, found["delay_max"], "delay_max, ps")

    def test_ratio(self):
        values, found = self.bench()
        hand = self.hand()
        table = study.ratios(CELL, figures.slowest(CELL, figures.delays(CELL, values, "cell")))
        self.assertEqual(min(table)[1], RATIO, "the deck measures another arc")
        ratio = max(hand[key] for key in RATIO_RISE) / max(hand[key] for key in RATIO_FALL)
        self.assertGreater(abs(1 / ratio - ratio), 2 * TOLERANCE * ratio,
                           f"a swapped edge would hardly change {ratio:.3f}")
        self.close(ratio, found["ratio_min"], "ratio_min")

    # A listed miss (miss:fa_x1_bench_skew_second_sim). The walk measures CIN
    # falling 5 ns after CIN rose, 484 ps against 509 ps from DC, so the
    # bench's skew of 0.412 lies 3.1% below the transients' 0.425.
    @unittest.expectedFailure
    def test_skew(self):
        values, found = self.bench()
        hand = self.hand()
        table = study.skews(CELL, figures.slowest(CELL, figures.delays(CELL, values, "cell")))
        self.assertTrue(max(table)[1].startswith(f"{SKEW_INPUT}:"),
                        f"the deck measures {SKEW_INPUT}, the bench's worst is {max(table)[1]}")
        to_sum = max(hand[key] for key in SKEW_SUM)
        to_cout = max(hand[key] for key in SKEW_COUT)
        skew = abs(to_sum - to_cout) / max(to_sum, to_cout)
        self.close(skew, found["skew"], "skew")

    def test_kit_delay(self):
        values, found = self.bench()
        hand = self.hand()
        self.assertEqual((KIT_SLOWEST[0], *self.slowest(values, "kit")[:4]), KIT_SLOWEST,
                         "the deck measures another arc than the kit's slowest")
        self.close(hand[KIT_SLOWEST] * 1e12, found["kit_delay_max"], "kit_delay_max, ps")
        self.close(hand[SLOWEST] / hand[KIT_SLOWEST], found["delay_to_kit"], "delay_to_kit")

    def test_energy(self):
        _, found = self.bench()
        try:
            charges = second_sim.results(self.log("unloaded"), "CHARGE",
                                         {("cell",), ("kit",)}, 1)
        except ValueError as error:
            self.fail(f"{error}, see {WORK / 'unloaded' / 'run.log'}")
        steps = len(generate.sequence(CELL))
        load = sum(rises(CELL).values()) * generate.LOAD * VDD ** 2
        energy = {}
        for circuit, name in (("cell", "energy"), ("kit", "kit_energy")):
            internal = -charges[(circuit,)][0] * VDD
            self.assertGreater(internal, 0)
            energy[circuit] = (load + internal) / steps * 1e15
            self.close(energy[circuit], found[name], f"{name}, fJ a step", ENERGY)
        self.close(energy["cell"] / energy["kit"], found["energy_to_kit"], "energy_to_kit", ENERGY)

    def test_kit_ports(self):
        if self.problem:
            self.fail(self.problem)
        for kit, ports in generate.KIT_PORTS.items():
            with self.subTest(kit):
                path = EXTRACTED / f"{kit}.spice"
                self.assertTrue(path.is_file(), f"{path} is missing; make extract writes it")
                self.assertEqual(tuple(library.ports(path.read_text(), kit)), ports)


if __name__ == "__main__":
    unittest.main()
