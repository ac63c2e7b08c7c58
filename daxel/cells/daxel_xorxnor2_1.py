# ------------------------------------------------------------------------------
# daxel_xorxnor2_1.py : XOR/XNOR pair, transmission-gate core
# ------------------------------------------------------------------------------
from daxel.cells.compact import CONTACT_SIDE, HIGH, INV, LEVELS, MF, OUT, PITCH, RAIL_REACH, ROWS, TG  # noqa: F401
from daxel.layout import D, G, Label, Pad, Via, Wire, arrange  # noqa: F401

NAME = "daxel_xorxnor2_1"

PINS = {"A": "input", "B": "input", "X": "output", "XN": "output", "VDD": "power", "VSS": "ground"}
NETS = ["a_n", "b_n", "core_xor", "core_xnor"]
X, XN = "core_xor", "core_xnor"

# ------------------------------------------------------------------------------
# Groups of shared diffusion
# ------------------------------------------------------------------------------
# The core has b_n at both ends, so input inverter B shares the first one and the A gate of the
# core sits one column from inverter A. Pitches away from the defaults gave the least extracted
# wiring in trials at 15 sites; the gates of the core keep at least the contacted minimum.
GROUPS = [
    # output inverters, X from core_xnor and XN from core_xor
    [D("X"), G(XN, pitch=0.30, **OUT), D("VSS", pitch=0.37), G(X, pitch=0.29, **OUT), D("XN", pitch=0.255)],
    # holders, input inverter B, core
    [D(X, XN), G(XN, X, **MF), D("VSS", pitch=0.37), G("B", pitch=0.405, **INV), D("b_n", pitch=0.26),
     G("a_n", pitch=0.42, **TG), D(XN, X, pitch=0.26), G("b_n", pitch=0.34, **TG), D("a_n", pitch=0.34),
     G("B", pitch=0.255, **TG), D(X, XN, pitch=0.275), G("A", pitch=0.335, **TG), D("b_n", pitch=0.255)],
    # input inverter A
    [D("a_n"), G("A", pitch=0.26, **INV), D("VSS", pitch=0.29)],
]
ORDER = [(0, False), (1, False), (2, False)]
COLUMNS = arrange(GROUPS, ORDER)
SITES = 15

# ------------------------------------------------------------------------------
# Routing, written by hand
# ------------------------------------------------------------------------------
# core_xor runs in Metal1 on the channel track from the holders to the core. Its gates need no
# pad: a poly strap on the upper half of the channel joins the XN inverter gate to the pMOS holder
# gate, and one contacted pad at the holder column ties that poly to the track. core_xnor runs in
# Metal2 on HIGH from the X inverter gate to the core and drops to each terminal. b_n runs on P1.
# a_n runs in Metal2 on B1 from its gate pad to the core, then over the nMOS row (1.35) to inverter
# A, which leaves B2 to the B pin across the core and to the A pin beyond it. The run to inverter A
# is kept away from the VSS rail and lands on the inverter strip without a drop. The two A gates
# are joined in poly below the nMOS row, under the A pin, which extracts less than a strap across
# the channel. a_n and b_n take Metal2 straps where core_xor passes their columns. The pads of A, B
# and b_n sit as close to their rows as Cnt.e allows, and the pad of the X inverter as close as
# M1.b from its Via1 landing to the X strip allows, because the poly between a row and its pad is
# much of each gate's wiring.
PADS = {
    "g0": {"np": [(2.66, "v")]},
    "g1": {"np": []},
    "g2": {"n": [(0.90, "v")], "p": []},
    "g3": {"np": [(0.72, "v")]},
    "g4": {"np": [(0.53, "h")]},
    "g5": {"np": [(2.98, "v")]},
    "g6": {"np": [(0.82, "v")]},
    "g7": {"np": [(0.82, "v")]},
    "g8": {"np": []},
}


# A Via1 on a lone nMOS strip of the core needs more Metal1 to meet M1.d. The landing is drawn
# 0.28 um wide from 1.18 up to M1.b under the channel track (1.49), which with the strip below it
# just meets the area and extracts less than a landing turned along the row and grown there.
def strip_landing(net, column):
    return Wire(net, "Metal1", [(column, 1.32), (column, 1.35)], width=0.28)


WIRES = [
    # outputs
    Wire("X", "Metal1", [("d0", 1.29), ("d0", 2.21)]),
    Wire("XN", "Metal1", [("d2", 1.29), ("d2", 2.21)]),
    # core_xor
    Wire(X, "Metal1", [("d8", 1.29), ("d8", 1.75), ("d3", 1.75), ("d3", 1.29)]),
    Wire(X, "Metal1", [("d6", 1.75), ("d6", 2.21)]),
    Wire(X, "GatPoly", [("g1", 1.895), ("g2", 1.895)]),
    Pad(X, (("g2", -0.40), 1.75)),
    # core_xnor
    Via(XN, ("d8", 2.21), "h"),
    Via(XN, ("d6", 1.325), "v"),
    strip_landing(XN, "d6"),
    Via(XN, ("d3", 2.21), "v"),
    Via(XN, ("g2", 0.90), "v"),
    Via(XN, ("g0", 2.66), "v"),
    Wire(XN, "Metal2", [("d8", 2.21), ("d8", HIGH), ("g0", HIGH), ("g0", 2.66)]),
    Wire(XN, "Metal2", [("d3", HIGH), ("d3", 2.21)]),
    Wire(XN, "Metal2", [("d6", HIGH), ("d6", 1.325)]),
    Wire(XN, "Metal2", [("g2", HIGH), ("g2", 0.90)]),
    # a_n
    Wire("a_n", "Metal1", [("d10", 1.29), ("d10", 2.21)]),
    Via("a_n", ("g4", 0.53), "h"),
    Via("a_n", ("d7", 1.325), "v"),
    strip_landing("a_n", "d7"),
    Via("a_n", ("d7", 2.21), "v"),
    Via("a_n", ("d10", 1.35), "v"),
    Wire("a_n", "Metal2", [("g4", 0.53), ("d7", 0.53), ("d7", 2.21)]),
    Wire("a_n", "Metal2", [("d7", 1.35), ("d10", 1.35)]),
    # b_n
    Wire("b_n", "Metal1", [("d5", 2.21), ("d5", 2.80), ("d9", 2.80), ("d9", 1.29)]),
    Wire("b_n", "Metal1", [("g5", 2.80), ("g5", 2.98)]),
    Via("b_n", ("d5", 1.325), "v"),
    strip_landing("b_n", "d5"),
    Via("b_n", ("d5", 2.21), "v"),
    Wire("b_n", "Metal2", [("d5", 1.325), ("d5", 2.21)]),
    # inputs
    Wire("A", "Metal1", [("g7", 0.90), (6.305, 0.90)]),
    Wire("A", "GatPoly", [("g7", 0.805), ("g8", 0.805)]),
    Wire("B", "Metal1", [("g3", 0.72), ("g3", 0.90), ("g6", 0.90), ("g6", 0.82)]),
]

LABELS = [
    Label("A", ("g7", 0.90)),
    Label("B", ("g3", 0.90)),
    Label("X", ("d0", "n")),
    Label("XN", ("d2", "n")),
    Label(X, ("d8", 1.75)),
    Label(XN, ("g0", 2.66)),
]
