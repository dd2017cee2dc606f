# -- study.py: pre-layout sizing study through aplint characterise -----------

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "lib"), str(ROOT / "cells/lib")]
import liberty
import library
from library import Cell

BUILD   = Path("build/sizing")
APLINT  = Path("build/target/release/aplint")

LOADS    = {"tt_025C_1v80": (0.0005, 0.005, 0.1566),
            "ss_100C_1v60": (0.0005, 0.005, 0.341)}
SLEWS    = (0.01, 0.06)
REF_SLEW = 0.06
REF_LOAD = 0.005
LOW      = 0.75
HIGH     = 1.33
CLOSE    = 0.03

# ngspice processes in all, shared by the candidates that run at once
JOBS     = 4
AT_ONCE  = 2

SENSES   = {"positive_unate": "pos", "negative_unate": "neg"}


class StudyError(Exception):
    pass


# ---------------------------------------------------------------------------
# schematic
# ---------------------------------------------------------------------------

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


def inverter_plans(inverters, selects, plans):
    """Candidates and their description from {name: ({pin: nfet L}, W)}.

    inverters maps a pin to the nfet of the inverter that drives its data,
    whose length is 0.15 um unless the plan gives one, and W is the nfet
    width of the select complement inverters named in selects."""
    def sizes(lengths, width):
        found = {device: {"l": lengths.get(pin, 0.15)} for pin, device in inverters.items()}
        found.update({device: {"w": width} for device in selects})
        return found

    def describe(name):
        lengths, width = plans[name]
        text = ", ".join(f"{pin} {lengths.get(pin, 0.15):.2f}" for pin in inverters)
        return f"inverter nfet L {text}, ab and bb inverter nfet W {width:.2f}"

    return {name: sizes(*plan) for name, plan in plans.items()}, describe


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
# description
# ---------------------------------------------------------------------------

def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float, str)):
        return json.dumps(value)
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {toml_value(item)}"
                                for key, item in value.items()) + " }"
    raise StudyError(f"no TOML form for {value!r}")


def toml_table(header, entries):
    width = max(len(key) for key in entries)
    lines = [header] if header else []
    lines += [f"{key:<{width}} = {toml_value(value)}" for key, value in entries.items()]
    return "\n".join(lines)


def description(cell, name, command, source=library.TOML):
    """Library description of one cell and sizing, at the study's points."""
    found = library.read(source)
    entries = [entry for entry in found["cell"] if entry["name"] == cell.name]
    if len(entries) != 1:
        raise StudyError(f"{len(entries)} entries of {cell.name} in {source}")
    entry = dict(entries[0])
    function = entry.pop("function")
    corners = {corner["name"]: corner for corner in found["corner"]}
    missing = sorted(set(LOADS) - set(corners))
    if missing:
        raise StudyError(f"no corner {missing[0]} in {source}")

    parts = [f"# {folder(cell, name)}/library.toml: written by {command}\n"
             f"# from {shown(source)}, {cell.name} only, at the study's slews and loads",
             toml_table("", {key: found[key] for key in ("library", "kit", "models")})]
    for corner, loads in LOADS.items():
        parts.append(toml_table("[[corner]]", dict(corners[corner], slews=list(SLEWS),
                                                   loads=list(loads))))
    parts.append(toml_table("[[cell]]", entry))
    parts.append(toml_table("[cell.function]", function))
    return "\n\n".join(parts) + "\n"


# ---------------------------------------------------------------------------
# run
# ---------------------------------------------------------------------------

def folder(cell, name):
    return BUILD / f"{cell.name}_{name}"


def characterise(cell, name, text, command, jobs):
    """aplint characterise of one sizing; the Liberty path of each corner."""
    where = folder(cell, name)
    (ROOT / where).mkdir(parents=True, exist_ok=True)
    (ROOT / where / f"{cell.name}.spice").write_text(
        f"* {cell.name}.spice at sizing {name}, written by {command}\n{text}\n")
    (ROOT / where / "library.toml").write_text(description(cell, name, command))

    # A Liberty left by an earlier run would pass for this one's.
    shutil.rmtree(ROOT / where / "lib", ignore_errors=True)
    arguments = [str(APLINT), "characterise", "--library", str(where / "library.toml"),
                 "--netlist", str(where / "{cell}.spice"), "--out", str(where / "lib"),
                 "--work", str(where / "char"), "--cell", cell.name, "--jobs", str(jobs)]
    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT") or "/opt/pdk")
    started = time.monotonic()
    with open(ROOT / where / "characterise.log", "w") as log:
        code = subprocess.run(arguments, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=environment).returncode
    print(f"study.py: {cell.name}_{name} took {time.monotonic() - started:.0f} s",
          file=sys.stderr)
    if code != 0:
        lines = (ROOT / where / "characterise.log").read_text().strip().splitlines()
        raise StudyError(f"aplint characterise failed on {name} with exit code {code}: "
                         f"{lines[-1] if lines else 'no output'} "
                         f"(log {where / 'characterise.log'})")
    return {corner: ROOT / where / "lib" / f"{library.read()['library']}__{corner}.lib"
            for corner in LOADS}


