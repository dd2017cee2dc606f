#!/usr/bin/env python3
# -- compare.py: one cell's tables in two Liberty files ----------------------

import sys

import liberty
import summary

DELAYS = ("cell_rise", "cell_fall")
SLEWS  = ("rise_transition", "fall_transition")


def tables(path, cell):
    """{(related pin, output, sense, table): values} of one cell."""
    cells = {group.name: group for group in summary.library(path).all("cell")}
    if cell not in cells:
        raise summary.SummaryError(f"{path}: no cell {cell}")
    found = {}
    try:
        for pin in cells[cell].all("pin"):
            for timing in pin.all("timing"):
                arc = (timing.value("related_pin"), pin.name, timing.value("timing_sense"))
                for kind in DELAYS + SLEWS:
                    found[arc + (kind,)] = liberty.table(liberty.only(timing, kind))
    except liberty.LibertyError as error:
        raise summary.SummaryError(f"{path}: {error}") from None
    return found


def ratios(first, second, kinds):
    """(second over first less 1, table, row, column) at every point of the kinds."""
    if set(first) != set(second):
        raise summary.SummaryError("the two files hold different arcs")
    found = []
    for key in sorted(first):
        if key[3] not in kinds:
            continue
        rows, columns, values = first[key]
        if second[key][:2] != (rows, columns):
            raise summary.SummaryError(f"{key} has other index points in the second file")
        for i, row in enumerate(values):
            for j, value in enumerate(row):
                found.append((second[key][2][i][j] / value - 1, key, i, j))
    return found


def main(first, second, cell):
    a, b = tables(first, cell), tables(second, cell)
    for name, kinds in (("delays", DELAYS), ("slews", SLEWS)):
        found = ratios(a, b, kinds)
        mean = sum(r for r, *_ in found) / len(found)
        low, high = min(found), max(found)
        print(f"{name}: {len(found)} points, mean {mean:+.1%}, least {low[0]:+.1%} "
              f"({' '.join(low[1])}), greatest {high[0]:+.1%} ({' '.join(high[1])})")

    # the slowest delay of each file at the tables' centre point
    slowest = []
    for found in (a, b):
        centres = [values[len(values) // 2][len(values[0]) // 2]
                   for key, (_, _, values) in found.items() if key[3] in DELAYS]
        slowest.append(max(centres) * 1000)
    print(f"slowest delay at the centre point: {slowest[0]:.1f} ps and {slowest[1]:.1f} ps")


if __name__ == "__main__":
    try:
        if len(sys.argv) != 4:
            raise summary.SummaryError("usage: compare.py FIRST.lib SECOND.lib CELL")
        main(*sys.argv[1:])
    except (summary.SummaryError, OSError, AttributeError, ValueError) as error:
        print(f"compare.py: {error}", file=sys.stderr)
        sys.exit(1)
