#!/usr/bin/env python3
# -- summary.py: datasheet summary of the arith Liberty files -----------------

import sys
from pathlib import Path

import liberty

# bench point and balance region of the specification
BENCH_SLEW   = 0.05
BENCH_LOAD   = 0.005
REGION_SLEW  = 0.06


class SummaryError(Exception):
    pass


# ---------------------------------------------------------------------------
# reader
# ---------------------------------------------------------------------------

def library(path):
    """The library group of a Liberty file; a reader's error is a SummaryError."""
    try:
        return liberty.parse(Path(path).read_text())
    except liberty.LibertyError as error:
        raise SummaryError(f"{path}: {error}") from None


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
    top = library(path)
    found = {}
    try:
        for cell in top.all("cell"):
            pins = {}
            arcs = []
            for pin in cell.all("pin"):
                if pin.value("direction") == "input":
                    pins[pin.name] = float(pin.value("capacitance"))
                for timing in pin.all("timing"):
                    arcs.append({"arc": f"{timing.value('related_pin')}->{pin.name} "
                                        f"{timing.value('timing_sense')[:3]}",
                                 "rise": liberty.table(liberty.only(timing, "cell_rise")),
                                 "fall": liberty.table(liberty.only(timing, "cell_fall"))})
            leakage = [float(group.value("value")) for group in cell.all("leakage_power")]
            found[cell.name] = {"pins": pins, "arcs": arcs, "leakage": leakage}
    except liberty.LibertyError as error:
        raise SummaryError(f"{path}: {error}") from None
    return top.value("default_operating_conditions"), found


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
