# ------------------------------------------------------------------------------
# report.py : sign-off summary and open items
# ------------------------------------------------------------------------------
import json
import math
import re
import sys
import tomllib
from pathlib import Path

SITE_AREA = 0.48 * 3.78
ROOT      = Path(__file__).resolve().parents[1]
LIMITS    = ROOT / "signoff" / "daxel.limits.toml"
ADDERS    = ROOT / "benches" / "rca8.inc"

DAXEL_ADDERS = ("rca8_fa", "rca8_hx")
KIT_ADDERS   = ("kit_rca8_abc", "kit_rca8_mux")
RATIOS       = {"rca8_fa": "energy_ratio", "rca8_hx": "energy_ratio_hx"}
FIGURE       = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class ReportError(ValueError):
    pass


def load_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing; run signoff first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} cannot be read: {error}") from None
    for key in ("verdict", "checks", "figures"):
        if key not in report:
            raise ReportError(f"{path} has no {key!r}")
    if not isinstance(report["checks"], dict) or not isinstance(report["figures"], dict):
        raise ReportError(f"{path} has checks or figures of the wrong form")
    return report


def load_pending(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2 or ":" not in parts[0]:
            raise ReportError(f"{path}:{number}: a row is a key and its reason: {text!r}")
        rows.append((parts[0], parts[1]))
    return rows


# ------------------------------------------------------------------------------
# Adder benches
# ------------------------------------------------------------------------------


def energy_row(path=LIMITS):
    """(corners, max) of the locked energy row."""
    limits = tomllib.loads(Path(path).read_text())
    for row in limits.get("spec", []):
        if row.get("name") == "energy":
            return list(row["corners"]), float(row["max"])
    raise ReportError(f"{path} has no energy row")


def adder_cells(path=ADDERS):
    """{adder: [cell, ...]} of the subcircuits in benches/rca8.inc."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    cells, inside = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            inside = words[1]
            cells[inside] = []
        elif words[:1] == [".ends"]:
            inside = None
        elif inside and words and words[0].lower().startswith("x") and words[-1] not in cells[inside]:
            cells[inside].append(words[-1])
    return cells


def read_figures(path):
    """{name: value} of the 'name = number' lines a bench's post script printed."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing; the bench did not run at that corner")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match[2])
            except ValueError:
                raise ReportError(f"{path}: {match[1]} is not a number: {match[2]!r}") from None
            if not math.isfinite(value):
                raise ReportError(f"{path}: {match[1]} is {match[2]}")
            figures[match[1]] = value
    return figures


def bench_figures(folder, corners):
    """{corner: {name: value}} of both rca8 benches in a sign-off run folder."""
    folder = Path(folder)
    found = {}
    for corner in corners:
        figures = {}
        for bench in ("rca8_energy", "rca8_delay"):
            figures.update(read_figures(folder / "spec" / bench / corner / "post.log"))
        needed = [f"energy_fj_{adder}" for adder in DAXEL_ADDERS + KIT_ADDERS] + list(RATIOS.values())
        needed += [f"{adder}_ripple_ps" for adder in ("rca8_fa",) + KIT_ADDERS] + ["ripple_ratio"]
        missing = [name for name in needed if name not in figures]
        if missing:
            raise ReportError(f"{corner}: no {', '.join(missing)} in the bench output")
        found[corner] = figures
    return found


def format_adders(found, limit, cells):
    adders = DAXEL_ADDERS + KIT_ADDERS
    lines = ["", "Energy per addition (fJ) of the 8-bit adders, ratio to the lower kit adder:"]
    lines.append(f"  {'corner':<17}" + "".join(f"{adder:>14}" for adder in adders) + f"{'fa ratio':>10}{'hx ratio':>10}")
    for corner, figures in found.items():
        energies = "".join(f"{figures[f'energy_fj_{adder}']:14.1f}" for adder in adders)
        lines.append(f"  {corner:<17}{energies}{figures['energy_ratio']:10.3f}{figures['energy_ratio_hx']:10.3f}")

    lines += ["", "Carry ripple (ps), worst edge, ratio to the faster kit adder:"]
    lines.append(f"  {'corner':<17}" + "".join(f"{adder:>14}" for adder in adders) + f"{'ratio':>10}")
    for corner, figures in found.items():
        ripples = "".join(f"{figures[f'{adder}_ripple_ps']:14.1f}" if f"{adder}_ripple_ps" in figures
                          else f"{'-':>14}" for adder in adders)
        lines.append(f"  {corner:<17}{ripples}{figures['ripple_ratio']:10.3f}")

    missed = []
    for adder, ratio in RATIOS.items():
        corners = [f"{corner} {figures[ratio]:.3f}" for corner, figures in found.items() if figures[ratio] > limit]
        if corners:
            missed.append(f"  {adder} ({', '.join(cells.get(adder, []))}): {'; '.join(corners)}")
    lines += ["", f"Adders over the energy limit of {limit:g}:"] + (missed or ["  none"])
    return lines


def format_report(report, pending, adders=None):
    lines = [f"Sign-off verdict: {report['verdict']}", "", "Checks:"]
    for name in sorted(report["checks"]):
        check = report["checks"][name]
        if "status" not in check:
            raise ReportError(f"check {name} has no status")
        items = check.get("items", [])
        passed = sum(1 for item in items if item.get("status") == "pass")
        lines.append(f"  {name:<12} {check['status']:<6} {passed} of {len(items)} items passed")

    areas = {key[:-len(".area_um2")]: value for key, value in report["figures"].items()
             if key.endswith(".area_um2")}
    if areas:
        lines += ["", "Cell areas:"]
        for cell, area in sorted(areas.items()):
            if not isinstance(area, (int, float)):
                raise ReportError(f"area of {cell} is not a number: {area!r}")
            lines.append(f"  {cell:<20} {area:8.3f} um2  {area / SITE_AREA:5.1f} sites")

    if adders:
        lines += adders

    lines += ["", f"Open items ({len(pending)}):"]
    lines += [f"  {key:<44} {reason}" for key, reason in pending]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m daxel.report REPORT_JSON PENDING", file=sys.stderr)
        return 2
    try:
        corners, limit = energy_row()
        found = bench_figures(Path(argv[0]).parent, corners)
        text = format_report(load_report(argv[0]), load_pending(argv[1]), format_adders(found, limit, adder_cells()))
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
