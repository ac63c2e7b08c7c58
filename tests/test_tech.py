# ------------------------------------------------------------------------------
# test_tech.py : rule table loader
# ------------------------------------------------------------------------------
import pytest

from daxel import tech

GOOD = tech.TABLE.read_text()


def write(tmp_path, text):
    path = tmp_path / "table.toml"
    path.write_text(text)
    return path


def test_table_loads_in_database_units():
    rules = tech.load()
    assert rules["Cnt.a"] == 160
    assert rules["M1.b"] == 180
    assert rules["M1.d"] == 90_000
    assert rules.layer("Metal1_pin") == (8, 2)
    assert rules.row("height") == 3780


def test_no_nsd_layer():
    assert (7, 0) not in tech.load().layers.values()


def test_missing_table_fails(tmp_path):
    with pytest.raises(tech.RuleTableError, match="missing"):
        tech.load(tmp_path / "none.toml")


def test_garbled_table_fails(tmp_path):
    with pytest.raises(tech.RuleTableError, match="cannot be read"):
        tech.load(write(tmp_path, GOOD.replace('"Cnt.a"  = 0.16', '"Cnt.a"  = = 0.16')))


def test_value_without_rule_name_fails(tmp_path):
    text = GOOD.replace('"Cnt.a"  = 0.16', 'contact_width = 0.16')
    with pytest.raises(tech.RuleTableError, match="not a rule name"):
        tech.load(write(tmp_path, text))


def test_rule_value_in_row_table_fails(tmp_path):
    text = GOOD.replace("site_width      = 0.48", "site_width      = 0.48\nspacing = 0.18")
    with pytest.raises(tech.RuleTableError, match="belong in \\[rules\\]"):
        tech.load(write(tmp_path, text))


def test_value_that_is_no_number_fails(tmp_path):
    text = GOOD.replace('"Cnt.b"  = 0.18', '"Cnt.b"  = "0.18"')
    with pytest.raises(tech.RuleTableError, match="not a number"):
        tech.load(write(tmp_path, text))


def test_missing_section_fails(tmp_path):
    text = GOOD.split("\n[row]\n")[0]
    with pytest.raises(tech.RuleTableError, match=r"no \[row\]"):
        tech.load(write(tmp_path, text))


def test_missing_layer_fails(tmp_path):
    text = GOOD.replace("Via1       = [19, 0]\n", "")
    with pytest.raises(tech.RuleTableError, match="Via1"):
        tech.load(write(tmp_path, text))


def test_nsd_layer_fails(tmp_path):
    text = GOOD.replace("Metal2     = [10, 0]", "Metal2     = [7, 0]")
    with pytest.raises(tech.RuleTableError, match="nSD"):
        tech.load(write(tmp_path, text))


def test_rule_the_table_lacks_fails():
    with pytest.raises(tech.RuleTableError, match="Rhi.b"):
        tech.load()["Rhi.b"]
