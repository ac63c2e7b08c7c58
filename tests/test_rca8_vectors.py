# ------------------------------------------------------------------------------
# test_rca8_vectors.py : additions and stimulus of the energy bench
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import rca8_vectors  # noqa: E402


def test_committed_files_are_current():
    assert rca8_vectors.main(["--check"]) == 0


def test_ripple_vectors_toggle_every_carry():
    vectors = rca8_vectors.read_vectors()
    assert len(vectors) == 40
    ripple = vectors[32:]
    assert all(a ^ b == 0xFF for a, b, _ in ripple)
    assert [ci for _, _, ci in ripple] == [0, 1] * 4


def test_stimulus_changes_only_where_a_bit_does(tmp_path):
    vectors = [(0x01, 0x00, 0), (0x01, 0x80, 1)]
    text = rca8_vectors.stimulus_text(vectors)
    assert "vin_a0 in_a0 0 pwl(0 0\n+ 3.975n {0*vdd} 4.025n {1*vdd}\n+ )" in text
    assert "vin_b7 in_b7 0 pwl(0 0\n+ 7.975n {0*vdd} 8.025n {1*vdd}\n+ )" in text
    assert "vin_a1 in_a1 0 pwl(0 0\n+ )" in text


@pytest.mark.parametrize("line, message", [
    ("2 91 1", "two hex bytes and a bit"),
    ("22 91 2", "two hex bytes and a bit"),
    ("22 91", "two hex bytes and a bit"),
    ("22 g1 1", "two hex bytes and a bit"),
])
def test_garbled_vector_fails(tmp_path, line, message):
    path = tmp_path / "vectors.txt"
    path.write_text("# a b ci\n22 91 1\n" + line + "\n")
    with pytest.raises(rca8_vectors.VectorError, match=message):
        rca8_vectors.read_vectors(path)


def test_missing_or_empty_vectors_fail(tmp_path):
    with pytest.raises(rca8_vectors.VectorError, match="missing"):
        rca8_vectors.read_vectors(tmp_path / "none.txt")
    (tmp_path / "empty.txt").write_text("# nothing\n")
    with pytest.raises(rca8_vectors.VectorError, match="holds no vector"):
        rca8_vectors.read_vectors(tmp_path / "empty.txt")


def test_stale_stimulus_is_reported(tmp_path, monkeypatch, capsys):
    stale = tmp_path / "stimulus.inc"
    stale.write_text("* old\n")
    monkeypatch.setattr(rca8_vectors, "STIMULUS", stale)
    monkeypatch.setattr(rca8_vectors, "ROOT", tmp_path)
    assert rca8_vectors.main(["--check"]) == 1
    assert "stale stimulus.inc" in capsys.readouterr().err
