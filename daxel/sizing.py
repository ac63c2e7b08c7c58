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

FLIP_TARGET_PS   = 250.0
SWING_TARGET_PCT = 95.0
SWING_LIMIT_PCT  = 90.0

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

MIN_WIDTH = 0.30
MAX_WIDTH = {
    "inv_n": 0.60, "inv_p": 0.80, "core_n": 0.60, "core_p": 0.80,
    "mfn":   0.60, "mfp":   0.80, "pass_n": 0.60, "pass_p": 0.80,
    "out_n": 0.74, "out_p": 1.12,
}

CELL_NAMES = ("daxel_fa_1", "daxel_xorxnor2_1")

# ------------------------------------------------------------------------------
# Candidates
# ------------------------------------------------------------------------------

BASE = {
    "inv_n":  0.40, "inv_p":  0.60,
    "core_n": 0.40, "core_p": 0.60,
    "mfn":    0.30, "mfp":    0.50,
    "pass_n": 0.40, "pass_p": 0.60,
    "out_n":  0.50, "out_p":  0.75,
}

# name: changes against BASE
SWEEP = {
    "s00": {},
    "max": {"inv_n": 0.60, "inv_p": 0.80, "core_n": 0.60, "core_p": 0.80, "mfn": 0.60,
            "mfp": 0.80, "pass_n": 0.60, "pass_p": 0.80, "out_n": 0.74, "out_p": 1.12},
    "x1": {"inv_n": 0.60, "inv_p": 0.80, "core_n": 0.60, "core_p": 0.80},
    "x2": {"inv_n": 0.60, "inv_p": 0.80, "core_n": 0.60, "core_p": 0.80, "mfn": 0.50, "mfp": 0.80},
    "x3": {"inv_n": 0.60, "inv_p": 0.80, "core_n": 0.60, "core_p": 0.80, "pass_n": 0.30, "pass_p": 0.40,
           "out_n": 0.30, "out_p": 0.45},
    "y1": {"inv_n": 0.60, "inv_p": 0.80, "core_n": 0.60, "core_p": 0.80, "pass_n": 0.30, "pass_p": 0.40,
           "out_n": 0.30, "out_p": 0.45, "mfp": 0.30},
    "y2": {"inv_n": 0.60, "inv_p": 0.80, "core_n": 0.60, "core_p": 0.80, "pass_n": 0.30, "pass_p": 0.40,
           "out_n": 0.30, "out_p": 0.45, "mfp": 0.40},
    "y3": {"inv_n": 0.60, "inv_p": 0.80, "core_n": 0.60, "core_p": 0.80, "pass_n": 0.30, "pass_p": 0.30,
           "out_n": 0.30, "out_p": 0.45, "mfp": 0.30},
    "y4": {"inv_n": 0.60, "inv_p": 0.80, "core_n": 0.40, "core_p": 0.60, "pass_n": 0.30, "pass_p": 0.40,
           "out_n": 0.30, "out_p": 0.45, "mfp": 0.30},
    "y5": {"inv_n": 0.60, "inv_p": 0.80, "core_n": 0.60, "core_p": 0.80, "pass_n": 0.30, "pass_p": 0.40,
           "out_n": 0.30, "out_p": 0.30, "mfp": 0.30},
    "z1": {"inv_n": 0.60, "inv_p": 0.80, "core_n": 0.60, "core_p": 0.80, "pass_n": 0.30, "pass_p": 0.30,
           "out_n": 0.30, "out_p": 0.30, "mfp": 0.50},
    "z2": {"inv_n": 0.60, "inv_p": 0.80, "core_n": 0.60, "core_p": 0.80, "pass_n": 0.30, "pass_p": 0.30,
           "out_n": 0.30, "out_p": 0.30, "mfp": 0.60},
    "z3": {"inv_n": 0.60, "inv_p": 0.80, "core_n": 0.60, "core_p": 0.80, "pass_n": 0.30, "pass_p": 0.50,
           "out_n": 0.30, "out_p": 0.30, "mfp": 0.50},
    "z4": {"inv_n": 0.60, "inv_p": 0.80, "core_n": 0.50, "core_p": 0.80, "pass_n": 0.30, "pass_p": 0.30,
           "out_n": 0.30, "out_p": 0.30, "mfp": 0.50},
    "z5": {"inv_n": 0.60, "inv_p": 0.80, "core_n": 0.60, "core_p": 0.80, "pass_n": 0.30, "pass_p": 0.30,
           "out_n": 0.30, "out_p": 0.45, "mfp": 0.50},
    "z6": {"inv_n": 0.60, "inv_p": 0.80, "core_n": 0.60, "core_p": 0.80, "pass_n": 0.30, "pass_p": 0.30,
           "out_n": 0.30, "out_p": 0.30, "mfp": 0.45},
    "w1": {"inv_n": 0.60, "inv_p": 0.80, "core_n": 0.40, "core_p": 0.80, "pass_n": 0.30, "pass_p": 0.30, "out_n": 0.30, "out_p": 0.30, "mfp": 0.50},
    "w2": {"inv_n": 0.60, "inv_p": 0.80, "core_n": 0.30, "core_p": 0.80, "pass_n": 0.30, "pass_p": 0.30, "out_n": 0.30, "out_p": 0.30, "mfp": 0.50},
    "w3": {"inv_n": 0.60, "inv_p": 0.80, "core_n": 0.50, "core_p": 0.70, "pass_n": 0.30, "pass_p": 0.30, "out_n": 0.30, "out_p": 0.30, "mfp": 0.50},
    "w4": {"inv_n": 0.45, "inv_p": 0.80, "core_n": 0.50, "core_p": 0.80, "pass_n": 0.30, "pass_p": 0.30, "out_n": 0.30, "out_p": 0.30, "mfp": 0.50},
    "w5": {"inv_n": 0.60, "inv_p": 0.80, "core_n": 0.50, "core_p": 0.80, "pass_n": 0.30, "pass_p": 0.30, "out_n": 0.30, "out_p": 0.30, "mfp": 0.55},
    "v1": {"inv_n": 0.60, "inv_p": 0.80, "core_n": 0.40, "core_p": 0.80, "pass_n": 0.30, "pass_p": 0.30, "out_n": 0.30, "out_p": 0.30, "mfp": 0.45},
    "v2": {"inv_n": 0.60, "inv_p": 0.80, "core_n": 0.40, "core_p": 0.80, "pass_n": 0.30, "pass_p": 0.30, "out_n": 0.30, "out_p": 0.45, "mfp": 0.50},
    "v3": {"inv_n": 0.60, "inv_p": 0.80, "core_n": 0.40, "core_p": 0.80, "pass_n": 0.30, "pass_p": 0.30, "out_n": 0.40, "out_p": 0.60, "mfp": 0.50},
    "v4": {"inv_n": 0.50, "inv_p": 0.80, "core_n": 0.40, "core_p": 0.80, "pass_n": 0.30, "pass_p": 0.30, "out_n": 0.30, "out_p": 0.30, "mfp": 0.50},
}


