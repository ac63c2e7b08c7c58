# ------------------------------------------------------------------------------
# daxel_fa_1.py : full adder, transmission-gate core and pass stages
# ------------------------------------------------------------------------------
from daxel.cells.common import (INV_N, INV_P, MFN, MFP, PITCH, RAIL_PITCH, T0, T1, T2, T3, T4,  # noqa: F401
                                TG_N, TG_P, TRACKS, YN, YP)
from daxel.layout import D, G, Label, Via, Wire

NAME = "daxel_fa_1"

PINS = {"A": "input", "B": "input", "CI": "input", "CO": "output", "S": "output",
        "VDD": "power", "VSS": "ground"}
NETS = ["a_n", "b_n", "ci_n", "core_xor", "core_xnor", "co_n", "s_n"]

# ------------------------------------------------------------------------------
# Device widths (um)
# ------------------------------------------------------------------------------
PASS_N, PASS_P = 0.30, 0.30
OUT_N, OUT_P = 0.30, 0.30

# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------
COLUMNS = [
    # input inverters A and B, core
    [D("a_n"), G("A", wn=INV_N, wp=INV_P, pad=(T1, T2,)),
     D("VSS"), G("B", wn=INV_N, wp=INV_P, pad=(T1,)),
     D("b_n"), G("A", wn=TG_N, wp=TG_P, pad=(T2,)),
     D("core_xor", "core_xnor"), G("B", wn=TG_N, wp=TG_P, pad=(T1,)),
     D("a_n"), G("b_n", wn=TG_N, wp=TG_P, pad=(T1,)),
     D("core_xnor", "core_xor"), G("a_n", wn=TG_N, wp=TG_P, pad=(T2,)),
     D("b_n")],
    # carry pass stage
    [D("ci_n", "a_n"), G("core_xor", "core_xor", wn=PASS_N, wp=PASS_P, pad=(T3,)),
     D("co_n"), G("core_xnor", "core_xnor", wn=PASS_N, wp=PASS_P, pad=(T1,)),
     D("a_n", "ci_n")],
    # input inverter CI, holders, sum pass stage
    [D("ci_n"), G("CI", wn=INV_N, wp=INV_P, pad=(T2,)),
     D("VSS"), G("core_xnor", "core_xor", wn=MFN, wp=MFP, pad_n=(T1,), pad_p=(T3,)),
     D("core_xor", "core_xnor"), G("CI", wn=PASS_N, wp=PASS_P, pad=(T2,)),
     D("s_n"), G("ci_n", wn=PASS_N, wp=PASS_P, pad=(T0,)),
     D("core_xnor", "core_xor")],
    # output inverters
    [D("CO"), G("co_n", wn=OUT_N, wp=OUT_P, pad=(T2,)),
     D("VSS"), G("s_n", wn=OUT_N, wp=OUT_P, pad=(T0, T1, T3,)),
     D("S")],
]

PLAN_SEED = 4

