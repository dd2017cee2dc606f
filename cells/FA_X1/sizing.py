#!/usr/bin/env python3
# -- sizing.py: FA_X1 mirror length and inverter sizing study -----------------

import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT      = Path(__file__).resolve().parents[2]
SCHEMATIC = Path("cells/FA_X1/FA_X1.spice")
BUILD     = Path("build/sizing")
PDK_ROOT  = os.environ.get("PDK_ROOT") or "/opt/pdk"
MODELS    = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"

# ---------------------------------------------------------------------------
# study plan
# ---------------------------------------------------------------------------

CORNERS = {
    "tt_025C_1v80": {"lib": "tt", "vdd": 1.80, "temp": 25,
                     "loads": (0.0005, 0.005, 0.1566)},
    "ss_100C_1v60": {"lib": "ss", "vdd": 1.60, "temp": 100,
                     "loads": (0.0005, 0.005, 0.341)},
}
SLEWS    = (0.01, 0.06)
MIRROR_L = (0.15, 0.25, 0.30, 0.35)
NFET_W   = (0.55, 0.65)
PFET_W   = (1.0, 0.84)
INPUTS   = ("A", "B", "CIN")
SIDES    = ("00", "01", "10", "11")
OUTPUTS  = ("SUM", "COUT")
MIRROR   = {f"xn{index}" for index in range(1, 13)}

MIRROR_W = 0.42
REF_SLEW = 0.06
REF_LOAD = 0.005
LOW      = 0.75
HIGH     = 1.33
CLOSE    = 0.03

START    = 20e-12
TSTOP    = 20e-9
JOBS     = 6


def fail(message):
    print(f"sizing.py: {message}", file=sys.stderr)
    sys.exit(1)


# ---------------------------------------------------------------------------
# arcs
# ---------------------------------------------------------------------------

def levels(pin, side):
    others = [name for name in INPUTS if name != pin]
    return dict(zip(others, (int(bit) for bit in side)))


def output_edge(output, pin, side, in_edge):
    """Output edge for a single input edge, or None if the output holds."""
    held = levels(pin, side)
    before = dict(held, **{pin: 0 if in_edge == "rise" else 1})
    after = dict(held, **{pin: 1 if in_edge == "rise" else 0})

    def value(state):
        total = sum(state.values())
        return total % 2 if output == "SUM" else int(total >= 2)

    if value(before) == value(after):
        return None
    return "rise" if value(after) else "fall"


def arcs():
    for output in OUTPUTS:
        for pin in INPUTS:
            for side in SIDES:
                for in_edge in ("rise", "fall"):
                    out_edge = output_edge(output, pin, side, in_edge)
                    if out_edge:
                        yield output, pin, side, in_edge, out_edge


# ---------------------------------------------------------------------------
# model bins
# ---------------------------------------------------------------------------

def bin_deck(lib, length):
    return f"""\
* bins_{lib}_l{length:.2f}.sp: nfet_01v8 W={MIRROR_W} L={length} model bin check
.lib {MODELS} {lib}

vd d 0 1.8
vg g 0 1.8
xm d g 0 0 sky130_fd_pr__nfet_01v8 w={MIRROR_W} l={length}

.control
set num_threads=1
op
echo "BIN $&i(vd)"
.endc

.end
"""


def check_bins():
    """Mirror lengths for which every corner library has a W=0.42 nfet bin."""
    jobs = [(f"bins_{setup['lib']}_l{length:.2f}", bin_deck(setup["lib"], length))
            for length in MIRROR_L for setup in CORNERS.values()]
    logs = dict(zip((name for name, _ in jobs), run_decks(jobs)))

    found = []
    for length in MIRROR_L:
        missing = []
        for setup in CORNERS.values():
            name = f"bins_{setup['lib']}_l{length:.2f}"
            code, log = logs[name]
            if "could not find a valid modelname" in log:
                missing.append(setup["lib"])
            elif code != 0 or not re.search(r"^BIN \S+", log, re.MULTILINE):
                fail(f"{name}: ngspice failed with exit code {code}")
        if missing:
            print(f"sizing.py: no nfet_01v8 bin for W={MIRROR_W} L={length} "
                  f"({', '.join(missing)}), length dropped", file=sys.stderr)
        else:
            found.append(length)
    if not found:
        fail("no mirror length has a model bin")
    return found


# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------

