# ------------------------------------------------------------------------------
# test_carry_study.py : inverter width study on the rca8 run folders
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import carry_study          # noqa: E402
from swing import BenchError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "carry_study" / "cells.spice"


def devices(text, cell="daxel_fa_1"):
    found = {}
    inside = False
    for line in text.splitlines():
        if line.startswith(f".subckt {cell} "):
            inside = True
        elif line.startswith(".ends"):
            inside = False
        elif inside and line.startswith("X"):
            parts = line.split()
            found[parts[0]] = dict(item.split("=") for item in parts[6:])
    return found


def test_ci_inverter_alone_is_scaled():
    before = devices(CASE.read_text())
    after = devices(carry_study.edit_cells(CASE.read_text(), [("CI", "ci_n", 1.5)]))
    assert after["X1"]["w"] == "0.75u" and after["X2"]["w"] == "1.05u"
    assert after["X1"]["as"] == "0.3488p" and after["X1"]["ps"] == "2.43u"
    for name in ("X3", "X4", "X5", "X6"):
        assert after[name] == before[name]


def test_co_inverter_alone_is_scaled_and_the_other_adder_kept():
    text = carry_study.edit_cells(CASE.read_text(), [("co_n", "CO", 2.0)])
    after = devices(text)
    assert after["X3"]["w"] == "0.6u" and after["X4"]["w"] == "0.6u"
    assert after["X1"]["w"] == "0.5u"
    assert devices(text, "daxel_fa_2")["X1"]["w"] == "0.6u"


def test_input_inverter_scaled_and_core_gate_kept():
    before = devices(CASE.read_text())
    case = carry_study.parse_case("a=a*1.4")
    after = devices(carry_study.edit_cells(CASE.read_text(), case[1]))
    assert after["X7"]["w"] == "0.7u" and after["X8"]["w"] == "0.98u"
    assert after["X9"] == before["X9"]
    for name in ("X1", "X2", "X3", "X4"):
        assert after[name] == before[name]


def test_missing_inverter_fails():
    text = CASE.read_text().replace("X2 VDD CI ci_n VDD", "X2 VDD A ci_n VDD")
    with pytest.raises(BenchError, match="no nMOS and pMOS pair with gate CI"):
        carry_study.edit_cells(text, [("CI", "ci_n", 1.5)])


@pytest.mark.parametrize("text, message", [
    ("ci=ci*1.5,xx*2", "is not a\\*F, b\\*F, ci\\*F or co\\*F"),
    ("ci=ci*", "is not a\\*F, b\\*F, ci\\*F or co\\*F"),
    ("=co*1.5", "has no name"),
    ("ci=ci*1.5x", "is not a number"),
])
def test_garbled_case_fails(text, message):
    with pytest.raises(BenchError, match=message):
        carry_study.parse_case(text)


def test_case_parses():
    assert carry_study.parse_case("both=ci*1.5,co*2") == ("both", [("CI", "ci_n", 1.5), ("co_n", "CO", 2.0)])


def test_garbled_width_fails():
    text = CASE.read_text().replace("w=0.5u", "w=wide")
    with pytest.raises(BenchError, match="'wide' is not a number"):
        carry_study.edit_cells(text, [("CI", "ci_n", 1.5)])


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(BenchError, match="no sign-off run folder"):
        carry_study.run("base", [], "rca8_energy", "typ_1p20V_25C", runs=tmp_path, out=tmp_path / "out")
