# ------------------------------------------------------------------------------
# route.py : level router for recipes with rows against the channel
# ------------------------------------------------------------------------------
import argparse
import heapq
import importlib
import multiprocessing
import random
import sys
import types
from pathlib import Path

import klayout.db as db

from daxel.layout.generator import RAILS, CellBuilder, D, RecipeError

# ------------------------------------------------------------------------------
# Costs, in hundredths of a femtofarad or so
# ------------------------------------------------------------------------------
METAL1 = 9.0            # per um
METAL2 = 15.0           # per um
POLY = 10.0             # per um of poly between two pads of one gate
PAD = 10.0
VIA = 12.0
HISTORY = 4.0
STRIP_VIA_SHIFT = 0.05  # a via on a contact strip sits this far below the strip centre


class RouteError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------
class Grid:
    """Columns are the recipe's slots; levels are the named heights of recipe.LEVELS.

    Node kinds: ("1", c, l) Metal1, ("2", c, l) Metal2, ("v", c, l) Via1,
    ("pad", c, l) a contacted poly pad and ("poly", c, l, row) the gate poly under it.
    """

    def __init__(self, recipe):
        self.recipe = recipe
        builder = CellBuilder(recipe, planning=True)
        builder.place()
        builder.draw_frame()
        builder.draw_devices()
        self.builder = builder

        # spacings of the grid, from the rule table (um)
        r = builder.rules
        um = 1000.0
        wire = r["M1.a"] / 2 + r["M1.b"]
        self.near_levels = (r["Cnt.a"] / 2 + r["M1.c1"] + wire) / um            # pad end caps
        self.near_via_levels = (r["V1.a"] / 2 + r["V1.c"] + wire) / um          # via landing across
        self.near_columns = (builder.m2_width + r["Mn.b"]) / um                 # Metal2 and landings
        self.pad_clearance = (r["Cnt.a"] / 2 + r["Cnt.e"]) / um
        self.split_clearance = (r["Cnt.a"] / 2 + r["Cnt.d"] + r["Gat.b"] + r["Gat.c"]) / um
        self.metal2_weight = dict(getattr(recipe, "METAL2_WEIGHT", {}))
        self.metal1_weight = dict(getattr(recipe, "METAL1_WEIGHT", {}))
        self.levels = [name for name, _ in recipe.LEVELS]
        self.heights = [value for _, value in recipe.LEVELS]
        self.n_level = self.levels.index("N")
        self.p_level = self.levels.index("P")

        self.columns = []
        d_index = g_index = 0
        for slot, x, _ in builder.slots:
            if isinstance(slot, D):
                self.columns.append(("d", x / 1000, slot, f"d{d_index}"))
                d_index += 1
            else:
                self.columns.append(("g", x / 1000, slot, f"g{g_index}"))
                g_index += 1

        activ = db.Region()
        for (layer, _), region in builder.shapes.items():
            if layer == "Activ":
                activ.insert(region)
        self.activ = activ.merged()

        self.owned = {}         # node -> net, fixed before routing
        self.hops = set()       # (column, strip level) free over a source contacted at its rail
        self.terminals = {}     # net -> list of alternatives (lists of nodes)
        self.polys = {}         # poly key -> (net, [levels])
        for index, (kind, x, slot, _) in enumerate(self.columns):
            if kind == "d":
                self.diffusion(index, slot)
            else:
                self.gate(index, x, slot)

    # terminals ----------------------------------------------------------------
    def diffusion(self, index, slot):
        bottom = [self.levels.index(name) for name in self.levels[:self.n_level]]
        top = [self.levels.index(name) for name in self.levels[self.p_level + 1:]]
        for row, net, level, rail, reach in (("n", slot.n, self.n_level, "VSS", bottom),
                                             ("p", slot.p, self.p_level, "VDD", top)):
            if net is None:
                continue
            if net == rail and getattr(self.recipe, "RAIL_REACH", False):
                # contacted at the rail: only the outermost level is taken
                if reach:
                    self.owned[("1", index, reach[0] if row == "n" else reach[-1])] = net
                self.hops.add((index, level))
                continue
            self.owned[("1", index, level)] = net
            if net == rail:
                for other in reach:
                    self.owned[("1", index, other)] = net
            elif net not in RAILS:
                self.terminals.setdefault(net, []).append([("1", index, level)])

    def pad_levels(self, x):
        allowed = []
        for level, y in enumerate(self.heights):
            if level in (self.n_level, self.p_level):
                continue
            half = self.pad_clearance
            box = db.Box(int(round((x - half) * 1000)), int(round((y - half) * 1000)),
                         int(round((x + half) * 1000)), int(round((y + half) * 1000)))
            if (self.activ & db.Region(box)).is_empty():
                allowed.append(level)
        return allowed

    def gate(self, index, x, slot):
        allowed = self.pad_levels(x)
        if not allowed:
            raise RouteError(f"{self.columns[index][3]}: no pad level clears the diffusion")
        if slot.n == slot.p or slot.n is None or slot.p is None:
            net = slot.n or slot.p
            key = ("poly", index, "np")
            self.polys[key] = (net, allowed)
            self.terminals.setdefault(net, []).append(self.gate_terminal(net, key, allowed))
            return
        # a pad of one gate must clear the end cap of the other by Gat.b
        n_top, p_bottom = (value / 1000 for value in (self.builder.rows or (1080, 2700)))
        for row, net in (("n", slot.n), ("p", slot.p)):
            if row == "n":
                levels = [level for level in allowed if self.heights[level] <= p_bottom - self.split_clearance]
            else:
                levels = [level for level in allowed if self.heights[level] >= n_top + self.split_clearance]
            key = ("poly", index, row)
            self.polys[key] = (net, levels)
            self.terminals.setdefault(net, []).append(self.gate_terminal(net, key, levels))

    def gate_terminal(self, net, key, levels):
        # a pin needs Metal1 even where its only gate is the whole net
        if net in self.recipe.PINS:
            return [("pad", key[1], level, turn) for level in levels for turn in ("v", "h")]
        return [key + (level,) for level in levels]

    # moves ----------------------------------------------------------------
    def y_step(self, a, b):
        return abs(self.heights[a] - self.heights[b])

    def x_step(self, a, b):
        return abs(self.columns[a][1] - self.columns[b][1])

    def moves(self, node, net):
        kind = node[0]
        last = len(self.columns) - 1
        if kind == "poly":
            _, column, row, level = node
            for other in self.polys[("poly", column, row)][1]:
                if other != level:
                    yield ("poly", column, row, other), POLY * self.y_step(level, other)
            for turn in ("v", "h"):
                yield ("pad", column, level, turn), PAD / 2
            return
        if kind == "pad":
            _, column, level, _ = node
            for row in ("np", "n", "p"):
                if ("poly", column, row) in self.polys and level in self.polys[("poly", column, row)][1] \
                        and self.polys[("poly", column, row)][0] == net:
                    yield ("poly", column, row, level), PAD / 2
            yield ("1", column, level), 0.0
            return
        if kind == "v":
            _, column, level = node
            weight = self.metal2_weight.get(net, 1.0)
            yield ("1", column, level), VIA / 2 * weight
            yield ("2", column, level), VIA / 2 * weight
            return
        _, column, level = node
        unit = METAL1 * self.metal1_weight.get(net, 1.0) if kind == "1" else METAL2 * self.metal2_weight.get(net, 1.0)
        horizontal = kind == "2" or level not in (self.n_level, self.p_level)
        for step in (-1, 1):
            if 0 <= column + step <= last:
                hop = (column, level) in self.hops or (column + step, level) in self.hops
                if horizontal or (kind == "1" and hop):
                    yield (kind, column + step, level), unit * self.x_step(column, column + step)
        for step in (-1, 1):
            if 0 <= level + step < len(self.levels):
                yield (kind, column, level + step), unit * self.y_step(level, level + step)
        yield ("v", column, level), VIA / 2
        if kind == "1" and self.columns[column][0] == "g":
            for row in ("np", "n", "p"):
                key = ("poly", column, row)
                if key in self.polys and self.polys[key][0] == net and level in self.polys[key][1]:
                    for turn in ("v", "h"):
                        yield ("pad", column, level, turn), 0.0

    def allowed(self, node, net):
        owner = self.owned.get(node[:3]) if node[0] == "1" else None
        if owner is not None and owner != net:
            return False
        if node[0] == "poly":
            return self.polys[node[:3]][0] == net
        if node[0] == "1" and self.columns[node[1]][0] == "d" and node[2] in (self.n_level, self.p_level):
            return owner == net or owner is None
        return True

    def blocks(self, node):
        kind = node[0]
        if kind == "poly":
            return [node]
        _, column, level = node[:3]
        near = [(column + dx, level) for dx in (-1, 1)
                if 0 <= column + dx < len(self.columns) and self.x_step(column, column + dx) < self.near_columns]
        above_below = [(column, level + dy) for dy in (-1, 1)
                       if 0 <= level + dy < len(self.levels)
                       and self.y_step(level, level + dy) < self.near_levels]
        # a via landing lies across the track (0.21 high), so only close levels collide
        via_above_below = [(column, level + dy) for dy in (-1, 1)
                           if 0 <= level + dy < len(self.levels)
                           and self.y_step(level, level + dy) < self.near_via_levels]
        if kind == "1":
            return [node]
        if kind == "pad":
            # caps across the contact, above and below it or to each side
            spots = above_below if node[3] == "v" else near
            return [node, ("pad", column, level), ("1", column, level)] + [("1",) + spot for spot in spots]
        if kind == "v":
            out = [node, ("1", column, level), ("2", column, level)]
            if level in (self.n_level, self.p_level):
                return out + [("1",) + spot for spot in near]
            return out + [("1",) + spot for spot in near + via_above_below]
        out = [node]
        for dx in (-1, 0, 1):
            if not 0 <= column + dx < len(self.columns) or self.x_step(column, column + dx) >= self.near_columns:
                continue
            for dy in (-1, 0, 1):
                if (dx, dy) != (0, 0) and 0 <= level + dy < len(self.levels) \
                        and (dy == 0 or self.y_step(level, level + dy) < self.near_columns):
                    out.append(("2", column + dx, level + dy))
        return out