def run(cell, candidates, command, jobs=JOBS, at_once=AT_ONCE):
    """Liberty tables of every arc, for each candidate name and corner."""
    if not (ROOT / APLINT).is_file():
        raise StudyError(f"{APLINT} is missing; make aplint builds it")
    text = (ROOT / cell.schematic).read_text()
    runs = [(name, sized(text, sizes)) for name, sizes in candidates.items()]
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=at_once) as pool:
        paths = list(pool.map(lambda job: characterise(cell, *job, command, jobs // at_once),
                              runs))
    print(f"study.py: {len(runs)} runs took {time.monotonic() - started:.0f} s",
          file=sys.stderr)
    return {(name, corner): read_tables(cell, path, corner)
            for (name, _), found in zip(runs, paths) for corner, path in found.items()}


# ---------------------------------------------------------------------------
# Liberty
# ---------------------------------------------------------------------------

def expected_arcs(cell):
    """(output, pin, sense) of every arc that has both output edges."""
    edges = {}
    for output, pin, _, in_edge, out_edge in library.arcs(cell):
        sense = "pos" if in_edge == out_edge else "neg"
        edges.setdefault((output, pin, sense), set()).add(out_edge)
    return {key for key, found in edges.items() if found == {"rise", "fall"}}


def same(values, wanted):
    return len(values) == len(wanted) and all(math.isclose(value, point, rel_tol=1e-9)
                                              for value, point in zip(values, wanted))


def tables(cell, text, corner, where="Liberty"):
    """{(output, pin, sense, output edge): delays (s) [slew][load]} of cell."""
    found = {}
    try:
        group = liberty.only(liberty.parse(text), "cell", cell.name)
        for output in cell.outputs:
            for timing in liberty.only(group, "pin", output).all("timing"):
                pin, sense = timing.value("related_pin"), timing.value("timing_sense")
                if sense not in SENSES:
                    raise StudyError(f"{where}: {pin}->{output} has timing_sense {sense}")
                for edge in ("rise", "fall"):
                    key = (output, pin, SENSES[sense], edge)
                    slews, loads, values = liberty.table(liberty.only(timing, f"cell_{edge}"))
                    if not (same(slews, SLEWS) and same(loads, LOADS[corner])):
                        raise StudyError(f"{where}: {pin}->{output} cell_{edge} is at "
                                         f"{slews} ns and {loads} pF, not the study's points")
                    if key in found:
                        raise StudyError(f"{where}: {pin}->{output} {SENSES[sense]} "
                                         f"cell_{edge} given twice")
                    if not all(0 < value < math.inf for row in values for value in row):
                        raise StudyError(f"{where}: {pin}->{output} cell_{edge} holds a "
                                         f"delay that is not positive")
                    found[key] = [[value * 1e-9 for value in row] for row in values]
    except liberty.LibertyError as error:
        raise StudyError(f"{where}: {error}") from None

    arcs = {key[:3] for key in found}
    if arcs != expected_arcs(cell):
        missing = sorted(expected_arcs(cell) - arcs) or sorted(arcs - expected_arcs(cell))
        raise StudyError(f"{where}: {cell.name} arcs differ from its function "
                         f"at {' '.join(missing[0])}")
    return found


def read_tables(cell, path, corner):
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"{path}: {error.strerror}") from None
    return tables(cell, text, corner, shown(path))


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

def ratios(cell, delays):
    """(rise/fall, label) per arc and sense of {(output, pin, sense, edge): delay}."""
    table = []
    for output in cell.outputs:
        for pin in cell.inputs:
            for sense in ("pos", "neg"):
                rise = delays.get((output, pin, sense, "rise"))
                fall = delays.get((output, pin, sense, "fall"))
                if rise and fall:
                    table.append((rise / fall, f"{pin}->{output} {sense}"))
    return table


