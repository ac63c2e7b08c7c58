# ------------------------------------------------------------------------------
# sizing.py : schematic sizing sweep of the XOR/XNOR core cells
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
BUILD = ROOT / "build" / "sizing"

# ------------------------------------------------------------------------------
# Corners and bench constants
# ------------------------------------------------------------------------------

# name: (cornerMOSlv.lib section, VDD in V, temperature in C)
CORNERS = {
    "slow_1p08V_m40C": ("mos_ss", 1.08, -40),
    "sf_1p08V_m40C":   ("mos_sf", 1.08, -40),
    "fs_1p08V_m40C":   ("mos_fs", 1.08, -40),
    "typ_1p20V_25C":   ("mos_tt", 1.20, 25),
}
FLIP_CORNERS = ("slow_1p08V_m40C", "sf_1p08V_m40C", "fs_1p08V_m40C")

PERIOD       = 2.5e-9
RAMP         = 50e-12
READ_DELAY   = 2.0e-9
LOAD         = 5e-15
MAX_STEP     = 5e-12
SETTLE_BAND  = 0.10
WORKERS      = 3

FLIP_AIM_PS      = 250.0
SWING_LIMIT_PCT  = 90.0

# Worst flip of the signed-off daxel_fa_1 at -40 C. A cell that shares its core
# may not be slower, or the sign-off margin of the shared columns is lost.
FLIP_CEILING_PS  = 298.8

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

# name: (instance tag, inputs, outputs, probed internal nodes)
BENCH = {
    "daxel_fa_1":       ("fa", 3, ("CO", "S"),
                         ("a_n", "b_n", "ci_n", "core_xor", "core_xnor", "co_n", "s_n")),
    "daxel_xorxnor2_1": ("xx", 2, ("X", "XN"), ("core_xor", "core_xnor")),
    "daxel_fa_2":       ("fa", 3, ("CO", "S"),
                         ("a_n", "b_n", "ci_n", "core_xor", "core_xnor", "co_n", "s_n")),
    "daxel_ha_1":       ("ha", 2, ("CO", "S"), ("a_n", "b_n", "core_xor", "core_xnor", "co_n")),
    "daxel_maj3_1":     ("mj", 3, ("CO",), ("a_n", "b_n", "ci_n", "core_xor", "core_xnor", "co_n")),
}
INPUT_NODES = ("a", "b", "ci")

DEVICE_COUNT = {"daxel_fa_1": 28, "daxel_xorxnor2_1": 18,
                "daxel_fa_2": 28, "daxel_ha_1": 21, "daxel_maj3_1": 22}

# The pair shares one set of role widths. Every other cell is a group of its own
# and keeps the pair's inverter, core and holder widths.
GROUPS = {
    "pair":         ("daxel_fa_1", "daxel_xorxnor2_1"),
    "daxel_fa_2":   ("daxel_fa_2",),
    "daxel_ha_1":   ("daxel_ha_1",),
    "daxel_maj3_1": ("daxel_maj3_1",),
}

# ------------------------------------------------------------------------------
# Roles and width limits (um)
# ------------------------------------------------------------------------------

ROLES = {
    "inv_n":  ("XMNA", "XMNB", "XMNC"),
    "inv_p":  ("XMPA", "XMPB", "XMPC"),
    "core_n": ("XMNX1", "XMNX2", "XMNXN1", "XMNXN2"),
    "core_p": ("XMPX1", "XMPX2", "XMPXN1", "XMPXN2"),
    "mfn":    ("XMFN",),
    "mfp":    ("XMFP",),
    "pass_n": ("XMNK1", "XMNK2", "XMNS1", "XMNS2"),
    "pass_p": ("XMPK1", "XMPK2", "XMPS1", "XMPS2"),
    "out_n":  ("XMNCO", "XMNSO", "XMNXO", "XMNXNO"),
    "out_p":  ("XMPCO", "XMPSO", "XMPXO", "XMPXNO"),
}
ROLE_OF = {device: role for role, devices in ROLES.items() for device in devices}

