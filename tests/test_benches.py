# ------------------------------------------------------------------------------
# test_benches.py : post scripts of the swing and flip benches
# ------------------------------------------------------------------------------
import csv
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "benches"
sys.path.insert(0, str(ROOT / "benches"))

import flip   # noqa: E402
import swing  # noqa: E402

VDD    = 1.2
END_NS = 32.5
BAND   = flip.BAND * VDD

# the two-input cells of the case file, with daxel_ha_1 for a pass node
PAIR = swing.CELLS[0]
HALF = swing.Cell("daxel_ha_1", ("a", "b"), {"CO": swing.and2, "S": swing.xor2}, {"co_n": swing.nand2})
CELLS = (PAIR, HALF)

# (A, B) state entered at each edge of the case file, 2.5 ns apart
STATES = ("01", "00", "10", "00", "11", "01", "10", "01", "11", "10", "11", "00")

# ------------------------------------------------------------------------------
# Case files
# ------------------------------------------------------------------------------


def edge_ns(state, came):
    for number, entered in enumerate(STATES, 1):
        if entered == state and (STATES[number - 2] if number > 1 else "00") == came:
            return 2.5 * number
    raise AssertionError(f"no edge {came} to {state}")


class Case:
    def __init__(self, folder, log="ngspice_run.txt"):
        self.folder = folder
        shutil.copy(CASES / "pair_waves.txt", folder / swing.DATA)
        shutil.copy(CASES / log, folder / swing.LOG)
        lines = (folder / swing.DATA).read_text().splitlines()
        self.header = lines[0].split()
        self.rows = [[float(word) for word in line.split()] for line in lines[1:]]

    def write(self):
        lines = [" ".join(self.header)] + [" ".join(f"{value:.9g}" for value in row) for row in self.rows]
        (self.folder / swing.DATA).write_text("\n".join(lines) + "\n")
        return self

    def row_at(self, time_ns):
        found = [row for row in self.rows if abs(row[0] - time_ns * 1e-9) < 1e-15]
        assert len(found) == 1, time_ns
        return found[0]

    def set(self, column, time_ns, value):
        self.row_at(time_ns)[self.header.index(column)] = value
        return self

    def insert(self, column, time_ns, value):
        """A new point of one column, the others interpolated."""
        moment = time_ns * 1e-9
        time = [row[0] for row in self.rows]
        row = [moment] + [swing.value_at(time, [old[index] for old in self.rows], moment)
                          for index in range(1, len(self.header))]
        row[self.header.index(column)] = value
        self.rows.append(row)
        self.rows.sort(key=lambda one: one[0])
        return self

    def swing(self):
        self.write()
        return {name: value.percent for name, value in swing.evaluate(self.folder, VDD, CELLS, END_NS).items()}

    def flip(self):
        self.write()
        return flip.evaluate(self.folder, VDD, CELLS, END_NS)


@pytest.fixture
def case(tmp_path):
    return Case(tmp_path)


def flip_rows(folder):
    with open(folder / flip.FLIPS) as stream:
        return list(csv.DictReader(stream))

# ------------------------------------------------------------------------------
# Swing
# ------------------------------------------------------------------------------


def test_clean_case_swings_full_rail(case):
    figures = case.swing()
    assert set(figures) == {"xor_swing_pct", "out_swing_pct", "daxel_xorxnor2_1_xor_swing_pct",
                            "daxel_xorxnor2_1_out_swing_pct", "daxel_ha_1_xor_swing_pct",
                            "daxel_ha_1_pass_swing_pct", "daxel_ha_1_out_swing_pct"}
    assert all(value == pytest.approx(100.0) for value in figures.values())
    with open(case.folder / swing.LEVELS) as stream:
        assert len(list(csv.DictReader(stream))) == 12 * 9


@pytest.mark.parametrize("level, sign", [(0.601, 1), (0.599, -1)])
def test_level_past_mid_rail_turns_swing_negative(case, level, sign):
    figures = case.set("xha_1.co_n", edge_ns("10", "00") + 2.0, level).swing()
    expected = 100 * (level - 0) / VDD if sign > 0 else 200 * (level - VDD / 2) / VDD
    assert figures["daxel_ha_1_pass_swing_pct"] == pytest.approx(expected)
    assert math.copysign(1, figures["daxel_ha_1_pass_swing_pct"]) == sign


