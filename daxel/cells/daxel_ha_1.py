# ------------------------------------------------------------------------------
# daxel_ha_1.py : half adder, transmission-gate core and pass carry
# ------------------------------------------------------------------------------
from daxel.cells.common import (INV_N, INV_P, MFN, MFP, PITCH, RAIL_PITCH, T0, T1, T2, T3, T4,  # noqa: F401
                                TG_N, TG_P, TRACKS, YN, YP)
from daxel.layout import D, G, Label, Via, Wire

NAME = "daxel_ha_1"

PINS = {"A": "input", "B": "input", "CO": "output", "S": "output", "VDD": "power", "VSS": "ground"}
NETS = ["a_n", "b_n", "core_xor", "core_xnor", "co_n"]

# ------------------------------------------------------------------------------
# Device widths (um)
# ------------------------------------------------------------------------------
PASS_N, PASS_P = 0.30, 0.30
OUT_N, OUT_P = 0.30, 0.30
PULL_P = 0.30

# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------
COLUMNS = [
    # input inverter A, holders, core
    [D("a_n"), G("A", wn=INV_N, wp=INV_P, pad=(T1, T2,)),
     D("VSS"), G("core_xnor", "core_xor", wn=MFN, wp=MFP, pad_n=(T1,), pad_p=(T3,)),
     D("core_xor", "core_xnor"), G("A", wn=TG_N, wp=TG_P, pad=(T2,)),
     D("b_n"), G("a_n", wn=TG_N, wp=TG_P, pad=(T1,)),
     D("core_xnor", "core_xor"), G("b_n", wn=TG_N, wp=TG_P, pad=(T0, T2,)),
     D("a_n"), G("B", wn=TG_N, wp=TG_P, pad=(T2,)),
     D("core_xor", "core_xnor")],
    # input inverter B, output S
    [D("b_n"), G("B", wn=INV_N, wp=INV_P, pad=(T2,)),
     D("VSS"), G("core_xnor", wn=OUT_N, wp=OUT_P, pad=(T2, T4,)),
     D("S")],
    # carry pass leg, pull-up and output CO
    [D("a_n"), G("core_xnor", "core_xor", wn=PASS_N, wp=PASS_P, pad_n=(T2,), pad_p=(T4,)),
     D("co_n"), G(None, "core_xnor", wp=PULL_P, pad=(T2,)),
     D("VSS", "VDD"), G("co_n", wn=OUT_N, wp=OUT_P, pad=(T1, T4,)),
     D("CO")],
]

PLAN_SEED = 1