def sized_subckt(length, wn, wp):
    """Copy of the schematic with mirror nfet length and inverter widths set."""
    text = (ROOT / SCHEMATIC).read_text()
    lines = []
    mirror = set()
    changed = {"nfet": 0, "pfet": 0}
    for line in text.splitlines():
        fields = line.split()
        if line[:1].lower() != "x" or len(fields) < 6:
            lines.append(line)
            continue
        kind = "nfet" if "nfet" in fields[5] else "pfet"

        # output inverter widths
        if fields[1] in OUTPUTS:
            width = wn if kind == "nfet" else wp
            line, count = re.subn(r"\bw=[0-9.]+", f"w={width}", line)
            if count != 1:
                fail(f"no single width on output device line: {line}")
            changed[kind] += 1

        # mirror stage nfet lengths
        elif kind == "nfet":
            line, count = re.subn(r"\bl=[0-9.]+", f"l={length}", line)
            if count != 1:
                fail(f"no single length on mirror nfet line: {line}")
            mirror.add(fields[0].lower())
        lines.append(line)

    if changed != {"nfet": 2, "pfet": 4}:
        fail(f"expected 2 nfet and 4 pfet output devices, found {changed}")
    if mirror != MIRROR:
        fail(f"expected mirror nfets xn1..xn12, found {sorted(mirror)}")
    return "\n".join(lines)


def gate_area(subckt):
    """Gate area W*L (um2) on each input pin, a proxy for its capacitance."""
    area = dict.fromkeys(INPUTS, 0.0)
    for line in subckt.splitlines():
        fields = line.split()
        if line[:1].lower() != "x" or len(fields) < 6 or fields[2] not in INPUTS:
            continue
        width = re.search(r"\bw=([0-9.]+)", line)
        length = re.search(r"\bl=([0-9.]+)", line)
        if not (width and length):
            fail(f"no width or length on input device line: {line}")
        area[fields[2]] += float(width.group(1)) * float(length.group(1))
    return area


def level_line(pin, level, vdd):
    value = vdd if level else 0
    return f"alter @v{pin.lower()}[pulse] = [ {value} {value} 0 1p 1p 1 2 ]"


def ramp_line(pin, rising, vdd):
    first, last = (0, vdd) if rising else (vdd, 0)
    return (f"alter @v{pin.lower()}[pulse] = "
            f"[ {first} {last} {START} $&ramp $&ramp 1 2 ]")


def arc_block(arc, vdd):
    output, pin, side, in_edge, out_edge = arc
    node = output.lower()
    other = "cout" if output == "SUM" else "sum"
    middle = vdd / 2
    lines = [f"* {pin} {in_edge} with {side} gives {output} {out_edge}"]

    # inputs and load
    lines.append(ramp_line(pin, in_edge == "rise", vdd))
    for name, level in levels(pin, side).items():
        lines.append(level_line(name, level, vdd))
    lines.append(f"alter c{node} $&load")
    lines.append(f"alter c{other} 0")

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


def job_name(corner, sizing):
    length, wn, wp = sizing
    return f"sizing_{corner}_l{length:.2f}_n{wn:.2f}_p{wp:.2f}"


