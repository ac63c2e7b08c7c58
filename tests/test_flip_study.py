# ------------------------------------------------------------------------------
# test_flip_study.py : netlist edits and runs of the flip study
# ------------------------------------------------------------------------------
import csv
import math
import re
import shutil
import sys
from decimal import Decimal
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flip_study"
sys.path.insert(0, str(ROOT / "benches"))

import flip        # noqa: E402
import flip_study  # noqa: E402
import swing       # noqa: E402

StudyError = flip_study.StudyError
CELLS      = tuple(cell for cell in swing.CELLS if cell.name in flip_study.STUDY_CELLS)


def netlist(name="roles.spice"):
    return flip_study.parse_netlist((CASES / name).read_text(), "daxel_fa_1", name)


def device(netlist, name):
    return next(element for element in netlist.devices if element.name == name)


def capacitors(netlist):
    return {element.name: element for element in netlist.elements if isinstance(element, flip_study.Capacitor)}


def um(text):
    return flip_study.number(text) * Decimal("1e6")


def square_um(text):
    return flip_study.number(text) * Decimal("1e12")

# ------------------------------------------------------------------------------
# Widths
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("width, expected", [
    ("0.2999", "0.300"),         # under the floor
    ("0.2974", "0.300"),         # rounds to 0.295, then the floor
    ("0.2",    "0.300"),
    ("0.3001", "0.300"),
    ("0.3024", "0.300"),
    ("0.3025", "0.305"),         # half a step goes up
    ("0.3030", "0.305"),
    ("0.4024", "0.400"),
    ("0.4026", "0.405"),
    ("0.9",    "0.900"),
])
def test_width_rounds_to_5nm_with_floor(width, expected):
    assert flip_study.scaled_width(Decimal(width), Decimal(1)) == Decimal(expected)


def test_width_factor_is_applied_before_rounding():
    assert flip_study.scaled_width(Decimal("0.3"), Decimal("1.34")) == Decimal("0.400")
    assert flip_study.scaled_width(Decimal("0.45"), Decimal("1.34")) == Decimal("0.605")
    assert flip_study.scaled_width(Decimal("0.6"), Decimal("0.5")) == Decimal("0.300")
    assert flip_study.scaled_width(Decimal("0.3"), Decimal("0.5")) == Decimal("0.300")


def test_device_diffusion_follows_width():
    inverter = device(netlist(), "X1")
    wider = flip_study.scale_device(inverter, Decimal("1.5"))
    assert um(wider.params["w"]) == Decimal("1.2")
    assert square_um(wider.params["as"]) == Decimal("0.606")
    assert square_um(wider.params["ad"]) == Decimal("0.318")
    assert um(wider.params["ps"]) == Decimal("3.41")
    assert um(wider.params["pd"]) == Decimal("2.31")
    assert wider.params["l"] == inverter.params["l"] and wider.role == "inv_p"


def test_device_at_floor_is_unchanged():
    output = device(netlist(), "X11")
    same = flip_study.scale_device(output, Decimal("0.5"))
    for key in ("w", "as", "ad", "ps", "pd"):
        assert flip_study.number(same.params[key]) == flip_study.number(output.params[key])


def test_narrower_device_shrinks_perimeter():
    holder = device(netlist(), "X6")
    narrower = flip_study.scale_device(holder, Decimal("0.8"))
    assert um(narrower.params["w"]) == Decimal("0.4")
    assert um(narrower.params["ps"]) == Decimal("1.31")
    assert um(narrower.params["pd"]) == Decimal("1.01")
    assert square_um(narrower.params["as"]) == Decimal("0.1696")

# ------------------------------------------------------------------------------
# Roles
# ------------------------------------------------------------------------------


def test_roles_from_connections():
    roles = {element.name: element.role for element in netlist().devices}
    assert roles == {"X0": "inv_n", "X1": "inv_p", "X2": "inv_n", "X3": "core_n", "X4": "core_p", "X5": "mfn",
                     "X6": "mfp", "X7": "carry_n", "X8": "carry_p", "X9": "sum_n", "X10": "sum_p", "X11": "out_n",
                     "X12": "out_p"}


