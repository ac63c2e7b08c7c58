# ------------------------------------------------------------------------------
# swing.py : node swing of the cells from the swing bench
# ------------------------------------------------------------------------------
import bisect
import csv
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# ------------------------------------------------------------------------------
# Stimulus and files
# ------------------------------------------------------------------------------
STATE_NS       = 2.5
RAMP_NS        = 0.05
READ_NS        = 2.0
END_NS         = 57 * STATE_NS
END_SLACK_NS   = 0.001
RAIL_TOLERANCE = 0.01            # of VDD, for an input at a read

DATA   = "waves.txt"
LOG    = "run.log"
LEVELS = "levels.csv"

# ------------------------------------------------------------------------------
# Logic functions of the input bits, in the order of Cell.inputs
# ------------------------------------------------------------------------------


def xor2(bits):
    return bits[0] ^ bits[1]


def xnor2(bits):
    return 1 - xor2(bits)


def and2(bits):
    return bits[0] & bits[1]


def nand2(bits):
    return 1 - and2(bits)


def xor3(bits):
    return bits[0] ^ bits[1] ^ bits[2]


def xnor3(bits):
    return 1 - xor3(bits)


def majority(bits):
    return int(bits[0] + bits[1] + bits[2] >= 2)


def minority(bits):
    return 1 - majority(bits)


# core nodes, from the first two inputs of every cell
CORE = {"core_xor": xor2, "core_xnor": xnor2}

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: dict
    passes: dict = field(default_factory=dict)

    @property
    def short(self):
        return self.name.removeprefix("daxel_")

    def nodes(self):
        """(group, node, data column, logic function) of every probed node."""
        found = [("core", node, f"x{self.short}.{node}", function) for node, function in CORE.items()]
        found += [("pass", node, f"x{self.short}.{node}", function) for node, function in self.passes.items()]
        found += [("out", pin, f"{self.short}_{pin.lower()}", function) for pin, function in self.outputs.items()]
        return found


# A cell also needs its block in benches/swing.sp. Its inputs are the deck's
# nets a, b and c in the order of its input pins.
CELLS = (
    Cell("daxel_xorxnor2_1", ("a", "b"),      {"X": xor2, "XN": xnor2}),
    Cell("daxel_fa_1",       ("a", "b", "c"), {"CO": majority, "S": xor3}, {"co_n": minority, "s_n": xnor3}),
    Cell("daxel_fa_2",       ("a", "b", "c"), {"CO": majority, "S": xor3}, {"co_n": minority, "s_n": xnor3}),
    Cell("daxel_ha_1",       ("a", "b"),      {"CO": and2, "S": xor2},     {"co_n": nand2}),
    Cell("daxel_maj3_1",     ("a", "b", "c"), {"CO": majority},            {"co_n": minority}),
)

# ------------------------------------------------------------------------------
# Run data
# ------------------------------------------------------------------------------


class BenchError(Exception):
    pass


@dataclass
class Transition:
    edge: float
    start: float
    stop: float
    before: dict
    after: dict

    def bits(self, cell, which="after"):
        states = getattr(self, which)
        return tuple(states[net] for net in cell.inputs)


@dataclass
class Run:
    vdd: float
    time: list
    waves: dict
    transitions: list

    def level(self, column, moment):
        return value_at(self.time, self.waves[column], moment)


def check_log(folder):
    path = Path(folder) / LOG
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    text = path.read_text(errors="replace")
    # an aborted run still writes its waves up to the abort, so the log is read first
    if re.search(r"timestep too small", text, re.IGNORECASE):
        raise BenchError(f"{path}: the run stopped with 'timestep too small'")
    if re.search(r"simulation\(s\) aborted", text, re.IGNORECASE):
        raise BenchError(f"{path}: the run was aborted")


