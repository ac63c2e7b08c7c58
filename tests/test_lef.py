# ------------------------------------------------------------------------------
# test_lef.py : tests of the LEF writer
# ------------------------------------------------------------------------------

import re
import subprocess
import sys
import types
from pathlib import Path

import klayout.db as db
import pytest

from daxel.views import lef

ROOT = Path(__file__).resolve().parents[1]
LAYERS = lef.rule_table()[0]

INV_PINS = {"A": "input", "Y": "output", "VDD": "power", "VSS": "ground"}

INV_MACRO = """\
MACRO tcell_inv
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tcell_inv 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.2 1.5 0.5 2 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.8 0.8 1.2 1 ;
        RECT 1 1 1.2 3 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.3 2.5 0.56 3.56 ;
        RECT 0 3.56 1.44 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.6 2.2 0.8 3.2 ;
    LAYER Metal2 ;
      RECT 0.55 1.2 0.85 2.4 ;
    LAYER Via1 ;
      RECT 0.605 2.205 0.795 2.395 ;
  END
END tcell_inv
"""


# ------------------------------------------------------------------------------
# Layout helpers
# ------------------------------------------------------------------------------

def nm(value):
    return int(round(value * 1000))


def draw(layout, cell, key, x0, y0, x1, y1):
    cell.shapes(layout.layer(*LAYERS[key])).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))


def draw_pin(layout, cell, x0, y0, x1, y1):
    draw(layout, cell, "Metal1", x0, y0, x1, y1)
    draw(layout, cell, "Metal1_pin", x0, y0, x1, y1)


def label(layout, cell, text, x, y):
    layer = layout.layer(*LAYERS["Metal1_txt"])
    cell.shapes(layer).insert(db.Text(text, db.Trans(db.Vector(nm(x), nm(y)))))


def inverter(layout, name="tcell_inv", width=1.44, height=3.78, boundary=True, extra=None):
    """Two signal pins, both rails, an inner net, Metal2 and Via1."""
    cell = layout.create_cell(name)
    if boundary:
        draw(layout, cell, "prBoundary", 0, 0, width, height)

    # Rails
    draw_pin(layout, cell, 0, -0.22, 1.44, 0.22)
    label(layout, cell, "VSS", 0.72, 0)
    draw_pin(layout, cell, 0, 3.56, 1.44, 4.0)
    draw_pin(layout, cell, 0.3, 2.5, 0.56, 3.56)
    label(layout, cell, "VDD", 0.72, 3.78)

    # Signal pins
    draw_pin(layout, cell, 0.2, 1.5, 0.5, 2.0)
    label(layout, cell, "A", 0.35, 1.75)
    draw_pin(layout, cell, 1.0, 0.8, 1.2, 3.0)
    draw_pin(layout, cell, 0.8, 0.8, 1.2, 1.0)
    label(layout, cell, "Y", 1.1, 2.0)

    # Inner net
    draw(layout, cell, "Metal1", 0.6, 2.2, 0.8, 3.2)
    label(layout, cell, "mid", 0.7, 2.7)
    draw(layout, cell, "Metal2", 0.55, 1.2, 0.85, 2.4)
    draw(layout, cell, "Via1", 0.605, 2.205, 0.795, 2.395)

    if extra:
        extra(layout, cell)
    return cell


def write_gds(path, *builders):
    layout = db.Layout()
    layout.dbu = 0.001
    for build in builders:
        build(layout)
    layout.write(str(path))
    return path


def run_writer(tmp_path, builder, pins=INV_PINS, name="tcell_inv"):
    gds = write_gds(tmp_path / "cells.gds", builder)
    out = tmp_path / "cells.lef"
    text = lef.write_lef(gds, [(name, pins)], out, "test_lef")
    assert out.read_text() == text
    return text


# ------------------------------------------------------------------------------
# LEF reader
# ------------------------------------------------------------------------------