@pytest.mark.parametrize("cell", flip_study.STUDY_CELLS)
def test_schematic_roles_match_device_names(cell):
    # the schematics name their devices, so the roles found can be checked against the names
    kinds = ((r"XM([NP])[ABC]", "inv_{}"), (r"XM([NP])XN?\d", "core_{}"), (r"XMF([NP])", "mf{}"),
             (r"XM([NP])K\d", "carry_{}"), (r"XM([NP])S\d", "sum_{}"), (r"XM([NP])(XN?|C|S)O", "out_{}"))
    for element in flip_study.read_netlist(cell, schematic=True).devices:
        expected = [role.format(match[1].lower()) for pattern, role in kinds
                    for match in [re.fullmatch(pattern, element.name)] if match]
        assert expected == [element.role], element.name


def test_device_without_role_fails():
    text = (CASES / "roles.spice").read_text().replace("X8 a_n core_xor co_n", "X8 a_n VDD b_n")
    with pytest.raises(StudyError, match="X8 .* has no known role"):
        flip_study.parse_netlist(text, "daxel_fa_1", "edited")

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------


def wiring_values(spec):
    case = flip_study.parse_case(f"w={spec}")
    edited, _ = flip_study.apply_case(case, {"daxel_fa_1": netlist()})
    return {name: (None if element.removed else float(element.value))
            for name, element in capacitors(edited["daxel_fa_1"]).items()}


def test_wiring_all_scaled():
    values = wiring_values("wire*0.5")
    assert values == pytest.approx({"Cw0": 5.0e-16, "Cw1": 2.0e-16, "Cw2": 1.5e-16, "Cw3": 1.25e-16,
                                    "Cw4": 7.5e-17, "Cw5": 3.75e-17, "C0": 5.0e-16})


def test_wiring_on_named_nets():
    values = wiring_values("wire*0.25@core_xnor+A")
    assert values == pytest.approx({"Cw0": 2.5e-16, "Cw1": 4.0e-16, "Cw2": 7.5e-17, "Cw3": 6.25e-17,
                                    "Cw4": 1.5e-16, "Cw5": 1.875e-17, "C0": 5.0e-16})


def test_wiring_between_pairs():
    values = wiring_values("wire*0@core_xor:core_xnor+b_n:core_xnor")
    assert values["Cw0"] is None and values["Cw5"] is None
    assert values["Cw1"] == pytest.approx(4.0e-16) and values["Cw2"] == pytest.approx(3.0e-16)

    # a pair matches in either order, and only both ends together
    values = wiring_values("wire*2@core_xor:a_n")
    assert values["Cw1"] == pytest.approx(8.0e-16) and values["Cw0"] == pytest.approx(1.0e-15)


def test_removed_capacitor_is_written_as_comment():
    case = flip_study.parse_case("w=wire*0@co_n:s_n")
    edited, _ = flip_study.apply_case(case, {"daxel_fa_1": netlist()})
    text = edited["daxel_fa_1"].text()
    assert "* Cw4 co_n s_n 1.5e-16 removed" in text
    assert flip_study.parse_netlist(text, "daxel_fa_1", "edited")

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------


def test_case_parsing():
    case = flip_study.parse_case("c7=inv_n*1.5,inv_p*1.5,mfp*1.3,mfn*1.34,wire*0.5@core_xor+a_n:b_n")
    assert case.widths == {"inv_n": Decimal("1.5"), "inv_p": Decimal("1.5"), "mfp": Decimal("1.3"),
                           "mfn": Decimal("1.34")}
    assert case.wiring == [flip_study.Wiring(Decimal("0.5"), ("core_xor",), (("a_n", "b_n"),))]
    assert not case.schematic
    assert flip_study.parse_case("base=").widths == {}
    assert flip_study.parse_case("sch=schematic,mfp*1.3").schematic


@pytest.mark.parametrize("text", ["c=inv_x*1.5", "c=inv_n*0", "c=inv_n*-1", "c=inv_n*abc", "c=inv_n*1.5x",
                                  "c=inv_n*", "c=inv_n*nan", "c=inv_n*inf", "c=wire*-0.5", "c=wire*x",
                                  "c=wire*0.5@", "c=wire*0.5@a:b:c", "c=inv_n*1.5,inv_n*2", "c=inv_n",
                                  "=inv_n*1.5", "c/d=inv_n*1.5", "inv_n*1.5"])
def test_bad_case_fails(text):
    with pytest.raises(StudyError):
        flip_study.parse_case(text)


