# ------------------------------------------------------------------------------
# daxel_fa_1.py : full adder, transmission-gate core and pass stages
# ------------------------------------------------------------------------------
from daxel.cells.compact import (CONTACT_SIDE, INV, INV_A, INV_B, LEVELS, MF, OUT, PASS, PITCH,  # noqa: F401
                                 RAIL_REACH, ROWS, TG)
from daxel.layout import D, G, Label, Via, Wire, arrange  # noqa: F401

NAME = "daxel_fa_1"

PINS = {"A": "input", "B": "input", "CI": "input", "CO": "output", "S": "output",
        "VDD": "power", "VSS": "ground"}
NETS = ["a_n", "b_n", "ci_n", "core_xor", "core_xnor", "co_n", "s_n"]
X, XN = "core_xor", "core_xnor"

# Metal1 track of core_xor and Metal2 track of core_xnor over the pMOS row (um)
TRUNK = 2.70
HIGH = 2.80

# ------------------------------------------------------------------------------
# Groups of shared diffusion
# ------------------------------------------------------------------------------
# The carry pass gates are split (each takes core_xor on one row and core_xnor on the other), so
# ci_n, co_n and a_n each fill a whole column and the carry stage shares ci_n with the CI
# inverter and a_n with the core. Gates beside a rail column sit 0.29 um from it where their
# pad is in the channel and 0.37 um or more where it lies outside the rows (Cnt.e).
GROUPS = [
    # output inverter S, holders, sum pass stage
    [D("S"), G("s_n", **OUT), D("VSS", pitch=0.37), G(XN, X, pitch=0.44, **MF), D(X, XN), G("CI", **PASS),
     D("s_n"), G("ci_n", **PASS), D(XN, X)],
    # output inverter CO, input inverter CI, carry pass stage, core, input inverters A and B
    [D("CO"), G("co_n", **OUT), D("VSS", pitch=0.29), G("CI", pitch=0.44, **INV), D("ci_n"),
     G(X, XN, pitch=0.40, **PASS), D("co_n"), G(XN, X, pitch=0.42, **PASS), D("a_n", pitch=0.42),
     G("b_n", pitch=0.255, **TG), D(XN, X, pitch=0.255), G("a_n", pitch=0.255, **TG), D("b_n", pitch=0.255),
     G("A", **TG), D(X, XN), G("B", **TG), D("a_n"), G("A", **INV_A), D("VSS", pitch=0.37),
     G("B", pitch=0.37, **INV_B), D("b_n")],
]
ORDER = [(0, False), (1, False)]
COLUMNS = arrange(GROUPS, ORDER)
SITES = 24

# ------------------------------------------------------------------------------
# Routing, written by hand
# ------------------------------------------------------------------------------
# core_xor runs in Metal1 on TRUNK from the holders to the core and takes the channel track only
# to reach the nMOS rows. core_xnor runs in Metal2 on the channel track across the holders and
# the sum stage, then on HIGH over the carry stage to the core, and drops to its contacts and
# pads. TRUNK lies 0.10 um below P1 and HIGH 0.05 um above the HIGH of compact.py, which cuts the
# overlap of the two core nodes to 0.085 um. Wires that face each other at the minimum spacing
# carry most of the extracted capacitance, so the drops of core_xnor stand 0.1 to 0.3 um aside
# from the columns they serve, and ci_n climbs to its nMOS strip on the gate column of the CI
# inverter rather than beside the drop of core_xor at the carry gate. A is joined in poly below
# the nMOS row and keeps a Metal1 bar across two Metal2 tracks at its pad. B takes both pads in
# the channel and crosses the rail column in Metal2 there. CI runs in Metal2 below the rows and
# co_n at the channel level, and only b_n, where core_xor crosses the core, needs a Metal2 strap.
PADS = {
    "g0": {"np": [(0.90, "v")]},
    "g1": {"n": [(0.53, "h")], "p": [(2.80, "v")]},
    "g2": {"np": [(0.53, "h")]},
    "g3": {"np": [(0.90, "v")]},
    "g4": {"np": [(1.75, "v")]},
    "g5": {"np": [(0.53, "h")]},
    "g6": {"n": [(0.90, "v")], "p": [(3.14, "v")]},
    "g7": {"n": [(0.90, "h")], "p": [(2.70, "h")]},
    "g8": {"np": [(3.14, "h")]},
    "g9": {"np": [(0.71, "h")]},
    "g10": {"np": []},
    "g11": {"np": [(1.75, "v")]},
    "g12": {"np": [(0.53, "v")]},
    "g13": {"np": [(1.75, "v")]},
}

