# ------------------------------------------------------------------------------
# daxel_fa_2.py : full adder at twice the output drive
# ------------------------------------------------------------------------------
from daxel.cells.common import (INV_N, INV_P, MFN, MFP, PITCH, RAIL_PITCH, T0, T1, T2, T3, T4,  # noqa: F401
                                TG_N, TG_P, TRACKS, YN, YP)
from daxel.layout import D, G, Label, Via, Wire

NAME = "daxel_fa_2"

PINS = {"A": "input", "B": "input", "CI": "input", "CO": "output", "S": "output",
        "VDD": "power", "VSS": "ground"}
NETS = ["a_n", "b_n", "ci_n", "core_xor", "core_xnor", "co_n", "s_n"]

# ------------------------------------------------------------------------------
# Device widths (um)
# ------------------------------------------------------------------------------
PASS_N, PASS_P = 0.30, 0.30
SUM_P = 0.50
OUT_N, OUT_P = 0.60, 0.60

# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------
COLUMNS = [
    # input inverters A and B, core
    [D("a_n"), G("A", wn=INV_N, wp=INV_P, pad=(T1,)),
     D("VSS"), G("B", wn=INV_N, wp=INV_P, pad=(T1,)),
     D("b_n"), G("A", wn=TG_N, wp=TG_P, pad=(T0,)),
     D("core_xor", "core_xnor"), G("B", wn=TG_N, wp=TG_P, pad=(T0, T1,)),
     D("a_n"), G("b_n", wn=TG_N, wp=TG_P, pad=(T0, T2,)),
     D("core_xnor", "core_xor"), G("a_n", wn=TG_N, wp=TG_P, pad=(T1, T2,)),
     D("b_n")],
    # carry pass stage
    [D("ci_n", "a_n"), G("core_xor", "core_xor", wn=PASS_N, wp=PASS_P, pad=(T3, T4,)),
     D("co_n"), G("core_xnor", "core_xnor", wn=PASS_N, wp=PASS_P, pad=(T1,)),
     D("a_n", "ci_n")],
    # input inverter CI, holders, sum pass stage
    [D("ci_n"), G("CI", wn=INV_N, wp=INV_P, pad=(T2,)),
     D("VSS"), G("core_xnor", "core_xor", wn=MFN, wp=MFP, pad_n=(T1,), pad_p=(T3,)),
     D("core_xor", "core_xnor"), G("CI", wn=PASS_N, wp=SUM_P, pad=(T2,)),
     D("s_n"), G("ci_n", wn=PASS_N, wp=SUM_P, pad=(T0,)),
     D("core_xnor", "core_xor")],
    # output inverters
    [D("CO"), G("co_n", wn=OUT_N, wp=OUT_P, pad=(T2,)),
     D("VSS"), G("s_n", wn=OUT_N, wp=OUT_P, pad=(T3,)),
     D("S")],
]

PLAN_SEED = 12

