# ------------------------------------------------------------------------------
# daxel_maj3_1.py : majority, the carry half of the full adder
# ------------------------------------------------------------------------------
from daxel.cells.common import (INV_N, INV_P, MFN, MFP, PITCH, RAIL_PITCH, T0, T1, T2, T3, T4,  # noqa: F401
                                TG_N, TG_P, TRACKS, YN, YP)
from daxel.layout import D, G, Label, Via, Wire

NAME = "daxel_maj3_1"

PINS = {"A": "input", "B": "input", "C": "input", "CO": "output", "VDD": "power", "VSS": "ground"}
NETS = ["a_n", "b_n", "ci_n", "core_xor", "core_xnor", "co_n"]

# ------------------------------------------------------------------------------
# Device widths (um)
# ------------------------------------------------------------------------------
PASS_N, PASS_P = 0.30, 0.30
OUT_N, OUT_P = 0.30, 0.30

# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------
COLUMNS = [
    # input inverter A, holders, core
    [D("a_n"), G("A", wn=INV_N, wp=INV_P, pad=(T1,)),
     D("VSS"), G("core_xnor", "core_xor", wn=MFN, wp=MFP, pad_n=(T1,), pad_p=(T3,)),
     D("core_xor", "core_xnor"), G("A", wn=TG_N, wp=TG_P, pad=(T0,)),
     D("b_n"), G("a_n", wn=TG_N, wp=TG_P, pad=(T2,)),
     D("core_xnor", "core_xor"), G("b_n", wn=TG_N, wp=TG_P, pad=(T0, T2,)),
     D("a_n"), G("B", wn=TG_N, wp=TG_P, pad=(T1,)),
     D("core_xor", "core_xnor")],
    # input inverters B and C
    [D("b_n"), G("B", wn=INV_N, wp=INV_P, pad=(T1,)),
     D("VSS"), G("C", wn=INV_N, wp=INV_P, pad=(T1,)),
     D("ci_n")],
    # carry pass stage
    [D("ci_n", "a_n"), G("core_xor", "core_xor", wn=PASS_N, wp=PASS_P, pad=(T1,)),
     D("co_n"), G("core_xnor", "core_xnor", wn=PASS_N, wp=PASS_P, pad=(T2,)),
     D("a_n", "ci_n")],
    # output inverter
    [D("CO"), G("co_n", wn=OUT_N, wp=OUT_P, pad=(T1, T4,)),
     D("VSS")],
]

PLAN_SEED = 1