def deck(corner, sizing):
    setup = CORNERS[corner]
    vdd = setup["vdd"]
    length, wn, wp = sizing
    blocks = "\n\n".join(arc_block(arc, vdd) for arc in arcs())
    return f"""\
* {job_name(corner, sizing)}.sp: FA_X1 sizing at {corner}
.lib {MODELS} {setup['lib']}
.temp {setup['temp']}

* FA_X1 from {SCHEMATIC}, mirror nfet L={length}, inverter nfet {wn}, pfet 2 x {wp}
{sized_subckt(length, wn, wp)}

vdd  vpwr 0 {vdd}
va   a    0 pulse(0 0 0 1p 1p 1 2)
vb   b    0 pulse(0 0 0 1p 1p 1 2)
vcin cin  0 pulse(0 0 0 1p 1p 1 2)
xdut a b cin 0 0 vpwr vpwr cout sum FA_X1
csum  sum  0 1f
ccout cout 0 1f

.control
set num_threads=1

foreach slew {' '.join(str(s) for s in SLEWS)}
let ramp = $slew * 1e-9 / 0.6
foreach cap {' '.join(str(c) for c in setup['loads'])}
let load = $cap * 1e-12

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
    elapsed = time.monotonic() - started
    print(f"sizing.py: {name} took {elapsed:.0f} s", file=sys.stderr)
    return code, (ROOT / BUILD / f"{name}.log").read_text()


def run_decks(jobs):
    (ROOT / BUILD).mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return list(pool.map(lambda job: run_deck(*job), jobs))


def run_all(sizings):
    # ss runs take about twice as long, so they start first to keep the pool full.
    order = list(reversed(CORNERS))
    plan = [(corner, sizing) for corner in order for sizing in sizings]
    started = time.monotonic()
    logs = run_decks([(job_name(corner, sizing), deck(corner, sizing))
                      for corner, sizing in plan])
    print(f"sizing.py: {len(plan)} runs took {time.monotonic() - started:.0f} s",
          file=sys.stderr)

    results = {corner: {} for corner in CORNERS}
    for (corner, sizing), (code, log) in zip(plan, logs):
        name = job_name(corner, sizing)
        if code != 0:
            fail(f"ngspice failed on {name} with exit code {code}")
        for key, delay in parse(log, name, corner).items():
            results[corner][(*sizing, *key)] = delay
    return results


def parse(text, name, corner):
    # ngspice carries on after a control error and still exits 0.
    for line in text.splitlines():
        if re.match(r"\s*error", line, re.IGNORECASE):
            fail(f"{name}: ngspice reported '{line.strip()}'")

    delays = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "RES":
            continue
        if len(fields) != 9:
            fail(f"{name}: malformed result '{line.strip()}'")
        try:
            slew, cap = (float(field) for field in fields[1:3])
        except ValueError:
            fail(f"{name}: malformed result '{line.strip()}'")
        try:
            delay = float(fields[8])
        except ValueError:
            fail(f"{name}: measurement missing in '{line.strip()}'")
        key = (slew, cap, *fields[3:8])
        if key in delays:
            fail(f"{name}: duplicate result '{line.strip()}'")
        delays[key] = delay

    expected = [(slew, cap, *arc) for slew in SLEWS
                for cap in CORNERS[corner]["loads"] for arc in arcs()]
    missing = [key for key in expected if key not in delays]
    if missing or len(delays) != len(expected):
        fail(f"{name}: {len(missing)} of {len(expected)} measurements missing")
    for key in expected:
        if not 0 < delays[key] < TSTOP:
            fail(f"{name}: implausible delay {delays[key]} for {key}")
    return delays


# ---------------------------------------------------------------------------
# ratios
# ---------------------------------------------------------------------------

def ratios(delays, sizing, slew, cap):
    """Rise/fall ratio per arc and unateness, slowest side state per edge."""
    table = []
    for output in OUTPUTS:
        for pin in INPUTS:
            for sense in ("pos", "neg"):
                worst = {"rise": 0.0, "fall": 0.0}
                for output_, pin_, side, in_edge, out_edge in arcs():
                    if (output_, pin_) != (output, pin):
                        continue
                    follows = (in_edge == out_edge)
                    if follows != (sense == "pos"):
                        continue
                    delay = delays[(*sizing, slew, cap, output, pin, side, in_edge, out_edge)]
                    worst[out_edge] = max(worst[out_edge], delay)
                if worst["rise"] and worst["fall"]:
                    label = f"{pin}->{output}" + (f" {sense}" if output == "SUM" else "")
                    table.append((worst["rise"] / worst["fall"], label))
    return table


def summarise(delays, corner, sizing):
    spread = []
    for slew in SLEWS:
        for cap in CORNERS[corner]["loads"]:
            point = f"{slew:g}ns/{cap * 1000:g}fF"
            spread += [(ratio, f"{label} @ {point}")
                       for ratio, label in ratios(delays, sizing, slew, cap)]
    low = min(spread)
    high = max(spread)

    def slowest(slew, cap):
        return max((delays[(*sizing, slew, cap, *arc)], f"{arc[1]}->{arc[0]} {arc[4]}")
                   for arc in arcs())

    heavy = CORNERS[corner]["loads"][-1]
    return {"low": low, "high": high,
            "margin": min(math.log(low[0] / LOW), math.log(HIGH / high[0])),
            "out": sum(not LOW <= ratio <= HIGH for ratio, _ in spread),
            "count": len(spread),
            "ref": slowest(REF_SLEW, REF_LOAD),
            "heavy": slowest(REF_SLEW, heavy)}


# ---------------------------------------------------------------------------
# report
# ---------------------------------------------------------------------------

def describe(sizing):
    length, wn, wp = sizing
    return f"mirror nfet L {length:.2f} um, inverter nfet {wn:.2f} um, pfet 2 x {wp:.2f} um"


def areas(sizing):
    area = gate_area(sized_subckt(*sizing))
    return ", ".join(f"{pin} {area[pin]:.3f}" for pin in INPUTS)


def choose(margins):
    """Shortest length within CLOSE of the best margin, then the best margin."""
    best = max(margins.values())
    close = [sizing for sizing in margins if margins[sizing] >= best - CLOSE]
    shortest = min(sizing[0] for sizing in close)
    pick = max((sizing for sizing in close if sizing[0] == shortest), key=margins.get)
    return pick, best


def report(lengths, results):
    print("$ python3 cells/FA_X1/sizing.py")
    print()
    print(f"Every mirror-stage nfet (xn1..xn12, W={MIRROR_W} um) has channel length L "
          f"and the mirror pfets are as drawn.")
    print("Each output inverter has one nfet and two pfet fingers (widths in um).")
    dropped = [length for length in MIRROR_L if length not in lengths]
    print(f"The kit has an nfet_01v8 model bin at W={MIRROR_W} um for L = "
          f"{', '.join(f'{length:.2f}' for length in lengths)} um"
          + (f", none for L = {', '.join(f'{length:.2f}' for length in dropped)} um "
             f"(dropped)." if dropped else "."))
    print("Ratio is cell_rise / cell_fall per arc and unateness, each edge taken "
          "at its slowest side state,")
    print(f"over input slews of {' and '.join(f'{s:g}' for s in SLEWS)} ns and "
          f"the three loads of each corner.")
    print(f"Margin is min(ln(min / {LOW}), ln({HIGH} / max)) over the arcs and points "
          f"of a corner, negative")
    print(f"when a ratio falls outside {LOW}..{HIGH}, and out counts those ratios.")
    print(f"The slowest delays (50% to 50%) are at {REF_SLEW:g} ns, at "
          f"{REF_LOAD * 1000:g} fF and at the largest load of the corner.")
    print()

    header = (f"{'L':>4} {'nfet':>5} {'pfet':>5}  {'corner':<13} {'min':>5}  {'at':<30} "
              f"{'max':>5}  {'at':<30} {'margin':>6} {'out':>6}  "
              f"{'slowest 5 fF':<23}{'slowest max load'}")
    print(header)
    print("-" * (len(header) + 6))

    verdict = {}
    for length in lengths:
        for wp in PFET_W:
            for wn in NFET_W:
                sizing = (length, wn, wp)
                summaries = {}
                for corner in CORNERS:
                    summary = summarise(results[corner], corner, sizing)
                    summaries[corner] = summary
                    ref_delay, ref_arc = summary["ref"]
                    heavy_delay, heavy_arc = summary["heavy"]
                    print(f"{length:>4.2f} {wn:>5.2f} {wp:>5.2f}  {corner:<13} "
                          f"{summary['low'][0]:>5.3f}  {summary['low'][1]:<30} "
                          f"{summary['high'][0]:>5.3f}  {summary['high'][1]:<30} "
                          f"{summary['margin']:>+6.3f} {summary['out']:>3}/{summary['count']:<2}  "
                          f"{ref_delay * 1e12:>5.0f} ps {ref_arc:<14}"
                          f"{heavy_delay * 1e12:>5.0f} ps {heavy_arc}")
                verdict[sizing] = summaries
        print()

    margins = {sizing: min(summary["margin"] for summary in verdict[sizing].values())
               for sizing in verdict}
    pick, best = choose(margins)
    summaries = verdict[pick]

    if best >= 0:
        print(f"Chosen: {describe(pick)}.")
        print(f"Its margin is {margins[pick]:+.3f} (best {best:+.3f}), the shortest L "
              f"within {CLOSE} of the best.")
        for corner, summary in summaries.items():
            print(f"  {corner} ratio min {summary['low'][0]:.3f} "
                  f"({summary['low'][0] - LOW:.3f} above {LOW}), "
                  f"max {summary['high'][0]:.3f} ({HIGH - summary['high'][0]:.3f} "
                  f"below {HIGH})")
    else:
        print(f"No sizing keeps every ratio within {LOW}..{HIGH} at both corners.")
        print(f"Nearest: {describe(pick)} (margin {margins[pick]:+.3f}). It fails at:")
        for corner, summary in summaries.items():
            ratio, where = summary["low"]
            if ratio < LOW:
                print(f"  {corner} ratio min {ratio:.3f} at {where}, "
                      f"{LOW - ratio:.3f} below {LOW}")
            ratio, where = summary["high"]
            if ratio > HIGH:
                print(f"  {corner} ratio max {ratio:.3f} at {where}, "
                      f"{ratio - HIGH:.3f} above {HIGH}")

    print(f"Slowest delay at {REF_SLEW:g} ns / {REF_LOAD * 1000:g} fF:")
    for corner, summary in summaries.items():
        delay, arc = summary["ref"]
        print(f"  {corner} {delay * 1e12:.0f} ps ({arc})")
    shortest = (MIRROR_L[0], pick[1], pick[2])
    print(f"Input gate area W*L in um2: {areas(pick)} "
          f"(at L {MIRROR_L[0]:.2f}: {areas(shortest)}).")


def main():
    lengths = check_bins()
    sizings = [(length, wn, wp) for length in lengths
               for wp in PFET_W for wn in NFET_W]
    report(lengths, run_all(sizings))


if __name__ == "__main__":
    main()
