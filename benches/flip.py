# ------------------------------------------------------------------------------
# flip.py : core settle time from the flip bench
# ------------------------------------------------------------------------------
import csv
import math
import sys
from bisect import bisect_left, bisect_right
from pathlib import Path

import swing

# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
BAND     = 0.10                  # of VDD, around the final rail
STATE_NS = 1.0                   # of benches/flip.sp
HOLD_NS  = 0.9                   # least time a state is held
END_NS   = 57 * STATE_NS
FLIPS    = "flips.csv"

# Entering these (A, B, CI) states, the sum node is fed from a core node that
# only Mfn or Mfp holds, so the holder must also settle s_n.
HOLDER_STATES = ((0, 0, 1), (1, 1, 0))
HELD_NODE     = "s_n"


def settle_nodes(cell, bits):
    nodes = [(node, column, function) for group, node, column, function in cell.nodes() if group == "core"]
    if bits in HOLDER_STATES:
        nodes += [(node, column, function) for _, node, column, function in cell.nodes() if node == HELD_NODE]
    return nodes


def settle_time(time, wave, step, rail, band):
    """Seconds from the edge until the wave last enters the band around rail, inf if it ends outside."""
    first, last = bisect_left(time, step.start), bisect_right(time, step.stop)
    points = [(step.start, swing.value_at(time, wave, step.start))]
    points += list(zip(time[first:last], wave[first:last]))
    points.append((step.stop, swing.value_at(time, wave, step.stop)))

    if abs(points[-1][1] - rail) > band:
        return math.inf
    outside = [index for index, (_, level) in enumerate(points) if abs(level - rail) > band]
    if not outside:
        return 0.0
    (t0, v0), (t1, v1) = points[outside[-1]], points[outside[-1] + 1]
    boundary = rail + math.copysign(band, v0 - rail)
    moment = t0 + (t1 - t0) * (v0 - boundary) / (v0 - v1)
    return max(0.0, moment - step.edge)


def flip_times(run, cells):
    rows = []
    for step in run.transitions:
        for cell in cells:
            bits = step.bits(cell)
            for node, column, function in settle_nodes(cell, bits):
                seconds = settle_time(run.time, run.waves[column], step, function(bits) * run.vdd,
                                      BAND * run.vdd)
                rows.append({"cell": cell.name, "node": node, "state": swing.state_text(bits),
                             "from": swing.state_text(step.bits(cell, "before")), "ps": seconds * 1e12})
    return rows


def slowest(rows):
    return max(rows, key=lambda row: row["ps"])


def flip_figures(rows, cells):
    figures = {"xor_flip_ps": slowest(rows)}
    for cell in cells:
        figures[f"{cell.name}_flip_ps"] = slowest([row for row in rows if row["cell"] == cell.name])
    return figures


def write_flips(path, rows):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["cell", "node", "state", "from", "settle_ps"])
        for row in rows:
            table.writerow([row["cell"], row["node"], row["state"], row["from"], f"{row['ps']:.3f}"])


def evaluate(folder, vdd, cells=None, end_ns=None, hold_ns=HOLD_NS):
    cells = cells or swing.CELLS
    run = swing.load_run(folder, vdd, cells, end_ns or END_NS, hold_ns)
    rows = flip_times(run, cells)
    write_flips(Path(folder) / FLIPS, rows)
    return flip_figures(rows, cells)

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------


def main():
    try:
        folder, vdd = swing.run_folder()
        figures = evaluate(folder, vdd)
    except swing.BenchError as problem:
        print(f"flip.py: {problem}", file=sys.stderr)
        return 1
    for name, row in figures.items():
        print(f"{name} = {row['ps']:.3f}")
    row = figures["xor_flip_ps"]
    state = "has not settled" if math.isinf(row["ps"]) else "settles last"
    print(f"slowest: {row['cell']} {row['node']} {state} in {row['state']} from {row['from']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
