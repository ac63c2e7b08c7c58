# ------------------------------------------------------------------------------
# daxel_fa_1.py : full adder, transmission-gate core and pass stages
# ------------------------------------------------------------------------------
from daxel.cells.compact import (CONTACT_SIDE, INV, LEVELS, MF, OUT, PASS, PITCH, RAIL_PITCH,  # noqa: F401
                                 RAIL_REACH, ROWS, TG)
from daxel.layout import D, G, Label, Via, Wire, arrange  # noqa: F401

NAME = "daxel_fa_1"

PINS = {"A": "input", "B": "input", "CI": "input", "CO": "output", "S": "output",
        "VDD": "power", "VSS": "ground"}
NETS = ["a_n", "b_n", "ci_n", "core_xor", "core_xnor", "co_n", "s_n"]
X, XN = "core_xor", "core_xnor"

# ------------------------------------------------------------------------------
# Groups of shared diffusion
# ------------------------------------------------------------------------------
GROUPS = [
    # input inverters B and A, core
    [D("b_n"), G("B", **INV), D("VSS"), G("A", **INV), D("a_n"), G("B", **TG), D(X, XN), G("A", **TG),
     D("b_n"), G("a_n", **TG), D(XN, X), G("b_n", **TG), D("a_n")],
    # carry pass stage
    [D("a_n", "ci_n"), G(XN, **PASS), D("co_n"), G(X, **PASS), D("ci_n", "a_n")],
    # sum pass stage, holders, output inverter S
    [D(XN, X), G("ci_n", **PASS), D("s_n"), G("CI", **PASS), D(X, XN), G(XN, X, **MF), D("VSS"),
     G("s_n", **OUT), D("S")],
    # input inverter CI, output inverter CO
    [D("ci_n"), G("CI", **INV), D("VSS"), G("co_n", **OUT), D("CO")],
]
ORDER_SEED = 1
SEARCH = 12
SITES = 27

# the core nodes cross every other net of the cell, so their long runs take Metal2
METAL2_WEIGHT = {X: 0.7, XN: 0.7}

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
# written by python3 -m daxel.layout.route daxel_fa_1 --search 12 --apply (ORDER_SEED 1)
ORDER = [(0, False), (1, False), (2, False), (3, False)]
ROUTE_SEED = 2
COLUMNS = arrange(GROUPS, ORDER)

PADS = {
    "g0": {'np': [(0.53, 'v'), (1.49, 'v'), (3.18, 'v')]},
    "g1": {'np': [(0.53, 'v')]},
    "g2": {'np': [(3.18, 'v')]},
    "g3": {'np': [(0.53, 'v')]},
    "g4": {'np': [(3.18, 'v')]},
    "g5": {'np': [(1.91, 'v')]},
    "g6": {'np': [(0.53, 'v')]},
    "g7": {'np': [(3.18, 'v')]},
    "g8": {'np': [(1.49, 'v')]},
    "g9": {'np': [(2.79, 'v')]},
    "g10": {'n': [(0.53, 'v')], 'p': [(1.91, 'v'), (3.18, 'v')]},
    "g11": {'np': [(3.18, 'v')]},
    "g12": {'np': [(3.18, 'v')]},
    "g13": {'np': [(1.91, 'v')]},
}

