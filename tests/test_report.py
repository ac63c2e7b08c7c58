# ------------------------------------------------------------------------------
# test_report.py : sign-off summary
# ------------------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from daxel import report

GOOD = {
    "verdict": "OPEN",
    "checks": {"drc": {"status": "pass", "items": [{"status": "pass"}, {"status": "pass"}]},
               "lvs": {"status": "fail", "items": [{"status": "pass"}, {"status": "fail"}]}},
    "figures": {"daxel_fa_1.area_um2": 45.36, "daxel_fa_1.wiring_fF": 19.1},
}


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_summary_lists_checks_areas_and_rows(tmp_path):
    json_path = write(tmp_path, "report.json", json.dumps(GOOD))
    pending = write(tmp_path, "pending", "# head\ndaxel:lvs   sizes differ\n")
    text = report.format_report(report.load_report(json_path), report.load_pending(pending))
    assert "verdict: OPEN" in text
    assert "lvs          fail   1 of 2 items passed" in text
    assert "daxel_fa_1             45.360 um2   25.0 sites" in text
    assert "daxel:lvs" in text and "Open items (1)" in text


def test_missing_report_fails(tmp_path):
    with pytest.raises(report.ReportError, match="missing"):
        report.load_report(tmp_path / "report.json")


def test_garbled_report_fails(tmp_path):
    with pytest.raises(report.ReportError, match="cannot be read"):
        report.load_report(write(tmp_path, "report.json", "{\"verdict\": "))


def test_report_without_checks_fails(tmp_path):
    data = dict(GOOD)
    del data["checks"]
    with pytest.raises(report.ReportError, match="checks"):
        report.load_report(write(tmp_path, "report.json", json.dumps(data)))


def test_area_that_is_no_number_fails():
    data = dict(GOOD, figures={"daxel_fa_1.area_um2": "n/a"})
    with pytest.raises(report.ReportError, match="not a number"):
        report.format_report(data, [])


def test_missing_pending_fails(tmp_path):
    with pytest.raises(report.ReportError, match="missing"):
        report.load_pending(tmp_path / "pending")


def test_row_without_reason_fails(tmp_path):
    with pytest.raises(report.ReportError, match="key and its reason"):
        report.load_pending(write(tmp_path, "pending", "daxel:lvs\n"))


def test_committed_pending_list_parses():
    rows = report.load_pending(Path(__file__).resolve().parents[1] / "signoff" / "pending")
    assert rows and all(reason for _, reason in rows)