# pins get a Metal1 bar that crosses two Metal2 tracks
PIN_BARS = [("CO", "d15", "d16", T0), ("S", "d16", "d17", T4)]

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------
# written by python3 -m daxel.layout.plan daxel_fa_1 --apply (seed 4)
WIRES = [
    Wire("A", "Metal1", [("g0", T2), ("g2", T2)]),
    Wire("A", "Metal1", [("g0", T1), ("g0", T2)]),
    Wire("B", "Metal1", [("g1", T1), ("g3", T1)]),
    Wire("CI", "Metal1", [("g8", T2), ("g10", T2)]),
    Wire("CO", "Metal1", [("d15", T0), ("d16", T0)]),
    Wire("CO", "Metal1", [("d15", YN), ("d15", T1)]),
    Wire("CO", "Metal2", [("d15", T1), ("d15", YP)]),
    Via("CO", ("d15", T1)),
    Via("CO", ("d15", "p")),
    Wire("S", "Metal1", [("d16", T4), ("d17", T4)]),
    Wire("S", "Metal2", [("d17", YN), ("d17", YP)]),
    Via("S", ("d17", "n")),
    Via("S", ("d17", T4)),
    Via("S", ("d17", "p")),
    Wire("a_n", "Metal1", [("d0", T0), ("d4", T0)]),
    Wire("a_n", "Metal1", [("g5", T2), ("d9", T2)]),
    Wire("a_n", "Metal1", [("d0", T4), ("d7", T4)]),
    Wire("a_n", "Metal1", [("d0", YN), ("d0", YP)]),
    Wire("a_n", "Metal1", [("d4", YN), ("d4", T0)]),
    Wire("a_n", "Metal1", [("d4", T4), ("d4", YP)]),
    Wire("a_n", "Metal2", [("d7", T2), ("d7", YP)]),
    Via("a_n", ("d7", T2)),
    Via("a_n", ("d7", T4)),
    Via("a_n", ("d7", "p")),
    Wire("a_n", "Metal2", [("d9", YN), ("d9", T2)]),
    Via("a_n", ("d9", "n")),
    Via("a_n", ("d9", T2)),
    Wire("b_n", "Metal1", [("d4", T1), ("g4", T1)]),
    Wire("b_n", "Metal1", [("d2", T3), ("d4", T3)]),
    Wire("b_n", "Metal2", [("g1", YN), ("d2", YN)]),
    Wire("b_n", "Metal2", [("g3", YN), ("d6", YN)]),
    Wire("b_n", "Metal2", [("g3", T1), ("d4", T1)]),
    Wire("b_n", "Metal2", [("g1", T3), ("d2", T3)]),
    Wire("b_n", "Metal2", [("g3", T3), ("d4", T3)]),
    Wire("b_n", "Metal2", [("g5", YP), ("d6", YP)]),
    Wire("b_n", "Metal2", [("g1", YN), ("g1", T3)]),
    Via("b_n", ("d2", "n")),
    Wire("b_n", "Metal2", [("d2", T3), ("d2", YP)]),
    Via("b_n", ("d2", T3)),
    Via("b_n", ("d2", "p")),
    Wire("b_n", "Metal2", [("g3", YN), ("g3", T3)]),
    Via("b_n", ("d4", T1)),
    Via("b_n", ("d4", T3)),
    Wire("b_n", "Metal2", [("g5", YN), ("g5", YP)]),
    Via("b_n", ("d6", "n")),
    Via("b_n", ("d6", "p")),
    Wire("ci_n", "Metal1", [("d7", T0), ("g11", T0)]),
    Wire("ci_n", "Metal1", [("d7", YN), ("d7", T0)]),
    Wire("ci_n", "Metal1", [("d10", YN), ("d10", T0)]),
    Wire("ci_n", "Metal2", [("d9", YP), ("d10", YP)]),
    Via("ci_n", ("d9", "p")),
    Wire("ci_n", "Metal2", [("d10", T0), ("d10", YP)]),
    Via("ci_n", ("d10", T0)),
    Via("ci_n", ("d10", "p")),
    Wire("co_n", "Metal1", [("d13", T2), ("g12", T2)]),
    Wire("co_n", "Metal1", [("g10", T3), ("d13", T3)]),
    Wire("co_n", "Metal1", [("d8", T4), ("g10", T4)]),
    Wire("co_n", "Metal1", [("g10", T3), ("g10", T4)]),
    Wire("co_n", "Metal1", [("d13", T2), ("d13", T3)]),
    Wire("co_n", "Metal2", [("d8", YN), ("g7", YN)]),
    Wire("co_n", "Metal2", [("d8", T4), ("g7", T4)]),
    Wire("co_n", "Metal2", [("d8", YP), ("g7", YP)]),
    Via("co_n", ("d8", "n")),
    Wire("co_n", "Metal2", [("d8", T4), ("d8", YP)]),
    Via("co_n", ("d8", T4)),
    Via("co_n", ("d8", "p")),
    Wire("co_n", "Metal2", [("g7", YN), ("g7", YP)]),
    Wire("core_xnor", "Metal1", [("d5", T0), ("g5", T0)]),
    Wire("core_xnor", "Metal1", [("d5", T1), ("d14", T1)]),
    Wire("core_xnor", "Metal1", [("d5", YN), ("d5", T1)]),
    Wire("core_xnor", "Metal1", [("g5", T0), ("g5", T1)]),
    Wire("core_xnor", "Metal1", [("d14", YN), ("d14", T1)]),
    Wire("core_xnor", "Metal2", [("g4", T1), ("d5", T1)]),
    Wire("core_xnor", "Metal2", [("d11", T1), ("g9", T1)]),
    Wire("core_xnor", "Metal2", [("d3", YP), ("g4", YP)]),
    Wire("core_xnor", "Metal2", [("g9", YP), ("d12", YP)]),
    Via("core_xnor", ("d3", "p")),
    Wire("core_xnor", "Metal2", [("g4", T1), ("g4", YP)]),
    Via("core_xnor", ("d5", T1)),
    Via("core_xnor", ("d11", T1)),
    Wire("core_xnor", "Metal2", [("g9", T1), ("g9", YP)]),
    Via("core_xnor", ("d12", "p")),
    Wire("core_xor", "Metal1", [("d3", T2), ("d5", T2)]),
    Wire("core_xor", "Metal1", [("d5", T3), ("g9", T3)]),
    Wire("core_xor", "Metal1", [("d5", T2), ("d5", T3)]),
    Wire("core_xor", "Metal2", [("g2", YN), ("d3", YN)]),
    Wire("core_xor", "Metal2", [("g8", YN), ("d12", YN)]),
    Wire("core_xor", "Metal2", [("d12", T1), ("g10", T1)]),
    Wire("core_xor", "Metal2", [("g2", T2), ("d3", T2)]),
    Wire("core_xor", "Metal2", [("g10", T2), ("g11", T2)]),
    Wire("core_xor", "Metal2", [("g8", T3), ("d11", T3)]),
    Wire("core_xor", "Metal2", [("g11", YP), ("d14", YP)]),
    Wire("core_xor", "Metal2", [("g2", YN), ("g2", T2)]),
    Via("core_xor", ("d3", "n")),
    Via("core_xor", ("d3", T2)),
    Wire("core_xor", "Metal2", [("d5", T3), ("d5", YP)]),
    Via("core_xor", ("d5", T3)),
    Via("core_xor", ("d5", "p")),
    Wire("core_xor", "Metal2", [("g8", YN), ("g8", T3)]),
    Via("core_xor", ("d11", T3)),
    Wire("core_xor", "Metal2", [("d12", YN), ("d12", T1)]),
    Via("core_xor", ("d12", "n")),
    Wire("core_xor", "Metal2", [("g10", T1), ("g10", T2)]),
    Wire("core_xor", "Metal2", [("g11", T2), ("g11", YP)]),
    Via("core_xor", ("d14", "p")),
    Wire("s_n", "Metal1", [("d16", T1), ("g13", T1)]),
    Wire("s_n", "Metal1", [("g11", T3), ("g13", T3)]),
    Wire("s_n", "Metal1", [("d13", T4), ("g11", T4)]),
    Wire("s_n", "Metal1", [("d13", T4), ("d13", YP)]),
    Wire("s_n", "Metal1", [("g11", T3), ("g11", T4)]),
    Wire("s_n", "Metal1", [("g13", T0), ("g13", T1)]),
    Wire("s_n", "Metal2", [("d13", YN), ("g12", YN)]),
    Wire("s_n", "Metal2", [("g12", T1), ("d16", T1)]),
    Via("s_n", ("d13", "n")),
    Wire("s_n", "Metal2", [("g12", YN), ("g12", T1)]),
    Via("s_n", ("d16", T1)),
]

LABELS = [
    Label("A", ("g0", T2)),
    Label("B", ("g1", T1)),
    Label("CI", ("g8", T2)),
    Label("CO", ("d15", T0)),
    Label("S", ("d16", T4)),
    Label("core_xor", ("d3", T2)),
    Label("core_xnor", ("d5", T1)),
    Label("co_n", ("d13", T2)),
    Label("s_n", ("g13", T1)),
]