# pins get a Metal1 bar that crosses two Metal2 tracks
PIN_BARS = [("CO", "d12", "d14", T0), ("C", "d8", "d9", T1)]

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------
# written by python3 -m daxel.layout.plan daxel_maj3_1 --apply (seed 1)
WIRES = [
    Wire("A", "Metal1", [("d1", T0), ("g2", T0)]),
    Wire("A", "Metal1", [("g0", T1), ("d1", T1)]),
    Wire("A", "Metal1", [("d1", T0), ("d1", T1)]),
    Wire("B", "Metal1", [("g5", T1), ("g6", T1)]),
    Wire("C", "Metal1", [("d8", T1), ("d9", T1)]),
    Wire("CO", "Metal1", [("d12", T0), ("d14", T0)]),
    Wire("CO", "Metal1", [("d13", YN), ("d13", T0)]),
    Wire("CO", "Metal2", [("d13", T0), ("d13", YP)]),
    Via("CO", ("d13", T0)),
    Via("CO", ("d13", "p")),
    Wire("a_n", "Metal1", [("g2", T2), ("g3", T2)]),
    Wire("a_n", "Metal1", [("g8", T3), ("d11", T3)]),
    Wire("a_n", "Metal1", [("d0", T4), ("g2", T4)]),
    Wire("a_n", "Metal1", [("g3", T4), ("g8", T4)]),
    Wire("a_n", "Metal1", [("d0", YN), ("d0", YP)]),
    Wire("a_n", "Metal1", [("g2", T2), ("g2", T4)]),
    Wire("a_n", "Metal1", [("g3", T2), ("g3", T4)]),
    Wire("a_n", "Metal1", [("d5", T3), ("d5", YP)]),
    Wire("a_n", "Metal1", [("d10", T4), ("d10", YP)]),
    Wire("a_n", "Metal1", [("g8", T3), ("g8", T4)]),
    Wire("a_n", "Metal2", [("g4", YN), ("d5", YN)]),
    Wire("a_n", "Metal2", [("g9", T1), ("d12", T1)]),
    Wire("a_n", "Metal2", [("d11", T2), ("g9", T2)]),
    Wire("a_n", "Metal2", [("g4", T3), ("d5", T3)]),
    Wire("a_n", "Metal2", [("g4", YN), ("g4", T3)]),
    Via("a_n", ("d5", "n")),
    Via("a_n", ("d5", T3)),
    Wire("a_n", "Metal2", [("d11", T2), ("d11", T3)]),
    Via("a_n", ("d11", T3)),
    Wire("a_n", "Metal2", [("g9", T1), ("g9", T2)]),
    Wire("a_n", "Metal2", [("d12", YN), ("d12", T1)]),
    Via("a_n", ("d12", "n")),
    Wire("b_n", "Metal1", [("g4", T0), ("d8", T0)]),
    Wire("b_n", "Metal1", [("d4", T2), ("g4", T2)]),
    Wire("b_n", "Metal1", [("d3", T3), ("d3", YP)]),
    Wire("b_n", "Metal1", [("d7", YN), ("d7", T0)]),
    Wire("b_n", "Metal2", [("d3", YN), ("g3", YN)]),
    Wire("b_n", "Metal2", [("d8", T0), ("g7", T0)]),
    Wire("b_n", "Metal2", [("g3", T2), ("d4", T2)]),
    Wire("b_n", "Metal2", [("d3", T3), ("g3", T3)]),
    Wire("b_n", "Metal2", [("d7", YP), ("g7", YP)]),
    Via("b_n", ("d3", "n")),
    Via("b_n", ("d3", T3)),
    Wire("b_n", "Metal2", [("g3", YN), ("g3", T3)]),
    Via("b_n", ("d4", T2)),
    Via("b_n", ("d7", "p")),
    Via("b_n", ("d8", T0)),
    Wire("b_n", "Metal2", [("g7", T0), ("g7", YP)]),
    Wire("ci_n", "Metal1", [("d9", T0), ("d10", T0)]),
    Wire("ci_n", "Metal1", [("d9", YN), ("d9", T0)]),
    Wire("ci_n", "Metal1", [("d10", YN), ("d10", T0)]),
    Wire("ci_n", "Metal2", [("d9", YP), ("d12", YP)]),
    Wire("ci_n", "Metal2", [("d9", T0), ("d9", YP)]),
    Via("ci_n", ("d9", T0)),
    Via("ci_n", ("d9", "p")),
    Via("ci_n", ("d12", "p")),
    Wire("co_n", "Metal1", [("d11", T1), ("g10", T1)]),
    Wire("co_n", "Metal1", [("d11", T4), ("g10", T4)]),
    Wire("co_n", "Metal1", [("d11", YN), ("d11", T1)]),
    Wire("co_n", "Metal1", [("d11", T4), ("d11", YP)]),
    Wire("core_xnor", "Metal1", [("g1", T1), ("d5", T1)]),
    Wire("core_xnor", "Metal1", [("d5", T2), ("g9", T2)]),
    Wire("core_xnor", "Metal1", [("d2", T1), ("d2", T2)]),
    Wire("core_xnor", "Metal1", [("d4", YN), ("d4", T1)]),
    Wire("core_xnor", "Metal1", [("d5", T1), ("d5", T2)]),
    Wire("core_xnor", "Metal1", [("d6", T2), ("d6", T3)]),
    Wire("core_xnor", "Metal2", [("d2", T2), ("d2", YP)]),
    Via("core_xnor", ("d2", T2)),
    Via("core_xnor", ("d2", "p")),
    Wire("core_xnor", "Metal2", [("d6", T3), ("d6", YP)]),
    Via("core_xnor", ("d6", T3)),
    Via("core_xnor", ("d6", "p")),
    Wire("core_xor", "Metal1", [("d10", T1), ("g8", T1)]),
    Wire("core_xor", "Metal1", [("d1", T3), ("g1", T3)]),
    Wire("core_xor", "Metal1", [("d8", T3), ("d10", T3)]),
    Wire("core_xor", "Metal2", [("g1", YN), ("g2", YN)]),
    Wire("core_xor", "Metal2", [("g5", YN), ("d6", YN)]),
    Wire("core_xor", "Metal2", [("g5", T1), ("d7", T1)]),
    Wire("core_xor", "Metal2", [("d7", T2), ("d8", T2)]),
    Wire("core_xor", "Metal2", [("d1", T3), ("g1", T3)]),
    Wire("core_xor", "Metal2", [("g2", YP), ("g5", YP)]),
    Via("core_xor", ("d1", T3)),
    Wire("core_xor", "Metal2", [("g1", YN), ("g1", T3)]),
    Via("core_xor", ("d2", "n")),
    Wire("core_xor", "Metal2", [("g2", YN), ("g2", YP)]),
    Via("core_xor", ("d4", "p")),
    Wire("core_xor", "Metal2", [("g5", YN), ("g5", YP)]),
    Via("core_xor", ("d6", "n")),
    Wire("core_xor", "Metal2", [("d7", T1), ("d7", T2)]),
    Wire("core_xor", "Metal2", [("d8", T2), ("d8", T3)]),
    Via("core_xor", ("d8", T3)),
    Wire("core_xor", "Metal2", [("d10", T1), ("d10", T3)]),
    Via("core_xor", ("d10", T1)),
    Via("core_xor", ("d10", T3)),
]

LABELS = [
    Label("A", ("d1", T0)),
    Label("B", ("g5", T1)),
    Label("C", ("d8", T1)),
    Label("CO", ("d12", T0)),
    Label("core_xor", ("d10", T1)),
    Label("core_xnor", ("g1", T1)),
    Label("co_n", ("d11", T1)),
]
