# ------------------------------------------------------------------------------
# test_generator.py : layout generator and library GDS
# ------------------------------------------------------------------------------
from types import SimpleNamespace

import klayout.db as db
import pytest

from daxel.cells import LIBRARY
from daxel.layout import D, G, Label, Pad, Via, Wire
from daxel.layout.generator import CellBuilder, RecipeError, build_cell, new_layout

# rails of sg13g2_stdcell as its LEF gives them (sg13g2_inv_1: VSS 0 -0.22 W 0.22, VDD 0 3.56 W 4)
KIT_VSS = (-220, 220)
KIT_VDD = (3560, 4000)


def inverter(**changes):
    recipe = dict(
        NAME="t_inv",
        PINS={"A": "input", "Y": "output", "VDD": "power", "VSS": "ground"},
        NETS=[],
        PITCH=0.42,
        COLUMNS=[[D("VSS"), G("A", wn=0.4, wp=0.6, pad=(1.9,)), D("Y")]],
        WIRES=[Wire("Y", "Metal1", [("d1", "n"), ("d1", "p")]),
               Wire("A", "Metal1", [("g0", 1.9), (0.2, 1.9)])],
        LABELS=[Label("A", ("g0", 1.9)), Label("Y", ("d1", 1.9))],
    )
    recipe.update(changes)
    return SimpleNamespace(**recipe)


@pytest.fixture(scope="module")
def library():
    layout = new_layout()
    builders = [build_cell(name) for name in LIBRARY]
    for builder in builders:
        builder.write_into(layout)
    return layout, builders