# ------------------------------------------------------------------------------
# Negotiated routing
# ------------------------------------------------------------------------------
def route(grid, rng, iterations=60, growth=1.3):
    history = {}
    usage = {}
    trees = {}
    order = sorted(grid.terminals)
    for node, net in grid.owned.items():
        usage.setdefault(node, set()).add(net)

    def cost(node, net, present):
        total = 0.0
        for resource in grid.blocks(node):
            others = len(usage.get(resource, set()) - {net})
            total += others * present + history.get(resource, 0) * HISTORY
        return total

    for iteration in range(iterations):
        present = min(5.0 * growth ** iteration, 1e5)
        rng.shuffle(order)
        for net in order:
            for node in trees.get(net, ()):
                for resource in grid.blocks(node):
                    usage.get(resource, set()).discard(net)
            for node, owner in grid.owned.items():
                if owner == net:
                    usage.setdefault(node, set()).add(net)
            pending = sorted(grid.terminals[net], key=lambda choices: grid.columns[choices[0][1]][1])
            trees[net] = tree = connect(grid, net, pending, lambda node: cost(node, net, present))
            for node in tree:
                for resource in grid.blocks(node):
                    usage.setdefault(resource, set()).add(net)

        overflow = {resource: sorted(nets) for resource, nets in usage.items() if len(nets) > 1}
        for resource in overflow:
            history[resource] = history.get(resource, 0) + 1
        if not overflow:
            return trees

    # legalise: reroute one net of each conflict with every other net fixed
    for attempt in range(4 * len(order)):
        overflow = {resource: sorted(nets) for resource, nets in usage.items() if len(nets) > 1}
        if not overflow:
            return trees
        culprits = sorted({net for nets in overflow.values() for net in nets if net not in RAILS})
        net = culprits[attempt % len(culprits)]
        saved = trees[net]
        for node in saved:
            for resource in grid.blocks(node):
                usage.get(resource, set()).discard(net)
        for node, owner in grid.owned.items():
            if owner == net:
                usage.setdefault(node, set()).add(net)
        pending = list(grid.terminals[net])
        rng.shuffle(pending)
        try:
            tree = connect(grid, net, pending, lambda node: cost(node, net, 1e6))
        except RouteError:
            tree = saved
        trees[net] = tree
        for node in tree:
            for resource in grid.blocks(node):
                usage.setdefault(resource, set()).add(net)
    route.overflow = {resource: sorted(nets) for resource, nets in usage.items() if len(nets) > 1}
    route.trees = trees
    return None