# The sum legs of daxel_fa_2 are sized apart from its carry legs, because
# they carry the doubled output load. XMPK1 of the half adder is a pull-up.
ROLE_OVERRIDE = {
    "daxel_fa_2": {"XMNS1": "sum_n", "XMNS2": "sum_n", "XMPS1": "sum_p", "XMPS2": "sum_p"},
    "daxel_ha_1": {"XMPK1": "pull_p"},
}

MIN_WIDTH = 0.30
MAX_WIDTH = {
    "inv_n":  0.60, "inv_p":  0.80, "core_n": 0.60, "core_p": 0.80,
    "mfn":    0.60, "mfp":    0.80, "pass_n": 0.60, "pass_p": 0.80,
    "sum_n":  0.60, "sum_p":  0.80, "pull_p": 0.80, "out_n":  0.74, "out_p":  1.12,
}
FIXED_ROLES = ("inv_n", "inv_p", "core_n", "core_p", "mfn", "mfp")


def role_of(cell, device):
    return ROLE_OVERRIDE.get(cell, {}).get(device, ROLE_OF.get(device))

# ------------------------------------------------------------------------------
# Candidates (um)
# ------------------------------------------------------------------------------

COLUMNS = ("inv_n", "inv_p", "core_n", "core_p", "mfn", "mfp", "pass_n", "pass_p", "out_n", "out_p")

# Stage a bounds the space, b trades Mfp against the loads, c takes the loads to
# the minimum, d and e move one role at a time around the best point.
PAIR_SWEEP = {
    "a0":   (0.40, 0.60, 0.40, 0.60, 0.30, 0.50, 0.40, 0.60, 0.50, 0.75),
    "a1":   (0.60, 0.80, 0.60, 0.80, 0.60, 0.80, 0.60, 0.80, 0.74, 1.12),
    "a2":   (0.60, 0.80, 0.60, 0.80, 0.30, 0.50, 0.40, 0.60, 0.50, 0.75),
    "a3":   (0.60, 0.80, 0.60, 0.80, 0.50, 0.80, 0.40, 0.60, 0.50, 0.75),
    "a4":   (0.60, 0.80, 0.60, 0.80, 0.30, 0.50, 0.30, 0.40, 0.30, 0.45),
    "b1":   (0.60, 0.80, 0.60, 0.80, 0.30, 0.30, 0.30, 0.40, 0.30, 0.45),
    "b2":   (0.60, 0.80, 0.60, 0.80, 0.30, 0.40, 0.30, 0.40, 0.30, 0.45),
    "b3":   (0.60, 0.80, 0.60, 0.80, 0.30, 0.30, 0.30, 0.30, 0.30, 0.45),
    "b4":   (0.60, 0.80, 0.40, 0.60, 0.30, 0.30, 0.30, 0.40, 0.30, 0.45),
    "b5":   (0.60, 0.80, 0.60, 0.80, 0.30, 0.30, 0.30, 0.40, 0.30, 0.30),
    "c1":   (0.60, 0.80, 0.60, 0.80, 0.30, 0.50, 0.30, 0.30, 0.30, 0.30),
    "c2":   (0.60, 0.80, 0.60, 0.80, 0.30, 0.60, 0.30, 0.30, 0.30, 0.30),
    "c3":   (0.60, 0.80, 0.60, 0.80, 0.30, 0.50, 0.30, 0.50, 0.30, 0.30),
    "c4":   (0.60, 0.80, 0.50, 0.80, 0.30, 0.50, 0.30, 0.30, 0.30, 0.30),
    "c5":   (0.60, 0.80, 0.60, 0.80, 0.30, 0.50, 0.30, 0.30, 0.30, 0.45),
    "c6":   (0.60, 0.80, 0.60, 0.80, 0.30, 0.45, 0.30, 0.30, 0.30, 0.30),
    "d1":   (0.60, 0.80, 0.40, 0.80, 0.30, 0.50, 0.30, 0.30, 0.30, 0.30),
    "d2":   (0.60, 0.80, 0.30, 0.80, 0.30, 0.50, 0.30, 0.30, 0.30, 0.30),
    "d3":   (0.60, 0.80, 0.50, 0.70, 0.30, 0.50, 0.30, 0.30, 0.30, 0.30),
    "d4":   (0.45, 0.80, 0.50, 0.80, 0.30, 0.50, 0.30, 0.30, 0.30, 0.30),
    "d5":   (0.60, 0.80, 0.50, 0.80, 0.30, 0.55, 0.30, 0.30, 0.30, 0.30),
    "e1":   (0.60, 0.80, 0.40, 0.80, 0.30, 0.45, 0.30, 0.30, 0.30, 0.30),
    "e2":   (0.60, 0.80, 0.40, 0.80, 0.30, 0.50, 0.30, 0.30, 0.30, 0.45),
    "e3":   (0.60, 0.80, 0.40, 0.80, 0.30, 0.50, 0.30, 0.30, 0.40, 0.60),
    "e4":   (0.50, 0.80, 0.40, 0.80, 0.30, 0.50, 0.30, 0.30, 0.30, 0.30),
}

