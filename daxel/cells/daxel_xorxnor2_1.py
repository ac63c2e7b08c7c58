# ------------------------------------------------------------------------------
# daxel_xorxnor2_1.py : XOR/XNOR pair, transmission-gate core
# ------------------------------------------------------------------------------
from daxel.cells.compact import (CONTACT_SIDE, INV, LEVELS, MF, OUT, PITCH, RAIL_PITCH,  # noqa: F401
                                 RAIL_REACH, ROWS, TG)
from daxel.layout import D, G, Label, Via, Wire, arrange  # noqa: F401

NAME = "daxel_xorxnor2_1"

PINS = {"A": "input", "B": "input", "X": "output", "XN": "output", "VDD": "power", "VSS": "ground"}
NETS = ["a_n", "b_n", "core_xor", "core_xnor"]
X, XN = "core_xor", "core_xnor"

# ------------------------------------------------------------------------------
# Groups of shared diffusion
# ------------------------------------------------------------------------------
GROUPS = [
    # input inverter A, core
    [D("VSS"), G("A", **INV), D("a_n"), G("B", **TG), D(X, XN), G("A", **TG), D("b_n"), G("a_n", **TG),
     D(XN, X), G("b_n", **TG), D("a_n")],
    # input inverter B, holders
    [D("b_n"), G("B", **INV), D("VSS"), G(XN, X, **MF), D(X, XN)],
    # output inverters, X from core_xnor and XN from core_xor
    [D("X"), G(XN, **OUT), D("VSS"), G(X, **OUT), D("XN")],
]
ORDER_SEED = 1
SEARCH = 8
SITES = 18

# the core nodes cross every other net of the cell, so their long runs take Metal2
METAL2_WEIGHT = {X: 0.7, XN: 0.7}

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
# written by python3 -m daxel.layout.route daxel_xorxnor2_1 --search 8 --apply (ORDER_SEED 1)
ORDER = [(0, False), (1, False), (2, False)]
ROUTE_SEED = 2
COLUMNS = arrange(GROUPS, ORDER)

PADS = {
    "g0": {'np': [(0.53, 'v')]},
    "g1": {'np': [(1.91, 'v'), (3.18, 'h')]},
    "g2": {'np': [(0.53, 'v')]},
    "g3": {'np': [(1.91, 'v')]},
    "g4": {'np': [(0.53, 'v')]},
    "g5": {'np': [(3.18, 'v')]},
    "g6": {'n': [(1.49, 'v')], 'p': [(3.18, 'v')]},
    "g7": {'np': [(3.18, 'v')]},
    "g8": {'np': [(1.49, 'v')]},
}

WIRES = [
    Wire("A", "Metal1", [("g0", 0.53), ("g2", 0.53)]),
    Wire("B", "Metal1", [("g1", 3.18), ("g5", 3.18)]),
    Wire("X", "Metal1", [("d9", 1.10), ("d9", 2.40)]),
    Wire("XN", "Metal1", [("d11", 1.10), ("d11", 2.40)]),
    Wire("a_n", "Metal1", [("g4", 1.49), ("d5", 1.49)]),
    Wire("a_n", "Metal1", [("g3", 1.91), ("d5", 1.91)]),
    Wire("a_n", "Metal1", [("d1", 2.79), ("g3", 2.79)]),
    Wire("a_n", "Metal1", [("d1", 1.10), ("d1", 2.79)]),
    Wire("a_n", "Metal1", [("g3", 1.91), ("g3", 2.79)]),
    Wire("a_n", "Metal1", [("g4", 1.49), ("g4", 1.91)]),
    Wire("a_n", "Metal1", [("d5", 1.10), ("d5", 2.40)]),
    Wire("b_n", "Metal1", [("d3", 0.53), ("d6", 0.53)]),
    Wire("b_n", "Metal1", [("d3", 0.53), ("d3", 2.40)]),
    Wire("b_n", "Metal1", [("d6", 0.53), ("d6", 2.40)]),
    Wire("core_xnor", "Metal1", [("g6", 1.91), ("d8", 1.91)]),
    Wire("core_xnor", "Metal1", [("d9", 3.18), ("g7", 3.18)]),
    Wire("core_xnor", "Metal1", [("g6", 1.49), ("g6", 1.91)]),
    Wire("core_xnor", "Metal1", [("d8", 1.91), ("d8", 2.40)]),
    Wire("core_xnor", "Metal2", [("g3", 1.91), ("d4", 1.91)]),
    Wire("core_xnor", "Metal2", [("d2", 2.40), ("d8", 2.40)]),
    Wire("core_xnor", "Metal2", [("d8", 3.18), ("d9", 3.18)]),
    Wire("core_xnor", "Metal2", [("g3", 1.91), ("g3", 2.40)]),
    Wire("core_xnor", "Metal2", [("d4", 1.10), ("d4", 2.40)]),
    Wire("core_xnor", "Metal2", [("d8", 2.40), ("d8", 3.18)]),
    Via("core_xnor", ("d2", 2.35), "h"),
    Via("core_xnor", ("d4", 1.05), "h"),
    Via("core_xnor", ("d8", 2.35), "h"),
    Via("core_xnor", ("d9", 3.18), "h"),
    Wire("core_xor", "Metal1", [("d8", 0.53), ("g7", 0.53)]),
    Wire("core_xor", "Metal1", [("g7", 1.10), ("g8", 1.10)]),
    Wire("core_xor", "Metal1", [("d4", 2.79), ("g7", 2.79)]),
    Wire("core_xor", "Metal1", [("d2", 1.10), ("d2", 1.49)]),
    Wire("core_xor", "Metal1", [("d4", 2.40), ("d4", 2.79)]),
    Wire("core_xor", "Metal1", [("g6", 2.79), ("g6", 3.18)]),
    Wire("core_xor", "Metal1", [("d8", 0.53), ("d8", 1.10)]),
    Wire("core_xor", "Metal1", [("g7", 0.53), ("g7", 2.79)]),
    Wire("core_xor", "Metal1", [("g8", 1.10), ("g8", 1.49)]),
    Wire("core_xor", "Metal2", [("d2", 0.53), ("d8", 0.53)]),
    Wire("core_xor", "Metal2", [("d2", 0.53), ("d2", 1.49)]),
    Via("core_xor", ("d2", 1.49), "h"),
    Via("core_xor", ("d8", 0.53), "h"),
]

LABELS = [
    Label("A", ("g0", 0.53)),
    Label("B", ("g1", 1.91)),
    Label("X", ("d9", "n")),
    Label("XN", ("d11", "n")),
    Label("core_xor", ("g6", 3.18)),
    Label("core_xnor", ("g6", 1.49)),
]
