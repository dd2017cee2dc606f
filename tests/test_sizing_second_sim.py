# -- test_sizing_second_sim.py: FA_X1 B->SUM delays, second simulation -----

import os
import re
import shutil
import subprocess
import unittest
from pathlib import Path

ROOT      = Path(__file__).resolve().parents[1]
DECK      = ROOT / "tests/cases/fa_x1_b_sum_tt.sp"
TABLE     = ROOT / "cells/FA_X1/sizing.txt"
WORK      = ROOT / "build/second_sim"
CORNER    = "tt_025C_1v80"
HEADING   = "Slowest delay at 0.06 ns / 5 fF:"
VDD       = 1.8
TOLERANCE = 0.03

# The slowest SUM rise and fall at 5 fF lie within 1 ps of each other and cannot
# reveal a swapped edge. The tt minimum ratio of 0.870 can, because a swap gives
# 1/0.870 = 1.149 and the negative unate arc gives about 0.99.
POINT     = "B->SUM pos @ 0.06ns/0.5fF"

# side state (A CIN) and B edge of every B->SUM rise arc in the deck
SLOWEST = {("00", "rise"), ("11", "rise"), ("01", "fall"), ("10", "fall")}

# side state (A CIN) and B edge where SUM follows B
UNATE   = {("00", "rise"), ("11", "rise"), ("00", "fall"), ("11", "fall")}


# ---------------------------------------------------------------------------
# readers
# ---------------------------------------------------------------------------

def table_delay(text):
    """Slowest delay (s) and its arc at CORNER under HEADING of sizing.txt."""
    lines = text.splitlines()
    if HEADING not in lines:
        raise ValueError(f"no '{HEADING}' line in {TABLE.name}")
    for line in lines[lines.index(HEADING) + 1:]:
        if not line.startswith(" "):
            break
        match = re.fullmatch(rf"\s+{CORNER} (\d+) ps \((\S+) (rise|fall)\)", line)
        if match:
            return float(match.group(1)) * 1e-12, f"{match.group(2)} {match.group(3)}"
    raise ValueError(f"no {CORNER} line under '{HEADING}' in {TABLE.name}")


def table_ratio(text):
    """Least ratio and its arc and point for the chosen sizing at CORNER."""
    chosen = re.search(r"^Chosen: mirror nfet L (\S+) um, inverter nfet (\S+) um, "
                       r"pfet 2 x (\S+) um\.$", text, re.MULTILINE)
    if not chosen:
        raise ValueError(f"no 'Chosen:' line in {TABLE.name}")
    row = r"\s+".join(map(re.escape, (*chosen.groups(), CORNER)))
    match = re.search(rf"^{row}\s+(\d+\.\d+)  (.+? @ \S+) ", text, re.MULTILINE)
    if not match:
        raise ValueError(f"no {CORNER} row for the chosen sizing in {TABLE.name}")
    return float(match.group(1)), match.group(2)


def results(log, tag, expected):
    """Delay, start and end level of SUM for each (side state, B edge) under tag."""
    found = {}
    for line in log.splitlines():
        if re.match(r"\s*error", line, re.IGNORECASE):
            raise ValueError(f"ngspice reported '{line.strip()}'")
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        key = tuple(fields[1:3])
        if len(fields) != 6 or key not in expected or key in found:
            raise ValueError(f"malformed result '{line.strip()}'")
        try:
            found[key] = tuple(float(field) for field in fields[3:])
        except ValueError:
            raise ValueError(f"malformed result '{line.strip()}'") from None
    if set(found) != expected:
        raise ValueError(f"{tag} results for {sorted(found)}, expected {sorted(expected)}")
    return found


# ---------------------------------------------------------------------------
# tests
# ---------------------------------------------------------------------------

class Readers(unittest.TestCase):

    def test_table_line_missing(self):
        text = TABLE.read_text()
        for case, broken in (("no heading", text.replace(HEADING, "Slowest delay:")),
                             ("no corner",  text.replace(f"  {CORNER} 368 ps", "  tt 368 ps"))):
            with self.subTest(case):
                self.assertNotEqual(broken, text)
                with self.assertRaises(ValueError):
                    table_delay(broken)

    def test_table_ratio(self):
        rows = ["0.30  0.55  0.84  tt_025C_1v80  0.787  B->SUM pos @ 0.06ns/0.5fF      1.089",
                "0.35  0.55  0.84  ss_100C_1v60  0.930  B->SUM neg @ 0.01ns/0.5fF      1.124",
                "0.35  0.55  0.84  tt_025C_1v80  0.870  B->SUM pos @ 0.06ns/0.5fF      1.078",
                "0.35  0.65  0.84  tt_025C_1v80  0.896  B->COUT @ 0.01ns/156.6fF       1.246",
                "",
                "Chosen: mirror nfet L 0.35 um, inverter nfet 0.55 um, pfet 2 x 0.84 um."]
        text = "\n".join(rows)
        self.assertEqual(table_ratio(text), (0.870, POINT))
        self.assertEqual(table_ratio(text.replace("nfet 0.55 um", "nfet 0.65 um")),
                         (0.896, "B->COUT @ 0.01ns/156.6fF"))

        for case, broken in (("no choice", text.replace("Chosen:", "Nearest:")),
                             ("no row",    text.replace("0.84  tt_025C", "0.84  tt"))):
            with self.subTest(case):
                with self.assertRaises(ValueError):
                    table_ratio(broken)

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
        self.assertEqual(results(log, "ARC", SLOWEST)[("10", "fall")], (3.6e-10, 1e-08, 1.8))
        self.assertEqual(results(log, "POS", UNATE)[("00", "fall")], (2.3e-10, 1.8, 1e-06))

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
                    results("\n".join(lines), tag, expected)


class SecondSimulation(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.log, cls.problem = "", None
        if shutil.which("ngspice") is None:
            cls.problem = "ngspice is not on PATH"
            return
        pdk_root = os.environ.get("PDK_ROOT") or "/opt/pdk"
        models = Path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice"
        if not models.is_file():
            cls.problem = f"{models} is missing"
            return

        # deck copy with the kit path written in
        WORK.mkdir(parents=True, exist_ok=True)
        (WORK / DECK.name).write_text(DECK.read_text().replace("$PDK_ROOT", pdk_root))

        # one ngspice run for both checks
        run = subprocess.run(["ngspice", "-b", DECK.name], cwd=WORK, capture_output=True,
                             text=True, stdin=subprocess.DEVNULL, timeout=300)
        cls.log = run.stdout + run.stderr
        (WORK / "run.log").write_text(cls.log)
        if run.returncode != 0:
            cls.problem = f"ngspice failed, see {WORK / 'run.log'}"

    def simulated(self, tag, expected):
        if self.problem:
            self.fail(self.problem)
        try:
            return results(self.log, tag, expected)
        except ValueError as error:
            self.fail(f"{error}, see {WORK / 'run.log'}")

    def test_slowest_b_sum_rise(self):
        try:
            table, arc = table_delay(TABLE.read_text())
        except ValueError as error:
            self.fail(error)
        self.assertEqual(arc, "B->SUM rise", "the deck measures B->SUM rise only")
        found = self.simulated("ARC", SLOWEST)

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
        try:
            table, where = table_ratio(TABLE.read_text())
        except ValueError as error:
            self.fail(error)
        self.assertEqual(where, POINT, f"the deck measures {POINT} only")
        found = self.simulated("POS", UNATE)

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
