# -- study.py: pre-layout arc study of a cell schematic in ngspice -----------

import itertools
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[2]
BUILD    = Path("build/sizing")
PDK_ROOT = os.environ.get("PDK_ROOT") or "/opt/pdk"
MODELS   = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"

CORNERS = {
    "tt_025C_1v80": {"lib": "tt", "vdd": 1.80, "temp": 25,
                     "loads": (0.0005, 0.005, 0.1566)},
    "ss_100C_1v60": {"lib": "ss", "vdd": 1.60, "temp": 100,
                     "loads": (0.0005, 0.005, 0.341)},
}
SLEWS    = (0.01, 0.06)
REF_SLEW = 0.06
REF_LOAD = 0.005
LOW      = 0.75
HIGH     = 1.33
CLOSE    = 0.03

START    = 20e-12
TSTOP    = 20e-9
JOBS     = 6
SUPPLIES = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}


class StudyError(Exception):
    pass


class Cell:
    """A cell's pins, its equations and the output pair that skew compares."""

    def __init__(self, name, inputs, outputs, function, skew_pair, skew_limit):
        self.name       = name
        self.inputs     = tuple(inputs)
        self.outputs    = tuple(outputs)
        self.function   = function
        self.skew_pair  = tuple(skew_pair)
        self.skew_limit = skew_limit
        self.schematic  = Path(f"cells/{name}/{name}.spice")


# ---------------------------------------------------------------------------
# arcs
# ---------------------------------------------------------------------------

def sides(cell, pin):
    others = [name for name in cell.inputs if name != pin]
    for bits in itertools.product((0, 1), repeat=len(others)):
        yield "".join(map(str, bits)), dict(zip(others, bits))


def arcs(cell):
    """(output, pin, side, input edge, output edge) for every toggling arc."""
    found = []
    for output in cell.outputs:
        for pin in cell.inputs:
            for side, held in sides(cell, pin):
                for in_edge in ("rise", "fall"):
                    before = cell.function(dict(held, **{pin: int(in_edge == "fall")}))
                    after = cell.function(dict(held, **{pin: int(in_edge == "rise")}))
                    if before[output] != after[output]:
                        out_edge = "rise" if after[output] else "fall"
                        found.append((output, pin, side, in_edge, out_edge))
    return found


# ---------------------------------------------------------------------------
# schematic
# ---------------------------------------------------------------------------

def ports(text, name):
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.+)$", text,
                      re.MULTILINE | re.IGNORECASE)
    if not match:
        raise StudyError(f"no .subckt {name} line in the schematic")
    return match.group(1).split()


def sized(text, sizes):
    """The schematic with the width and length of each named device replaced."""
    lines = []
    seen = set()
    for line in text.splitlines():
        fields = line.split()
        device = fields[0].lower() if fields and line[:1].lower() == "x" else None
        if device in sizes:
            for key, value in sizes[device].items():
                line, count = re.subn(rf"\b{key}=[0-9.]+", f"{key}={value}", line)
                if count != 1:
                    raise StudyError(f"no single {key}= on device line: {line}")
            seen.add(device)
        lines.append(line)
    missing = sorted(set(sizes) - seen)
    if missing:
        raise StudyError(f"devices not in the schematic: {', '.join(missing)}")
    return "\n".join(lines)


def gate_area(cell, text):
    """Gate area W*L (um2) on each input pin, a proxy for its capacitance."""
    area = dict.fromkeys(cell.inputs, 0.0)
    for line in text.splitlines():
        fields = line.split()
        if line[:1].lower() != "x" or len(fields) < 6 or fields[2] not in cell.inputs:
            continue
        width = re.search(r"\bw=([0-9.]+)", line)
        length = re.search(r"\bl=([0-9.]+)", line)
        if not (width and length):
            raise StudyError(f"no width or length on input device line: {line}")
        area[fields[2]] += float(width.group(1)) * float(length.group(1))
    return area


# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------

def level_line(pin, level, vdd):
    value = vdd if level else 0
    return f"alter @v{pin.lower()}[pulse] = [ {value} {value} 0 1p 1p 1 2 ]"


def ramp_line(pin, rising, vdd):
    first, last = (0, vdd) if rising else (vdd, 0)
    return (f"alter @v{pin.lower()}[pulse] = "
            f"[ {first} {last} {START} $&ramp $&ramp 1 2 ]")


