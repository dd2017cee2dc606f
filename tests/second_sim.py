# -- second_sim.py: deck runner and study report readers ---------------------

import importlib.util
import os
import re
import shutil
import subprocess
import unittest
from pathlib import Path

REFERENCE = "0.06 ns / 5 fF"


# ---------------------------------------------------------------------------
# study.py report
# ---------------------------------------------------------------------------

def chosen(text):
    """Name of the chosen sizing and the text that follows its line."""
    match = re.search(r"^Chosen: (\S+) \(.*$", text, re.MULTILINE)
    if not match:
        raise ValueError("no 'Chosen:' line in sizing.txt")
    return match.group(1), text[match.end():]


def table_ratio(text, corner):
    """Least ratio and its arc and point for the chosen sizing at corner."""
    name, _ = chosen(text)
    match = re.search(rf"^{re.escape(name)}\s+{corner}\s+(\d+\.\d+)\s+"
                      rf"(\S+ (?:pos|neg) @ \S+)\s", text, re.MULTILINE)
    if not match:
        raise ValueError(f"no {corner} row for the chosen sizing in sizing.txt")
    return float(match.group(1)), match.group(2)


def table_skew(text, corner, pair):
    """Skew, its input, point and slowest delays (s) of the chosen sizing at corner."""
    first, second = pair
    _, rest = chosen(text)
    match = re.search(rf"^\s+{corner} ratio \S+ to \S+, skew (\d+\.\d+) "
                      rf"\((\w+): {first} (\d+) ps, {second} (\d+) ps @ (\S+)\)$",
                      rest, re.MULTILINE)
    if not match:
        raise ValueError(f"no {corner} skew line after 'Chosen:' in sizing.txt")
    skew, pin, slow_first, slow_second, point = match.groups()
    return {"skew": float(skew), "input": pin, "point": point,
            first: float(slow_first) * 1e-12, second: float(slow_second) * 1e-12}


def table_slowest(text, corner):
    """Slowest delay (s) and its arc of the chosen sizing at corner and REFERENCE."""
    _, rest = chosen(text)
    match = re.search(rf"^\s+{corner} slowest (\d+) ps at {re.escape(REFERENCE)} "
                      rf"\((\S+ (?:rise|fall))\),", rest, re.MULTILINE)
    if not match:
        raise ValueError(f"no {corner} slowest line at {REFERENCE} after 'Chosen:' "
                         f"in sizing.txt")
    return float(match.group(1)) * 1e-12, match.group(2)


# ---------------------------------------------------------------------------
# schematic
# ---------------------------------------------------------------------------

def load_script(path):
    spec = importlib.util.spec_from_file_location(f"{path.parent.name.lower()}_sizing", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def chosen_schematic(script, table, schematic):
    """Chosen name, the schematic, and the schematic resized to the chosen sizing."""
    name, _ = chosen(table.read_text())
    sizing = load_script(script)
    if name not in sizing.CANDIDATES:
        raise ValueError(f"chosen sizing {name} is not a candidate of {script.name}")
    text = schematic.read_text()
    return name, "\n".join(text.splitlines()), sizing.study.sized(text, sizing.CANDIDATES[name])


# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------

def results(log, tag, expected, count):
    """count values for each key of expected, read from the lines under tag."""
    width = len(next(iter(expected)))
    found = {}
    for line in log.splitlines():
        if re.match(r"\s*error", line, re.IGNORECASE):
            raise ValueError(f"ngspice reported '{line.strip()}'")
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        key = tuple(fields[1:1 + width])
        if len(fields) != 1 + width + count or key not in expected or key in found:
            raise ValueError(f"malformed result '{line.strip()}'")
        try:
            found[key] = tuple(float(field) for field in fields[1 + width:])
        except ValueError:
            raise ValueError(f"malformed result '{line.strip()}'") from None
    if set(found) != set(expected):
        raise ValueError(f"{tag} results for {sorted(found)}, expected {sorted(expected)}")
    return found


def simulate(deck, work):
    """ngspice log of deck and the problem that stops its checks, if any."""
    if shutil.which("ngspice") is None:
        return "", "ngspice is not on PATH"
    pdk_root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    models = Path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not models.is_file():
        return "", f"{models} is missing"

    # deck copy with the kit path written in
    work.mkdir(parents=True, exist_ok=True)
    (work / deck.name).write_text(deck.read_text().replace("$PDK_ROOT", pdk_root))

    run = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True,
                         text=True, stdin=subprocess.DEVNULL, timeout=300)
    log = run.stdout + run.stderr
    (work / "run.log").write_text(log)
    if run.returncode != 0:
        return log, f"ngspice failed, see {work / 'run.log'}"
    return log, None


class Simulation(unittest.TestCase):
    """One ngspice run of DECK in WORK for every test of a subclass."""
    DECK  = None
    WORK  = None
    TABLE = None

    @classmethod
    def setUpClass(cls):
        cls.log, cls.problem = simulate(cls.DECK, cls.WORK)

    def simulated(self, tag, expected, count):
        if self.problem:
            self.fail(self.problem)
        try:
            return results(self.log, tag, expected, count)
        except ValueError as error:
            self.fail(f"{error}, see {self.WORK / 'run.log'}")

    def table(self, reader, *args):
        try:
            return reader(self.TABLE.read_text(), *args)
        except ValueError as error:
            self.fail(error)