def parse_macro(text, name):
    """SIZE, pins and obstructions of one macro, with RECTs in nm."""
    body = re.search(rf"^MACRO {name}\n(.*?)^END {name}\n", text, re.S | re.M)
    assert body, f"no MACRO {name}"
    macro = {"pins": {}, "obs": {}}
    target = None
    for line in body.group(1).splitlines():
        words = line.split()
        if words[0] == "SIZE":
            macro["size"] = (nm(float(words[1])), nm(float(words[3])))
        elif words[0] == "PIN":
            pin = {"rects": []}
            macro["pins"][words[1]] = pin
            target = pin
        elif words[0] in ("DIRECTION", "USE", "SHAPE") and target is not None:
            target[words[0]] = words[1]
        elif words[0] == "OBS":
            target = None
        elif words[0] == "LAYER":
            if target is None or "obs_layer" in target:
                target = {"obs_layer": words[1]}
                macro["obs"][words[1]] = target.setdefault("rects", [])
            else:
                assert words[1] == "Metal1"
        elif words[0] == "RECT":
            assert words[-1] == ";"
            target["rects"].append(db.Box(*(nm(float(value)) for value in words[1:5])))
    return macro


def covered(rects):
    region = db.Region()
    for rect in rects:
        region.insert(rect)
    return region


def assert_covers_layout(macro, layout, cell_name):
    """Metal1 lies under PIN or OBS, pins match their Metal1 pin shapes exactly."""
    cell = layout.cell(cell_name)
    metal1 = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Metal1"])))
    pin_layer = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Metal1_pin"])))
    metal2 = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Metal2"])))

    pin_rects = [rect for pin in macro["pins"].values() for rect in pin["rects"]]
    obs_metal1 = macro["obs"].get("Metal1", [])
    assert (metal1 - covered(pin_rects + obs_metal1)).is_empty()
    assert (covered(pin_rects) ^ pin_layer).is_empty()
    assert (metal2 - covered(macro["obs"].get("Metal2", []))).is_empty()

    # No overlap between rectangles of one layer
    for rects in [pin["rects"] for pin in macro["pins"].values()] + list(macro["obs"].values()):
        assert sum(rect.area() for rect in rects) == covered(rects).merged().area()


# ------------------------------------------------------------------------------
# Good cells
# ------------------------------------------------------------------------------

def test_inverter_macro_is_exact(tmp_path):
    text = run_writer(tmp_path, inverter)

    assert text.splitlines()[:4] == [
        "# Generated by test_lef; do not edit.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
    ]
    assert "\n" + INV_MACRO + "\n" in text
    assert text.endswith("\nEND LIBRARY\n")
    assert "SITE CoreSite\n" not in text


def protruding(layout, cell):
    # Metal1 of pin A 5 nm wider than its pin shape
    draw(layout, cell, "Metal1", 0.2, 1.5, 0.505, 2.0)


def overlapping(layout, cell):
    # Inner L overlapping pin Y, an inner loop with a hole, Metal2 L
    draw(layout, cell, "Metal1", 0.9, 2.6, 1.3, 2.8)
    draw(layout, cell, "Metal1", 1.25, 1.4, 1.3, 2.8)
    outer = db.Region(db.Box(nm(0.2), nm(0.4), nm(0.7), nm(1.3)))
    loop = outer - db.Region(db.Box(nm(0.3), nm(0.5), nm(0.6), nm(1.2)))
    cell.shapes(layout.layer(*LAYERS["Metal1"])).insert(loop)
    draw(layout, cell, "Metal2", 0.3, 2.9, 1.2, 3.1)
    draw(layout, cell, "Metal2", 1.0, 2.5, 1.2, 3.1)


@pytest.mark.parametrize("extra", [None, protruding, overlapping], ids=["plain", "protruding", "overlapping"])
def test_every_metal_shape_is_covered(tmp_path, extra):
    def build(layout):
        inverter(layout, extra=extra)

    gds = write_gds(tmp_path / "cells.gds", build)
    text = lef.write_lef(gds, [("tcell_inv", INV_PINS)], tmp_path / "cells.lef", "test_lef")

    layout = db.Layout()
    layout.read(str(gds))
    macro = parse_macro(text, "tcell_inv")
    assert macro["size"] == (1440, 3780)
    assert_covers_layout(macro, layout, "tcell_inv")