@pytest.mark.parametrize("high, low, expected", [(1.0812, 0.0, 90.1), (1.0788, 0.0, 89.9),
                                                 (1.2, 0.1188, 90.1), (1.2, 0.1212, 89.9)])
def test_swing_near_the_limit(case, high, low, expected):
    case.set("xxorxnor2_1.core_xor", edge_ns("01", "00") + 2.0, high)
    case.set("xxorxnor2_1.core_xor", edge_ns("00", "01") + 2.0, low)
    assert case.swing()["xor_swing_pct"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("first, second", [(1.10, 1.15), (1.15, 1.10)])
def test_lowest_high_read_sets_the_swing(case, first, second):
    case.set("xxorxnor2_1.core_xor", edge_ns("01", "00") + 2.0, first)
    case.set("xxorxnor2_1.core_xor", edge_ns("10", "11") + 2.0, second)
    assert case.swing()["daxel_xorxnor2_1_xor_swing_pct"] == pytest.approx(100 * 1.10 / VDD)


@pytest.mark.parametrize("first, second", [(0.05, 0.10), (0.10, 0.05)])
def test_highest_low_read_sets_the_swing(case, first, second):
    case.set("ha_1_co", edge_ns("10", "00") + 2.0, first)
    case.set("ha_1_co", edge_ns("01", "11") + 2.0, second)
    assert case.swing()["daxel_ha_1_out_swing_pct"] == pytest.approx(100 * (1.2 - 0.10) / VDD)


@pytest.mark.parametrize("pair_level, half_level", [(1.10, 1.15), (1.15, 1.10)])
def test_worst_cell_sets_the_total(case, pair_level, half_level):
    case.set("xxorxnor2_1.core_xnor", edge_ns("00", "01") + 2.0, pair_level)
    case.set("xha_1.core_xnor", edge_ns("00", "01") + 2.0, half_level)
    figures = case.swing()
    assert figures["xor_swing_pct"] == pytest.approx(100 * 1.10 / VDD)
    assert figures["daxel_xorxnor2_1_xor_swing_pct"] == pytest.approx(100 * pair_level / VDD)
    assert figures["daxel_ha_1_xor_swing_pct"] == pytest.approx(100 * half_level / VDD)
    assert figures["out_swing_pct"] == pytest.approx(100.0)


@pytest.mark.parametrize("core, output", [(1.10, 1.15), (1.15, 1.10)])
def test_core_and_outputs_are_kept_apart(case, core, output):
    case.set("xxorxnor2_1.core_xor", edge_ns("01", "00") + 2.0, core)
    case.set("xorxnor2_1_xn", edge_ns("00", "01") + 2.0, output)
    figures = case.swing()
    assert figures["xor_swing_pct"] == pytest.approx(100 * core / VDD)
    assert figures["out_swing_pct"] == pytest.approx(100 * output / VDD)


def test_command_prints_figures_and_where(case, monkeypatch, capsys):
    case.set("ha_1_s", edge_ns("11", "10") + 2.0, 0.2).write()
    monkeypatch.setattr(swing, "CELLS", CELLS)
    monkeypatch.setattr(swing, "END_NS", END_NS)
    monkeypatch.setenv("SIGNOFF_DIR", str(case.folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert swing.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert "out_swing_pct = 83.333" in lines
    assert "worst for out_swing_pct: daxel_ha_1 S, high 1.2000 V in 01 from 00, low 0.2000 V in 11 from 10" in lines

# ------------------------------------------------------------------------------
# Flip
# ------------------------------------------------------------------------------


def test_clean_case_settles_within_the_ramp(case):
    figures = case.flip()
    assert figures["xor_flip_ps"]["ps"] == pytest.approx(20.0, abs=1e-6)
    assert {row["node"] for row in flip_rows(case.folder)} == {"core_xor", "core_xnor"}


def test_settle_is_the_last_entry_into_the_band(case):
    edge = edge_ns("11", "01")
    case.insert("xxorxnor2_1.core_xnor", edge + 0.300, 1.0).insert("xxorxnor2_1.core_xnor", edge + 0.350, 1.2)
    figures = case.flip()
    assert figures["xor_flip_ps"]["ps"] == pytest.approx(320.0)
    assert (figures["xor_flip_ps"]["cell"], figures["xor_flip_ps"]["node"]) == ("daxel_xorxnor2_1", "core_xnor")


@pytest.mark.parametrize("offset, settled", [(-0.001, True), (0.001, False)])
def test_level_at_the_band_edge(case, offset, settled):
    edge = edge_ns("10", "00")
    case.set("xha_1.core_xor", edge + 2.475, VDD - BAND - offset)
    case.flip()
    row = next(row for row in flip_rows(case.folder) if row["cell"] == "daxel_ha_1"
               and row["node"] == "core_xor" and row["state"] == "10" and row["from"] == "00")
    assert math.isfinite(float(row["settle_ps"])) == settled


def test_unsettled_node_prints_no_number(case, monkeypatch, capsys):
    case.set("xha_1.core_xor", edge_ns("10", "00") + 2.475, 0.9).write()
    monkeypatch.setattr(swing, "CELLS", CELLS)
    monkeypatch.setattr(flip, "END_NS", END_NS)
    monkeypatch.setenv("SIGNOFF_DIR", str(case.folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert flip.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert "xor_flip_ps = inf" in lines and "daxel_xorxnor2_1_flip_ps = 20.000" in lines
    assert "slowest: daxel_ha_1 core_xor has not settled in 10 from 00" in lines


@pytest.mark.parametrize("first, second", [(0.300, 0.200), (0.200, 0.300)])
def test_slowest_transition_sets_the_figure(case, first, second):
    for (state, came), delay in ((("01", "00"), first), (("10", "01"), second)):
        edge = edge_ns(state, came)
        case.insert("xha_1.core_xor", edge + delay - 0.05, 0.6).insert("xha_1.core_xor", edge + delay, 1.2)
    slowest = case.flip()["xor_flip_ps"]
    assert slowest["ps"] == pytest.approx(1000 * max(first, second) - 10.0)
    assert slowest["state"] == ("01" if first > second else "10")


@pytest.mark.parametrize("pair_delay, half_delay", [(0.300, 0.200), (0.200, 0.300)])
def test_slowest_cell_sets_the_figure(case, pair_delay, half_delay):
    edge = edge_ns("11", "00")
    for column, delay in (("xxorxnor2_1.core_xnor", pair_delay), ("xha_1.core_xnor", half_delay)):
        case.insert(column, edge + delay - 0.05, 0.6).insert(column, edge + delay, 1.2)
    figures = case.flip()
    assert figures["daxel_xorxnor2_1_flip_ps"]["ps"] == pytest.approx(1000 * pair_delay - 10.0)
    assert figures["daxel_ha_1_flip_ps"]["ps"] == pytest.approx(1000 * half_delay - 10.0)
    assert figures["xor_flip_ps"]["ps"] == pytest.approx(1000 * max(pair_delay, half_delay) - 10.0)


def squeeze(case, factor):
    """The case with its time scale shrunk, as in the flip deck's shorter states."""
    for row in case.rows:
        row[0] *= factor
    return case.write()


def test_flip_reads_states_of_the_deck_length(case):
    squeeze(case, flip.STATE_NS / 2.5)
    figures = flip.evaluate(case.folder, VDD, CELLS, END_NS * flip.STATE_NS / 2.5)
    assert figures["xor_flip_ps"]["ps"] == pytest.approx(20.0 * flip.STATE_NS / 2.5, abs=1e-6)
    assert len(flip_rows(case.folder)) == 12 * 4


@pytest.mark.parametrize("factor, held", [(0.371, True), (0.369, False)])
def test_state_shorter_than_the_hold_fails(case, factor, held):
    # a state of 2.5 ns * factor is held until the next edge less half a ramp
    squeeze(case, factor)
    if held:
        assert math.isfinite(flip.evaluate(case.folder, VDD, CELLS, END_NS * factor)["xor_flip_ps"]["ps"])
    else:
        with pytest.raises(swing.BenchError, match="held less than 0.9 ns"):
            flip.evaluate(case.folder, VDD, CELLS, END_NS * factor)


def test_flip_deck_matches_the_post_script():
    deck = (ROOT / "benches" / "flip.sp").read_text()
    assert f".param state = {flip.STATE_NS:g}n" in deck
    assert f".tran 10p {flip.END_NS:g}n 0 10p" in deck


def test_sum_node_counts_where_the_holders_carry_it():
    adder = swing.CELLS[1]
    for bits in ((0, 0, 0), (0, 0, 1), (0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 0, 1), (1, 1, 0), (1, 1, 1)):
        nodes = [node for node, _, _ in flip.settle_nodes(adder, bits)]
        held = bits in ((0, 0, 1), (1, 1, 0))
        assert nodes == ["core_xor", "core_xnor"] + ["s_n"] * held
    assert [node for node, _, _ in flip.settle_nodes(PAIR, (0, 1))] == ["core_xor", "core_xnor"]

# ------------------------------------------------------------------------------
# Broken runs
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("evaluate", [swing.evaluate, flip.evaluate])
def test_missing_waves_fail(tmp_path, evaluate):
    shutil.copy(CASES / "ngspice_run.txt", tmp_path / swing.LOG)
    with pytest.raises(swing.BenchError, match="missing"):
        evaluate(tmp_path, VDD, CELLS, END_NS)


def test_missing_log_fails(case):
    (case.folder / swing.LOG).unlink()
    with pytest.raises(swing.BenchError, match="run.log is missing"):
        case.swing()


@pytest.mark.parametrize("evaluate", [swing.evaluate, flip.evaluate])
def test_timestep_too_small_fails(tmp_path, evaluate):
    Case(tmp_path, "ngspice_timestep.txt")
    with pytest.raises(swing.BenchError, match="timestep too small"):
        evaluate(tmp_path, VDD, CELLS, END_NS)


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:5] + [lines[5].replace("1.2", "1.2.1", 1)] + lines[6:], "not a number"),
    (lambda lines: lines[:5] + [lines[5].rsplit(" ", 1)[0]] + lines[6:], "11 values for 12 columns"),
    (lambda lines: [lines[0].replace("xha_1.co_n", "xha_1.con")] + lines[1:], "no column for xha_1.co_n"),
    (lambda lines: lines[:1], "fewer than two points"),
])
def test_damaged_waves_fail(case, damage, message):
    path = case.folder / swing.DATA
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    for evaluate in (swing.evaluate, flip.evaluate):
        with pytest.raises(swing.BenchError, match=message):
            evaluate(case.folder, VDD, CELLS, END_NS)


@pytest.mark.parametrize("end, complete", [(END_NS - 0.0009, True), (END_NS - 0.0011, False)])
def test_run_must_reach_its_end(case, end, complete):
    case.rows[-1][0] = end * 1e-9
    if complete:
        assert case.swing()["xor_swing_pct"] == pytest.approx(100.0)
    else:
        with pytest.raises(swing.BenchError, match="before 32.5 ns"):
            case.swing()


@pytest.mark.parametrize("drop, complete", [(0.0119, True), (0.0121, False)])
def test_inputs_must_sit_on_their_rails(case, drop, complete):
    case.set("b", edge_ns("01", "00") + 2.0, VDD - drop)
    if complete:
        assert case.swing()["xor_swing_pct"] == pytest.approx(100.0)
    else:
        with pytest.raises(swing.BenchError, match="off its rail"):
            case.swing()


def test_missing_transition_fails(case):
    case.rows = [row for row in case.rows if row[0] < 12.48e-9]
    case.write()
    with pytest.raises(swing.BenchError, match="daxel_xorxnor2_1 enters 4 of its 12 transitions"):
        swing.evaluate(case.folder, VDD, CELLS, 12.475)


@pytest.mark.parametrize("script", ["swing.py", "flip.py"])
def test_command_exits_non_zero(tmp_path, script):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / script)], env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "run.log is missing" in done.stderr
