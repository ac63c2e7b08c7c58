# ------------------------------------------------------------------------------
# test_route.py : level router and group order search
# ------------------------------------------------------------------------------
import random
from types import SimpleNamespace

import pytest

from daxel.cells import compact
from daxel.layout import D, G, Label, Via, Wire, arrange  # noqa: F401  (names used by eval)
from daxel.layout import route
from daxel.layout.generator import CellBuilder, RecipeError



# the rows with two channel tracks that the level router was written for
TWO_TRACK_ROWS = (1.25, 2.25)
TWO_TRACK_LEVELS = [("B1", 0.53), ("N", 1.10), ("C1", 1.49), ("C2", 1.91), ("P", 2.40), ("P1", 2.79), ("P2", 3.18)]


def buffer(**changes):
    groups = [[D("VSS"), G("A", wn=0.3, wp=0.3), D("mid")],
              [D("Y"), G("mid", wn=0.3, wp=0.3), D("VSS")]]
    recipe = dict(
        NAME="t_buf",
        PINS={"A": "input", "Y": "output", "VDD": "power", "VSS": "ground"},
        NETS=["mid"],
        PITCH=0.38, RAIL_PITCH=0.38, ROWS=TWO_TRACK_ROWS,
        CONTACT_SIDE=compact.CONTACT_SIDE, RAIL_REACH=True, LEVELS=TWO_TRACK_LEVELS,
        GROUPS=groups, ORDER=[(0, False), (1, False)], COLUMNS=arrange(groups, [(0, False), (1, False)]),
        PADS={}, WIRES=[], LABELS=[],
    )
    recipe.update(changes)
    return SimpleNamespace(**recipe)


def routed(recipe, seed=1):
    grid = route.Grid(recipe)
    trees = route.route(grid, random.Random(seed), 100, route.GROWTH)
    assert trees is not None
    return grid, trees


def built(recipe, grid, trees):
    lines, pads = route.items(grid, trees)
    marks = route.labels(grid, lines, pads, ["A", "Y"])
    recipe.WIRES = [eval(line) for line in lines]
    recipe.PADS = pads
    recipe.LABELS = [eval(mark) for mark in marks]
    return CellBuilder(recipe).build()


# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------
def test_arrange_reverses_a_flipped_group():
    groups = [["a", "b"], ["c", "d"]]
    assert arrange(groups, [(1, True), (0, False)]) == [["d", "c"], ["a", "b"]]


@pytest.mark.parametrize("order", [[(0, False)], [(0, False), (0, True)], [(0, False), (2, False)]])
def test_arrange_needs_each_group_once(order):
    with pytest.raises(RecipeError, match="each of the 2 groups"):
        arrange([["a"], ["b"]], order)


def test_candidates_start_with_the_recipe_order_and_repeat_for_a_seed():
    recipe = buffer()
    first = route.candidates(recipe, 4, seed=3)
    assert first[0] == recipe.ORDER
    assert first == route.candidates(recipe, 4, seed=3)
    assert len({repr(order) for order in first}) == len(first)


# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------
def test_rail_slot_contacted_at_the_rail_leaves_its_strip_levels_free():
    grid = route.Grid(buffer())
    rails = [index for index, column in enumerate(grid.columns) if column[2].__class__ is D
             and column[2].n == "VSS"]
    bottom = grid.levels.index("B1")
    top = grid.levels.index("P2")
    for index in rails:
        assert grid.owned[("1", index, bottom)] == "VSS"
        assert grid.owned[("1", index, top)] == "VDD"
        assert ("1", index, grid.n_level) not in grid.owned
        assert (index, grid.n_level) in grid.hops


def test_rail_slot_without_reach_takes_every_level_beyond_its_row():
    grid = route.Grid(buffer(RAIL_REACH=False))
    index = 0
    for name in ("B1", "N"):
        assert grid.owned[("1", index, grid.levels.index(name))] == "VSS"
    for name in ("P", "P1", "P2"):
        assert grid.owned[("1", index, grid.levels.index(name))] == "VDD"


def pad_names(recipe):
    grid = route.Grid(recipe)
    return {grid.levels[level] for level in grid.polys[("poly", 1, "np")][1]}


def test_no_outer_pad_close_beside_a_source_that_reaches_its_rail():
    # at 0.34 um the pad contact is 0.11 um from the source's Activ (Cnt.e 0.14)
    names = pad_names(buffer(PITCH=0.34, RAIL_PITCH=0.34))
    assert {"C1", "C2"} <= names
    assert not {"B1", "P1", "P2"} & names


def test_outer_pads_at_the_compact_pitch():
    assert {"B1", "C1", "C2", "P1", "P2"} <= pad_names(buffer())


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
def test_buffer_routes_and_builds():
    recipe = buffer()
    grid, trees = routed(recipe)
    builder = built(recipe, grid, trees)
    assert builder.width % 480 == 0
    assert {net for (_, net) in builder.shapes if net} >= {"A", "Y", "mid", "VDD", "VSS"}


def test_routing_repeats_for_a_seed():
    first = route.items(*routed(buffer(), seed=2))
    second = route.items(*routed(buffer(), seed=2))
    assert first == second


def test_unreachable_terminal_fails():
    # without levels outside the strips no gate has a pad, so the input cannot be reached
    recipe = buffer(LEVELS=[("N", 1.10), ("P", 2.40)])
    with pytest.raises(route.RouteError, match="no pad level"):
        route.route(route.Grid(recipe), random.Random(1), 5, route.GROWTH)