def test_smallest_factors_pass():
    assert flip_study.parse_case("c=inv_n*0.001").widths["inv_n"] == Decimal("0.001")
    assert flip_study.parse_case("c=wire*0").wiring[0].factor == 0


def device_widths(edited):
    return {element.name: element.value("w") * Decimal("1e6") for element in edited.elements
            if isinstance(element, flip_study.Device)}


def test_role_on_named_gates():
    case = flip_study.parse_case("a=inv_n*2@A")
    assert case.gates == {"inv_n": frozenset({"A"})}
    edited, _ = flip_study.apply_case(case, {"daxel_fa_1": netlist()})
    widths = device_widths(edited["daxel_fa_1"])
    assert widths["X0"] == Decimal("1.2") and widths["X2"] == Decimal("0.45")

    # both gates, in either order, and the role alone for every gate
    for text in ("ab=inv_n*2@A+B", "ba=inv_n*2@B+A", "all=inv_n*2"):
        edited, _ = flip_study.apply_case(flip_study.parse_case(text), {"daxel_fa_1": netlist()})
        widths = device_widths(edited["daxel_fa_1"])
        assert widths["X0"] == Decimal("1.2") and widths["X2"] == Decimal("0.9")


@pytest.mark.parametrize("text", ["c=inv_n*2@", "c=inv_n*2@A+", "c=inv_n*2@+B", "c=inv_n*@A"])
def test_bad_gate_qualifier_fails(text):
    with pytest.raises(StudyError):
        flip_study.parse_case(text)


def test_role_on_unknown_gate_fails():
    case = flip_study.parse_case("c=inv_p*2@B")
    with pytest.raises(StudyError, match="no device has the role inv_p@B"):
        flip_study.apply_case(case, {"daxel_fa_1": netlist()})


def test_unknown_net_fails():
    case = flip_study.parse_case("c=wire*0@core_xor:cin")
    with pytest.raises(StudyError, match="no netlist has the net cin"):
        flip_study.apply_case(case, {"daxel_fa_1": netlist()})


def test_role_without_device_fails():
    pair = {"daxel_xorxnor2_1": flip_study.read_netlist("daxel_xorxnor2_1", schematic=True)}
    with pytest.raises(StudyError, match="no device has the role carry_n"):
        flip_study.apply_case(flip_study.parse_case("c=carry_n*1.5"), pair)


def test_wiring_on_schematic_fails():
    pair = {"daxel_xorxnor2_1": flip_study.read_netlist("daxel_xorxnor2_1", schematic=True)}
    with pytest.raises(StudyError, match="matches no wiring capacitor"):
        flip_study.apply_case(flip_study.parse_case("c=schematic,wire*0.5"), pair)


def test_presets_parse():
    for name in flip_study.PRESETS:
        plan = flip_study.study_plan(flip_study.arguments(["--preset", name]))
        assert plan and all(corners for _, corners in plan), name


def test_widths_reported_per_cell():
    case = flip_study.parse_case("c=inv_n*1.5")
    _, widths = flip_study.apply_case(case, {"daxel_fa_1": netlist()})
    assert flip_study.width_text(widths, ["daxel_xorxnor2_1", "daxel_fa_1"]) == "inv_n - 0.675/0.9"

# ------------------------------------------------------------------------------
# Netlists and deck
# ------------------------------------------------------------------------------


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flip_study, "EXTRACTED", tmp_path)
    with pytest.raises(StudyError, match="daxel_fa_1.spice is missing .*signoff extract"):
        flip_study.read_netlist("daxel_fa_1")


@pytest.mark.parametrize("edit", [
    lambda text: (CASES / "garbled.spice").read_text(),
    lambda text: text.replace(".ends daxel_fa_1", ""),
    lambda text: text.replace("w=0.6u", "w=wide"),
    lambda text: text.replace(" w=0.8u", ""),
    lambda text: text.replace("Cw3 A b_n 2.5e-16", "Cw3 A b_n"),
    lambda text: text.replace("Cw3 A b_n 2.5e-16", "R3 A b_n 1k"),
    lambda text: text.replace("sg13_lv_nmos ad=0.303p", "sg13_lv_resistor ad=0.303p"),
    lambda text: text.replace(".subckt daxel_fa_1", ".subckt daxel_fa_2"),
    lambda text: text.replace("core_xnor", "core_xn"),
    lambda text: text + "X99 a_n A VSS VSS sg13_lv_nmos w=0.6u l=0.13u\n",
    lambda text: "",
])
def test_garbled_netlist_fails(edit):
    with pytest.raises(StudyError):
        flip_study.parse_netlist(edit((CASES / "roles.spice").read_text()), "daxel_fa_1", "garbled")