def candidates():
    result = {}
    for name, changes in SWEEP.items():
        widths = dict(BASE)
        widths.update(changes)
        result[name] = widths
    return result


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

DEVICE = re.compile(r"^(X\w+)(\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_[np]mos\s+w=)([0-9.]+)u(\s.*)$")


def read_cell(cell):
    path = CELLS / f"{cell}.spice"
    lines = path.read_text().splitlines()
    widths = {}
    for line in lines:
        if not line.startswith("X"):
            continue
        match = DEVICE.match(line)
        if not match or match.group(1) not in ROLE_OF:
            raise ValueError(f"{path}: unparsed device line: {line}")
        widths[match.group(1)] = float(match.group(3))
    return lines, widths


def cell_roles(cell):
    _, widths = read_cell(cell)
    roles = {}
    for device, width in widths.items():
        role = ROLE_OF[device]
        if roles.setdefault(role, width) != width:
            raise ValueError(f"{cell}: role {role} has more than one width")
    return roles


def resized_cell(cell, widths):
    lines, _ = read_cell(cell)
    out = []
    for line in lines:
        match = DEVICE.match(line)
        if match:
            width = widths[ROLE_OF[match.group(1)]]
            line = f"{match.group(1)}{match.group(2)}{width:.3f}u{match.group(4)}"
        out.append(line)
    out[0] = f"* generated by daxel/sizing.py from cells/{cell}.spice"
    return "\n".join(out) + "\n"