def region(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def test_small_cell_builds():
    builder = CellBuilder(inverter()).build()
    assert builder.width == 1440


def test_library_has_no_nsd(library):
    layout, _ = library
    assert layout.find_layer(7, 0) is None or all(
        region(layout, cell, 7, 0).is_empty() for cell in layout.each_cell())


def test_rails_sit_where_the_kit_has_them(library):
    layout, builders = library
    for builder in builders:
        cell = layout.cell(builder.name)
        width = builder.width
        metal = region(layout, cell, 8, 0)
        for low, high in (KIT_VSS, KIT_VDD):
            rail = db.Region(db.Box(0, low, width, high))
            assert (rail - metal).is_empty(), builder.name
            assert (metal & db.Region(db.Box(-1000, low, 0, high))).is_empty()
        boundary = region(layout, cell, 189, 4).bbox()
        assert (boundary.left, boundary.bottom, boundary.right, boundary.top) == (0, 0, width, 3780)
        well = region(layout, cell, 31, 0).bbox()
        assert (well.left, well.bottom, well.right) == (-240, 1750, width + 240)


def test_widths_are_whole_sites(library):
    _, builders = library
    assert all(builder.width % 480 == 0 for builder in builders)


def test_core_nodes_are_labelled_and_never_x(library):
    layout, builders = library
    for builder in builders:
        cell = layout.cell(builder.name)
        texts = {shape.text.string for shape in cell.shapes(layout.find_layer(8, 25)).each()}
        assert {"core_xor", "core_xnor"} <= texts
        assert not {"core_xor", "core_xnor"} & set(builder.ports)


def test_unknown_layer_fails():
    recipe = inverter(WIRES=[Wire("A", "Metal3", [("g0", 1.9), (0.2, 1.9)])])
    with pytest.raises(RecipeError, match="Metal3"):
        CellBuilder(recipe).build()


def test_unknown_net_in_wire_fails():
    recipe = inverter(WIRES=[Wire("Z", "Metal1", [("g0", 1.9), (0.2, 1.9)])])
    with pytest.raises(RecipeError, match="unknown net 'Z'"):
        CellBuilder(recipe).build()


def test_unknown_net_in_column_fails():
    recipe = inverter(COLUMNS=[[D("VSS"), G("C", wn=0.4, wp=0.6, pad=(1.9,)), D("Y")]])
    with pytest.raises(RecipeError, match="unknown net 'C'"):
        CellBuilder(recipe).build()


def test_width_off_the_site_grid_fails():
    with pytest.raises(RecipeError, match="not a multiple of 0.48"):
        CellBuilder(inverter(WIDTH=1.50)).build()


def test_width_on_the_site_grid_passes():
    assert CellBuilder(inverter(WIDTH=1.92)).build().width == 1920


def test_touching_nets_fail():
    recipe = inverter(WIRES=[Wire("Y", "Metal1", [("d1", "n"), ("d1", "p")]),
                             Wire("A", "Metal1", [("g0", 1.9), ("d1", 1.9)])])
    with pytest.raises(RecipeError, match="touch on Metal1"):
        CellBuilder(recipe).build()


def test_label_off_its_metal_fails():
    recipe = inverter(LABELS=[Label("A", ("g0", 2.6)), Label("Y", ("d1", 1.9))])
    with pytest.raises(RecipeError, match="label A"):
        CellBuilder(recipe).build()


def test_missing_port_label_fails():
    recipe = inverter(LABELS=[Label("A", ("g0", 1.9))])
    with pytest.raises(RecipeError, match="port Y has no label"):
        CellBuilder(recipe).build()


def test_diagonal_wire_fails():
    recipe = inverter(WIRES=[Wire("A", "Metal1", [("g0", 1.9), (0.2, 1.5)])])
    with pytest.raises(RecipeError, match="Manhattan"):
        CellBuilder(recipe).build()


def test_gate_without_width_fails():
    recipe = inverter(COLUMNS=[[D("VSS"), G("A", wn=0.4, pad=(1.9,)), D("Y")]])
    with pytest.raises(RecipeError, match="no p device"):
        CellBuilder(recipe).build()


COMPACT = [name for name in LIBRARY if hasattr(__import__(f"daxel.cells.{name}", fromlist=["NAME"]), "LEVELS")]


@pytest.mark.parametrize("names", [
    [name for name in LIBRARY if name not in COMPACT],
    pytest.param(COMPACT, marks=pytest.mark.xfail(
        strict=True, reason="the hand wiring gives a pin bar only to A and B of daxel_xorxnor2_1 and A "
                            "of daxel_fa_1; the other pins are a strap or a pad alone")),
], ids=["planned", "compact"])
def test_signal_pins_cross_two_metal2_tracks(library, names):
    # a Via1 landing (0.29 um) must fit on the pin at two neighbouring Metal2 tracks (0.48 um pitch)
    import importlib

    layout, builders = library
    misses = []
    for builder in builders:
        if builder.name not in names:
            continue
        cell = layout.cell(builder.name)
        recipe = importlib.import_module(f"daxel.cells.{builder.name}")
        levels = getattr(recipe, "TRACKS", None) or [y for _, y in recipe.LEVELS]
        tracks = [int(round(y * 1000)) for y in levels]
        pins = region(layout, cell, 8, 2).merged()
        texts = {shape.text.string: shape.text.trans.disp
                 for shape in cell.shapes(layout.find_layer(8, 25)).each()}
        for port, kind in builder.ports.items():
            if kind in ("power", "ground"):
                continue
            point = texts[port]
            pin = pins.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
            found = any((db.Region(db.Box(480 * k - 145, y - 80, 480 * (k + 1) + 145, y + 80)) - pin).is_empty()
                        for k in range(builder.width // 480 + 1) for y in tracks)
            if not found:
                misses.append(f"{builder.name}/{port}")
    assert not misses, misses


def test_signoff_lists_the_library():
    import tomllib
    from pathlib import Path

    config = Path(__file__).resolve().parents[1] / "signoff" / "daxel.toml"
    assert tomllib.loads(config.read_text())["library"]["cells"] == LIBRARY


# ------------------------------------------------------------------------------
# Channel rows, contact sides, slot pitch and pads
# ------------------------------------------------------------------------------
def boxes(builder, layer, net):
    region = builder.shapes.get((layer, net), db.Region()).merged()
    return [polygon.bbox() for polygon in region.each()]


def test_rows_put_the_devices_against_the_channel():
    builder = CellBuilder(inverter(ROWS=(1.36, 2.30))).build()
    gate = builder.placement.g[0]
    activ = db.Region()
    for (layer, _), region in builder.shapes.items():
        if layer == "Activ":
            activ.insert(region)
    column = (activ.merged() & db.Region(db.Box(gate - 10, 300, gate + 10, 3480))).each()
    spans = sorted((polygon.bbox().bottom, polygon.bbox().top) for polygon in column)
    assert spans == [(960, 1360), (2300, 2900)]


def test_rows_across_the_well_rules_fail():
    with pytest.raises(RecipeError, match="NW.d"):
        CellBuilder(inverter(ROWS=(1.50, 2.30))).build()


def test_channel_side_contacts_face_the_channel():
    rail = CellBuilder(inverter(ROWS=(1.36, 2.30))).build()
    channel = CellBuilder(inverter(ROWS=(1.36, 2.30), COLUMNS=[[
        D("VSS"), G("A", wn=0.4, wp=0.6, pad=(1.9,)), D("Y", side="channel")]])).build()
    # the nMOS contact of a 0.4 um device sits Cnt.c inside the rail or the channel edge
    low = min(b.bottom for b in boxes(rail, "Cont", "Y"))
    high = min(b.bottom for b in boxes(channel, "Cont", "Y"))
    assert (low, high) == (1030, 1130)


def test_slot_pitch_moves_the_gate():
    builder = CellBuilder(inverter(COLUMNS=[[D("VSS"), G("A", wn=0.4, wp=0.6, pad=(1.9,), pitch=0.50), D("Y")]])).build()
    assert builder.placement.g[0] - builder.placement.d[0] == 500


def test_slot_pitch_below_the_contacted_minimum_fails():
    recipe = inverter(COLUMNS=[[D("VSS"), G("A", wn=0.4, wp=0.6, pad=(1.9,), pitch=0.20), D("Y")]])
    with pytest.raises(RecipeError, match="below"):
        CellBuilder(recipe).build()


def test_gate_without_pad_has_no_poly_contact():
    recipe = inverter(COLUMNS=[[D("VSS"), G("A", wn=0.4, wp=0.6, pad=()), D("Y")]],
                      WIRES=[Wire("Y", "Metal1", [("d1", "n"), ("d1", "p")]), Pad("A", ("g0", 1.9), "h"),
                             Wire("A", "Metal1", [("g0", 1.9), (0.2, 1.9)])])
    builder = CellBuilder(recipe).build()
    contacts = boxes(builder, "Cont", "A")
    assert len(contacts) == 1 and contacts[0].center().y == 1900


def test_lone_via_landing_is_grown_to_the_area_rule():
    recipe = inverter(WIRES=[Wire("Y", "Metal1", [("d1", "n"), ("d1", "p")]),
                             Wire("A", "Metal1", [("g0", 1.9), (0.2, 1.9)]),
                             Via("A", (0.2, 1.9)), Wire("A", "Metal2", [(0.2, 1.9), (0.2, 1.2)]),
                             Via("A", (0.2, 1.2))])
    builder = CellBuilder(recipe).build()
    rules = builder.rules
    for polygon in builder.shapes[("Metal1", "A")].merged().each():
        assert polygon.area() >= rules["M1.d"]


# ------------------------------------------------------------------------------
# Compact recipes: sources at the rail, pads from the router
# ------------------------------------------------------------------------------
def test_rail_source_reaches_its_rail_and_is_contacted_there():
    builder = CellBuilder(inverter(ROWS=(1.25, 2.25), RAIL_REACH=True, CONTACT_SIDE="channel")).build()
    activ = builder.shapes[("Activ", "VSS")].merged()
    bottoms = sorted(polygon.bbox().bottom for polygon in activ.each())
    assert bottoms[-1] == 360                       # tap 0.15 + pSD.c1 0.03 + pSD.d 0.18
    contact = boxes(builder, "Cont", "VSS")
    assert min(box.bottom for box in contact if box.bottom > 200) == 430
    tops = {polygon.bbox().top for polygon in builder.shapes[("Activ", "VDD")].merged().each()}
    assert 3420 in tops                             # well tap 3.63 - pSD.d1 0.03 - pSD.c 0.18


def test_router_pads_replace_the_recipe_pads():
    recipe = inverter(PADS={"g0": {"np": [(1.5, "h")]}})
    builder = CellBuilder(recipe).build()
    contacts = boxes(builder, "Cont", "A")
    assert [box.center().y for box in contacts] == [1500]
    metal = [box for box in boxes(builder, "Metal1", "A") if box.bottom <= 1500 <= box.top]
    assert metal and min(box.width() for box in metal) >= 260


def test_unknown_pad_turn_fails():
    with pytest.raises(RecipeError, match="turn 'x'"):
        CellBuilder(inverter(PADS={"g0": {"np": [(1.5, "x")]}})).build()


def test_columns_wider_than_the_sites_fail_before_drawing():
    assert CellBuilder(inverter(SITES=3)).build().width == 1440
    with pytest.raises(RecipeError, match="need 3 sites, more than the 2 of SITES"):
        CellBuilder(inverter(SITES=2)).build()
