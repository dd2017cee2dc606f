#!/usr/bin/env python3
# -- generate.py: own bench decks of the central cells -----------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells/lib"))
import library

# Every delay must end within half a step, which figures.py checks. The
# slowest are those of the CMP42_X1 and RBA_X1 references at ss, 1.86 and
# 1.92 ns through two fa_1.
STEP   = 5e-9
LEAD   = 50e-12
SLEW   = 50e-12
RAMP   = SLEW / 0.6
LOAD   = 5e-15

# A largest time step of 20 ps keeps every FA_X1 delay within 0.4% of a
# 1 ps run, in a twelfth of its time.
TSTEP  = 20e-12

# Measures go to a file of their own, because signoff takes every line
# "name = number" of the run log for a figure.
OUTPUT = "measures.txt"

SUPPLIES = {"VGND": "0", "VNB": "0", "VPB": "vpwr_{side}", "VPWR": "vpwr_{side}"}

FA_1  = "sky130_fd_sc_hd__fa_1"
INV_1 = "sky130_fd_sc_hd__inv_1"
OR2_1 = "sky130_fd_sc_hd__or2_1"
XOR_1 = "sky130_fd_sc_hd__xor2_1"

# ports of the kit cells in the order that signoff extract writes them
KIT_PORTS = {
    FA_1:  ("A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"),
    INV_1: ("A", "VGND", "VNB", "VPB", "VPWR", "Y"),
    OR2_1: ("A", "B", "VGND", "VNB", "VPB", "VPWR", "X"),
    XOR_1: ("A", "B", "VGND", "VNB", "VPB", "VPWR", "X"),
}

# Each reference is (instance, kit cell, {port: net}). A net named after a
# pin of the cell is that pin, and any other net lies inside the reference.
# A net formed inside a reference drives the fastest free input of its kit
# cell, the latest net first, and fa_1 ranks CIN, B, A from the fastest.
REFERENCES = {
    "FA_X1": [
        ("fa", FA_1, {"A": "A", "B": "B", "CIN": "CIN", "COUT": "COUT", "SUM": "SUM"}),
    ],
    "CMP42_X1": [
        ("fa1", FA_1, {"A": "X1", "B": "X2", "CIN": "X3", "COUT": "COUT", "SUM": "s1"}),
        ("fa2", FA_1, {"A": "CIN", "B": "X4", "CIN": "s1", "COUT": "CARRY", "SUM": "SUM"}),
    ],
    "SRBA_X1P": [
        ("xor", XOR_1, {"A": "A", "B": "B", "X": "SN"}),
        ("or",  OR2_1, {"A": "A", "B": "B", "X": "CP"}),
    ],
    "RBA_X1": [
        ("inva", INV_1, {"A": "AN", "Y": "anb"}),
        ("invb", INV_1, {"A": "BN", "Y": "bnb"}),
        ("fa1",  FA_1,  {"A": "AP", "B": "BP", "CIN": "anb", "COUT": "HOUT", "SUM": "s1"}),
        ("fa2",  FA_1,  {"A": "HIN", "B": "bnb", "CIN": "s1", "COUT": "CP", "SUM": "sum"}),
        ("invs", INV_1, {"A": "sum", "Y": "SN"}),
    ],
}

BENCHES = {cell.name.lower(): cell for cell in library.CENTRAL}


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# sequence
# ---------------------------------------------------------------------------

def sequence(cell):
    """(inputs after the step, pin that changed, side state) per step.

    The walk takes every edge of the input cube once in each direction, so
    each input rises once and falls once from every state of the others, and
    it starts and ends with every input low.
    """
    pins = cell.inputs
    unused = {state: list(range(len(pins))) for state in range(2 ** len(pins))}

    # Hierholzer's circuit, the lowest free pin first
    stack = [0]
    circuit = []
    while stack:
        if unused[stack[-1]]:
            place = unused[stack[-1]].pop(0)
            stack.append(stack[-1] ^ (1 << place))
        else:
            circuit.append(stack.pop())
    circuit.reverse()

    steps = []
    for before, after in zip(circuit, circuit[1:]):
        place = (before ^ after).bit_length() - 1
        state = {pin: (after >> bit) & 1 for bit, pin in enumerate(pins)}
        side = "".join(str(state[pin]) for pin in pins if pin != pins[place])
        steps.append((state, pins[place], side))
    return steps


def arc_steps(cell):
    """{arc: index of the step that drives it} for every arc of library.arcs."""
    found = {}
    for index, (state, pin, side) in enumerate(sequence(cell)):
        edge = "rise" if state[pin] else "fall"
        for arc in library.arcs(cell):
            if arc[1:4] == (pin, side, edge) and arc not in found:
                found[arc] = index
    missing = [arc for arc in library.arcs(cell) if arc not in found]
    if missing:
        raise BenchError(f"{cell.name}: no step drives {missing[0]}")
    return found


def measure_name(circuit, arc):
    output, pin, side, in_edge, _ = arc
    return f"{circuit}_{output}_{pin}_{side}_{in_edge}".lower()


# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------