def total_width(cell, widths):
    _, devices = read_cell(cell)
    return sum(widths[ROLE_OF[device]] for device in devices)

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
    assert len(pairs) == count * (count - 1) == len(circuit) - 1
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

PROBES = {
    "a":             "v(a)",
    "b":             "v(b)",
    "ci":            "v(ci)",
    "fa.a_n":        "v(xfa.a_n)",
    "fa.b_n":        "v(xfa.b_n)",
    "fa.ci_n":       "v(xfa.ci_n)",
    "fa.core_xor":   "v(xfa.core_xor)",
    "fa.core_xnor":  "v(xfa.core_xnor)",
    "fa.co_n":       "v(xfa.co_n)",
    "fa.s_n":        "v(xfa.s_n)",
    "fa.CO":         "v(co)",
    "fa.S":          "v(s)",
    "xx.core_xor":   "v(xxx.core_xor)",
    "xx.core_xnor":  "v(xxx.core_xnor)",
    "xx.X":          "v(x)",
    "xx.XN":         "v(xn)",
}


def write_deck(folder, title, includes, corner, sequence):
    section, vdd, temperature = CORNERS[corner]
    stop = len(sequence) * PERIOD
    include_lines = "\n".join(f".include {path}" for path in includes)
    probes = " ".join(PROBES.values())
    deck = f"""* generated by daxel/sizing.py: {title}, {corner}
.lib cornerMOSlv.lib {section}
{include_lines}
.temp {temperature}

VDD vdd 0 {vdd}
VSS vss 0 0
VA a  0 PWL({pwl(sequence, 0, vdd)})
VB b  0 PWL({pwl(sequence, 1, vdd)})
VC ci 0 PWL({pwl(sequence, 2, vdd)})

Xfa a b ci co s vdd vss daxel_fa_1
Xxx a b x xn vdd vss daxel_xorxnor2_1
CCO co 0 {LOAD}
CS  s  0 {LOAD}
CX  x  0 {LOAD}
CXN xn 0 {LOAD}

.tran 1p {stop:.4e} 0 {MAX_STEP}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt {probes}
.endc
.end
"""
    (folder / "deck.cir").write_text(deck)

# ------------------------------------------------------------------------------
# Run and log check
# ------------------------------------------------------------------------------

SPICEINIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
LOG_FAULTS = re.compile(r"error|timestep too small|singular matrix|aborted|"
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

def read_waves(folder, stop):
    path = folder / "wave.txt"
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    expected = ["time"] + list(PROBES.values())
    if [name.lower() for name in header] != [name.lower() for name in expected]:
        raise RuntimeError(f"{path}: unexpected columns {header}")
    columns = list(zip(*[[float(value) for value in row] for row in rows]))
    time = list(columns[0])
    if time[-1] < stop * (1 - 1e-6):
        raise RuntimeError(f"{path}: run ended at {time[-1]:.3e} s, before {stop:.3e} s")
    return time, {name: list(columns[i + 1]) for i, name in enumerate(PROBES)}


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

def logic(state):
    a, b, ci = bits(state)
    xor = a ^ b
    return {
        "fa.core_xor": xor, "fa.core_xnor": 1 - xor,
        "fa.co_n": 1 - ((a & b) | (ci & xor)), "fa.s_n": 1 - (xor ^ ci),
        "fa.CO": (a & b) | (ci & xor), "fa.S": xor ^ ci,
        "xx.core_xor": xor, "xx.core_xnor": 1 - xor,
        "xx.X": xor, "xx.XN": 1 - xor,
    }


HOLDER_STATES = (0b001, 0b110)
OUTPUTS = {"fa": ("fa.CO", "fa.S"), "xx": ("xx.X", "xx.XN")}


def measure(time, waves, sequence, vdd):
    band = SETTLE_BAND * vdd
    flip = {"fa": (0.0, None), "xx": (0.0, None)}
    delay = {name: 0.0 for names in OUTPUTS.values() for name in names}
    levels = {name: {0: [], 1: []} for name in logic(0)}
    errors = []

    for k in range(1, len(sequence)):
        before, state = sequence[k - 1], sequence[k]
        edge = k * PERIOD
        start, stop = edge - RAMP / 2, edge + PERIOD - RAMP / 2
        expected = logic(state)
        previous = logic(before)

        # truth table and levels
        for name, value in expected.items():
            level = value_at(time, waves[name], edge + READ_DELAY)
            levels[name][value].append(level)
            if (level > vdd / 2) != bool(value):
                errors.append(f"{name}={level:.3f} V in {state:03b} from {before:03b}")

        # flip
        for cell in ("fa", "xx"):
            if cell == "xx" and bits(before)[:2] == bits(state)[:2]:
                continue
            nodes = [f"{cell}.core_xor", f"{cell}.core_xnor"]
            if cell == "fa" and state in HOLDER_STATES:
                nodes.append("fa.s_n")
            worst = max(settle_time(time, waves[node], start, stop, edge,
                                    expected[node] * vdd, band) for node in nodes)
            if worst > flip[cell][0]:
                flip[cell] = (worst, f"{before:03b}>{state:03b}")

        # output delay
        for name in delay:
            if expected[name] != previous[name]:
                delay[name] = max(delay[name], last_crossing(time, waves[name], start, stop,
                                                             edge, vdd / 2))

    swing = {}
    for name, groups in levels.items():
        swing[name] = 100.0 * (min(groups[1]) - max(groups[0])) / vdd
    return {
        "flip_fa_ps": flip["fa"][0] * 1e12, "flip_fa_at": flip["fa"][1],
        "flip_xx_ps": flip["xx"][0] * 1e12, "flip_xx_at": flip["xx"][1],
        "swing_fa_pct": min(value for name, value in swing.items() if name.startswith("fa.")),
        "swing_xx_pct": min(value for name, value in swing.items() if name.startswith("xx.")),
        "delay_ps": {name: value * 1e12 for name, value in delay.items()},
        "errors": errors,
    }

# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

def simulate(job):
    name, widths, corner = job
    sequence = state_sequence()
    folder = BUILD / name / corner
    folder.mkdir(parents=True, exist_ok=True)
    if widths is None:
        includes = [CELLS / f"{cell}.spice" for cell in CELL_NAMES]
    else:
        includes = []
        for cell in CELL_NAMES:
            path = BUILD / name / f"{cell}.spice"
            includes.append(path)
    write_deck(folder, name, includes, corner, sequence)
    run_ngspice(folder)
    time, waves = read_waves(folder, len(sequence) * PERIOD)
    return name, corner, measure(time, waves, sequence, CORNERS[corner][1])


def passes(figures):
    for corner, figure in figures.items():
        if figure["errors"]:
            return False
        if min(figure["swing_fa_pct"], figure["swing_xx_pct"]) < SWING_TARGET_PCT:
            return False
        if corner in FLIP_CORNERS and max(figure["flip_fa_ps"], figure["flip_xx_ps"]) > FLIP_TARGET_PS:
            return False
    return True


def format_row(name, corner, widths, figure):
    delays = figure["delay_ps"]
    return (f"{name:<10} {corner:<16} {total_width('daxel_fa_1', widths):7.2f} "
            f"{figure['flip_fa_ps']:7.1f} {figure['flip_fa_at']:>8} "
            f"{figure['flip_xx_ps']:7.1f} {figure['flip_xx_at']:>8} "
            f"{figure['swing_fa_pct']:6.1f} {figure['swing_xx_pct']:6.1f} "
            f"{delays['fa.CO']:6.1f} {delays['fa.S']:6.1f} "
            f"{delays['xx.X']:6.1f} {delays['xx.XN']:6.1f} "
            f"{len(figure['errors']):3d}")


HEADER = (f"{'candidate':<10} {'corner':<16} {'fa_w_um':>7} "
          f"{'flip_fa':>7} {'at':>8} {'flip_xx':>7} {'at':>8} "
          f"{'sw_fa':>6} {'sw_xx':>6} {'d_CO':>6} {'d_S':>6} {'d_X':>6} {'d_XN':>6} {'err':>3}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m daxel.sizing")
    parser.add_argument("--schematics-only", action="store_true",
                        help="simulate the committed schematics only")
    parser.add_argument("--candidates", nargs="+", metavar="NAME",
                        help="simulate these sweep candidates only")
    args = parser.parse_args(argv)

    if not SPICEINIT.is_file():
        sys.exit(f"missing {SPICEINIT} (is PDK_ROOT set?)")
    if shutil.which("ngspice") is None:
        sys.exit("ngspice not found on PATH")

    committed = {}
    for cell in CELL_NAMES:
        for role, width in cell_roles(cell).items():
            if committed.setdefault(role, width) != width:
                sys.exit(f"{cell}: role {role} differs between the cells")
    check_widths(committed, "cells")

    sweep = {} if args.schematics_only else candidates()
    if args.candidates:
        unknown = set(args.candidates) - set(sweep)
        if unknown:
            sys.exit(f"unknown candidates: {' '.join(sorted(unknown))}")
        sweep = {name: sweep[name] for name in args.candidates}
    for name, widths in sweep.items():
        check_widths(widths, name)
        (BUILD / name).mkdir(parents=True, exist_ok=True)
        for cell in CELL_NAMES:
            (BUILD / name / f"{cell}.spice").write_text(resized_cell(cell, widths))

    jobs = [(name, widths, corner) for name, widths in sweep.items() for corner in CORNERS]
    jobs += [("cells", None, corner) for corner in CORNERS]
    all_widths = dict(sweep, cells=committed)

    results = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for name, corner, figure in pool.map(simulate, jobs):
            results.setdefault(name, {})[corner] = figure
            print(format_row(name, corner, all_widths[name], figure), flush=True)

    lines = ["# generated by daxel/sizing.py", HEADER]
    for name, figures in results.items():
        for corner, figure in figures.items():
            lines.append(format_row(name, corner, all_widths[name], figure))
            lines.extend(f"#   {error}" for error in figure["errors"])
    lines.append("")
    for name, widths in all_widths.items():
        lines.append(f"# {name:<10} " + " ".join(f"{role}={width:.3f}" for role, width in widths.items())
                     + f" pass={'yes' if passes(results[name]) else 'no'}")
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "sweep.txt").write_text("\n".join(lines) + "\n")

    print(HEADER)
    failed = [name for name in results if not passes(results[name])]
    if sweep:
        passing = [name for name in sweep if name not in failed]
        if passing:
            best = min(passing, key=lambda name: (total_width("daxel_fa_1", sweep[name]), name))
            print(f"smallest passing candidate: {best}")
            if sweep[best] != committed:
                print("cells/ widths differ from the smallest passing candidate")
                return 1
        else:
            print("no candidate passes")
    if "cells" in failed:
        print("cells: FAIL")
        return 1
    print("cells: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
