# ------------------------------------------------------------------------------
# test_plan.py : channel route planner
# ------------------------------------------------------------------------------
from types import SimpleNamespace

import pytest

from daxel.cells import LIBRARY
from daxel.layout import D, G, Label, Via, Wire  # noqa: F401  (names used by eval)
from daxel.layout.generator import CellBuilder
from daxel.layout.plan import Grid, PlanError, pads, plan, wires

TRACKS = [1.10, 1.505, 1.91, 2.315, 2.72]


def buffer(**changes):
    recipe = dict(
        NAME="t_buf",
        PINS={"A": "input", "Y": "output", "VDD": "power", "VSS": "ground"},
        NETS=["mid"],
        PITCH=0.42,
        RAIL_PITCH=0.42,
        TRACKS=TRACKS,
        COLUMNS=[[D("mid"), G("A", wn=0.4, wp=0.6), D("VSS"), G("mid", wn=0.4, wp=0.6), D("Y")]],
        PIN_BARS=[("Y", "d1", "d2", TRACKS[0])],
        WIRES=[],
        LABELS=[],
    )
    recipe.update(changes)
    return SimpleNamespace(**recipe)


def planned(recipe, seed=1):
    grid = Grid(recipe)
    trees, choice = plan(grid, seed, combos=3, iterations=60, growth=1.3)
    return grid, trees, choice


def build(recipe, grid, trees, choice):
    names = {f"T{k}": y for k, y in enumerate(TRACKS)} | {"YN": 0.63, "YP": 3.15}
    recipe.WIRES = [eval(line, globals(), names) for line in wires(grid, trees)]
    table = pads(grid, trees, choice)
    group = []
    gate = 0
    for slot in recipe.COLUMNS[0]:
        if isinstance(slot, G):
            levels = table[f"g{gate}"][0]
            slot.pad = tuple(TRACKS[t] for t in levels)
            gate += 1
        group.append(slot)
    recipe.LABELS = [Label("A", (f"g0", slot_y(trees, grid, "A"))), Label("Y", ("d1", TRACKS[0]))]
    return CellBuilder(recipe).build()


def slot_y(trees, grid, net):
    for layer, column, level in sorted(trees[net]):
        if layer == "1" and grid.columns[column][3] == "g0" and 0 <= level < grid.count:
            return TRACKS[level]
    raise AssertionError(f"{net} has no Metal1 at g0")


def test_planned_buffer_builds_without_shorts():
    recipe = buffer()
    grid, trees, choice = planned(recipe)
    assert set(trees) == {"A", "Y", "mid"}
    builder = build(recipe, grid, trees, choice)
    assert builder.width % 480 == 0


def test_same_seed_gives_the_same_wires():
    first = wires(*planned(buffer())[:2])
    second = wires(*planned(buffer())[:2])
    assert first == second


def test_pin_bar_on_unknown_slot_fails():
    with pytest.raises(PlanError, match="no slot d9"):
        Grid(buffer(PIN_BARS=[("Y", "d1", "d9", TRACKS[0])]))


def test_split_gate_without_room_fails():
    # a split column needs its nMOS pad two tracks below its pMOS pad
    recipe = buffer(TRACKS=TRACKS[:2],
                    COLUMNS=[[D("mid"), G("A", "mid", wn=0.4, wp=0.6), D("Y")]],
                    PIN_BARS=[])
    with pytest.raises(PlanError, match="no overlap-free route"):
        planned(recipe)


@pytest.mark.parametrize("name", [name for name in LIBRARY if hasattr(
    __import__(f"daxel.cells.{name}", fromlist=["NAME"]), "PLAN_SEED")])
def test_committed_wires_are_the_planner_output(name):
    import importlib

    recipe = importlib.import_module(f"daxel.cells.{name}")
    grid = Grid(recipe)
    trees, choice = plan(grid, recipe.PLAN_SEED, combos=10, iterations=200, growth=1.2)
    planned_wires = [eval(line, vars(recipe)) for line in wires(grid, trees)]
    assert planned_wires == recipe.WIRES