# Only the pass legs, the pull-up and the output inverters are swept here. The
# outputs of daxel_fa_2 stay at twice the width of daxel_fa_1.
CELL_COLUMNS = {
    "daxel_fa_2":   ("pass_n", "pass_p", "sum_n", "sum_p", "out_n", "out_p"),
    "daxel_ha_1":   ("pass_n", "pass_p", "pull_p", "out_n", "out_p"),
    "daxel_maj3_1": ("pass_n", "pass_p", "out_n", "out_p"),
}
CELL_SWEEP = {
    "daxel_fa_2": {
        "f1":   (0.30, 0.30, 0.30, 0.30, 0.60, 0.60),
        "f2":   (0.40, 0.40, 0.40, 0.40, 0.60, 0.60),
        "f3":   (0.30, 0.50, 0.30, 0.50, 0.60, 0.60),
        "f4":   (0.50, 0.60, 0.50, 0.60, 0.60, 0.60),
        "f5":   (0.40, 0.30, 0.40, 0.30, 0.60, 0.60),
        "f6":   (0.30, 0.30, 0.30, 0.50, 0.60, 0.60),
        "f7":   (0.30, 0.30, 0.30, 0.80, 0.60, 0.60),
        "f8":   (0.30, 0.30, 0.40, 0.60, 0.60, 0.60),
        "f9":   (0.30, 0.30, 0.60, 0.80, 0.60, 0.60),
        "f10":  (0.30, 0.30, 0.30, 0.40, 0.60, 0.60),
        "f11":  (0.30, 0.30, 0.30, 0.55, 0.60, 0.60),
        "f12":  (0.30, 0.30, 0.30, 0.60, 0.60, 0.60),
    },
    "daxel_ha_1": {
        "h1":   (0.30, 0.30, 0.30, 0.30, 0.30),
        "h2":   (0.30, 0.30, 0.50, 0.30, 0.30),
        "h3":   (0.40, 0.40, 0.30, 0.30, 0.30),
        "h4":   (0.30, 0.30, 0.30, 0.30, 0.45),
        "h5":   (0.30, 0.30, 0.30, 0.40, 0.60),
    },
    "daxel_maj3_1": {
        "m1":   (0.30, 0.30, 0.30, 0.30),
        "m2":   (0.40, 0.40, 0.30, 0.30),
        "m3":   (0.30, 0.50, 0.30, 0.30),
        "m4":   (0.30, 0.30, 0.30, 0.45),
        "m5":   (0.30, 0.30, 0.40, 0.60),
    },
}


def candidates(group, fixed):
    if group == "pair":
        return {name: dict(zip(COLUMNS, row)) for name, row in PAIR_SWEEP.items()}
    return {name: dict(fixed, **dict(zip(CELL_COLUMNS[group], row)))
            for name, row in CELL_SWEEP[group].items()}


def check_widths(widths, where):
    for role, width in widths.items():
        nm = round(width * 1000)
        if abs(width * 1000 - nm) > 1e-6 or nm % 5:
            raise ValueError(f"{where}: {role} width {width} um is off the 5 nm grid")
        if width < MIN_WIDTH - 1e-9 or width > MAX_WIDTH[role] + 1e-9:
            raise ValueError(f"{where}: {role} width {width} um outside "
                             f"{MIN_WIDTH} to {MAX_WIDTH[role]} um")

# ------------------------------------------------------------------------------
# Schematic reading and width substitution
# ------------------------------------------------------------------------------