def arc_block(cell, arc, vdd):
    output, pin, side, in_edge, out_edge = arc
    node = output.lower()
    middle = vdd / 2
    held = dict(next(levels for name, levels in sides(cell, pin) if name == side))
    lines = [f"* {pin} {in_edge} with {side} gives {output} {out_edge}",
             ramp_line(pin, in_edge == "rise", vdd)]
    lines += [level_line(name, level, vdd) for name, level in held.items()]

    # Each run starts from the DC state and stops just past the 50% crossing,
    # so it costs only its own delay and never inherits an unsettled output.
    if out_edge == "rise":
        lines.append(f"stop when v({node}) > {0.55 * vdd:.4f}")
    else:
        lines.append(f"stop when v({node}) < {0.45 * vdd:.4f}")
    lines.append(f"tran 1p {TSTOP}")
    lines.append(f"meas tran delay trig v({pin.lower()}) val={middle} "
                 f"{in_edge}=1 targ v({node}) val={middle} {out_edge}=1")
    lines.append(f'echo "RES $slew $cap {output} {pin} {side} '
                 f'{in_edge} {out_edge} $&delay"')
    lines.append("destroy all")
    lines.append("delete all")
    return "\n".join(lines)


def deck(cell, text, corner, tag):
    setup = CORNERS[corner]
    vdd = setup["vdd"]
    names = ports(text, cell.name)
    unknown = [name for name in names
               if name not in SUPPLIES and name not in cell.inputs + cell.outputs]
    if unknown or sorted(set(names) - set(SUPPLIES)) != sorted(cell.inputs + cell.outputs):
        raise StudyError(f"{cell.name} ports {names} do not match its pins")
    nodes = " ".join(SUPPLIES.get(name, name.lower()) for name in names)
    sources = "\n".join(f"v{pin.lower()} {pin.lower()} 0 pulse(0 0 0 1p 1p 1 2)"
                        for pin in cell.inputs)
    loads = "\n".join(f"c{output.lower()} {output.lower()} 0 1f" for output in cell.outputs)
    alters = "\n".join(f"alter c{output.lower()} $&load" for output in cell.outputs)
    blocks = "\n\n".join(arc_block(cell, arc, vdd) for arc in arcs(cell))
    return f"""\
* {tag}.sp: {cell.name} arc study at {corner}
.lib {MODELS} {setup['lib']}
.temp {setup['temp']}

* {cell.name} from {cell.schematic}, sizing {tag}
{text}

vdd  vpwr 0 {vdd}
{sources}
xdut {nodes} {cell.name}
{loads}

.control
set num_threads=1

foreach slew {' '.join(str(s) for s in SLEWS)}
let ramp = $slew * 1e-9 / 0.6
foreach cap {' '.join(str(c) for c in setup['loads'])}
let load = $cap * 1e-12
{alters}

{blocks}

end
end
.endc

.end
"""


# ---------------------------------------------------------------------------
# run
# ---------------------------------------------------------------------------

def run_deck(name, text):
    (ROOT / BUILD / f"{name}.sp").write_text(text)
    started = time.monotonic()

    # Every job shares this working directory, where BSIM4 writes its model
    # check report (bsim4v5.out). The report is advisory, so the race is harmless.
    with open(ROOT / BUILD / f"{name}.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=ROOT / BUILD,
                              stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL).returncode
    print(f"study.py: {name} took {time.monotonic() - started:.0f} s", file=sys.stderr)
    return code, (ROOT / BUILD / f"{name}.log").read_text()


def parse(cell, text, name, corner):
    # ngspice carries on after a control error and still exits 0.
    for line in text.splitlines():
        if re.match(r"\s*error", line, re.IGNORECASE):
            raise StudyError(f"{name}: ngspice reported '{line.strip()}'")

    delays = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "RES":
            continue
        if len(fields) != 9:
            raise StudyError(f"{name}: malformed result '{line.strip()}'")
        try:
            slew, cap = (float(field) for field in fields[1:3])
            delay = float(fields[8])
        except ValueError:
            raise StudyError(f"{name}: malformed or missing measurement "
                             f"'{line.strip()}'") from None
        key = (slew, cap, *fields[3:8])
        if key in delays:
            raise StudyError(f"{name}: duplicate result '{line.strip()}'")
        delays[key] = delay

    expected = [(slew, cap, *arc) for slew in SLEWS
                for cap in CORNERS[corner]["loads"] for arc in arcs(cell)]
    missing = [key for key in expected if key not in delays]
    if missing or len(delays) != len(expected):
        raise StudyError(f"{name}: {len(missing)} of {len(expected)} measurements missing")
    for key in expected:
        if not 0 < delays[key] < TSTOP:
            raise StudyError(f"{name}: implausible delay {delays[key]} for {key}")
    return delays


