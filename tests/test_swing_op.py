# ------------------------------------------------------------------------------
# test_swing_op.py : swing bench levels against operating points
# ------------------------------------------------------------------------------
import csv
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import swing  # noqa: E402

CONFIG    = "signoff/daxel.toml"
CORNER    = "typ_1p20V_25C"
TOLERANCE = 0.020
PDK_ROOT  = Path(os.environ.get("PDK_ROOT", "/nonexistent"))
MODELS    = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"


def corner(name):
    limits = tomllib.loads((ROOT / "signoff" / "daxel.limits.toml").read_text())
    return next(entry for entry in limits["corner"] if entry["name"] == name)


def states(cell):
    count = len(cell.inputs)
    return [tuple((state >> (count - 1 - bit)) & 1 for bit in range(count)) for state in range(2 ** count)]


def run(argv, cwd=ROOT, **options):
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    done = subprocess.run(argv, cwd=cwd, env=environment, capture_output=True, text=True, **options)
    assert done.returncode == 0, f"{' '.join(map(str, argv))} exited with {done.returncode}:\n{done.stdout}{done.stderr}"
    return done

# ------------------------------------------------------------------------------
# Bench levels
# ------------------------------------------------------------------------------


def bench_levels(folder):
    """Run the swing deck through signoff at the corner, and read what its post script wrote."""
    done = subprocess.run(["signoff", "sim", CONFIG, "swing", "--corner", CORNER, "-j", "1", "--out", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    run_folder = folder / "spec" / "swing" / CORNER
    levels = run_folder / swing.LEVELS
    assert levels.is_file(), f"signoff sim wrote no {swing.LEVELS}:\n{done.stdout}{done.stderr}"
    with open(levels) as stream:
        return list(csv.DictReader(stream)), (run_folder / "cells.spice").read_text()

# ------------------------------------------------------------------------------
# Operating points
# ------------------------------------------------------------------------------


def op_deck(netlists, settings):
    lines = [f"* operating points of the swing bench cells at {CORNER}",
             f".lib {MODELS}/models/cornerMOSlv.lib mos_{settings['process']}",
             *(f".include {path}" for path in netlists),
             f".temp {settings['temp']}",
             f"vdd vdd 0 {settings['vdd']}"]
    probes = {}
    for cell in swing.CELLS:
        for bits in states(cell):
            label = f"{cell.short}_{swing.state_text(bits)}"
            pins = [("vdd" if bit else "0") for bit in bits]
            outputs = [f"{label}_{pin.lower()}" for pin in cell.outputs]
            lines.append(f"x{label} {' '.join(pins + outputs)} vdd 0 {cell.name}")
            for group, node, _, _ in cell.nodes():
                vector = f"v({label}_{node.lower()})" if group == "out" else f"v(x{label}.{node})"
                probes[vector] = (cell.name, node, swing.state_text(bits))
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print {vector}" for vector in probes]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def operating_points(folder, netlists):
    deck, probes = op_deck(netlists, corner(CORNER))
    (folder / "op.sp").write_text(deck)
    shutil.copy(MODELS / ".spiceinit", folder / ".spiceinit")
    text = run(["ngspice", "-b", "op.sp"], cwd=folder).stdout
    if re.search(r"(?im)^\s*error|timestep too small|aborted", text):
        pytest.fail(f"ngspice failed on the operating points:\n{text[-2000:]}")
    printed = {match[1].lower(): float(match[2])
               for match in re.finditer(r"(?m)^(v\(\S+\))\s*=\s*(\S+)", text)}
    missing = [vector for vector in probes if vector.lower() not in printed]
    assert not missing, f"ngspice printed no value for {', '.join(missing)}"
    return {probes[vector]: printed[vector.lower()] for vector in probes}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------


def test_bench_levels_match_operating_points(tmp_path):
    for tool in ("signoff", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so neither the bench nor the operating points can run")

    # netlists of the current layout, as the bench extracts them
    if not (ROOT / "build" / "gds" / "daxel.gds").is_file():
        run(["make", "gds"])
    run(["signoff", "extract", CONFIG, *(cell.name for cell in swing.CELLS)])
    netlists = [ROOT / "build" / "extracted" / f"{cell.name}.spice" for cell in swing.CELLS]

    levels, simulated = bench_levels(tmp_path / "signoff")
    for path in netlists:
        assert path.read_text().strip() in simulated, f"the bench did not simulate {path}"

    points = operating_points(tmp_path, netlists)
    read = {(row["cell"], row["node"], row["state"]) for row in levels}
    assert read == set(points), f"states without a bench level: {sorted(set(points) - read)}"

    off = [f"{row['cell']} {row['node']} in {row['state']} from {row['from']}: bench {float(row['level_v']):.4f} V, "
           f"operating point {points[(row['cell'], row['node'], row['state'])]:.4f} V"
           for row in levels
           if abs(float(row["level_v"]) - points[(row["cell"], row["node"], row["state"])]) > TOLERANCE]
    assert not off, f"{len(off)} of {len(levels)} levels differ by more than {TOLERANCE * 1000:.0f} mV:\n" + "\n".join(off[:20])
