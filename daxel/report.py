# ------------------------------------------------------------------------------
# report.py : sign-off summary and open items
# ------------------------------------------------------------------------------
import json
import sys
from pathlib import Path

SITE_AREA = 0.48 * 3.78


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


def format_report(report, pending):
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

    lines += ["", f"Open items ({len(pending)}):"]
    lines += [f"  {key:<44} {reason}" for key, reason in pending]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m daxel.report REPORT_JSON PENDING", file=sys.stderr)
        return 2
    try:
        text = format_report(load_report(argv[0]), load_pending(argv[1]))
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
