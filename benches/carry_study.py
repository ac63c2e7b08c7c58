# ------------------------------------------------------------------------------
# carry_study.py : inverter widths against the rca8 energy and ripple
# ------------------------------------------------------------------------------
import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import rca8_delay
import rca8_energy
from swing import BenchError

ROOT    = Path(__file__).resolve().parents[1]
RUNS    = ROOT / "build" / "signoff" / "daxel" / "spec"
OUT     = ROOT / "build" / "carry_study"
CELL    = "daxel_fa_1"
CORNERS = {"typ_1p20V_25C": 1.20, "slow_1p08V_125C": 1.08, "slow_1p08V_m40C": 1.08, "fast_1p32V_m40C": 1.32}
BENCHES = ("rca8_energy", "rca8_delay")

# inverters of daxel_fa_1 by input and output net
INVERTERS = {"a": ("A", "a_n"), "b": ("B", "b_n"), "ci": ("CI", "ci_n"), "co": ("co_n", "CO")}

UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnu]?)", text, re.IGNORECASE)
    if not match:
        raise BenchError(f"'{text}' is not a number")
    return float(match[1]) * UNITS[match[2].lower()]


def parse_case(text):
    """NAME=ci*1.5,co*1.5 as (NAME, [(gate, output, factor)])."""
    name, _, body = text.partition("=")
    edits = []
    for part in filter(None, body.split(",")):
        role, _, factor = part.partition("*")
        if role not in INVERTERS or not factor:
            raise BenchError(f"case {text!r}: edit {part!r} is not a*F, b*F, ci*F or co*F")
        edits.append((*INVERTERS[role], number(factor)))
    if not name:
        raise BenchError(f"case {text!r} has no name")
    return name, edits


def edit_cells(text, edits, cell=CELL):
    """The cells file with the named inverters of one subcircuit scaled in width."""
    lines = []
    inside = False
    found = set()
    for line in text.splitlines():
        if line.startswith(f".subckt {cell} "):
            inside = True
        elif line.startswith(".ends"):
            inside = False
        parts = line.split()
        if inside and parts and parts[0][:1] in "Xx" and len(parts) > 6:
            drain, gate, source = parts[1:4]
            for gate_net, output, factor in edits:
                if gate == gate_net and output in (drain, source) and {drain, source} & {"VDD", "VSS"}:
                    line = scaled(parts, factor)
                    found.add((gate_net, drain if drain != output else source))
        lines.append(line)
    for gate_net, output, _ in edits:
        if {(gate_net, "VDD"), (gate_net, "VSS")} - found:
            raise BenchError(f"{cell}: no nMOS and pMOS pair with gate {gate_net} drives {output}")
    return "\n".join(lines) + "\n"


def scaled(parts, factor):
    params = {}
    for item in parts[6:]:
        key, _, value = item.partition("=")
        params[key] = value
    width = number(params["w"])
    params["w"] = f"{width * factor * 1e6:.4g}u"
    for key in ("as", "ad"):
        params[key] = f"{number(params[key]) * factor * 1e12:.4g}p"
    # the perimeter grows by the added width on both sides
    for key in ("ps", "pd"):
        params[key] = f"{(number(params[key]) + 2 * (factor - 1) * width) * 1e6:.4g}u"
    return " ".join(parts[:6] + [f"{key}={value}" for key, value in params.items()])


def run(case, edits, bench, corner, runs=RUNS, out=OUT):
    source = runs / bench / corner
    if not (source / "run.sp").exists() or not (source / "cells.spice").exists():
        raise BenchError(f"{source}: no sign-off run folder; run signoff first")
    folder = out / case / bench / corner
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in ("run.sp", "cells.spice"):
        shutil.copy(source / name, folder / name)
    cells = folder / "cells.spice"
    cells.write_text(edit_cells(cells.read_text(), edits))
    startup = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / ".spiceinit").write_text(startup.read_text().rstrip("\n") + "\n\nset num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdout=log,
                       stderr=subprocess.STDOUT, check=False)
    vdd = CORNERS[corner]
    if bench == "rca8_energy":
        result = rca8_energy.evaluate(folder, vdd)
        return result.femtojoules["rca8_fa"], result.ratio
    values, _ = rca8_delay.figures(rca8_delay.evaluate(folder, vdd))
    return values["rca8_fa_ripple_ps"], values["ripple_ratio"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/carry_study.py")
    parser.add_argument("cases", nargs="+", metavar="NAME=a*F,b*F,ci*F,co*F")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        cases = [parse_case(text) for text in args.cases]
    except BenchError as problem:
        print(f"carry_study.py: {problem}", file=sys.stderr)
        return 1

    jobs = [(name, edits, bench, corner) for name, edits in cases for bench in BENCHES for corner in CORNERS]
    failed = False
    with ThreadPoolExecutor(args.jobs) as pool:
        futures = [(job, pool.submit(run, *job)) for job in jobs]
        for (name, _, bench, corner), future in futures:
            try:
                value, ratio = future.result()
                print(f"{name:12} {bench:12} {corner:16} {value:10.1f} {ratio:8.4f}")
            except BenchError as problem:
                print(f"carry_study.py: {name} {bench} {corner}: {problem}", file=sys.stderr)
                failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