def test_include_keeps_three_cells():
    text = flip_study.study_include(flip_study.INCLUDE.read_text())
    body = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    placed = [line.split()[-1] for line in body if line.startswith("x") and line.split()[-1].startswith("daxel_")]
    assert placed == list(flip_study.STUDY_CELLS)
    assert ".subckt load2 y1 y2" in body
    assert not [line for line in body if "ha_1" in line or "maj3_1" in line]


def test_include_without_cell_fails():
    text = flip_study.INCLUDE.read_text().replace("daxel_fa_2", "daxel_fa_4")
    with pytest.raises(StudyError):
        flip_study.study_include(text)


def test_deck_uses_corner_without_mismatch():
    corner = flip_study.read_corners()["fs_1p08V_m40C"]
    bench = flip_study.DECK.read_text()
    deck = flip_study.deck_text(flip_study.parse_case("base="), corner, "/kit", bench)
    assert "/kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_fs\n" in deck
    assert "mismatch" not in deck and ".temp -40\n" in deck and ".param vdd=1.08\n" in deck
    assert deck.endswith(bench) and deck.startswith("* flip study")

# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------


@pytest.fixture
def run_folder(tmp_path):
    shutil.copy(CASES / "ngspice_run.txt", tmp_path / swing.LOG)
    return tmp_path


def test_finished_log_passes(run_folder):
    flip_study.check_errors(run_folder)


def test_missing_log_fails(run_folder):
    (run_folder / swing.LOG).unlink()
    with pytest.raises(swing.BenchError, match="missing"):
        flip_study.read_run(run_folder, 1.08, CELLS)


@pytest.mark.parametrize("change, message", [
    (lambda text: (CASES / "ngspice_error.txt").read_text(), "unknown subckt"),
    (lambda text: text + "\ndoAnalyses: TRAN:  Timestep too small; time = 1.2e-08\n", "timestep too small"),
    (lambda text: text + "\nngspice.exe: simulation(s) aborted\n", "aborted"),
    (lambda text: text.replace("No. of Data Rows : 6044", ""), "finished run"),
    (lambda text: "\x00\x17\x9c garbled \x01" * 20, "finished run"),
    (lambda text: "", "finished run"),
])
def test_bad_log_fails(run_folder, change, message):
    log = run_folder / swing.LOG
    log.write_text(change(log.read_text()))
    with pytest.raises(swing.BenchError, match=f"(?i){message}"):
        flip_study.read_run(run_folder, 1.08, CELLS)


def test_failed_exit_fails(run_folder):
    with pytest.raises(swing.BenchError, match="exited with 1"):
        flip_study.read_run(run_folder, 1.08, CELLS, code=1)


def test_command_with_missing_netlist_writes_no_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flip_study, "EXTRACTED", tmp_path / "extracted")
    monkeypatch.setattr(flip_study, "OUT", tmp_path / "out")
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "study.csv").write_text("stale\n")
    assert flip_study.main(["base="]) == 1
    assert "is missing" in capsys.readouterr().err
    assert not (tmp_path / "out" / "study.csv").exists()

# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------


def test_schematic_run(tmp_path, monkeypatch, capsys):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    monkeypatch.setattr(flip_study, "OUT", tmp_path)
    assert flip_study.main(["--table", "run", "sch=schematic"]) == 0, capsys.readouterr().err

    with open(tmp_path / "run.csv") as stream:
        rows = list(csv.DictReader(stream))
    assert len(rows) == 1 and rows[0]["netlists"] == "schematic"
    folder = tmp_path / "run" / "sch" / flip_study.CORNER
    assert (folder / ".spiceinit").read_text().endswith("set num_threads=1\n")
    with open(folder / flip.FLIPS) as stream:
        flips = list(csv.DictReader(stream))
    for cell in CELLS:
        slowest = max(float(row["settle_ps"]) for row in flips if row["cell"] == cell.name)
        figure = float(rows[0][f"{cell.name}_flip_ps"])
        assert math.isfinite(figure) and 100 < figure < 1000
        assert figure == pytest.approx(slowest, abs=0.001)