def test_protrusion_gets_obs(tmp_path):
    text = run_writer(tmp_path, lambda layout: inverter(layout, extra=protruding))
    macro = parse_macro(text, "tcell_inv")

    assert macro["pins"]["A"]["rects"] == [db.Box(200, 1500, 500, 2000)]
    assert db.Box(500, 1500, 505, 2000) in macro["obs"]["Metal1"]


def test_metal2_goes_under_obs(tmp_path):
    def build(layout):
        cell = layout.create_cell("tcell_wire")
        draw(layout, cell, "prBoundary", 0, 0, 0.96, 3.78)
        draw_pin(layout, cell, 0.2, 1.5, 0.5, 2.0)
        label(layout, cell, "A", 0.35, 1.75)
        draw(layout, cell, "Metal2", 0.1, 0.5, 0.3, 3.0)
        draw(layout, cell, "Metal2", 0.1, 2.8, 0.9, 3.0)
        draw(layout, cell, "Metal2", 0.6, 1.0, 0.8, 1.4)

    text = run_writer(tmp_path, build, pins={"A": "input"}, name="tcell_wire")
    obs = text.split("  OBS\n")[1].split("  END\n")[0]

    assert obs == ("    LAYER Metal2 ;\n"
                   "      RECT 0.1 0.5 0.3 2.8 ;\n"
                   "      RECT 0.6 1 0.8 1.4 ;\n"
                   "      RECT 0.1 2.8 0.9 3 ;\n")


def test_output_is_stable_and_ordered(tmp_path):
    def second(layout):
        inverter(layout, "tcell_inv_b", extra=overlapping)

    gds = write_gds(tmp_path / "cells.gds", inverter, second)
    macros = [("tcell_inv_b", INV_PINS), ("tcell_inv", INV_PINS)]

    first = lef.write_lef(gds, macros, tmp_path / "first.lef", "test_lef")
    second = lef.write_lef(gds, macros, tmp_path / "second.lef", "test_lef")
    assert (tmp_path / "first.lef").read_bytes() == (tmp_path / "second.lef").read_bytes()
    assert first == second
    assert re.findall(r"^MACRO (\S+)$", first, re.M) == ["tcell_inv_b", "tcell_inv"]


def test_number_format():
    values = [0, 5, -220, 480, 1000, 3780, -1500, 12345]
    expected = ["0", "0.005", "-0.22", "0.48", "1", "3.78", "-1.5", "12.345"]
    assert [lef.format_nm(value) for value in values] == expected


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def add_unlabelled_pin_shape(layout, cell):
    draw_pin(layout, cell, 0.6, 0.4, 0.7, 0.6)


def add_stray_label(layout, cell):
    label(layout, cell, "A", 0.7, 1.3)


def add_second_pin_label(layout, cell):
    label(layout, cell, "Y", 0.35, 1.6)


def add_inner_label_on_pin(layout, cell):
    label(layout, cell, "mid", 0.35, 1.6)


def add_slanted_metal2(layout, cell):
    points = [db.Point(100, 100), db.Point(300, 100), db.Point(300, 300)]
    cell.shapes(layout.layer(*LAYERS["Metal2"])).insert(db.Polygon(points))


PINS_WITH_B = {**INV_PINS, "B": "input"}
PINS_BAD_KIND = {**INV_PINS, "A": "bidirectional"}

