# ------------------------------------------------------------------------------
# rca8_energy.py : energy per addition from the rca8_energy bench
# ------------------------------------------------------------------------------
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import rca8_vectors
import swing
from swing import BenchError

# ------------------------------------------------------------------------------
# Timing of benches/rca8_energy.sp
# ------------------------------------------------------------------------------
PERIOD_NS    = rca8_vectors.PERIOD
VECTORS      = 40
READ_NS      = 0.1               # before the next vector, for the sums
START_NS     = PERIOD_NS - READ_NS
STOP_NS      = START_NS + VECTORS * PERIOD_NS
END_NS       = (VECTORS + 1) * PERIOD_NS
BITS         = rca8_vectors.BITS
RAIL_BAND    = 0.10              # of VDD, around the rail a read must sit in

LOG   = "run.log"
SUMS  = "sums.txt"
CELLS = "cells.spice"

# ------------------------------------------------------------------------------
# Adders
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Adder:
    name: str
    prefix: str                  # of its nets and supplies in the deck
    carry_in: bool = True

    def total(self, a, b, ci):
        return a + b + (ci if self.carry_in else 0)

    def outputs(self):
        return [f"{self.prefix}_s{bit}" for bit in range(BITS)] + [f"{self.prefix}_co"]


# rca8_hx has a half adder in bit 0, so its carry in is left open.
ADDERS = (
    Adder("rca8_fa",      "fa"),
    Adder("rca8_hx",      "hx", carry_in=False),
    Adder("kit_rca8_abc", "abc"),
    Adder("kit_rca8_mux", "mux"),
)
DAXEL = ("rca8_fa", "rca8_hx")
KIT   = ("kit_rca8_abc", "kit_rca8_mux")
EMPTY = "drv_none"

INPUTS = [f"in_a{bit}" for bit in range(BITS)] + [f"in_b{bit}" for bit in range(BITS)] + ["in_ci"]

# ------------------------------------------------------------------------------
# Run data
# ------------------------------------------------------------------------------


def supplies():
    return [name for adder in ADDERS for name in (adder.prefix, f"drv_{adder.prefix}")] + [EMPTY]


def check_log(folder):
    """The log's text, once it shows a complete run without errors."""
    swing.check_log(folder)
    path = Path(folder) / LOG
    text = path.read_text(errors="replace")
    if re.search(r"interrupted due to error", text, re.IGNORECASE):
        raise BenchError(f"{path}: the run was aborted")
    error = re.search(r"(?im)^\s*(?:error|fatal)\b.*$", text)
    if error:
        raise BenchError(f"{path}: ngspice reported '{error[0].strip()[:120]}'")
    return text


def read_charges(folder):
    """{supply: charge in pC over the 40 vector periods}."""
    path = Path(folder) / LOG
    text = check_log(folder)
    charges = {}
    for supply in supplies():
        found = re.findall(rf"(?im)^\s*charge_{supply}\s*=\s*(\S*)\s*$", text)
        if not found:
            raise BenchError(f"{path} holds no charge_{supply}")
        if len(found) > 1:
            raise BenchError(f"{path} holds charge_{supply} {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise BenchError(f"{path}: charge_{supply} is '{found[0]}', not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{path}: charge_{supply} is {value}")
        charges[supply] = value
    return charges


def check_cells(folder):
    """Every subcircuit that the run simulated must come from an extraction."""
    path = Path(folder) / CELLS
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    heading, names = "", []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1] if len(words) > 1 else "?"
            if not re.fullmatch(rf"\*\s*{re.escape(name)}, extracted by Magic", heading, re.IGNORECASE):
                raise BenchError(f"{path}: {name} is not headed '* {name}, extracted by Magic'")
            names.append(name)
        heading = line.strip()
    if not names:
        raise BenchError(f"{path} holds no subcircuit")
    return names


def read_vectors(path=rca8_vectors.VECTORS):
    try:
        vectors = rca8_vectors.read_vectors(path)
    except rca8_vectors.VectorError as problem:
        raise BenchError(str(problem)) from None
    if len(vectors) != VECTORS:
        raise BenchError(f"{path} holds {len(vectors)} vectors, and the deck runs {VECTORS}")
    return vectors

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------


def read_time(index):
    """Seconds at which vector index (from 0) is read, just before the next one."""
    return ((index + 2) * PERIOD_NS - READ_NS) * 1e-9


def level_bit(level, vdd):
    bit = int(level > vdd / 2)
    return bit, abs(level - bit * vdd) <= RAIL_BAND * vdd


def check_sums(folder, vdd, vectors):
    sums = [column for adder in ADDERS for column in adder.outputs()]
    time, waves = swing.read_waves(Path(folder) / SUMS, INPUTS + sums, END_NS)
    for index, (a, b, ci) in enumerate(vectors):
        moment = read_time(index)
        where = f"vector {index + 1} ({a:02x} {b:02x} {ci}) at {moment * 1e9:.1f} ns"
        applied = {f"in_a{bit}": (a >> bit) & 1 for bit in range(BITS)}
        applied |= {f"in_b{bit}": (b >> bit) & 1 for bit in range(BITS)}
        applied["in_ci"] = ci
        for net, expected in applied.items():
            bit, on_rail = level_bit(swing.value_at(time, waves[net], moment), vdd)
            if bit != expected or not on_rail:
                raise BenchError(f"{net} does not hold {expected} in {where}, "
                                 "so the stimulus is not that of the vector file")
        for adder in ADDERS:
            total = adder.total(a, b, ci)
            for position, column in enumerate(adder.outputs()):
                expected = (total >> position) & 1
                level = swing.value_at(time, waves[column], moment)
                bit, on_rail = level_bit(level, vdd)
                if bit != expected or not on_rail:
                    pin = column.split("_", 1)[1]
                    raise BenchError(f"{adder.name} {pin} is {level:.3f} V in {where}, "
                                     f"where the sum {total:03x} needs {expected}")

# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------


@dataclass
class Energies:
    femtojoules: dict
    lower: str

    @property
    def ratio(self):
        return self.femtojoules["rca8_fa"] / self.femtojoules[self.lower]

    @property
    def ratio_hx(self):
        return self.femtojoules["rca8_hx"] / self.femtojoules[self.lower]


def energies(charges, vdd):
    """Energy of one addition in fJ: the adder's charge and what its drivers draw beyond the empty bank."""
    femtojoules = {}
    for adder in ADDERS:
        picocoulombs = charges[adder.prefix] + charges[f"drv_{adder.prefix}"] - charges[EMPTY]
        value = picocoulombs * vdd / VECTORS * 1000
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"the energy of {adder.name} is {value:g} fJ, which no run gives")
        femtojoules[adder.name] = value
    lower = min(KIT, key=lambda name: femtojoules[name])
    return Energies(femtojoules, lower)


def evaluate(folder, vdd, vectors_path=rca8_vectors.VECTORS):
    folder = Path(folder)
    vectors = read_vectors(vectors_path)
    charges = read_charges(folder)
    check_cells(folder)
    check_sums(folder, vdd, vectors)
    return energies(charges, vdd)

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------


def main():
    try:
        folder, vdd = swing.run_folder()
        result = evaluate(folder, vdd)
    except BenchError as problem:
        print(f"rca8_energy.py: {problem}", file=sys.stderr)
        return 1
    for name in DAXEL + KIT:
        print(f"energy_fj_{name} = {result.femtojoules[name]:.3f}")
    print(f"energy_ratio = {result.ratio:.5f}")
    print(f"energy_ratio_hx = {result.ratio_hx:.5f}")
    print(f"lower kit adder: {result.lower}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