def picoseconds(seconds):
    return f"{seconds * 1e12:.4f}".rstrip("0").rstrip(".") + "p"


def source(cell, pin, steps):
    levels = {0: "0", 1: "{vdd}"}
    points = [("0", levels[0])]
    level = 0
    for index, (state, _, _) in enumerate(steps):
        if state[pin] != level:
            start = index * STEP + LEAD
            points += [(picoseconds(start), levels[level]),
                       (picoseconds(start + RAMP), levels[state[pin]])]
            level = state[pin]
    words = [f"{time} {value}" for time, value in points]
    lines = [f"v{pin.lower():<4} {pin.lower():<4} 0 pwl("]
    for first in range(0, len(words), 6):
        lines.append("+ " + "  ".join(words[first:first + 6]))
    lines[-1] += ")"
    return "\n".join(lines)


def cell_instance(cell):
    ports = library.ports((ROOT / cell.schematic).read_text(), cell.name)
    nodes = [SUPPLIES[port].format(side="cell") if port in SUPPLIES
             else port.lower() if port in cell.inputs else f"cell_{port.lower()}"
             for port in ports]
    return (f"*     {' '.join(ports)}\n"
            f"xcell {' '.join(nodes)} {cell.name}")


def kit_instances(cell):
    lines = []
    width = max(len(instance) for instance, _, _ in REFERENCES[cell.name])
    for instance, kit, nets in REFERENCES[cell.name]:
        nodes = []
        for port in KIT_PORTS[kit]:
            if port in SUPPLIES:
                nodes.append(SUPPLIES[port].format(side="kit"))
            elif nets[port] in cell.inputs:
                nodes.append(nets[port].lower())
            else:
                nodes.append(f"kit_{nets[port].lower()}")
        lines.append(f"xkit_{instance:<{width}} {' '.join(nodes)} {kit}")
    return "\n".join(lines)


def loads(cell, circuit):
    return "\n".join(f"c{circuit}_{output.lower()} {circuit}_{output.lower()} 0 "
                     f"{LOAD * 1e15:g}f" for output in cell.outputs)


def measures(cell, steps):
    lines = []
    redirect = ">"
    for arc, index in sorted(arc_steps(cell).items(), key=lambda item: (item[1], item[0])):
        output, pin, side, in_edge, out_edge = arc
        start = picoseconds(index * STEP)
        for circuit in ("cell", "kit"):
            lines.append(f"meas tran {measure_name(circuit, arc)} "
                         f"trig v({pin.lower()}) val=$&half {in_edge}=1 td={start} "
                         f"targ v({circuit}_{output.lower()}) val=$&half {out_edge}=1 "
                         f"td={start} {redirect} {OUTPUT}")
            redirect = ">>"
    return "\n".join(lines)


def deck(cell):
    steps = sequence(cell)
    stop = picoseconds(len(steps) * STEP)
    kits = ", ".join(dict.fromkeys(kit for _, kit, _ in REFERENCES[cell.name]))
    name = cell.name.lower()
    title = f"* -- {name}.sp: {cell.name} beside its kit reference, every arc and energy "
    return f"""\
{title:-<78}
* Written by benches/generate.py (make benches); do not edit it by hand.

* ------------------------------------------------------------
* supplies, one for the cell and one for the reference
* ------------------------------------------------------------
vcell vpwr_cell 0 {{vdd}}
vkit  vpwr_kit  0 {{vdd}}

* ------------------------------------------------------------
* inputs: {len(steps)} steps of {STEP * 1e9:g} ns, each changing one input
* ------------------------------------------------------------
* {SLEW * 1e12:g} ps ramps from 20% to 80% of vdd, {RAMP * 1e12:.2f} ps from rail to rail
{chr(10).join(source(cell, pin, steps) for pin in cell.inputs)}

* ------------------------------------------------------------
* {cell.name}, {LOAD * 1e15:g} fF on each output
* ------------------------------------------------------------
{cell_instance(cell)}
{loads(cell, "cell")}

* ------------------------------------------------------------
* kit reference ({kits}), {LOAD * 1e15:g} fF on each output
* ------------------------------------------------------------
{kit_instances(cell)}
{loads(cell, "kit")}

.control
set num_threads=1
tran {picoseconds(TSTEP)} {stop}
let half = v(vpwr_cell)[0] / 2

* delays, 50% to 50%, one measure an arc and circuit
{measures(cell, steps)}

* supply energy over the whole sequence
let cell_power = -v(vpwr_cell) * i(vcell)
let kit_power = -v(vpwr_kit) * i(vkit)
meas tran cell_energy integ cell_power from=0 to={stop} >> {OUTPUT}
meas tran kit_energy integ kit_power from=0 to={stop} >> {OUTPUT}
.endc

.end
"""


# ---------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------

def main(argv):
    if len(argv) != 2:
        print("usage: generate.py FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    try:
        decks = {name: deck(cell) for name, cell in BENCHES.items()}
    except BenchError as error:
        print(f"generate.py: {error}", file=sys.stderr)
        return 1
    for name, text in decks.items():
        (folder / f"{name}.sp").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