FAILURES = [
    ("no_boundary",    dict(boundary=False),                     INV_PINS,      r"no prBoundary"),
    ("width",          dict(width=1.5),                          INV_PINS,      r"width 1\.5 um is not a multiple"),
    ("height",         dict(height=3.7),                         INV_PINS,      r"height 3\.7 um is not the 3\.78"),
    ("pin_no_label",   {},                                       PINS_WITH_B,   r"no Metal1 text label for pin B"),
    ("label_off_pin",  dict(extra=add_stray_label),              INV_PINS,      r"label A at .* on no Metal1 pin"),
    ("shape_no_label", dict(extra=add_unlabelled_pin_shape),     INV_PINS,      r"\(0\.600, 0\.400\) carries no pin"),
    ("two_labels",     dict(extra=add_second_pin_label),         INV_PINS,      r"labels of pins A, Y lie on one"),
    ("inner_label",    dict(extra=add_inner_label_on_pin),       INV_PINS,      r"label mid, which is not a pin"),
    ("direction",      {},                                       PINS_BAD_KIND, r"pin A has direction 'bidirect"),
    ("slanted",        dict(extra=add_slanted_metal2),           INV_PINS,      r"not Manhattan"),
]


@pytest.mark.parametrize("options, pins, message", [case[1:] for case in FAILURES],
                         ids=[case[0] for case in FAILURES])
def test_bad_cell_raises(tmp_path, options, pins, message):
    gds = write_gds(tmp_path / "cells.gds", lambda layout: inverter(layout, **options))
    out = tmp_path / "cells.lef"

    with pytest.raises(lef.LefError, match=message):
        lef.write_lef(gds, [("tcell_inv", pins)], out, "test_lef")
    assert not out.exists()


def test_boundary_off_origin_raises(tmp_path):
    def build(layout):
        cell = inverter(layout, boundary=False)
        draw(layout, cell, "prBoundary", 0.48, 0, 1.92, 3.78)

    gds = write_gds(tmp_path / "cells.gds", build)
    with pytest.raises(lef.LefError, match=r"prBoundary starts at \(0\.48, 0\) um"):
        lef.write_lef(gds, [("tcell_inv", INV_PINS)], tmp_path / "cells.lef", "test_lef")


def test_missing_gds_raises(tmp_path):
    with pytest.raises(lef.LefError, match=r"GDS file .*missing\.gds does not exist"):
        lef.write_lef(tmp_path / "missing.gds", [("tcell_inv", INV_PINS)], tmp_path / "cells.lef", "test_lef")


def test_missing_cell_raises(tmp_path):
    gds = write_gds(tmp_path / "cells.gds", inverter)
    with pytest.raises(lef.LefError, match=r"cell tcell_none is not in the GDS"):
        lef.write_lef(gds, [("tcell_inv", INV_PINS), ("tcell_none", INV_PINS)], tmp_path / "cells.lef", "test_lef")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

@pytest.fixture
def inverter_recipe(monkeypatch):
    recipe = types.ModuleType("daxel.cells.tcell_inv")
    recipe.NAME = "tcell_inv"
    recipe.PINS = dict(INV_PINS)
    monkeypatch.setitem(sys.modules, "daxel.cells.tcell_inv", recipe)
    return recipe


def test_cli_writes_recipe_pins(tmp_path, inverter_recipe):
    gds = write_gds(tmp_path / "cells.gds", inverter)
    out = tmp_path / "cells.lef"

    assert lef.main(["--gds", str(gds), "--out", str(out), "tcell_inv"]) == 0
    text = out.read_text()
    assert text.splitlines()[0] == f"# Generated by python3 -m daxel.views.lef from {gds}; do not edit."
    assert "\n" + INV_MACRO + "\n" in text


def test_cli_fails_on_bad_cell(tmp_path, inverter_recipe, capsys):
    inverter_recipe.PINS["B"] = "input"
    gds = write_gds(tmp_path / "cells.gds", inverter)
    out = tmp_path / "cells.lef"

    assert lef.main(["--gds", str(gds), "--out", str(out), "tcell_inv"]) == 1
    assert "no Metal1 text label for pin B" in capsys.readouterr().err
    assert not out.exists()


def test_cli_module_exits_nonzero_without_recipe(tmp_path):
    gds = write_gds(tmp_path / "cells.gds", inverter)
    command = [sys.executable, "-m", "daxel.views.lef", "--gds", str(gds), "--out", str(tmp_path / "cells.lef"),
               "tcell_norecipe"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    assert result.returncode == 1
    assert "no recipe daxel.cells.tcell_norecipe" in result.stderr