def run(cell, candidates, jobs=JOBS):
    """Delays of every arc and point, for each candidate name and corner."""
    text = (ROOT / cell.schematic).read_text()
    (ROOT / BUILD).mkdir(parents=True, exist_ok=True)

    # ss runs take about twice as long, so they start first to keep the pool full.
    plan = [(corner, name) for corner in reversed(CORNERS) for name in candidates]
    decks = [(f"{cell.name.lower()}_{corner}_{name}",
              deck(cell, sized(text, candidates[name]), corner,
                   f"{cell.name.lower()}_{corner}_{name}"))
             for corner, name in plan]
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        logs = list(pool.map(lambda job: run_deck(*job), decks))
    print(f"study.py: {len(plan)} runs took {time.monotonic() - started:.0f} s",
          file=sys.stderr)

    results = {}
    for (corner, name), (deck_name, _), (code, log) in zip(plan, decks, logs):
        if code != 0:
            raise StudyError(f"ngspice failed on {deck_name} with exit code {code}")
        results[(name, corner)] = parse(cell, log, deck_name, corner)
    return results


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

def ratios(cell, delays, slew, cap):
    """(rise/fall, label) per arc and unateness, each edge at its slowest side."""
    table = []
    for output in cell.outputs:
        for pin in cell.inputs:
            for sense in ("pos", "neg"):
                worst = {"rise": 0.0, "fall": 0.0}
                for output_, pin_, side, in_edge, out_edge in arcs(cell):
                    if (output_, pin_) != (output, pin) or (in_edge == out_edge) != (sense == "pos"):
                        continue
                    delay = delays[(slew, cap, output, pin, side, in_edge, out_edge)]
                    worst[out_edge] = max(worst[out_edge], delay)
                if worst["rise"] and worst["fall"]:
                    table.append((worst["rise"] / worst["fall"], f"{pin}->{output} {sense}"))
    return table


def skews(cell, delays, slew, cap):
    """(skew, label) per input: its slowest delays to the pair's outputs."""
    first, second = cell.skew_pair
    table = []
    for pin in cell.inputs:
        slowest = dict.fromkeys(cell.skew_pair, 0.0)
        for output, pin_, side, in_edge, out_edge in arcs(cell):
            if pin_ == pin and output in slowest:
                slowest[output] = max(slowest[output],
                                      delays[(slew, cap, output, pin, side, in_edge, out_edge)])
        if not (slowest[first] and slowest[second]):
            raise StudyError(f"{pin} reaches only one of {first} and {second}")
        larger = max(slowest.values())
        table.append((abs(slowest[first] - slowest[second]) / larger,
                      f"{pin}: {first} {slowest[first] * 1e12:.0f} ps, "
                      f"{second} {slowest[second] * 1e12:.0f} ps"))
    return table


def summarise(cell, delays, corner):
    spread, skew = [], []
    for slew in SLEWS:
        for cap in CORNERS[corner]["loads"]:
            point = f"{slew:g}ns/{cap * 1000:g}fF"
            spread += [(ratio, f"{label} @ {point}")
                       for ratio, label in ratios(cell, delays, slew, cap)]
            skew += [(value, f"{label} @ {point}")
                     for value, label in skews(cell, delays, slew, cap)]
    low, high, worst = min(spread), max(spread), max(skew)

    def slowest(slew, cap):
        return max((delays[(slew, cap, *arc)], f"{arc[1]}->{arc[0]} {arc[4]}")
                   for arc in arcs(cell))

    heavy = CORNERS[corner]["loads"][-1]
    margin = min(math.log(low[0] / LOW), math.log(HIGH / high[0]),
                 math.log(cell.skew_limit / worst[0]) if worst[0] > 0 else math.inf)
    return {"low": low, "high": high, "skew": worst, "margin": margin,
            "out": sum(not LOW <= ratio <= HIGH for ratio, _ in spread),
            "count": len(spread),
            "ref": slowest(REF_SLEW, REF_LOAD),
            "heavy": slowest(REF_SLEW, heavy)}