def connect(grid, net, pending, cost):
    """Tree of one net over its terminals, taken in the given order, each a list of alternative nodes."""
    pending = [list(choices) for choices in pending]
    tree = {min(pending.pop(0), key=cost)}
    while pending:
        pending = [choices for choices in pending if not tree.intersection(choices)]
        if not pending:
            break
        targets = {}
        for index, choices in enumerate(pending):
            for node in choices:
                targets[node] = index
        distance = {node: 0.0 for node in tree}
        previous = {}
        queue = [(0.0, node) for node in tree]
        heapq.heapify(queue)
        found = None
        while queue:
            length, node = heapq.heappop(queue)
            if length > distance[node]:
                continue
            if node in targets and node not in tree:
                found = node
                break
            for to, weight in grid.moves(node, net):
                if not grid.allowed(to, net):
                    continue
                total = length + weight + cost(to)
                if total < distance.get(to, 1e30):
                    distance[to] = total
                    previous[to] = node
                    heapq.heappush(queue, (total, to))
        if found is None:
            raise RouteError(f"{net}: a terminal cannot be reached at all")
        pending.pop(targets[found])
        node = found
        while node not in tree:
            tree.add(node)
            node = previous[node]
    return tree


def length(grid, trees):
    total = 0.0
    for net, tree in trees.items():
        for node in tree:
            for to, weight in grid.moves(node, net):
                if to in tree:
                    total += weight / 2
    return total


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
def runs(values):
    result = []
    for value in sorted(values):
        if result and value == result[-1][1] + 1:
            result[-1][1] = value
        else:
            result.append([value, value])
    return result