# pins get a Metal1 bar that crosses two Metal2 tracks
PIN_BARS = [("S", "d8", "d9", T0), ("CO", "g9", "d13", T0), ("B", "g5", "g6", T2)]

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------
# written by python3 -m daxel.layout.plan daxel_ha_1 --apply (seed 1)
WIRES = [
    Wire("A", "Metal1", [("g0", T2), ("g2", T2)]),
    Wire("A", "Metal1", [("g0", T1), ("g0", T2)]),
    Wire("B", "Metal1", [("g5", T2), ("g6", T2)]),
    Wire("CO", "Metal1", [("g9", T0), ("d13", T0)]),
    Wire("CO", "Metal1", [("d13", YN), ("d13", YP)]),
    Wire("S", "Metal1", [("d8", T0), ("d9", T0)]),
    Wire("S", "Metal2", [("d9", YN), ("d9", YP)]),
    Via("S", ("d9", "n")),
    Via("S", ("d9", T0)),
    Via("S", ("d9", "p")),
    Wire("a_n", "Metal1", [("d0", T0), ("g2", T0)]),
    Wire("a_n", "Metal1", [("g2", T1), ("d10", T1)]),
    Wire("a_n", "Metal1", [("g2", T0), ("g2", T1)]),
    Wire("a_n", "Metal1", [("d10", YN), ("d10", T1)]),
    Wire("a_n", "Metal2", [("g3", T2), ("d4", T2)]),
    Wire("a_n", "Metal2", [("g3", YP), ("d5", YP)]),
    Wire("a_n", "Metal2", [("d0", YN), ("d0", YP)]),
    Via("a_n", ("d0", "n")),
    Via("a_n", ("d0", T0)),
    Via("a_n", ("d0", "p")),
    Wire("a_n", "Metal2", [("g3", T2), ("g3", YP)]),
    Wire("a_n", "Metal2", [("d4", T1), ("d4", T2)]),
    Via("a_n", ("d4", T1)),
    Wire("a_n", "Metal2", [("d5", YN), ("d5", T1)]),
    Via("a_n", ("d5", "n")),
    Via("a_n", ("d5", T1)),
    Via("a_n", ("d5", "p")),
    Wire("a_n", "Metal2", [("d10", T1), ("d10", YP)]),
    Via("a_n", ("d10", T1)),
    Via("a_n", ("d10", "p")),
    Wire("b_n", "Metal1", [("d3", T0), ("d7", T0)]),
    Wire("b_n", "Metal1", [("d3", T2), ("g4", T2)]),
    Wire("b_n", "Metal1", [("d3", YN), ("d3", T0)]),
    Wire("b_n", "Metal1", [("d3", T4), ("d3", YP)]),
    Wire("b_n", "Metal1", [("d7", YN), ("d7", T0)]),
    Wire("b_n", "Metal2", [("d7", T0), ("g6", T0)]),
    Wire("b_n", "Metal2", [("d7", YP), ("g6", YP)]),
    Wire("b_n", "Metal2", [("d3", T2), ("d3", T4)]),
    Via("b_n", ("d3", T2)),
    Via("b_n", ("d3", T4)),
    Via("b_n", ("d7", T0)),
    Via("b_n", ("d7", "p")),
    Wire("b_n", "Metal2", [("g6", T0), ("g6", YP)]),
    Wire("co_n", "Metal1", [("d11", T1), ("g10", T1)]),
    Wire("co_n", "Metal1", [("d11", T4), ("g10", T4)]),
    Wire("co_n", "Metal1", [("d11", YN), ("d11", T1)]),
    Wire("co_n", "Metal1", [("d11", T4), ("d11", YP)]),
    Wire("core_xnor", "Metal1", [("d1", T1), ("g1", T1)]),
    Wire("core_xnor", "Metal1", [("g7", T2), ("g9", T2)]),
    Wire("core_xnor", "Metal1", [("d6", T4), ("g7", T4)]),
    Wire("core_xnor", "Metal1", [("d6", T4), ("d6", YP)]),
    Wire("core_xnor", "Metal2", [("g2", YN), ("g4", YN)]),
    Wire("core_xnor", "Metal2", [("d1", T3), ("g1", T3)]),
    Wire("core_xnor", "Metal2", [("g4", T3), ("g5", T3)]),
    Wire("core_xnor", "Metal2", [("g5", T4), ("d6", T4)]),
    Wire("core_xnor", "Metal2", [("g1", YP), ("g2", YP)]),
    Wire("core_xnor", "Metal2", [("d1", T1), ("d1", T3)]),
    Via("core_xnor", ("d1", T1)),
    Wire("core_xnor", "Metal2", [("g1", T3), ("g1", YP)]),
    Via("core_xnor", ("d2", "p")),
    Wire("core_xnor", "Metal2", [("g2", YN), ("g2", YP)]),
    Via("core_xnor", ("d4", "n")),
    Wire("core_xnor", "Metal2", [("g4", YN), ("g4", T3)]),
    Wire("core_xnor", "Metal2", [("g5", T3), ("g5", T4)]),
    Via("core_xnor", ("d6", T4)),
    Wire("core_xor", "Metal1", [("g1", T3), ("g3", T3)]),
    Wire("core_xor", "Metal1", [("g4", T3), ("d9", T3)]),
    Wire("core_xor", "Metal1", [("g3", T4), ("g4", T4)]),
    Wire("core_xor", "Metal1", [("d9", T4), ("g8", T4)]),
    Wire("core_xor", "Metal1", [("g3", T3), ("g3", T4)]),
    Wire("core_xor", "Metal1", [("d4", T4), ("d4", YP)]),
    Wire("core_xor", "Metal1", [("g4", T3), ("g4", T4)]),
    Wire("core_xor", "Metal1", [("d9", T3), ("d9", T4)]),
    Wire("core_xor", "Metal2", [("d6", T2), ("d7", T2)]),
    Wire("core_xor", "Metal2", [("d2", YN), ("d2", T3)]),
    Via("core_xor", ("d2", "n")),
    Via("core_xor", ("d2", T3)),
    Wire("core_xor", "Metal2", [("d6", YN), ("d6", T2)]),
    Via("core_xor", ("d6", "n")),
    Wire("core_xor", "Metal2", [("d7", T2), ("d7", T3)]),
    Via("core_xor", ("d7", T3)),
]

LABELS = [
    Label("A", ("g0", T2)),
    Label("B", ("g5", T2)),
    Label("CO", ("g9", T0)),
    Label("S", ("d8", T0)),
    Label("core_xor", ("g1", T3)),
    Label("core_xnor", ("d1", T1)),
    Label("co_n", ("d11", T1)),
]
