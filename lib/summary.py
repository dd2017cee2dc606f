#!/usr/bin/env python3
# -- summary.py: datasheet summary of the arith Liberty files -----------------

import re
import sys
from pathlib import Path

# bench point and balance region of the specification
BENCH_SLEW   = 0.05
BENCH_LOAD   = 0.005
REGION_SLEW  = 0.06


class SummaryError(Exception):
    pass


# ---------------------------------------------------------------------------
# reader
# ---------------------------------------------------------------------------

def groups(text, kind):
    """(argument, body) of every group of a kind at the top level of text."""
    found = []
    for match in re.finditer(rf"\b{kind}\s*\(\s*\"?([^\")]*)\"?\s*\)\s*\{{", text):
        depth, at = 1, match.end()
        while depth:
            if at >= len(text):
                raise SummaryError(f"{kind} ({match.group(1)}) is not closed")
            depth += {"{": 1, "}": -1}.get(text[at], 0)
            at += 1
        found.append((match.group(1), text[match.end():at - 1]))
    return found


def attribute(body, name):
    match = re.search(rf"\b{name}\s*:\s*\"?([^\";]*)\"?\s*;", body)
    if not match:
        raise SummaryError(f"no {name}")
    return match.group(1)


def numbers(text):
    return [float(value) for value in text.replace("\\", " ").replace("\"", " ").replace(",", " ").split()]


def table(body, kind):
    found = groups(body, kind)
    if len(found) != 1:
        raise SummaryError(f"{len(found)} {kind} tables in one group")
    inner = found[0][1]
    rows = numbers(re.search(r"index_1\s*\(([^)]*)\)", inner).group(1))
    columns = numbers(re.search(r"index_2\s*\(([^)]*)\)", inner).group(1))
    values = numbers(re.search(r"values\s*\(([^)]*)\)", inner, re.DOTALL).group(1))
    if len(values) != len(rows) * len(columns):
        raise SummaryError(f"{kind} holds {len(values)} values, not {len(rows)} by {len(columns)}")
    return rows, columns, [values[i * len(columns):(i + 1) * len(columns)] for i in range(len(rows))]


def lookup(grid, slew, load):
    """Bilinear interpolation, as a timing tool reads a table inside its index."""
    rows, columns, values = grid
    i = max(k for k in range(len(rows) - 1) if rows[k] <= slew)
    j = max(k for k in range(len(columns) - 1) if columns[k] <= load)
    x = (slew - rows[i]) / (rows[i + 1] - rows[i])
    y = (load - columns[j]) / (columns[j + 1] - columns[j])
    return ((1 - x) * (1 - y) * values[i][j] + x * (1 - y) * values[i + 1][j]
            + (1 - x) * y * values[i][j + 1] + x * y * values[i + 1][j + 1])


def cells(path):
    text = Path(path).read_text()
    library = groups(text, "library")
    if len(library) != 1:
        raise SummaryError(f"{path}: not one library group")
    found = {}
    for name, body in groups(library[0][1], "cell"):
        pins = {}
        arcs = []
        for pin, pin_body in groups(body, "pin"):
            direction = attribute(pin_body, "direction")
            if direction == "input":
                pins[pin] = float(attribute(pin_body, "capacitance"))
            for _, timing in groups(pin_body, "timing"):
                arcs.append({"arc": f"{attribute(timing, 'related_pin')}->{pin} "
                                    f"{attribute(timing, 'timing_sense')[:3]}",
                             "rise": table(timing, "cell_rise"),
                             "fall": table(timing, "cell_fall")})
        leakage = [float(attribute(group, "value")) for _, group in groups(body, "leakage_power")]
        found[name] = {"pins": pins, "arcs": arcs, "leakage": leakage}
    return attribute(library[0][1], "default_operating_conditions"), found


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

def figures(cell):
    bench = []
    region = []
    for arc in cell["arcs"]:
        rise = lookup(arc["rise"], BENCH_SLEW, BENCH_LOAD)
        fall = lookup(arc["fall"], BENCH_SLEW, BENCH_LOAD)
        bench.append((max(rise, fall), rise / fall, arc["arc"]))
        rows, columns, values = arc["rise"]
        for i, slew in enumerate(rows):
            if slew <= REGION_SLEW:
                region += [values[i][j] / arc["fall"][2][i][j] for j in range(len(columns))]
    slowest = max(bench)
    return {"delay": slowest[0] * 1000, "arc": slowest[2],
            "bench": (min(r for _, r, _ in bench), max(r for _, r, _ in bench)),
            "region": (min(region), max(region)),
            "leakage": (min(cell["leakage"]), sum(cell["leakage"]) / len(cell["leakage"]),
                        max(cell["leakage"]))}


HEADER = ("Cell", "Corner", "Pin capacitance (fF)", "Slowest delay at 50 ps and 5 fF (ps)",
          "Ratio at 50 ps and 5 fF", "Ratio over the balance region",
          "Leakage, least, mean and greatest (nW)")


def rows(paths):
    libraries = [cells(path) for path in paths]
    found = []
    for name in libraries[0][1]:
        for corner, cells_of in libraries:
            if name not in cells_of:
                raise SummaryError(f"{name} is missing at {corner}")
            cell = cells_of[name]
            f = figures(cell)
            found.append((name, corner,
                          ", ".join(f"{pin} {value * 1000:.2f}" for pin, value in cell["pins"].items()),
                          f"{f['delay']:.0f} ({f['arc']})",
                          f"{f['bench'][0]:.2f} to {f['bench'][1]:.2f}",
                          f"{f['region'][0]:.2f} to {f['region'][1]:.2f}",
                          f"{f['leakage'][0]:.4f}, {f['leakage'][1]:.4f}, {f['leakage'][2]:.4f}"))
    return found


def main(paths):
    names = ", ".join(Path(path).name for path in paths)
    print(f".. liberty_summary.rst: written by lib/summary.py from {names}")
    print()
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    for row in (HEADER, *rows(paths)):
        print(f"   * - {row[0]}")
        for value in row[1:]:
            print(f"     - {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (SummaryError, OSError, AttributeError, ValueError) as error:
        print(f"summary.py: {error}", file=sys.stderr)
        sys.exit(1)
