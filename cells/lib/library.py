# -- library.py: the central arith cells, read from library.toml ------------

import itertools
import re
import tomllib
from pathlib import Path

TOML = Path(__file__).with_name("library.toml")

# operators from the loosest; ! binds tighter than all of them
BINARY = (("|", lambda a, b: a | b), ("&", lambda a, b: a & b), ("^", lambda a, b: a ^ b))


class LibraryError(Exception):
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


def maj(*bits):
    return int(sum(bits) >= 2)


# ---------------------------------------------------------------------------
# arcs and ports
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


def ports(text, name):
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.+)$", text,
                      re.MULTILINE | re.IGNORECASE)
    if not match:
        raise LibraryError(f"no .subckt {name} line in the schematic")
    return match.group(1).split()


# ---------------------------------------------------------------------------
# function expressions
# ---------------------------------------------------------------------------

def joined(apply, left, right):
    return lambda v: apply(left(v), right(v))


def parse(text, inputs, where):
    """A function of {input: bit} from an expression in ! ^ & | and parentheses."""
    pos = 0

    def fail(what):
        raise LibraryError(f"{where}: {what} at column {pos + 1} of {text!r}")

    def peek():
        nonlocal pos
        while pos < len(text) and text[pos] == " ":
            pos += 1
        return text[pos:pos + 1]

    def binary(level):
        nonlocal pos
        if level == len(BINARY):
            return unary()
        op, apply = BINARY[level]
        left = binary(level + 1)
        while peek() == op:
            pos += 1
            left = joined(apply, left, binary(level + 1))
        return left

    def unary():
        nonlocal pos
        char = peek()
        if char == "!":
            pos += 1
            operand = unary()
            return lambda v: 1 - operand(v)
        if char == "(":
            pos += 1
            inner = binary(0)
            if peek() != ")":
                fail("')' expected")
            pos += 1
            return inner
        if not (char.isalpha() or char == "_"):
            fail(f"unexpected {char!r}" if char else "operand expected")
        start = pos
        while pos < len(text) and (text[pos].isalnum() or text[pos] == "_"):
            pos += 1
        name = text[start:pos]
        if name not in inputs:
            pos = start
            fail(f"unknown input {name!r}")
        return lambda v: v[name]

    function = binary(0)
    if peek():
        fail(f"unexpected {peek()!r}")
    return function


# ---------------------------------------------------------------------------
# cells
# ---------------------------------------------------------------------------

def read_cell(entry):
    name = entry["name"]
    seen = {}
    for side in ("inputs", "outputs"):
        for index, pin in enumerate(entry[side]):
            if pin in seen:
                raise LibraryError(f"{name}.{pin}: pin listed twice, {seen[pin]} and {side}[{index}]")
            seen[pin] = f"{side}[{index}]"
    written = entry["function"]
    for output in written:
        if output not in entry["outputs"]:
            raise LibraryError(f"{name}.{output}: function of an output not listed")
    for output in entry["outputs"]:
        if output not in written:
            raise LibraryError(f"{name}.{output}: output without a function")
    for output in entry["skew"]["pair"]:
        if output not in entry["outputs"]:
            raise LibraryError(f"{name}.{output}: skew pair names an output not listed")
    functions = {output: parse(written[output], entry["inputs"], f"{name}.{output}")
                 for output in entry["outputs"]}
    return Cell(name, inputs=entry["inputs"], outputs=entry["outputs"],
                function=lambda v: {output: f(v) for output, f in functions.items()},
                skew_pair=entry["skew"]["pair"], skew_limit=entry["skew"]["limit"])


def read(path=TOML):
    with open(path, "rb") as file:
        return tomllib.load(file)


def load(path=TOML):
    return tuple(read_cell(entry) for entry in read(path)["cell"])


CENTRAL  = load()
CORNERS  = {corner["name"]: corner for corner in read()["corner"]}
CELLS    = {cell.name: cell for cell in CENTRAL}
FA_X1    = CELLS["FA_X1"]
CMP42_X1 = CELLS["CMP42_X1"]
SRBA_X1P = CELLS["SRBA_X1P"]
RBA_X1   = CELLS["RBA_X1"]
