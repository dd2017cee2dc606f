# -- library.py: the central arith cells, their pins and equations -----------

from study import Cell


def maj(*bits):
    return int(sum(bits) >= 2)


# ---------------------------------------------------------------------------
# equations
# ---------------------------------------------------------------------------

def add(v):
    return {"COUT": maj(v["A"], v["B"], v["CIN"]),
            "SUM":  v["A"] ^ v["B"] ^ v["CIN"]}


def compress(v):
    t = v["X1"] ^ v["X2"] ^ v["X3"] ^ v["X4"]
    return {"COUT":  maj(v["X1"], v["X2"], v["X3"]),
            "SUM":   t ^ v["CIN"],
            "CARRY": v["CIN"] if t else v["X4"]}


def digit(v):
    t = v["AP"] ^ v["AN"] ^ v["BP"] ^ v["BN"]
    return {"HOUT": maj(v["AP"], 1 - v["AN"], v["BP"]),
            "SN":   1 - (t ^ v["HIN"]),
            "CP":   v["HIN"] if t else 1 - v["BN"]}


def simple_digit(v):
    return {"SN": v["A"] ^ v["B"], "CP": v["A"] | v["B"]}


# ---------------------------------------------------------------------------
# cells
# ---------------------------------------------------------------------------

FA_X1 = Cell("FA_X1", inputs=("A", "B", "CIN"), outputs=("COUT", "SUM"),
             function=add, skew_pair=("SUM", "COUT"), skew_limit=0.60)

CMP42_X1 = Cell("CMP42_X1", inputs=("X1", "X2", "X3", "X4", "CIN"),
                outputs=("CARRY", "COUT", "SUM"), function=compress,
                skew_pair=("SUM", "CARRY"), skew_limit=0.50)

RBA_X1 = Cell("RBA_X1", inputs=("AP", "AN", "BP", "BN", "HIN"),
              outputs=("CP", "HOUT", "SN"), function=digit,
              skew_pair=("SN", "CP"), skew_limit=0.50)

SRBA_X1P = Cell("SRBA_X1P", inputs=("A", "B"), outputs=("CP", "SN"),
                function=simple_digit, skew_pair=("SN", "CP"), skew_limit=0.25)

CENTRAL = (FA_X1, CMP42_X1, SRBA_X1P, RBA_X1)