def items(grid, trees):
    """Recipe items of a routing: Wire and Via lines, and pad heights by gate slot."""
    def name(column):
        return grid.columns[column][3]

    def y(level):
        return f"{grid.heights[level]:.2f}"

    def joined(tree, a, b):
        return a in tree and b in tree

    lines = []
    pads = {}
    for net in sorted(trees):
        tree = trees[net]
        for kind, layer in (("1", "Metal1"), ("2", "Metal2")):
            nodes = {node for node in tree if node[0] == kind}
            for level in range(len(grid.levels)):
                columns = sorted(c for _, c, l in nodes if l == level)
                for a, b in runs(columns):
                    if a != b:
                        lines.append(f'Wire("{net}", "{layer}", [("{name(a)}", {y(level)}), '
                                     f'("{name(b)}", {y(level)})])')
            for column in sorted({c for _, c, _ in nodes}):
                for a, b in runs(sorted(l for _, c, l in nodes if c == column)):
                    if a != b:
                        lines.append(f'Wire("{net}", "{layer}", [("{name(column)}", {y(a)}), '
                                     f'("{name(column)}", {y(b)})])')
        for node in sorted(n for n in tree if n[0] == "v"):
            _, column, level = node
            # landings lie across their track; on a strip the via sits below its centre, where the
            # landing clears C1 over an nMOS strip and P1 over a pMOS strip
            if level in (grid.n_level, grid.p_level):
                height = f"{grid.heights[level] - STRIP_VIA_SHIFT:.2f}"
            else:
                height = y(level)
            lines.append(f'Via("{net}", ("{name(column)}", {height}), "h")')
        for node in tree:
            if node[0] == "pad":
                _, column, level, turn = node
                row = "n" if grid.heights[level] < grid.heights[grid.n_level] + 0.5 else "p"
                for key in (("poly", column, "np"), ("poly", column, "n"), ("poly", column, "p")):
                    if key in grid.polys and grid.polys[key][0] == net and level in grid.polys[key][1]:
                        row = key[2]
                        break
                pads.setdefault(name(column), {}).setdefault(row, []).append((grid.heights[level], turn))
    for entry in pads.values():
        for row in entry:
            entry[row].sort()
    return lines, pads


# ------------------------------------------------------------------------------
# Order search and recipe output
# ------------------------------------------------------------------------------
ITERATIONS = 300
GROWTH = 1.04
ROUTE_SEEDS = (1, 2, 3, 4)


def candidates(recipe, count, seed):
    """Orders of the recipe's groups, each (index, flipped), the recipe's own order first."""
    rng = random.Random(seed)
    size = len(recipe.GROUPS)
    found = [list(recipe.ORDER)] if getattr(recipe, "ORDER", None) else []
    tries = 0
    while len(found) < count and tries < 100 * count:
        tries += 1
        order = [(index, rng.random() < 0.5) for index in rng.sample(range(size), size)]
        if order not in found:
            found.append(order)
    return found


def variant(recipe, order):
    from daxel.layout.generator import arrange
    fields = {key: getattr(recipe, key) for key in dir(recipe) if key.isupper()}
    fields["ORDER"] = order
    fields["COLUMNS"] = arrange(recipe.GROUPS, order)
    fields["PADS"] = {}
    fields["WIRES"] = []
    fields["LABELS"] = []
    return types.SimpleNamespace(**fields)