def skews(cell, delays):
    """(skew, label) per input: its slowest delays to the pair's outputs."""
    first, second = cell.skew_pair
    table = []
    for pin in cell.inputs:
        slowest = dict.fromkeys(cell.skew_pair, 0.0)
        for (output, pin_, _, _), delay in delays.items():
            if pin_ == pin and output in slowest:
                slowest[output] = max(slowest[output], delay)
        if not (slowest[first] and slowest[second]):
            raise StudyError(f"{pin} reaches only one of {first} and {second}")
        larger = max(slowest.values())
        table.append((abs(slowest[first] - slowest[second]) / larger,
                      f"{pin}: {first} {slowest[first] * 1e12:.0f} ps, "
                      f"{second} {slowest[second] * 1e12:.0f} ps"))
    return table


def at(found, slew, load):
    return {key: grid[slew][load] for key, grid in found.items()}


def summarise(cell, found, corner):
    loads = LOADS[corner]
    spread, skew = [], []
    for i, slew in enumerate(SLEWS):
        for j, cap in enumerate(loads):
            point = f"{slew:g}ns/{cap * 1000:g}fF"
            delays = at(found, i, j)
            spread += [(ratio, f"{label} @ {point}") for ratio, label in ratios(cell, delays)]
            skew += [(value, f"{label} @ {point}") for value, label in skews(cell, delays)]
    low, high, worst = min(spread), max(spread), max(skew)

    def slowest(load):
        delays = at(found, SLEWS.index(REF_SLEW), load)
        return max((delay, f"{pin}->{output} {edge}")
                   for (output, pin, _, edge), delay in delays.items())

    margin = min(math.log(low[0] / LOW), math.log(HIGH / high[0]),
                 math.log(cell.skew_limit / worst[0]) if worst[0] > 0 else math.inf)
    return {"low": low, "high": high, "skew": worst, "margin": margin,
            "out": sum(not LOW <= ratio <= HIGH for ratio, _ in spread),
            "count": len(spread),
            "ref": slowest(loads.index(REF_LOAD)),
            "heavy": slowest(len(loads) - 1)}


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
    print(f"Figures are read from the Liberty that aplint characterise writes for the sized "
          f"schematic ({BUILD}/{cell.name}_SIZING).")
    print(f"Ratio is cell_rise / cell_fall per arc and timing_sense, over input slews of "
          f"{' and '.join(f'{s:g}' for s in SLEWS)} ns and the three loads of each")
    print(f"corner, every output loaded alike. For each arc and output edge the characteriser "
          f"keeps the slowest side state at")
    print(f"{REF_SLEW:g} ns and {REF_LOAD * 1000:g} fF and the slowest at {REF_SLEW:g} ns "
          f"and the largest load, and each point takes the slower of the two.")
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
        for corner in LOADS:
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

    margins = {name: min(summaries[(name, corner)]["margin"] for corner in LOADS)
               for name in candidates}
    pick, best = choose(margins, areas)
    verdict = "meets every limit" if margins[pick] >= 0 else "misses a limit"
    print(f"Chosen: {pick} ({describe(pick)}), the least input gate area within "
          f"{CLOSE} of the best margin {best:+.3f}.")
    print(f"It {verdict}, with margin {margins[pick]:+.3f} over both corners.")
    for corner in LOADS:
        summary = summaries[(pick, corner)]
        print(f"  {corner} ratio {summary['low'][0]:.3f} to {summary['high'][0]:.3f}, "
              f"skew {summary['skew'][0]:.3f} ({summary['skew'][1]})")
    for corner in LOADS:
        summary = summaries[(pick, corner)]
        print(f"  {corner} slowest {summary['ref'][0] * 1e12:.0f} ps at "
              f"{REF_SLEW:g} ns / {REF_LOAD * 1000:g} fF ({summary['ref'][1]}), "
              f"{summary['heavy'][0] * 1e12:.0f} ps at the largest load "
              f"({summary['heavy'][1]})")
    return pick


def main(cell, candidates, describe, command):
    try:
        report(cell, candidates, describe, run(cell, candidates, command), command)
    except StudyError as error:
        print(f"study.py: {error}", file=sys.stderr)
        sys.exit(1)