# pins get a Metal1 bar that crosses two Metal2 tracks
PIN_BARS = [("CO", "d15", "d16", T0), ("S", "d16", "d17", T4)]

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------
# written by python3 -m daxel.layout.plan daxel_fa_2 --apply (seed 12)
WIRES = [
    Wire("A", "Metal1", [("d1", T0), ("g2", T0)]),
    Wire("A", "Metal1", [("g0", T1), ("d1", T1)]),
    Wire("A", "Metal1", [("d1", T0), ("d1", T1)]),
    Wire("B", "Metal1", [("g1", T1), ("g3", T1)]),
    Wire("B", "Metal1", [("g3", T0), ("g3", T1)]),
    Wire("CI", "Metal1", [("g8", T2), ("g10", T2)]),
    Wire("CO", "Metal1", [("d15", T0), ("d16", T0)]),
    Wire("CO", "Metal1", [("d15", YN), ("d15", T0)]),
    Wire("CO", "Metal2", [("d15", T0), ("g12", T0)]),
    Wire("CO", "Metal2", [("d15", YP), ("g12", YP)]),
    Via("CO", ("d15", T0)),
    Via("CO", ("d15", "p")),
    Wire("CO", "Metal2", [("g12", T0), ("g12", YP)]),
    Wire("S", "Metal1", [("d16", T4), ("d17", T4)]),
    Wire("S", "Metal2", [("d17", YN), ("d17", YP)]),
    Via("S", ("d17", "n")),
    Via("S", ("d17", T4)),
    Via("S", ("d17", "p")),
    Wire("a_n", "Metal1", [("d4", T1), ("g5", T1)]),
    Wire("a_n", "Metal1", [("g1", T2), ("d4", T2)]),
    Wire("a_n", "Metal1", [("d7", T2), ("d9", T2)]),
    Wire("a_n", "Metal1", [("g5", T3), ("d7", T3)]),
    Wire("a_n", "Metal1", [("d0", T4), ("d4", T4)]),
    Wire("a_n", "Metal1", [("g1", T2), ("g1", T4)]),
    Wire("a_n", "Metal1", [("d4", T1), ("d4", T2)]),
    Wire("a_n", "Metal1", [("d4", T4), ("d4", YP)]),
    Wire("a_n", "Metal1", [("g5", T1), ("g5", T3)]),
    Wire("a_n", "Metal1", [("d7", T2), ("d7", T3)]),
    Wire("a_n", "Metal2", [("d4", YN), ("g4", YN)]),
    Wire("a_n", "Metal2", [("g4", T1), ("d5", T1)]),
    Wire("a_n", "Metal2", [("d0", YN), ("d0", YP)]),
    Via("a_n", ("d0", "n")),
    Via("a_n", ("d0", T4)),
    Via("a_n", ("d0", "p")),
    Via("a_n", ("d4", "n")),
    Wire("a_n", "Metal2", [("g4", YN), ("g4", T1)]),
    Via("a_n", ("d5", T1)),
    Wire("a_n", "Metal2", [("d7", T3), ("d7", YP)]),
    Via("a_n", ("d7", T3)),
    Via("a_n", ("d7", "p")),
    Wire("a_n", "Metal2", [("d9", YN), ("d9", T2)]),
    Via("a_n", ("d9", "n")),
    Via("a_n", ("d9", T2)),
    Wire("b_n", "Metal1", [("g4", T0), ("d6", T0)]),
    Wire("b_n", "Metal1", [("d2", T3), ("g4", T3)]),
    Wire("b_n", "Metal1", [("g4", T2), ("g4", T3)]),
    Wire("b_n", "Metal1", [("d6", YN), ("d6", T2)]),
    Wire("b_n", "Metal2", [("d2", YN), ("d2", YP)]),
    Via("b_n", ("d2", "n")),
    Via("b_n", ("d2", T3)),
    Via("b_n", ("d2", "p")),
    Wire("b_n", "Metal2", [("d6", T2), ("d6", YP)]),
    Via("b_n", ("d6", T2)),
    Via("b_n", ("d6", "p")),
    Wire("ci_n", "Metal1", [("d7", T0), ("g11", T0)]),
    Wire("ci_n", "Metal1", [("d7", YN), ("d7", T0)]),
    Wire("ci_n", "Metal1", [("d10", YN), ("d10", T0)]),
    Wire("ci_n", "Metal2", [("d9", YP), ("d10", YP)]),
    Via("ci_n", ("d9", "p")),
    Wire("ci_n", "Metal2", [("d10", T0), ("d10", YP)]),
    Via("ci_n", ("d10", T0)),
    Via("ci_n", ("d10", "p")),
    Wire("co_n", "Metal1", [("g11", T2), ("g12", T2)]),
    Wire("co_n", "Metal1", [("g10", T3), ("g11", T3)]),
    Wire("co_n", "Metal1", [("d8", T4), ("g10", T4)]),
    Wire("co_n", "Metal1", [("g10", T3), ("g10", T4)]),
    Wire("co_n", "Metal1", [("g11", T2), ("g11", T3)]),
    Wire("co_n", "Metal2", [("d8", YN), ("d8", YP)]),
    Via("co_n", ("d8", "n")),
    Via("co_n", ("d8", T4)),
    Via("co_n", ("d8", "p")),
    Wire("core_xnor", "Metal1", [("d7", T1), ("d14", T1)]),
    Wire("core_xnor", "Metal1", [("d14", YN), ("d14", T1)]),
    Wire("core_xnor", "Metal2", [("d5", YN), ("g5", YN)]),
    Wire("core_xnor", "Metal2", [("g5", T0), ("d7", T0)]),
    Wire("core_xnor", "Metal2", [("d11", T1), ("g9", T1)]),
    Wire("core_xnor", "Metal2", [("d3", YP), ("g5", YP)]),
    Wire("core_xnor", "Metal2", [("g9", YP), ("d12", YP)]),
    Via("core_xnor", ("d3", "p")),
    Via("core_xnor", ("d5", "n")),
    Wire("core_xnor", "Metal2", [("g5", YN), ("g5", YP)]),
    Wire("core_xnor", "Metal2", [("d7", T0), ("d7", T1)]),
    Via("core_xnor", ("d7", T1)),
    Via("core_xnor", ("d11", T1)),
    Wire("core_xnor", "Metal2", [("g9", T1), ("g9", YP)]),
    Via("core_xnor", ("d12", "p")),
    Wire("core_xor", "Metal1", [("g6", T3), ("g9", T3)]),
    Wire("core_xor", "Metal1", [("d5", T4), ("g6", T4)]),
    Wire("core_xor", "Metal1", [("d5", T3), ("d5", YP)]),
    Wire("core_xor", "Metal1", [("g6", T3), ("g6", T4)]),
    Wire("core_xor", "Metal2", [("g8", YN), ("g10", YN)]),
    Wire("core_xor", "Metal2", [("d3", T3), ("d5", T3)]),
    Wire("core_xor", "Metal2", [("g8", T3), ("d11", T3)]),
    Wire("core_xor", "Metal2", [("g10", YP), ("d14", YP)]),
    Wire("core_xor", "Metal2", [("d3", YN), ("d3", T3)]),
    Via("core_xor", ("d3", "n")),
    Via("core_xor", ("d5", T3)),
    Wire("core_xor", "Metal2", [("g8", YN), ("g8", T3)]),
    Via("core_xor", ("d11", T3)),
    Via("core_xor", ("d12", "n")),
    Wire("core_xor", "Metal2", [("g10", YN), ("g10", YP)]),
    Via("core_xor", ("d14", "p")),
    Wire("s_n", "Metal1", [("g12", T3), ("g13", T3)]),
    Wire("s_n", "Metal1", [("d13", T4), ("g12", T4)]),
    Wire("s_n", "Metal1", [("d13", T4), ("d13", YP)]),
    Wire("s_n", "Metal1", [("d14", T3), ("d14", T4)]),
    Wire("s_n", "Metal1", [("g12", T3), ("g12", T4)]),
    Wire("s_n", "Metal2", [("d13", T2), ("g11", T2)]),
    Wire("s_n", "Metal2", [("g11", T3), ("d14", T3)]),
    Wire("s_n", "Metal2", [("d13", YN), ("d13", T2)]),
    Via("s_n", ("d13", "n")),
    Wire("s_n", "Metal2", [("g11", T2), ("g11", T3)]),
    Via("s_n", ("d14", T3)),
]

LABELS = [
    Label("A", ("d1", T0)),
    Label("B", ("g1", T1)),
    Label("CI", ("g8", T2)),
    Label("CO", ("d15", T0)),
    Label("S", ("d16", T4)),
    Label("core_xor", ("g6", T3)),
    Label("core_xnor", ("d7", T1)),
    Label("co_n", ("g11", T2)),
    Label("s_n", ("g12", T3)),
]