DEVICE = re.compile(r"^(X\w+)(\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_([np])mos\s+w=)([0-9.]+)u"
                    r"(\s+l=0\.13u\s+ng=1\s+m=1\s*)$")


def read_cell(cell):
    path = CELLS / f"{cell}.spice"
    lines = path.read_text().splitlines()
    widths = {}
    for line in lines:
        if not line.strip() or line.startswith(("*", ".subckt", ".ends")):
            continue
        match = DEVICE.match(line)
        if not match or role_of(cell, match.group(1)) is None or match.group(1) in widths:
            raise ValueError(f"{path}: unparsed or repeated line: {line}")
        if role_of(cell, match.group(1))[-1] != match.group(3):
            raise ValueError(f"{path}: wrong device type: {line}")
        widths[match.group(1)] = float(match.group(4))
    if len(widths) != DEVICE_COUNT[cell]:
        raise ValueError(f"{path}: {len(widths)} devices, expected {DEVICE_COUNT[cell]}")
    return lines, widths


def cell_roles(cell):
    _, widths = read_cell(cell)
    roles = {}
    for device, width in widths.items():
        role = role_of(cell, device)
        if roles.setdefault(role, width) != width:
            raise ValueError(f"{cell}: role {role} has more than one width")
    return roles


def resized_cell(cell, widths):
    lines, _ = read_cell(cell)
    out = []
    for line in lines:
        match = DEVICE.match(line)
        if match:
            width = widths[role_of(cell, match.group(1))]
            line = f"{match.group(1)}{match.group(2)}{width:.3f}u{match.group(5)}"
        out.append(line)
    out[0] = f"* generated by daxel/sizing.py from cells/{cell}.spice"
    return "\n".join(out) + "\n"


def total_width(cell, widths):
    _, devices = read_cell(cell)
    return sum(widths[role_of(cell, device)] for device in devices)

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def state_sequence(count=8):
    # Eulerian circuit of the complete digraph, so every state is entered
    # from every other state exactly once
    unused = {state: [other for other in range(count) if other != state]
              for state in range(count)}
    stack, circuit = [0], []
    while stack:
        state = stack[-1]
        if unused[state]:
            stack.append(unused[state].pop(0))
        else:
            circuit.append(stack.pop())
    circuit.reverse()
    pairs = set(zip(circuit, circuit[1:]))
    if not len(pairs) == count * (count - 1) == len(circuit) - 1:
        raise RuntimeError("state sequence misses a transition")
    return circuit


def bits(state):
    return (state >> 2) & 1, (state >> 1) & 1, state & 1


def pwl(sequence, index, vdd):
    points = [(0.0, bits(sequence[0])[index] * vdd)]
    for k in range(1, len(sequence)):
        before = bits(sequence[k - 1])[index]
        after = bits(sequence[k])[index]
        if before != after:
            edge = k * PERIOD
            points.append((edge - RAMP / 2, before * vdd))
            points.append((edge + RAMP / 2, after * vdd))
    return " ".join(f"{time:.4e} {value:.3f}" for time, value in points)

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def probes(cells):
    found = {name: f"v({name})" for name in INPUT_NODES}
    for cell in cells:
        tag, _, outputs, internal = BENCH[cell]
        found.update({f"{tag}.{node}": f"v(x{tag}.{node})" for node in internal})
        found.update({f"{tag}.{pin}": f"v({pin.lower()})" for pin in outputs})
    return found


def write_deck(folder, title, cells, includes, corner, sequence, max_step):
    section, vdd, temperature = CORNERS[corner]
    stop = len(sequence) * PERIOD
    include_lines = "\n".join(f".include {path}" for path in includes)
    vectors = " ".join(probes(cells).values())

    instances, loads = [], []
    for cell in cells:
        tag, inputs, outputs, _ = BENCH[cell]
        nodes = list(INPUT_NODES[:inputs]) + [pin.lower() for pin in outputs]
        instances.append(f"X{tag} {' '.join(nodes)} vdd vss {cell}")
        loads += [f"C{pin:<2} {pin.lower():<2} 0 {LOAD}" for pin in outputs]
    body = "\n".join(instances + loads)

    # This ngspice is built with OpenMP and runs two threads per process
    # unless num_threads is set.
    deck = f"""* generated by daxel/sizing.py: {title}, {corner}
.lib cornerMOSlv.lib {section}
{include_lines}
.temp {temperature}

VDD vdd 0 {vdd}
VSS vss 0 0
VA a  0 PWL({pwl(sequence, 0, vdd)})
VB b  0 PWL({pwl(sequence, 1, vdd)})
VC ci 0 PWL({pwl(sequence, 2, vdd)})

{body}

.tran 1p {stop:.4e} 0 {max_step:g}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt {vectors}
.endc
.end
"""
    (folder / "deck.cir").write_text(deck)

