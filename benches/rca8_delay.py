# ------------------------------------------------------------------------------
# rca8_delay.py : carry ripple of the 8-bit adders
# ------------------------------------------------------------------------------
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import swing

# ------------------------------------------------------------------------------
# Adders
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Adder:
    name: str
    prefix: str                  # of its nets in benches/rca8_delay.sp
    launch: str                  # input pin that starts the ripple


ADDERS = (
    Adder("rca8_fa",      "fa",  "ci"),
    Adder("rca8_hx",      "hx",  "a0"),
    Adder("kit_rca8_abc", "abc", "ci"),
    Adder("kit_rca8_mux", "mux", "ci"),
)
DAXEL = "rca8_fa"
KIT   = ("kit_rca8_abc", "kit_rca8_mux")

# An edge is named after the launching input, and the carries follow it.
# S7 moves the other way, because every bit has a ^ b = 1.
EDGES   = ("rise", "fall")
OUTPUTS = ("co", "s7")

# rail of each output at the end of each state (idle, after the rising and
# after the falling launch), and how far from it a level may be read
RAILS = {
    "co": {"idle": 0, "risen": 1, "fallen": 0},
    "s7": {"idle": 1, "risen": 0, "fallen": 1},
}
RAIL_BAND = 0.10                 # of VDD

# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------
LOG      = swing.LOG
FINISHED = "No. of Data Rows"
MEASURED = "Measurements for Transient Analysis"

LOG_ERROR = re.compile(r"^\s*(error|fatal)\b|^\s*\S*error:|failed!\s*$|unable to open|"
                       r"could not find a valid modelname|no such command|undefined parameter|"
                       r"too (few|many) parameters for subcircuit", re.IGNORECASE)
MEASURE   = re.compile(r"^\s*([a-z]\w*)\s*=\s*(\S+)", re.IGNORECASE)


BenchError = swing.BenchError


def measure_names(adders=ADDERS):
    names = []
    for adder in adders:
        for edge in EDGES:
            names += [f"{adder.prefix}_{pin}_{edge}_at" for pin in (adder.launch, *OUTPUTS)]
        for read in RAILS["co"]:
            names += [f"{adder.prefix}_{output}_{read}" for output in OUTPUTS]
    return names


def read_log(folder):
    """Text of run.log, after the checks for a failed or unfinished run."""
    swing.check_log(folder)
    path = Path(folder) / LOG
    text = path.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if LOG_ERROR.search(line)]
    if errors:
        raise BenchError(f"{path}: ngspice reports '{errors[0][:120]}'")
    if FINISHED not in text or MEASURED not in text:
        raise BenchError(f"{path} does not report a finished run with its measures")
    return text


def read_measures(text, names, where=LOG):
    """{name: value} of every named measure, each found exactly once."""
    wanted, found = {name.lower() for name in names}, {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = match.group(1).lower()
        if name in found:
            raise BenchError(f"{where}: measure {name} is printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"{where}: measure {name} reads '{match.group(2)}', not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{where}: measure {name} is {match.group(2)}")
        found[name] = value
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise BenchError(f"{where}: no value for measure {', '.join(missing[:4])}"
                         + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    return found

# ------------------------------------------------------------------------------
# Ripple
# ------------------------------------------------------------------------------


def check_rails(measures, vdd, adders=ADDERS):
    for adder in adders:
        for output, reads in RAILS.items():
            for read, rail in reads.items():
                level = measures[f"{adder.prefix}_{output}_{read}"]
                if abs(level - rail * vdd) > RAIL_BAND * vdd:
                    side = "high" if rail else "low"
                    raise BenchError(f"{adder.name} {output.upper()} is at {level:.4f} V at the end of "
                                     f"the {read} state, not {side}")


def ripple_ps(measures, adders=ADDERS):
    """{adder: {(output, edge): ps}} from the launching pin to each output."""
    table = {}
    for adder in adders:
        rows = {}
        for edge in EDGES:
            start = measures[f"{adder.prefix}_{adder.launch}_{edge}_at"]
            for output in OUTPUTS:
                ps = (measures[f"{adder.prefix}_{output}_{edge}_at"] - start) * 1e12
                if not math.isfinite(ps) or ps <= 0:
                    raise BenchError(f"{adder.name} {adder.launch.upper()} to {output.upper()} on the {edge} "
                                     f"is {ps:.3f} ps, not a positive delay")
                rows[(output, edge)] = ps
        table[adder.name] = rows
    return table


def worst(rows):
    """(output, edge, ps) of the slowest path."""
    (output, edge), ps = max(rows.items(), key=lambda item: item[1])
    return output, edge, ps


def faster_kit(table, kit=KIT):
    return min(kit, key=lambda name: worst(table[name])[2])


def figures(table):
    """{figure: value} in the order printed, and the faster kit adder."""
    found = {}
    for name, rows in table.items():
        for output in OUTPUTS:
            for edge in EDGES:
                found[f"{name}_{output}_{edge}_ps"] = rows[(output, edge)]
        found[f"{name}_ripple_ps"] = worst(rows)[2]
    kit = faster_kit(table)
    found["ripple_ratio"] = found[f"{DAXEL}_ripple_ps"] / found[f"{kit}_ripple_ps"]
    return found, kit


def evaluate(folder, vdd, adders=ADDERS):
    text = read_log(folder)
    measures = read_measures(text, measure_names(adders), Path(folder) / LOG)
    check_rails(measures, vdd, adders)
    return ripple_ps(measures, adders)

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------


def main():
    try:
        folder, vdd = swing.run_folder()
        table = evaluate(folder, vdd)
        values, kit = figures(table)
    except swing.BenchError as problem:
        print(f"rca8_delay.py: {problem}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if name == "ripple_ratio" else f"{name} = {value:.3f}")
    print(f"faster kit adder: {kit}")
    for adder in ADDERS:
        if adder.name in (DAXEL, kit):
            output, edge, _ = worst(table[adder.name])
            print(f"slowest path of {adder.name}: {adder.launch.upper()} to {output.upper()} on the {edge}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