def read_waves(path, columns, end_ns):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise BenchError(f"{path} is empty")
    header = [name.lower() for name in lines[0].split()]
    if not header or header[0] != "time":
        raise BenchError(f"{path}: the first column is not time")

    # wrdata repeats the time scale among the vectors when it writes all of them
    position = {}
    for index, name in enumerate(header):
        position.setdefault(name, index)
    missing = [column for column in columns if column.lower() not in position]
    if missing:
        raise BenchError(f"{path}: no column for {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise BenchError(f"{path}:{number}: {len(words)} values for {len(header)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
        if not all(map(math.isfinite, values)):
            raise BenchError(f"{path}:{number}: a value is not finite")
        if rows and values[0] < rows[-1][0]:
            raise BenchError(f"{path}:{number}: time goes back")

        # ngspice prints time to 10 digits, so the short steps after a
        # breakpoint can repeat one; the last point of a time is kept
        if rows and values[0] == rows[-1][0]:
            rows[-1] = values
        else:
            rows.append(values)
    if len(rows) < 2:
        raise BenchError(f"{path} holds fewer than two points")
    if rows[-1][0] < (end_ns - END_SLACK_NS) * 1e-9:
        raise BenchError(f"{path}: the run ended at {rows[-1][0] * 1e9:.3f} ns, before {end_ns:g} ns")

    time = [row[0] for row in rows]
    waves = {column: [row[position[column.lower()]] for row in rows] for column in columns}
    return time, waves


def value_at(time, wave, moment):
    index = min(max(bisect.bisect_left(time, moment), 1), len(time) - 1)
    t0, t1 = time[index - 1], time[index]
    return wave[index - 1] + (wave[index] - wave[index - 1]) * (moment - t0) / (t1 - t0)


def input_bits(time, waves, nets, moment, vdd):
    bits = {}
    for net in nets:
        level = value_at(time, waves[net], moment)
        bit = int(level > vdd / 2)
        if abs(level - bit * vdd) > RAIL_TOLERANCE * vdd:
            raise BenchError(f"input {net} is at {level:.4f} V at {moment * 1e9:.3f} ns, off its rail")
        bits[net] = bit
    return bits


def find_transitions(time, waves, nets, vdd, hold_ns=READ_NS):
    """Input edges at their 50% point, each with the states before and after it."""
    crossings = []
    for net in nets:
        wave = waves[net]
        for index in range(1, len(time)):
            low, high = wave[index - 1], wave[index]
            if (low > vdd / 2) != (high > vdd / 2):
                crossings.append(time[index - 1] + (time[index] - time[index - 1]) * (vdd / 2 - low) / (high - low))
    crossings.sort()

    # inputs that switch together cross within the ramp
    edges = []
    for moment in crossings:
        if not edges or moment - edges[-1] > RAMP_NS * 1e-9:
            edges.append(moment)
    if not edges:
        raise BenchError("the inputs never switch")

    ramp, hold = RAMP_NS * 1e-9 / 2, hold_ns * 1e-9
    transitions = []
    before = input_bits(time, waves, nets, time[0], vdd)
    for index, edge in enumerate(edges):
        following = edges[index + 1] if index + 1 < len(edges) else None
        stop = following - ramp if following is not None else time[-1]
        if edge + hold > min(stop, time[-1]) or edge - ramp < time[0]:
            raise BenchError(f"the state entered at {edge * 1e9:.3f} ns is held less than {hold_ns:g} ns")
        after = input_bits(time, waves, nets, edge + hold, vdd)
        if after == before:
            raise BenchError(f"the inputs cross mid-rail at {edge * 1e9:.3f} ns and return")
        transitions.append(Transition(edge, edge - ramp, stop, before, after))
        before = after
    return transitions


def check_coverage(cells, transitions):
    for cell in cells:
        count = 2 ** len(cell.inputs)
        seen = {(step.bits(cell, "before"), step.bits(cell)) for step in transitions}
        seen = {pair for pair in seen if pair[0] != pair[1]}
        if len(seen) != count * (count - 1):
            raise BenchError(f"{cell.name} enters {len(seen)} of its {count * (count - 1)} transitions")


def load_run(folder, vdd, cells=None, end_ns=None, hold_ns=READ_NS):
    folder, cells, end_ns = Path(folder), cells or CELLS, end_ns or END_NS
    check_log(folder)
    nets = sorted({net for cell in cells for net in cell.inputs})
    columns = nets + [column for cell in cells for _, _, column, _ in cell.nodes()]
    time, waves = read_waves(folder / DATA, columns, end_ns)
    transitions = find_transitions(time, waves, nets, vdd, hold_ns)
    check_coverage(cells, transitions)
    return Run(vdd, time, waves, transitions)


def state_text(bits):
    return "".join(map(str, bits))

# ------------------------------------------------------------------------------
# Swing
# ------------------------------------------------------------------------------


@dataclass
class Swing:
    cell: str
    node: str
    percent: float
    high: tuple
    low: tuple

    def where(self):
        (high, entered, came), (low, low_entered, low_came) = self.high, self.low
        return (f"{self.cell} {self.node}, high {high:.4f} V in {entered} from {came}, "
                f"low {low:.4f} V in {low_entered} from {low_came}")


def read_levels(run, cells):
    """Level of every probed node READ_NS after every input edge."""
    rows = []
    for step in run.transitions:
        moment = step.edge + READ_NS * 1e-9
        for cell in cells:
            bits, came = step.bits(cell), step.bits(cell, "before")
            for group, node, column, function in cell.nodes():
                rows.append({"cell": cell.name, "group": group, "node": node, "state": state_text(bits),
                             "from": state_text(came), "expected": function(bits),
                             "level": run.level(column, moment)})
    return rows


def swing_percent(lowest_high, highest_low, vdd):
    high_margin, low_margin = lowest_high - vdd / 2, vdd / 2 - highest_low

    # A level on the wrong side of mid-rail can leave the difference positive
    # (a high read at 0.5 V with lows at 0 V), so it sets a negative swing.
    if min(high_margin, low_margin) < 0:
        return 200.0 * min(high_margin, low_margin) / vdd
    return 100.0 * (lowest_high - highest_low) / vdd


def node_swings(levels, vdd):
    reads = {}
    for row in levels:
        reads.setdefault((row["cell"], row["group"], row["node"]), []).append(row)
    swings = {}
    for (cell, group, node), rows in reads.items():
        high = [(row["level"], row["state"], row["from"]) for row in rows if row["expected"]]
        low = [(row["level"], row["state"], row["from"]) for row in rows if not row["expected"]]
        if not high or not low:
            raise BenchError(f"{cell} {node} is never read both high and low")
        lowest_high, highest_low = min(high), max(low)
        swings[(cell, group, node)] = Swing(cell, node, swing_percent(lowest_high[0], highest_low[0], vdd),
                                            lowest_high, highest_low)
    return swings


def worst(swings):
    return min(swings, key=lambda swing: swing.percent)


def swing_figures(swings, cells):
    """{figure name: the Swing that sets it}, in the order printed."""
    figures = {}
    for total, group in (("xor_swing_pct", "core"), ("out_swing_pct", "out")):
        figures[total] = worst([swing for key, swing in swings.items() if key[1] == group])
    for cell in cells:
        for label, group in (("xor", "core"), ("pass", "pass"), ("out", "out")):
            own = [swing for key, swing in swings.items() if key[0] == cell.name and key[1] == group]
            if own:
                figures[f"{cell.name}_{label}_swing_pct"] = worst(own)
    return figures


def write_levels(path, levels):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["cell", "node", "state", "from", "expected", "level_v"])
        for row in levels:
            table.writerow([row["cell"], row["node"], row["state"], row["from"], row["expected"],
                            f"{row['level']:.6f}"])


def evaluate(folder, vdd, cells=None, end_ns=None):
    cells = cells or CELLS
    run = load_run(folder, vdd, cells, end_ns)
    levels = read_levels(run, cells)
    write_levels(Path(folder) / LEVELS, levels)
    return swing_figures(node_swings(levels, vdd), cells)

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------


def run_folder():
    folder, vdd = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise BenchError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    try:
        return Path(folder), float(vdd)
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {vdd!r}, not a number") from None


def main():
    try:
        folder, vdd = run_folder()
        figures = evaluate(folder, vdd)
    except BenchError as problem:
        print(f"swing.py: {problem}", file=sys.stderr)
        return 1
    for name, swing in figures.items():
        print(f"{name} = {swing.percent:.3f}")
    for name in ("xor_swing_pct", "out_swing_pct"):
        print(f"worst for {name}: {figures[name].where()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