WIRES = [
    Wire("A", "Metal1", [("g1", 0.53), ("g3", 0.53)]),
    Wire("B", "Metal1", [("g0", 2.79), ("g1", 2.79)]),
    Wire("B", "Metal1", [("g1", 3.18), ("g2", 3.18)]),
    Wire("B", "Metal1", [("g0", 0.53), ("g0", 1.49)]),
    Wire("B", "Metal1", [("g0", 2.79), ("g0", 3.18)]),
    Wire("B", "Metal1", [("g1", 2.79), ("g1", 3.18)]),
    Wire("CI", "Metal1", [("g9", 2.79), ("g12", 2.79)]),
    Wire("CI", "Metal1", [("g12", 2.79), ("g12", 3.18)]),
    Wire("CO", "Metal1", [("d17", 1.10), ("d17", 2.40)]),
    Wire("S", "Metal1", [("d14", 1.10), ("d14", 2.40)]),
    Wire("a_n", "Metal1", [("d6", 1.10), ("d7", 1.10)]),
    Wire("a_n", "Metal1", [("d2", 1.49), ("g2", 1.49)]),
    Wire("a_n", "Metal1", [("d6", 1.49), ("d7", 1.49)]),
    Wire("a_n", "Metal1", [("d2", 2.40), ("g2", 2.40)]),
    Wire("a_n", "Metal1", [("d2", 2.79), ("d3", 2.79)]),
    Wire("a_n", "Metal1", [("d6", 2.79), ("d9", 2.79)]),
    Wire("a_n", "Metal1", [("d3", 3.18), ("d6", 3.18)]),
    Wire("a_n", "Metal1", [("d2", 1.10), ("d2", 1.49)]),
    Wire("a_n", "Metal1", [("d2", 2.40), ("d2", 2.79)]),
    Wire("a_n", "Metal1", [("g2", 1.49), ("g2", 2.79)]),
    Wire("a_n", "Metal1", [("d3", 2.79), ("d3", 3.18)]),
    Wire("a_n", "Metal1", [("d6", 1.10), ("d6", 3.18)]),
    Wire("a_n", "Metal1", [("d7", 1.10), ("d7", 1.49)]),
    Wire("a_n", "Metal1", [("d9", 2.40), ("d9", 2.79)]),
    Wire("b_n", "Metal1", [("d4", 0.53), ("g4", 0.53)]),
    Wire("b_n", "Metal1", [("d0", 1.91), ("d1", 1.91)]),
    Wire("b_n", "Metal1", [("d4", 2.79), ("g5", 2.79)]),
    Wire("b_n", "Metal1", [("d0", 1.10), ("d0", 2.40)]),
    Wire("b_n", "Metal1", [("d1", 1.91), ("d1", 2.40)]),
    Wire("b_n", "Metal1", [("d4", 0.53), ("d4", 1.10)]),
    Wire("b_n", "Metal1", [("d4", 2.40), ("d4", 2.79)]),
    Wire("b_n", "Metal1", [("g5", 1.91), ("g5", 2.79)]),
    Wire("b_n", "Metal2", [("g1", 0.53), ("g4", 0.53)]),
    Wire("b_n", "Metal2", [("d1", 2.40), ("d4", 2.40)]),
    Wire("b_n", "Metal2", [("g1", 0.53), ("g1", 2.40)]),
    Via("b_n", ("d1", 2.35), "h"),
    Via("b_n", ("d4", 2.35), "h"),
    Via("b_n", ("g4", 0.53), "h"),
    Wire("ci_n", "Metal1", [("d9", 1.49), ("g8", 1.49)]),
    Wire("ci_n", "Metal1", [("d7", 1.91), ("d7", 2.40)]),
    Wire("ci_n", "Metal1", [("d9", 1.10), ("d9", 1.49)]),
    Wire("ci_n", "Metal1", [("d15", 0.53), ("d15", 2.40)]),
    Wire("ci_n", "Metal2", [("g6", 0.53), ("d15", 0.53)]),
    Wire("ci_n", "Metal2", [("d7", 1.91), ("g6", 1.91)]),
    Wire("ci_n", "Metal2", [("g6", 0.53), ("g6", 1.91)]),
    Wire("ci_n", "Metal2", [("d9", 0.53), ("d9", 1.10)]),
    Via("ci_n", ("d7", 1.91), "h"),
    Via("ci_n", ("d9", 1.05), "h"),
    Via("ci_n", ("d15", 0.53), "h"),
    Wire("co_n", "Metal1", [("d8", 1.91), ("d10", 1.91)]),
    Wire("co_n", "Metal1", [("d16", 1.91), ("g13", 1.91)]),
    Wire("co_n", "Metal1", [("d8", 1.10), ("d8", 2.40)]),
    Wire("co_n", "Metal2", [("d10", 1.91), ("d16", 1.91)]),
    Via("co_n", ("d10", 1.91), "h"),
    Via("co_n", ("d16", 1.91), "h"),
    Wire("core_xnor", "Metal1", [("g5", 0.53), ("g10", 0.53)]),
    Wire("core_xnor", "Metal1", [("d5", 1.10), ("g5", 1.10)]),
    Wire("core_xnor", "Metal1", [("d3", 1.49), ("g5", 1.49)]),
    Wire("core_xnor", "Metal1", [("g9", 1.91), ("d12", 1.91)]),
    Wire("core_xnor", "Metal1", [("d3", 1.49), ("d3", 2.40)]),
    Wire("core_xnor", "Metal1", [("d5", 1.10), ("d5", 1.49)]),
    Wire("core_xnor", "Metal1", [("g5", 0.53), ("g5", 1.49)]),
    Wire("core_xnor", "Metal1", [("d10", 0.53), ("d10", 1.10)]),
    Wire("core_xnor", "Metal1", [("g9", 0.53), ("g9", 1.91)]),
    Wire("core_xnor", "Metal1", [("d12", 1.91), ("d12", 2.40)]),
    Wire("core_xor", "Metal1", [("d12", 1.49), ("g10", 1.49)]),
    Wire("core_xor", "Metal1", [("g4", 1.91), ("d5", 1.91)]),
    Wire("core_xor", "Metal1", [("d7", 3.18), ("g10", 3.18)]),
    Wire("core_xor", "Metal1", [("d5", 1.91), ("d5", 2.40)]),
    Wire("core_xor", "Metal1", [("d10", 2.40), ("d10", 3.18)]),
    Wire("core_xor", "Metal1", [("d12", 1.10), ("d12", 1.49)]),
    Wire("core_xor", "Metal1", [("g10", 1.49), ("g10", 1.91)]),
    Wire("core_xor", "Metal2", [("d3", 1.10), ("g4", 1.10)]),
    Wire("core_xor", "Metal2", [("g4", 1.91), ("g5", 1.91)]),
    Wire("core_xor", "Metal2", [("g5", 2.79), ("d6", 2.79)]),
    Wire("core_xor", "Metal2", [("d6", 3.18), ("d7", 3.18)]),
    Wire("core_xor", "Metal2", [("g4", 1.10), ("g4", 1.91)]),
    Wire("core_xor", "Metal2", [("g5", 1.91), ("g5", 2.79)]),
    Wire("core_xor", "Metal2", [("d6", 2.79), ("d6", 3.18)]),
    Via("core_xor", ("d3", 1.05), "h"),
    Via("core_xor", ("g4", 1.91), "h"),
    Via("core_xor", ("d7", 3.18), "h"),
    Wire("s_n", "Metal1", [("g11", 3.18), ("d14", 3.18)]),
    Wire("s_n", "Metal1", [("d11", 1.10), ("d11", 2.40)]),
    Wire("s_n", "Metal2", [("d11", 2.40), ("d14", 2.40)]),
    Wire("s_n", "Metal2", [("d14", 2.40), ("d14", 3.18)]),
    Via("s_n", ("d11", 2.35), "h"),
    Via("s_n", ("d14", 3.18), "h"),
]

LABELS = [
    Label("A", ("g1", 0.53)),
    Label("B", ("g0", 0.53)),
    Label("CI", ("g9", 2.79)),
    Label("CO", ("d17", "n")),
    Label("S", ("d14", "n")),
    Label("core_xor", ("g7", 3.18)),
    Label("core_xnor", ("g6", 0.53)),
    Label("co_n", ("g13", 1.91)),
    Label("s_n", ("g11", 3.18)),
]