# ------------------------------------------------------------------------------
# Run and log check
# ------------------------------------------------------------------------------

SPICEINIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
LOG_FAULTS = re.compile(r"error|warning|timestep too small|singular matrix|aborted|"
                        r"no such|not found|could not|cannot", re.IGNORECASE)


def run_ngspice(folder):
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "wave.txt").unlink(missing_ok=True)
    with open(folder / "run.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=environment,
                              stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text()
    faults = [line for line in text.splitlines() if LOG_FAULTS.search(line)]
    if code != 0 or faults:
        raise RuntimeError(f"{folder}/run.log: exit {code}: " + "; ".join(faults[:5]))

# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def read_waves(folder, stop, expected_probes):
    path = folder / "wave.txt"
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    expected = ["time"] + list(expected_probes.values())
    if [name.lower() for name in header] != [name.lower() for name in expected]:
        raise RuntimeError(f"{path}: unexpected columns {header}")
    columns = list(zip(*[[float(value) for value in row] for row in rows]))
    time = list(columns[0])
    if time[-1] < stop * (1 - 1e-6):
        raise RuntimeError(f"{path}: run ended at {time[-1]:.3e} s, before {stop:.3e} s")
    return time, {name: list(columns[i + 1]) for i, name in enumerate(expected_probes)}


def index_at(time, moment):
    low, high = 0, len(time) - 1
    while low < high:
        middle = (low + high) // 2
        if time[middle] < moment:
            low = middle + 1
        else:
            high = middle
    return low


def value_at(time, wave, moment):
    i = max(1, index_at(time, moment))
    t0, t1 = time[i - 1], time[i]
    return wave[i - 1] + (wave[i] - wave[i - 1]) * (moment - t0) / (t1 - t0)


def settle_time(time, wave, start, stop, edge, rail, band):
    # time after the edge at which the node last enters the band around its rail
    first, last = index_at(time, start), index_at(time, stop)
    outside = [i for i in range(first, last + 1) if abs(wave[i] - rail) > band]
    if not outside:
        return 0.0
    j = outside[-1]
    if j >= last:
        return math.inf
    d0, d1 = abs(wave[j] - rail) - band, abs(wave[j + 1] - rail) - band
    crossing = time[j] + (time[j + 1] - time[j]) * d0 / (d0 - d1)
    return max(0.0, crossing - edge)


def last_crossing(time, wave, start, stop, edge, level):
    first, last = index_at(time, start), index_at(time, stop)
    for i in range(last, first, -1):
        if (wave[i - 1] - level) * (wave[i] - level) <= 0 and wave[i - 1] != wave[i]:
            moment = time[i - 1] + (time[i] - time[i - 1]) * (level - wave[i - 1]) / (wave[i] - wave[i - 1])
            return moment - edge
    return math.inf

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def logic(cell, state):
    a, b, ci = bits(state)
    xor = a ^ b
    carry = (a & b) | (ci & xor)
    core = {"core_xor": xor, "core_xnor": 1 - xor}
    if cell in ("daxel_fa_1", "daxel_fa_2"):
        return dict(core, co_n=1 - carry, s_n=1 - (xor ^ ci), CO=carry, S=xor ^ ci)
    if cell == "daxel_xorxnor2_1":
        return dict(core, X=xor, XN=1 - xor)
    if cell == "daxel_ha_1":
        return dict(core, co_n=1 - (a & b), CO=a & b, S=xor)
    if cell == "daxel_maj3_1":
        return dict(core, co_n=1 - carry, CO=carry)
    raise ValueError(f"no logic for {cell}")


# s_n hangs on Mfn or Mfp in these states
HOLDER_STATES = (0b001, 0b110)
HOLDER_NODE = {"daxel_fa_1": "s_n", "daxel_fa_2": "s_n"}


def label(cell, before, state):
    if BENCH[cell][1] == 2:
        return f"{before >> 1:02b}>{state >> 1:02b}"
    return f"{before:03b}>{state:03b}"


def measure(cells, time, waves, sequence, vdd):
    band = SETTLE_BAND * vdd
    figures = {}

    for cell in cells:
        tag, inputs, outputs, _ = BENCH[cell]
        flip, flip_at = 0.0, "-"
        delay = {pin: 0.0 for pin in outputs}
        levels = {node: {0: [], 1: []} for node in logic(cell, 0)}
        errors = []

        for k in range(1, len(sequence)):
            before, state = sequence[k - 1], sequence[k]
            edge = k * PERIOD
            start, stop = edge - RAMP / 2, edge + PERIOD - RAMP / 2
            expected = logic(cell, state)
            previous = logic(cell, before)

            # truth table and levels
            for node, value in expected.items():
                level = value_at(time, waves[f"{tag}.{node}"], edge + READ_DELAY)
                levels[node][value].append(level)
                if (level > vdd / 2) != bool(value):
                    errors.append(f"{tag}.{node}={level:.3f} V in {state:03b} from {before:03b}")

            # two-input cells skip the transitions that change CI alone
            if inputs == 2 and bits(before)[:2] == bits(state)[:2]:
                continue

            # flip
            nodes = ["core_xor", "core_xnor"]
            if cell in HOLDER_NODE and state in HOLDER_STATES:
                nodes.append(HOLDER_NODE[cell])
            worst = max(settle_time(time, waves[f"{tag}.{node}"], start, stop, edge,
                                    expected[node] * vdd, band) for node in nodes)
            if worst > flip:
                flip, flip_at = worst, label(cell, before, state)

            # output delay
            for pin in outputs:
                if expected[pin] != previous[pin]:
                    delay[pin] = max(delay[pin], last_crossing(time, waves[f"{tag}.{pin}"],
                                                               start, stop, edge, vdd / 2))

        swing = min(100.0 * (min(group[1]) - max(group[0])) / vdd for group in levels.values())
        figures[cell] = {
            "flip_ps": flip * 1e12, "flip_at": flip_at, "swing_pct": swing,
            "delay_ps": {pin: value * 1e12 for pin, value in delay.items()},
            "errors": errors,
        }
    return figures

# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

def folder_of(group, name):
    return BUILD / name if group == "pair" else BUILD / group / name


def simulate(job):
    group, name, corner, max_step = job
    cells = GROUPS[group]
    sequence = state_sequence()
    folder = folder_of(group, name) / corner
    folder.mkdir(parents=True, exist_ok=True)
    source = CELLS if name == "cells" else folder_of(group, name)
    includes = [source / f"{cell}.spice" for cell in cells]
    write_deck(folder, name, cells, includes, corner, sequence, max_step)
    run_ngspice(folder)
    time, waves = read_waves(folder, len(sequence) * PERIOD, probes(cells))
    return group, name, corner, measure(cells, time, waves, sequence, CORNERS[corner][1])


def faults(figures):
    found = []
    for corner, by_cell in figures.items():
        for cell, figure in by_cell.items():
            found += [f"{corner}: {cell}: {error}" for error in figure["errors"]]
            if figure["swing_pct"] < SWING_LIMIT_PCT:
                found.append(f"{corner}: {cell}: swing {figure['swing_pct']:.1f}% "
                             f"below {SWING_LIMIT_PCT}%")
            if math.isinf(figure["flip_ps"]):
                found.append(f"{corner}: {cell}: a core node did not settle within the state")
            if any(math.isinf(delay) for delay in figure["delay_ps"].values()):
                found.append(f"{corner}: {cell}: an output did not cross 50% within the state")
    return found


def worst_flip(figures):
    return max(figure["flip_ps"] for corner in FLIP_CORNERS for figure in figures[corner].values())


def worst_delay(figures):
    return max(delay for corner in FLIP_CORNERS for figure in figures[corner].values()
               for delay in figure["delay_ps"].values())


def selection_key(group, name, widths, figures):
    width = total_width(GROUPS[group][0], widths)
    if group == "pair":
        return (round(worst_flip(figures), 1), width, name)
    return (max(round(worst_flip(figures), 1), FLIP_CEILING_PS), round(worst_delay(figures), 1),
            width, name)

# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

HEADER = {"pair": (f"{'name':<6} {'corner':<16} {'w_fa':>6} {'w_xx':>6} "
                   f"{'flip_fa':>7} {'at':>8} {'flip_xx':>7} {'at':>8} "
                   f"{'sw_fa':>6} {'sw_xx':>6} {'d_CO':>6} {'d_S':>6} {'d_X':>6} {'d_XN':>6}")}
for group in CELL_COLUMNS:
    HEADER[group] = (f"{'name':<6} {'corner':<16} {'width':>6} {'flip':>7} {'at':>8} {'swing':>6} "
                     + " ".join(f"{'d_' + pin:>6}" for pin in BENCH[group][2]))


def format_row(group, name, corner, widths, figures):
    if group == "pair":
        fa, xx = figures["daxel_fa_1"], figures["daxel_xorxnor2_1"]
        return (f"{name:<6} {corner:<16} "
                f"{total_width('daxel_fa_1', widths):6.2f} "
                f"{total_width('daxel_xorxnor2_1', widths):6.2f} "
                f"{fa['flip_ps']:7.1f} {fa['flip_at']:>8} "
                f"{xx['flip_ps']:7.1f} {xx['flip_at']:>8} "
                f"{fa['swing_pct']:6.1f} {xx['swing_pct']:6.1f} "
                f"{fa['delay_ps']['CO']:6.1f} {fa['delay_ps']['S']:6.1f} "
                f"{xx['delay_ps']['X']:6.1f} {xx['delay_ps']['XN']:6.1f}")
    figure = figures[group]
    return (f"{name:<6} {corner:<16} {total_width(group, widths):6.2f} "
            f"{figure['flip_ps']:7.1f} {figure['flip_at']:>8} {figure['swing_pct']:6.1f} "
            + " ".join(f"{figure['delay_ps'][pin]:6.1f}" for pin in BENCH[group][2]))


def record_lines(group, all_widths, results):
    columns = COLUMNS if group == "pair" else FIXED_ROLES + CELL_COLUMNS[group]
    lines = [f"# {group}", HEADER[group]]
    for name, figures in results.items():
        lines += [format_row(group, name, corner, all_widths[name], by_cell)
                  for corner, by_cell in figures.items()]
    lines.append("")
    lines.append(f"{'name':<6} " + " ".join(f"{role:>6}" for role in columns)
                 + "  worst_flip  worst_delay  faults")
    for name, widths in all_widths.items():
        lines.append(f"{name:<6} " + " ".join(f"{widths[role]:6.2f}" for role in columns)
                     + f"  {worst_flip(results[name]):10.1f}  {worst_delay(results[name]):11.1f}"
                     + f"  {len(faults(results[name]))}")
        lines += [f"#   {fault}" for fault in faults(results[name])]
    lines.append("")
    return lines

# ------------------------------------------------------------------------------
# Committed widths
# ------------------------------------------------------------------------------

def committed_widths():
    committed = {"pair": {}}
    for cell in GROUPS["pair"]:
        for role, width in cell_roles(cell).items():
            if committed["pair"].setdefault(role, width) != width:
                raise ValueError(f"{cell}: role {role} differs between the cells")
    if set(committed["pair"]) != set(COLUMNS):
        raise ValueError(f"pair: roles found {sorted(committed['pair'])}")
    check_widths(committed["pair"], "pair")

    fixed = {role: committed["pair"][role] for role in FIXED_ROLES}
    for group in CELL_COLUMNS:
        roles = cell_roles(group)
        if set(roles) != set(FIXED_ROLES + CELL_COLUMNS[group]):
            raise ValueError(f"{group}: roles found {sorted(roles)}")
        for role in FIXED_ROLES:
            if roles[role] != fixed[role]:
                raise ValueError(f"{group}: {role} is {roles[role]} um, "
                                 f"daxel_fa_1 has {fixed[role]} um")
        check_widths(roles, group)
        committed[group] = roles
    return committed, fixed

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m daxel.sizing")
    parser.add_argument("--schematics-only", action="store_true",
                        help="simulate the committed schematics only")
    parser.add_argument("--candidates", nargs="+", metavar="NAME",
                        help="simulate these sweep candidates only")
    parser.add_argument("--groups", nargs="+", metavar="GROUP", choices=list(GROUPS),
                        help="sweep these groups only (default all)")
    parser.add_argument("--max-step", type=float, default=MAX_STEP,
                        help=f"transient maximum step in s (default {MAX_STEP})")
    args = parser.parse_args(argv)

    if not SPICEINIT.is_file():
        sys.exit(f"missing {SPICEINIT} (is PDK_ROOT set?)")
    if shutil.which("ngspice") is None:
        sys.exit("ngspice not found on PATH")

    try:
        committed, fixed = committed_widths()
    except ValueError as error:
        sys.exit(f"cells: {error}")

    # candidate schematics
    groups = args.groups or list(GROUPS)
    sweeps = {group: {} if args.schematics_only else candidates(group, fixed) for group in groups}
    if args.candidates:
        known = {name for sweep in sweeps.values() for name in sweep}
        unknown = set(args.candidates) - known
        if unknown:
            sys.exit(f"unknown candidates: {' '.join(sorted(unknown))}")
        sweeps = {group: {name: widths for name, widths in sweep.items() if name in args.candidates}
                  for group, sweep in sweeps.items()}
        groups = [group for group in groups if sweeps[group]]
    for group in groups:
        for name, widths in sweeps[group].items():
            check_widths(widths, name)
            folder_of(group, name).mkdir(parents=True, exist_ok=True)
            for cell in GROUPS[group]:
                (folder_of(group, name) / f"{cell}.spice").write_text(resized_cell(cell, widths))

    # simulation
    jobs = [(group, name, corner, args.max_step)
            for group in groups for name in list(sweeps[group]) + ["cells"] for corner in CORNERS]
    all_widths = {group: dict(sweeps[group], cells=committed[group]) for group in groups}
    results = {group: {} for group in groups}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for group, name, corner, figures in pool.map(simulate, jobs):
            results[group].setdefault(name, {})[corner] = figures
            print(f"{group:<12} " + format_row(group, name, corner, all_widths[group][name],
                                               figures), flush=True)

    # record
    lines = ["# generated by daxel/sizing.py", f"# max step {args.max_step:g} s", ""]
    for group in groups:
        lines += record_lines(group, all_widths[group], results[group])
    stem = "candidates" if args.candidates else "cells" if args.schematics_only else "sweep"
    if args.groups:
        stem += "-" + "-".join(groups)
    record = BUILD / f"{stem}.txt"
    record.write_text("\n".join(lines))
    print(f"record: {record}")

    # selection
    status = 0
    for group in groups:
        sweep, figures = sweeps[group], results[group]
        if sweep:
            clean = [name for name in sweep if not faults(figures[name])]
            if not clean:
                print(f"{group}: no candidate is free of faults")
                status = 1
            else:
                best = min(clean, key=lambda name: selection_key(group, name, sweep[name],
                                                                 figures[name]))
                print(f"{group}: selected {best}: worst flip {worst_flip(figures[best]):.1f} ps, "
                      f"worst delay {worst_delay(figures[best]):.1f} ps at -40 C")
                if not args.candidates and sweep[best] != committed[group]:
                    print(f"{group}: cells/ widths differ from {best}")
                    status = 1

        worst = worst_flip(figures["cells"])
        verdict = "within" if worst <= FLIP_AIM_PS else "above"
        print(f"{group}: cells: worst flip {worst:.1f} ps at -40 C, "
              f"{verdict} the {FLIP_AIM_PS:.0f} ps aim")
        for fault in faults(figures["cells"]):
            print(f"{group}: cells: {fault}")
        if faults(figures["cells"]):
            status = 1
    print("cells: FAIL" if status else "cells: PASS")
    return status


if __name__ == "__main__":
    sys.exit(main())
