# ------------------------------------------------------------------------------
# daxel_xorxnor2_1.py : XOR/XNOR pair, transmission-gate core
# ------------------------------------------------------------------------------
from daxel.cells.compact import CONTACT_SIDE, HIGH, INV, LEVELS, MF, OUT, PITCH, RAIL_REACH, ROWS, TG  # noqa: F401
from daxel.layout import D, G, Label, Via, Wire, arrange  # noqa: F401

NAME = "daxel_xorxnor2_1"

PINS = {"A": "input", "B": "input", "X": "output", "XN": "output", "VDD": "power", "VSS": "ground"}
NETS = ["a_n", "b_n", "core_xor", "core_xnor"]
X, XN = "core_xor", "core_xnor"

# ------------------------------------------------------------------------------
# Groups of shared diffusion
# ------------------------------------------------------------------------------
GROUPS = [
    # output inverters, X from core_xnor and XN from core_xor
    [D("X"), G(XN, **OUT), D("VSS", pitch=0.29), G(X, pitch=0.37, **OUT), D("XN")],
    # holders, input inverter B
    [D(X, XN), G(XN, X, **MF), D("VSS", pitch=0.37), G("B", pitch=0.37, **INV), D("b_n")],
    # core, input inverter A; the gates of a_n and b_n, whose pads lie outside the rows, sit at
    # the contacted minimum pitch
    [D("a_n"), G("b_n", pitch=0.255, **TG), D(XN, X, pitch=0.255), G("a_n", pitch=0.255, **TG),
     D("b_n", pitch=0.255), G("A", **TG), D(X, XN), G("B", **TG), D("a_n"), G("A", **INV),
     D("VSS", pitch=0.29)],
]
ORDER = [(0, False), (1, False), (2, False)]
COLUMNS = arrange(GROUPS, ORDER)
SITES = 16

# ------------------------------------------------------------------------------
# Routing, written by hand
# ------------------------------------------------------------------------------
# core_xor runs in Metal1 on the channel track and core_xnor in Metal2 above the pMOS contacts,
# so the two cross where core_xnor drops to a contact. The nets a_n and b_n join their rows
# through Metal2 straps where core_xor passes, a_n below the nMOS row (B2) and b_n above the pMOS
# row (P1). B crosses the core in Metal2 below the nMOS row. The pad of g3 sits 30 nm above B1, so
# that its Via1 landing keeps M1.b to the VSS rail.
PADS = {
    "g0": {"np": [(1.75, "v")]},
    "g1": {"np": [(2.80, "v")]},
    "g2": {"n": [(0.90, "v")], "p": [(2.80, "v")]},
    "g3": {"np": [(0.56, "v")]},
    "g4": {"np": [(3.18, "v")]},
    "g5": {"np": [(0.53, "h")]},
    "g6": {"np": [(3.18, "v")]},
    "g7": {"np": [(0.53, "h")]},
    "g8": {"np": [(1.75, "v")]},
}

WIRES = [
    # outputs
    Wire("X", "Metal1", [("d0", 1.29), ("d0", 2.21)]),
    Wire("XN", "Metal1", [("d2", 1.29), ("d2", 2.21)]),
    # core_xor
    Wire(X, "Metal1", [("d9", 1.29), ("d9", 1.75), ("d3", 1.75), ("d3", 1.29)]),
    Wire(X, "Metal1", [("d7", 1.75), ("d7", 2.21)]),
    Wire(X, "Metal1", [("g2", 1.75), ("g2", 2.80), ("g1", 2.80)]),
    # core_xnor
    Via(XN, ("d9", 2.21), "h"),
    Via(XN, ("d7", 1.29), "h"),
    Via(XN, ("d3", 2.21), "v"),
    Via(XN, ("g2", 0.90), "v"),
    Via(XN, ("g0", 1.75), "v"),
    Wire(XN, "Metal2", [("d9", 2.21), ("d9", HIGH), ("g0", HIGH), ("g0", 1.75)]),
    Wire(XN, "Metal2", [("d7", HIGH), ("d7", 1.29)]),
    Wire(XN, "Metal2", [("d3", HIGH), ("d3", 2.21)]),
    Wire(XN, "Metal2", [("g2", HIGH), ("g2", 0.90)]),
    # a_n
    Wire("a_n", "Metal1", [("d6", 1.29), ("d6", 0.90), ("d10", 0.90), ("d10", 2.21)]),
    Wire("a_n", "Metal1", [("g5", 0.53), ("g5", 0.90)]),
    Via("a_n", ("d6", 1.29), "h"),
    Via("a_n", ("d6", 2.21), "h"),
    Wire("a_n", "Metal2", [("d6", 1.29), ("d6", 2.21)]),
    # b_n
    Wire("b_n", "Metal1", [("d5", 2.21), ("d5", 2.80), ("d8", 2.80), ("d8", 2.21)]),
    Wire("b_n", "Metal1", [("g4", 2.80), ("g4", 3.18)]),
    Via("b_n", ("d5", 1.29), "h"),
    Via("b_n", ("d5", 2.21), "h"),
    Wire("b_n", "Metal2", [("d5", 1.29), ("d5", 2.21)]),
    Via("b_n", ("d8", 1.29), "h"),
    Via("b_n", ("d8", 2.21), "h"),
    Wire("b_n", "Metal2", [("d8", 1.29), ("d8", 2.21)]),
    # inputs
    Wire("A", "Metal1", [("g6", 3.18), ("g6", 2.80), ("g8", 2.80), ("g8", 1.75)]),
    Wire("B", "Metal1", [(3.29, 0.53), (4.08, 0.53)]),
    Via("B", ("g3", 0.56), "v"),
    Via("B", ("g7", 0.53), "h"),
    Wire("B", "Metal2", [("g3", 0.53), ("g7", 0.53)]),
]

LABELS = [
    Label("A", (6.86, 2.80)),
    Label("B", (3.70, 0.53)),
    Label("X", ("d0", "n")),
    Label("XN", ("d2", "n")),
    Label(X, ("d9", 1.75)),
    Label(XN, ("g0", 1.75)),
]