def attempt(job):
    name, order, seed = job
    recipe = importlib.import_module(f"daxel.cells.{name}")
    try:
        grid = Grid(variant(recipe, order))
        trees = route(grid, random.Random(seed), ITERATIONS, GROWTH)
    except (RouteError, RecipeError) as error:
        return order, seed, None, str(error)
    if trees is None:
        return order, seed, None, f"{len(route.overflow)} overlaps left"
    return order, seed, length(grid, trees), None


def labels(grid, lines, pads, pins):
    found = []
    for net in pins:
        spot = None
        for gate, entry in sorted(pads.items(), key=lambda item: int(item[0][1:])):
            for row, heights in entry.items():
                if grid_gate_net(grid, gate, row) == net and spot is None:
                    spot = f'Label("{net}", ("{gate}", {heights[0][0]:.2f}))'
        if spot is None:
            for index, (kind, _, slot, name) in enumerate(grid.columns):
                if kind == "d" and net in (slot.n, slot.p):
                    spot = f'Label("{net}", ("{name}", "{"n" if slot.n == net else "p"}"))'
                    break
        if spot is None:
            raise RouteError(f"{net}: no place for its label")
        found.append(spot)
    return found


def grid_gate_net(grid, gate, row):
    for index, (kind, _, slot, name) in enumerate(grid.columns):
        if name == gate:
            return {"np": slot.n or slot.p, "n": slot.n, "p": slot.p}[row]
    return None


def apply(recipe, order, seed, command):
    grid = Grid(variant(recipe, order))
    trees = route(grid, random.Random(seed), ITERATIONS, GROWTH)
    if trees is None:
        raise RouteError("the chosen order no longer routes")
    lines, pads = items(grid, trees)
    pins = [net for net in recipe.PINS if net not in RAILS] + [net for net in recipe.NETS if net in PROBED]
    marks = labels(grid, lines, pads, pins)
    text = Path(recipe.__file__).read_text()
    head = text.split(ROUTING_MARK)[0].rstrip() + "\n\n"
    body = [ROUTING_MARK, f"# written by {command}",
            f"ORDER = {order!r}", f"ROUTE_SEED = {seed}", "COLUMNS = arrange(GROUPS, ORDER)", "",
            "PADS = {"]
    for gate in sorted(pads, key=lambda name: int(name[1:])):
        body.append(f'    "{gate}": {pads[gate]!r},')
    body += ["}", "", "WIRES = ["] + [f"    {line}," for line in lines] + ["]", "", "LABELS = ["]
    body += [f"    {mark}," for mark in marks] + ["]", ""]
    Path(recipe.__file__).write_text(head + "\n".join(body))
    return length(grid, trees)


# internal nets that the benches probe keep their names in extraction through a label
PROBED = ("core_xor", "core_xnor", "co_n", "s_n")

ROUTING_MARK = "# " + "-" * 78 + "\n# Routing\n# " + "-" * 78


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m daxel.layout.route")
    parser.add_argument("cell")
    parser.add_argument("--search", type=int, help="orders to try (default the recipe's SEARCH), "
                                                   "drawn from its ORDER_SEED")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--apply", action="store_true", help="rewrite the recipe's routing section")
    args = parser.parse_args(argv)
    try:
        recipe = importlib.import_module(f"daxel.cells.{args.cell}")
    except ModuleNotFoundError as error:
        print(f"route: {args.cell}: {error}", file=sys.stderr)
        return 1

    if args.search is None:
        args.search = getattr(recipe, "SEARCH", 1)
    orders = candidates(recipe, max(args.search, 1), getattr(recipe, "ORDER_SEED", 1))
    jobs = [(args.cell, order, seed) for order in orders for seed in ROUTE_SEEDS]
    if args.jobs > 1:
        with multiprocessing.Pool(args.jobs) as pool:
            results = pool.map(attempt, jobs)
    else:
        results = [attempt(job) for job in jobs]
    routed = [result for result in results if result[2] is not None]
    for order, seed, value, error in results:
        print(f"route: {args.cell}: order {order} seed {seed}: "
              + (f"{value:.1f}" if value is not None else f"failed ({error})"))
    if not routed:
        print(f"route: {args.cell}: no order routes", file=sys.stderr)
        return 1
    order, seed, value, _ = min(routed, key=lambda result: result[2])
    print(f"route: {args.cell}: best order {order} seed {seed}: {value:.1f}")
    if args.apply:
        command = (f"python3 -m daxel.layout.route {args.cell} --search {args.search} --apply "
                   f"(ORDER_SEED {getattr(recipe, 'ORDER_SEED', 1)})")
        apply(recipe, order, seed, command)
    return 0


if __name__ == "__main__":
    sys.exit(main())