WIRES = [
    # outputs
    Wire("S", "Metal1", [("d0", 1.29), ("d0", 2.21)]),
    Wire("CO", "Metal1", [("d5", 1.29), ("d5", 2.21)]),
    # core_xor
    Wire(X, "Metal1", [("d2", 1.29), ("d2", 1.75), ("g1", 1.75), ("g1", TRUNK), ("d10", TRUNK), ("d10", 1.75),
                       ("d12", 1.75), ("d12", 1.29)]),
    Wire(X, "Metal1", [("d4", TRUNK), ("d4", 2.21)]),
    Wire(X, "Metal1", [("g6", TRUNK), ("g6", 0.90)]),
    # core_xnor
    Via(XN, ("g1", 0.53), "h"),
    Via(XN, ("d2", 2.21), "v"),
    Via(XN, ("d4", 1.29), "h"),
    Via(XN, ("g6", 3.14), "h"),
    Via(XN, ("g7", 0.90), "v"),
    Via(XN, ("d10", 1.29), "h"),
    Via(XN, ("d12", 2.21), "h"),
    Wire(XN, "Metal2", [("g1", 0.53), ("g1", 1.75), (("d4", -0.1), 1.75), (("d4", -0.1), HIGH), ("d12", HIGH),
                        ("d12", 2.21)]),
    Wire(XN, "Metal2", [("d2", 1.75), ("d2", 2.21)]),
    Wire(XN, "Metal2", [(("d4", -0.1), 1.75), (("d4", -0.1), 1.29), ("d4", 1.29)]),
    Wire(XN, "Metal2", [("g6", HIGH), ("g6", 3.14)]),
    Wire(XN, "Metal2", [(("g7", 0.2), HIGH), (("g7", 0.2), 0.90), ("g7", 0.90)]),
    Wire(XN, "Metal2", [(("d10", -0.3), HIGH), (("d10", -0.3), 1.29), ("d10", 1.29)]),
    # s_n
    Wire("s_n", "Metal1", [("d3", 2.21), ("d3", 0.90), ("g0", 0.90)]),
    # co_n
    Via("co_n", ("d8", 1.75), "v"),
    Via("co_n", ("g4", 1.75), "v"),
    Wire("co_n", "Metal1", [("d8", 1.29), ("d8", 2.21)]),
    Wire("co_n", "Metal2", [("g4", 1.75), ("d8", 1.75)]),
    # ci_n
    Wire("ci_n", "Metal1", [("d7", 2.21), ("d7", 1.29), ("g5", 1.29), ("g5", 0.90), ("g3", 0.90)]),
    # CI
    Via("CI", ("g5", 0.53), "h"),
    Via("CI", ("g2", 0.53), "h"),
    Wire("CI", "Metal2", [("g5", 0.53), ("g2", 0.53)]),
    # a_n
    Wire("a_n", "Metal1", [("d9", 2.21), ("d9", 0.88), ("d13", 0.88), ("d13", 2.21)]),
    Wire("a_n", "Metal1", [("g9", 0.71), ("g9", 0.90)]),
    # b_n
    Wire("b_n", "Metal1", [("g8", 3.14), ("d11", 3.14), ("d11", 2.21)]),
    Wire("b_n", "Metal1", [("d11", 2.80), ("d15", 2.80), ("d15", 1.29)]),
    Via("b_n", ("d11", 1.29), "h"),
    Via("b_n", ("d11", 2.21), "v"),
    Wire("b_n", "Metal2", [("d11", 1.29), ("d11", 2.21)]),
    # inputs A and B
    Wire("A", "GatPoly", [("g10", 0.90), ("g10", 0.53), ("g12", 0.53)]),
    Wire("A", "Metal1", [(9.055, 0.53), ("g12", 0.53)]),
    Via("B", ("g11", 1.75), "v"),
    Via("B", ("g13", 1.75), "v"),
    Wire("B", "Metal2", [("g11", 1.75), ("g13", 1.75)]),
]

LABELS = [
    Label("A", ("g12", 0.53)),
    Label("B", ("g13", 1.75)),
    Label("CI", ("g5", 0.53)),
    Label("CO", ("d5", "n")),
    Label("S", ("d0", "n")),
    Label(X, ("d12", 1.75)),
    Label(XN, ("g7", 0.90)),
    Label("co_n", ("g4", 1.75)),
    Label("s_n", ("g0", 0.90)),
]
