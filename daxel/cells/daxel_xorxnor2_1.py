# ------------------------------------------------------------------------------
# daxel_xorxnor2_1.py : XOR/XNOR pair, transmission-gate core
# ------------------------------------------------------------------------------
from daxel.cells.common import (INV_N, INV_P, MFN, MFP, PITCH, RAIL_PITCH, T0, T1, T2, T3, T4,  # noqa: F401
                                TG_N, TG_P, TRACKS, YN, YP)
from daxel.layout import D, G, Label, Via, Wire

NAME = "daxel_xorxnor2_1"

PINS = {"A": "input", "B": "input", "X": "output", "XN": "output", "VDD": "power", "VSS": "ground"}
NETS = ["a_n", "b_n", "core_xor", "core_xnor"]

# ------------------------------------------------------------------------------
# Device widths (um)
# ------------------------------------------------------------------------------
OUT_N, OUT_P = 0.30, 0.30

# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------
COLUMNS = [
    # input inverter A, holders, core
    [D("a_n"), G("A", wn=INV_N, wp=INV_P, pad=(T1,)),
     D("VSS"), G("core_xnor", "core_xor", wn=MFN, wp=MFP, pad_n=(T0,), pad_p=(T3,)),
     D("core_xor", "core_xnor"), G("A", wn=TG_N, wp=TG_P, pad=(T0, T1,)),
     D("b_n"), G("a_n", wn=TG_N, wp=TG_P, pad=(T2,)),
     D("core_xnor", "core_xor"), G("b_n", wn=TG_N, wp=TG_P, pad=(T0,)),
     D("a_n"), G("B", wn=TG_N, wp=TG_P, pad=(T2,)),
     D("core_xor", "core_xnor")],
    # input inverter B, output X
    [D("b_n"), G("B", wn=INV_N, wp=INV_P, pad=(T2,)),
     D("VSS"), G("core_xnor", wn=OUT_N, wp=OUT_P, pad=(T1, T4,)),
     D("X")],
    # output XN
    [D("XN"), G("core_xor", wn=OUT_N, wp=OUT_P, pad=(T3,)),
     D("VSS")],
]

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------
PLAN_SEED = 1

# pins get a Metal1 bar that crosses two Metal2 tracks
PIN_BARS = [("X", "d8", "d9", T0), ("XN", "d10", "d11", T0)]

# written by python3 -m daxel.layout.plan daxel_xorxnor2_1 --apply (seed 1)
WIRES = [
    Wire("A", "Metal1", [("g0", T1), ("g2", T1)]),
    Wire("A", "Metal1", [("g2", T0), ("g2", T1)]),
    Wire("B", "Metal1", [("g5", T2), ("g6", T2)]),
    Wire("X", "Metal1", [("d8", T0), ("d9", T0)]),
    Wire("X", "Metal1", [("d9", YN), ("d9", T0)]),
    Wire("X", "Metal2", [("d9", T0), ("d9", YP)]),
    Via("X", ("d9", T0)),
    Via("X", ("d9", "p")),
    Wire("XN", "Metal1", [("d10", T0), ("d11", T0)]),
    Wire("XN", "Metal1", [("d10", T4), ("d11", T4)]),
    Wire("XN", "Metal1", [("d10", YN), ("d10", T0)]),
    Wire("XN", "Metal1", [("d10", T4), ("d10", YP)]),
    Wire("XN", "Metal1", [("d11", T0), ("d11", T4)]),
    Wire("a_n", "Metal1", [("d1", T2), ("d5", T2)]),
    Wire("a_n", "Metal1", [("g4", T4), ("d5", T4)]),
    Wire("a_n", "Metal1", [("g4", T2), ("g4", T4)]),
    Wire("a_n", "Metal1", [("d5", T4), ("d5", YP)]),
    Wire("a_n", "Metal2", [("g4", YN), ("d5", YN)]),
    Wire("a_n", "Metal2", [("d0", T2), ("d1", T2)]),
    Wire("a_n", "Metal2", [("g4", T2), ("d5", T2)]),
    Wire("a_n", "Metal2", [("d0", YN), ("d0", YP)]),
    Via("a_n", ("d0", "n")),
    Via("a_n", ("d0", "p")),
    Via("a_n", ("d1", T2)),
    Wire("a_n", "Metal2", [("g4", YN), ("g4", T2)]),
    Via("a_n", ("d5", "n")),
    Via("a_n", ("d5", T2)),
    Wire("b_n", "Metal1", [("d3", T0), ("d7", T0)]),
    Wire("b_n", "Metal1", [("d3", YN), ("d3", T1)]),
    Wire("b_n", "Metal1", [("d3", T4), ("d3", YP)]),
    Wire("b_n", "Metal1", [("d7", YN), ("d7", T0)]),
    Wire("b_n", "Metal2", [("d3", T1), ("d3", T4)]),
    Via("b_n", ("d3", T1)),
    Via("b_n", ("d3", T4)),
    Wire("b_n", "Metal2", [("d7", T0), ("d7", YP)]),
    Via("b_n", ("d7", T0)),
    Via("b_n", ("d7", "p")),
    Wire("core_xnor", "Metal1", [("d0", T0), ("g1", T0)]),
    Wire("core_xnor", "Metal1", [("d4", T1), ("g7", T1)]),
    Wire("core_xnor", "Metal1", [("g2", T3), ("d4", T3)]),
    Wire("core_xnor", "Metal1", [("d0", T4), ("g2", T4)]),
    Wire("core_xnor", "Metal1", [("d6", T4), ("g7", T4)]),
    Wire("core_xnor", "Metal1", [("d0", T0), ("d0", T4)]),
    Wire("core_xnor", "Metal1", [("d2", T4), ("d2", YP)]),
    Wire("core_xnor", "Metal1", [("g2", T3), ("g2", T4)]),
    Wire("core_xnor", "Metal1", [("d6", T4), ("d6", YP)]),
    Wire("core_xnor", "Metal2", [("d4", YN), ("d4", T3)]),
    Via("core_xnor", ("d4", "n")),
    Via("core_xnor", ("d4", T1)),
    Via("core_xnor", ("d4", T3)),
    Wire("core_xor", "Metal1", [("g1", T3), ("d2", T3)]),
    Wire("core_xor", "Metal1", [("d6", T3), ("g8", T3)]),
    Wire("core_xor", "Metal2", [("d2", YN), ("g3", YN)]),
    Wire("core_xor", "Metal2", [("d2", T2), ("g2", T2)]),
    Wire("core_xor", "Metal2", [("g5", T3), ("d6", T3)]),
    Wire("core_xor", "Metal2", [("g3", YP), ("g5", YP)]),
    Via("core_xor", ("d2", "n")),
    Wire("core_xor", "Metal2", [("d2", T2), ("d2", T3)]),
    Via("core_xor", ("d2", T3)),
    Wire("core_xor", "Metal2", [("g2", YN), ("g2", T2)]),
    Wire("core_xor", "Metal2", [("g3", YN), ("g3", YP)]),
    Via("core_xor", ("d4", "p")),
    Wire("core_xor", "Metal2", [("g5", T3), ("g5", YP)]),
    Wire("core_xor", "Metal2", [("d6", YN), ("d6", T3)]),
    Via("core_xor", ("d6", "n")),
    Via("core_xor", ("d6", T3)),
]

LABELS = [
    Label("A", ("g0", T1)),
    Label("B", ("g6", T2)),
    Label("X", ("d8", T0)),
    Label("XN", ("d11", T0)),
    Label("core_xor", ("g1", T3)),
    Label("core_xnor", ("g1", T0)),
]
