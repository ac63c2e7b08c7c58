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

# ------------------------------------------------------------------------------
# Adder benches
# ------------------------------------------------------------------------------
CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C"]
ENERGY  = {"energy_fj_rca8_fa": 250.0, "energy_fj_rca8_hx": 240.0, "energy_fj_kit_rca8_abc": 231.0,
           "energy_fj_kit_rca8_mux": 260.0, "energy_ratio": 1.082, "energy_ratio_hx": 1.039}
DELAY   = {"rca8_fa_ripple_ps": 1900.0, "rca8_hx_ripple_ps": 2100.0, "kit_rca8_abc_ripple_ps": 1000.0,
           "kit_rca8_mux_ripple_ps": 1200.0, "ripple_ratio": 1.9}


def bench_run(tmp_path, energy=ENERGY, delay=DELAY, corners=CORNERS):
    for corner in corners:
        for bench, figures in (("rca8_energy", energy), ("rca8_delay", delay)):
            folder = tmp_path / "spec" / bench / corner
            folder.mkdir(parents=True)
            lines = [f"{name} = {value}" for name, value in figures.items()] + ["lower kit adder: kit_rca8_abc"]
            (folder / "post.log").write_text("\n".join(lines) + "\n")
    return tmp_path


def test_adder_figures_are_tabled(tmp_path):
    found = report.bench_figures(bench_run(tmp_path), CORNERS)
    lines = report.format_adders(found, 1.0, {"rca8_fa": ["daxel_fa_1", "daxel_fa_2"]})
    text = "\n".join(lines)
    assert "typ_1p20V_25C             250.0         240.0         231.0         260.0     1.082     1.039" in text
    assert "slow_1p08V_125C          1900.0        2100.0        1000.0        1200.0     1.900" in text
    assert "rca8_fa (daxel_fa_1, daxel_fa_2): typ_1p20V_25C 1.082; slow_1p08V_125C 1.082" in text


@pytest.mark.parametrize("fa, hx, listed", [(1.001, 0.999, ["rca8_fa"]), (0.999, 1.001, ["rca8_hx"]),
                                            (1.0, 1.0, [])])
def test_adders_just_past_the_limit_are_listed(tmp_path, fa, hx, listed):
    energy = dict(ENERGY, energy_ratio=fa, energy_ratio_hx=hx)
    found = report.bench_figures(bench_run(tmp_path, energy=energy), CORNERS)
    text = "\n".join(report.format_adders(found, 1.0, {}))
    missed = text.split("Adders over the energy limit of 1:")[1]
    assert [adder for adder in ("rca8_fa", "rca8_hx") if adder in missed] == listed
    assert ("none" in missed) == (not listed)


def test_missing_bench_output_fails(tmp_path):
    bench_run(tmp_path, corners=CORNERS[:1])
    with pytest.raises(report.ReportError, match="did not run at that corner"):
        report.bench_figures(tmp_path, CORNERS)


@pytest.mark.parametrize("energy, message", [
    ({name: value for name, value in ENERGY.items() if name != "energy_fj_kit_rca8_mux"}, "no energy_fj_kit_rca8_mux"),
    (dict(ENERGY, energy_ratio="1.0.2"), "energy_ratio is not a number"),
    (dict(ENERGY, energy_ratio="nan"), "energy_ratio is nan"),
])
def test_garbled_bench_output_fails(tmp_path, energy, message):
    with pytest.raises(report.ReportError, match=message):
        report.bench_figures(bench_run(tmp_path, energy=energy), CORNERS)


def test_adder_cells_come_from_the_bench_netlist():
    cells = report.adder_cells()
    assert cells["rca8_fa"] == ["daxel_fa_1", "daxel_fa_2"]
    assert set(cells["rca8_hx"]) == {"daxel_ha_1", "daxel_xorxnor2_1", "daxel_maj3_1"}
    corners, limit = report.energy_row()
    assert limit == 1.0 and len(corners) == 4
