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

DEVICE_COUNT = {"daxel_fa_1": 28, "daxel_xorxnor2_1": 18}
CELL_NAMES = tuple(DEVICE_COUNT)

# ------------------------------------------------------------------------------
# Candidates (um)
# ------------------------------------------------------------------------------

COLUMNS = ("inv_n", "inv_p", "core_n", "core_p", "mfn", "mfp", "pass_n", "pass_p", "out_n", "out_p")

# Stage a bounds the space, b trades Mfp against the loads, c takes the loads to
# the minimum, d and e move one role at a time around the best point.
SWEEP = {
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


def candidates():
    return {name: dict(zip(COLUMNS, row)) for name, row in SWEEP.items()}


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
        if not match or match.group(1) not in ROLE_OF or match.group(1) in widths:
            raise ValueError(f"{path}: unparsed or repeated line: {line}")
        if ROLE_OF[match.group(1)][-1] != match.group(3):
            raise ValueError(f"{path}: wrong device type: {line}")
        widths[match.group(1)] = float(match.group(4))
    if len(widths) != DEVICE_COUNT[cell]:
        raise ValueError(f"{path}: {len(widths)} devices, expected {DEVICE_COUNT[cell]}")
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
            line = f"{match.group(1)}{match.group(2)}{width:.3f}u{match.group(5)}"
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


def write_deck(folder, title, includes, corner, sequence, max_step):
    section, vdd, temperature = CORNERS[corner]
    stop = len(sequence) * PERIOD
    include_lines = "\n".join(f".include {path}" for path in includes)
    probes = " ".join(PROBES.values())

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

Xfa a b ci co s vdd vss daxel_fa_1
Xxx a b x xn vdd vss daxel_xorxnor2_1
CCO co 0 {LOAD}
CS  s  0 {LOAD}
CX  x  0 {LOAD}
CXN xn 0 {LOAD}

.tran 1p {stop:.4e} 0 {max_step:g}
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


# s_n hangs on Mfn or Mfp in these states
HOLDER_STATES = (0b001, 0b110)
OUTPUTS = {"fa": ("fa.CO", "fa.S"), "xx": ("xx.X", "xx.XN")}


def measure(time, waves, sequence, vdd):
    band = SETTLE_BAND * vdd
    flip = {"fa": (0.0, "-"), "xx": (0.0, "-")}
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
                label = f"{before:03b}>{state:03b}" if cell == "fa" else f"{before >> 1:02b}>{state >> 1:02b}"
                flip[cell] = (worst, label)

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
    name, corner, max_step = job
    sequence = state_sequence()
    folder = BUILD / name / corner
    folder.mkdir(parents=True, exist_ok=True)
    source = CELLS if name == "cells" else BUILD / name
    includes = [source / f"{cell}.spice" for cell in CELL_NAMES]
    write_deck(folder, name, includes, corner, sequence, max_step)
    run_ngspice(folder)
    time, waves = read_waves(folder, len(sequence) * PERIOD)
    return name, corner, measure(time, waves, sequence, CORNERS[corner][1])


def faults(figures):
    found = []
    for corner, figure in figures.items():
        found += [f"{corner}: {error}" for error in figure["errors"]]
        swing = min(figure["swing_fa_pct"], figure["swing_xx_pct"])
        if swing < SWING_LIMIT_PCT:
            found.append(f"{corner}: swing {swing:.1f}% below {SWING_LIMIT_PCT}%")
        flips = (figure["flip_fa_ps"], figure["flip_xx_ps"])
        if any(math.isinf(flip) for flip in flips):
            found.append(f"{corner}: a core node did not settle within the state")
        if any(math.isinf(delay) for delay in figure["delay_ps"].values()):
            found.append(f"{corner}: an output did not cross 50% within the state")
    return found


def worst_flip(figures):
    return max(max(figures[corner]["flip_fa_ps"], figures[corner]["flip_xx_ps"])
               for corner in FLIP_CORNERS)


def format_row(name, corner, widths, figure):
    delays = figure["delay_ps"]
    return (f"{name:<6} {corner:<16} "
            f"{total_width('daxel_fa_1', widths):6.2f} {total_width('daxel_xorxnor2_1', widths):6.2f} "
            f"{figure['flip_fa_ps']:7.1f} {figure['flip_fa_at']:>8} "
            f"{figure['flip_xx_ps']:7.1f} {figure['flip_xx_at']:>8} "
            f"{figure['swing_fa_pct']:6.1f} {figure['swing_xx_pct']:6.1f} "
            f"{delays['fa.CO']:6.1f} {delays['fa.S']:6.1f} "
            f"{delays['xx.X']:6.1f} {delays['xx.XN']:6.1f}")


HEADER = (f"{'name':<6} {'corner':<16} {'w_fa':>6} {'w_xx':>6} "
          f"{'flip_fa':>7} {'at':>8} {'flip_xx':>7} {'at':>8} "
          f"{'sw_fa':>6} {'sw_xx':>6} {'d_CO':>6} {'d_S':>6} {'d_X':>6} {'d_XN':>6}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m daxel.sizing")
    parser.add_argument("--schematics-only", action="store_true",
                        help="simulate the committed schematics only")
    parser.add_argument("--candidates", nargs="+", metavar="NAME",
                        help="simulate these sweep candidates only")
    parser.add_argument("--max-step", type=float, default=MAX_STEP,
                        help=f"transient maximum step in s (default {MAX_STEP})")
    args = parser.parse_args(argv)

    if not SPICEINIT.is_file():
        sys.exit(f"missing {SPICEINIT} (is PDK_ROOT set?)")
    if shutil.which("ngspice") is None:
        sys.exit("ngspice not found on PATH")

    # committed widths
    committed = {}
    for cell in CELL_NAMES:
        for role, width in cell_roles(cell).items():
            if committed.setdefault(role, width) != width:
                sys.exit(f"{cell}: role {role} differs between the cells")
    if set(committed) != set(COLUMNS):
        sys.exit(f"cells: roles found {sorted(committed)}")
    check_widths(committed, "cells")

    # candidate schematics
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

    # simulation
    jobs = [(name, corner, args.max_step) for name in list(sweep) + ["cells"] for corner in CORNERS]
    all_widths = dict(sweep, cells=committed)
    results = {}
    print(HEADER, flush=True)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for name, corner, figure in pool.map(simulate, jobs):
            results.setdefault(name, {})[corner] = figure
            print(format_row(name, corner, all_widths[name], figure), flush=True)

    # record
    lines = ["# generated by daxel/sizing.py", f"# max step {args.max_step:g} s", HEADER]
    for name, figures in results.items():
        lines += [format_row(name, corner, all_widths[name], figure) for corner, figure in figures.items()]
    lines.append("")
    lines.append(f"{'name':<6} " + " ".join(f"{role:>6}" for role in COLUMNS) + "  worst_flip  faults")
    for name, widths in all_widths.items():
        lines.append(f"{name:<6} " + " ".join(f"{widths[role]:6.2f}" for role in COLUMNS)
                     + f"  {worst_flip(results[name]):10.1f}  {len(faults(results[name]))}")
        lines += [f"#   {fault}" for fault in faults(results[name])]
    record = BUILD / ("candidates.txt" if args.candidates else "sweep.txt" if sweep else "cells.txt")
    record.write_text("\n".join(lines) + "\n")
    print(f"record: {record}")

    # selection
    status = 0
    if sweep:
        clean = [name for name in sweep if not faults(results[name])]
        if not clean:
            print("no candidate is free of faults")
            return 1
        best = min(clean, key=lambda name: (round(worst_flip(results[name]), 1),
                                            total_width("daxel_fa_1", sweep[name]), name))
        print(f"selected {best}: worst flip {worst_flip(results[best]):.1f} ps at -40 C")
        if not args.candidates and sweep[best] != committed:
            print(f"cells/ widths differ from {best}")
            status = 1

    worst = worst_flip(results["cells"])
    verdict = "within" if worst <= FLIP_AIM_PS else "above"
    print(f"cells: worst flip {worst:.1f} ps at -40 C, {verdict} the {FLIP_AIM_PS:.0f} ps aim")
    for fault in faults(results["cells"]):
        print(f"cells: {fault}")
    if faults(results["cells"]):
        status = 1
    print("cells: FAIL" if status else "cells: PASS")
    return status


if __name__ == "__main__":
    sys.exit(main())