def choose(margins, areas):
    """Least input gate area within CLOSE of the best margin."""
    best = max(margins.values())
    close = [name for name in margins if margins[name] >= best - CLOSE]
    return min(close, key=lambda name: (areas[name], -margins[name], name)), best


# ---------------------------------------------------------------------------
# report
# ---------------------------------------------------------------------------

def report(cell, candidates, describe, results, command):
    text = (ROOT / cell.schematic).read_text()
    areas = {name: sum(gate_area(cell, sized(text, candidates[name])).values())
             for name in candidates}
    first, second = cell.skew_pair
    print(f"$ {command}")
    print()
    print(f"Ratio is cell_rise / cell_fall per arc and unateness, each edge taken at its "
          f"slowest side state,")
    print(f"over input slews of {' and '.join(f'{s:g}' for s in SLEWS)} ns and the "
          f"three loads of each corner, every output loaded alike.")
    print(f"Skew is, for each input, the difference of its slowest delays to {first} "
          f"and {second} over the larger,")
    print(f"worst input and point. Margin is the least of ln(min / {LOW}), "
          f"ln({HIGH} / max) and ln({cell.skew_limit} / skew)")
    print(f"over both corners, negative when a limit is broken; out counts ratios "
          f"outside {LOW}..{HIGH}.")
    print(f"The slowest delays (50% to 50%) are at {REF_SLEW:g} ns and "
          f"{REF_LOAD * 1000:g} fF. Area is the input gate area W*L in um2.")
    print()

    size = max(len("sizing"), *(len(name) for name in candidates))
    header = (f"{'sizing':<{size}} {'corner':<13} {'min':>5}  {'at':<28} {'max':>5}  "
              f"{'at':<28} {'skew':>5} {'out':>6} {'margin':>6}  {'slowest 5 fF'}")
    print(header)
    print("-" * (len(header) + 14))
    summaries = {}
    for name in candidates:
        for corner in CORNERS:
            summary = summarise(cell, results[(name, corner)], corner)
            summaries[(name, corner)] = summary
            delay, arc = summary["ref"]
            print(f"{name:<{size}} {corner:<13} {summary['low'][0]:>5.3f}  "
                  f"{summary['low'][1]:<28} {summary['high'][0]:>5.3f}  "
                  f"{summary['high'][1]:<28} {summary['skew'][0]:>5.3f} "
                  f"{summary['out']:>3}/{summary['count']:<2} {summary['margin']:>+6.3f}  "
                  f"{delay * 1e12:>4.0f} ps {arc}")
    print()

    print("Candidates (area in um2 of input gate):")
    for name in candidates:
        print(f"  {name:<{size}} {describe(name)}, area {areas[name]:.3f}")
    print()

    margins = {name: min(summaries[(name, corner)]["margin"] for corner in CORNERS)
               for name in candidates}
    pick, best = choose(margins, areas)
    verdict = "meets every limit" if margins[pick] >= 0 else "misses a limit"
    print(f"Chosen: {pick} ({describe(pick)}), the least input gate area within "
          f"{CLOSE} of the best margin {best:+.3f}.")
    print(f"It {verdict}, with margin {margins[pick]:+.3f} over both corners.")
    for corner in CORNERS:
        summary = summaries[(pick, corner)]
        print(f"  {corner} ratio {summary['low'][0]:.3f} to {summary['high'][0]:.3f}, "
              f"skew {summary['skew'][0]:.3f} ({summary['skew'][1]})")
    for corner in CORNERS:
        summary = summaries[(pick, corner)]
        print(f"  {corner} slowest {summary['ref'][0] * 1e12:.0f} ps at "
              f"{REF_SLEW:g} ns / {REF_LOAD * 1000:g} fF ({summary['ref'][1]}), "
              f"{summary['heavy'][0] * 1e12:.0f} ps at the largest load "
              f"({summary['heavy'][1]})")
    return pick


def main(cell, candidates, describe, command):
    try:
        report(cell, candidates, describe, run(cell, candidates), command)
    except StudyError as error:
        print(f"study.py: {error}", file=sys.stderr)
        sys.exit(1)
