# ------------------------------------------------------------------------------
# plan.py : channel route planner for cell recipes
# ------------------------------------------------------------------------------
import argparse
import importlib
import itertools
import random
import re
import sys
from pathlib import Path

import klayout.db as db

from daxel.layout.generator import RAILS, CellBuilder, D, RecipeError
from daxel.layout.route import RouteError, connect

# ------------------------------------------------------------------------------
# Grid and costs
# ------------------------------------------------------------------------------
# A node is (layer, column, level). Layer "1" is Metal1, "2" is Metal2. Levels
# 0..K-1 are the channel tracks, -1 the nMOS contact strip and K the pMOS strip.
METAL1_STEP = 1.0
METAL1_RISE = 1.6
METAL2_RISE = 1.2
METAL2_STEP = 2.0
VIA = 2.5
POLY = 0.6

# Activ clearance of a poly pad centre (pad half width 0.15 and Gat.d 0.07, or Cnt.e)
PAD_CLEARANCE = 220


class PlanError(RuntimeError):
    pass


class Grid:
    def __init__(self, recipe):
        self.recipe = recipe
        builder = CellBuilder(recipe, planning=True)
        builder.place()
        builder.draw_frame()
        builder.draw_devices()
        self.tracks = [int(round(t * 1000)) for t in recipe.TRACKS]
        self.count = len(self.tracks)
        self.strip_n, self.strip_p = -1, self.count

        self.columns = []
        d_index = g_index = 0
        for slot, x, _ in builder.slots:
            if isinstance(slot, D):
                self.columns.append(("d", x, slot, f"d{d_index}"))
                d_index += 1
            else:
                self.columns.append(("g", x, slot, f"g{g_index}"))
                g_index += 1
        names = {column[3]: index for index, column in enumerate(self.columns)}

        activ = db.Region()
        for (layer, _), region in builder.shapes.items():
            if layer == "Activ":
                activ.insert(region)
        activ.merge()

        # terminals: lists of alternative nodes
        self.terminals = {}
        self.splits = []
        self.gates = {}
        for index, (kind, x, slot, _) in enumerate(self.columns):
            if kind == "d":
                if slot.n and slot.n not in RAILS:
                    self.terminals.setdefault(slot.n, []).append(
                        [("2", index, self.strip_n), ("1", index, self.strip_n)])
                if slot.p and slot.p not in RAILS:
                    self.terminals.setdefault(slot.p, []).append(
                        [("2", index, self.strip_p), ("1", index, self.strip_p)])
                continue
            allowed = self.pad_tracks(activ, x)
            if slot.n == slot.p or slot.n is None or slot.p is None:
                net = slot.n or slot.p
                self.terminals.setdefault(net, []).append([("1", index, t) for t in allowed])
                self.gates[index] = (net, allowed)
            else:
                self.splits.append((index, slot.n, slot.p, allowed))
        for net, start, end, track in getattr(recipe, "PIN_BARS", []):
            level = self.tracks.index(int(round(track * 1000)))
            for name in (start, end):
                if name not in names:
                    raise PlanError(f"pin bar of {net}: no slot {name}")
                self.terminals.setdefault(net, []).append([("1", names[name], level)])

        self.near1 = {c: [o for o in range(len(self.columns)) if o != c
                          and abs(self.columns[o][1] - self.columns[c][1]) < 365]
                      for c in range(len(self.columns))}
        self.near2 = {c: [o for o in range(len(self.columns)) if o != c
                          and abs(self.columns[o][1] - self.columns[c][1]) < 420]
                      for c in range(len(self.columns))}
        self.split_pads = {}

    def pad_tracks(self, activ, x):
        window = db.Region(db.Box(x - PAD_CLEARANCE, 300, x + PAD_CLEARANCE, 3480)) & activ
        n_top, p_bottom = 0, 10**9
        for polygon in window.each():
            box = polygon.bbox()
            if box.top < 1900:
                n_top = max(n_top, box.top)
            else:
                p_bottom = min(p_bottom, box.bottom)
        return [t for t in range(self.count)
                if self.tracks[t] - PAD_CLEARANCE >= n_top and self.tracks[t] + PAD_CLEARANCE <= p_bottom]

    # moves ----------------------------------------------------------------
    def allowed(self, node, net):
        layer, column, level = node
        if layer == "2" and level == self.count - 1 and self.columns[column][0] == "d":
            # a via on the top track would crowd another net's pMOS strip
            owner = self.columns[column][2].p
            if owner and owner != net:
                return False
        return True

    def moves(self, node, net):
        layer, column, level = node
        last = len(self.columns) - 1
        is_d = self.columns[column][0] == "d"
        if layer == "1":
            gate = self.gates.get(column)
            if gate and gate[0] == net and level in gate[1]:
                for other in gate[1]:
                    if other != level:
                        yield ("1", column, other), POLY
            split = self.split_pads.get(column, {})
            if level in split.get(net, ()):
                for other in split[net]:
                    if other != level:
                        yield ("1", column, other), POLY
            if 0 <= level < self.count:
                for step in (-1, 1):
                    if 0 <= column + step <= last:
                        yield ("1", column + step, level), METAL1_STEP
                if is_d:
                    yield ("2", column, level), VIA
            low = self.strip_n if is_d else 0
            high = self.strip_p if is_d else self.count - 1
            for step in (-1, 1):
                to = level + step
                if low <= to <= high and not (level in (self.strip_n, self.strip_p)
                                              and to in (self.strip_n, self.strip_p)):
                    yield ("1", column, to), METAL1_RISE
            return
        for step in (-1, 1):
            if self.strip_n <= level + step <= self.strip_p:
                yield ("2", column, level + step), METAL2_RISE
        if 0 <= level < self.count and is_d:
            yield ("1", column, level), VIA
        for step in (-1, 1):
            if 0 <= column + step <= last:
                yield ("2", column + step, level), METAL2_STEP / 2

    def blocks(self, node):
        # resources that a node of another net may not share
        layer, column, level = node
        if layer == "1":
            return [node] + [("1", other, near) for other in self.near1[column]
                             for near in (level - 1, level, level + 1)]
        out = [("2", column, level - 1), node, ("2", column, level + 1)]
        for other in self.near2[column]:
            out += [("2", other, level - 1), ("2", other, level), ("2", other, level + 1)]
        return out


# ------------------------------------------------------------------------------
# Negotiated routing
# ------------------------------------------------------------------------------
def route(grid, terminals, rng, iterations, growth):
    history = {}
    usage = {}
    trees = {}
    order = list(terminals)

    def cost(node, net, present):
        total = 0.0
        for resource in grid.blocks(node):
            others = len(usage.get(resource, set()) - {net})
            total += others * present + history.get(resource, 0) * 0.3
        return total

    for iteration in range(iterations):
        present = min(0.5 * growth ** iteration, 1e4)
        rng.shuffle(order)
        for net in order:
            for node in trees.get(net, ()):
                usage[node].discard(net)
            pending = [list(choices) for choices in terminals[net]]
            rng.shuffle(pending)
            try:
                tree = connect(grid, net, pending, lambda node: cost(node, net, present))
            except RouteError as error:
                raise PlanError(str(error)) from None
            trees[net] = tree
            for node in tree:
                usage.setdefault(node, set()).add(net)

        overflow = 0
        for net, tree in trees.items():
            for node in tree:
                for resource in grid.blocks(node):
                    if usage.get(resource, set()) - {net}:
                        overflow += 1
                        history[resource] = history.get(resource, 0) + 1
        if overflow == 0:
            return trees
    return None


def plan(grid, seed, combos, iterations, growth):
    rng = random.Random(seed)
    options = [[(low, high) for low in allowed for high in allowed if high >= low + 2]
               for _, _, _, allowed in grid.splits]
    choices = list(itertools.product(*options))
    rng.shuffle(choices)
    for choice in choices[:combos]:
        terminals = {net: [list(c) for c in alternatives] for net, alternatives in grid.terminals.items()}
        for (column, n_net, p_net, _), (low, high) in zip(grid.splits, choice):
            terminals.setdefault(n_net, []).append([("1", column, low)])
            terminals.setdefault(p_net, []).append([("1", column, high)])
        grid.split_pads = {}
        for (column, n_net, p_net, allowed), (low, high) in zip(grid.splits, choice):
            grid.split_pads[column] = {n_net: [t for t in allowed if t <= low],
                                       p_net: [t for t in allowed if t >= high]}
        trees = route(grid, terminals, rng, iterations, growth)
        if trees:
            return trees, choice
    raise PlanError("no overlap-free route was found")


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
def runs(values, joined):
    result = []
    for value in sorted(values):
        if result and joined(result[-1][1], value):
            result[-1][1] = value
        else:
            result.append([value, value])
    return result


def wires(grid, trees):
    def name(column):
        return grid.columns[column][3]

    def level(value, strip_words):
        if value == grid.strip_n:
            return '"n"' if strip_words else "YN"
        if value == grid.strip_p:
            return '"p"' if strip_words else "YP"
        return f"T{value}"

    lines = []
    for net in sorted(trees):
        tree = trees[net]
        metal1 = [node for node in tree if node[0] == "1"]
        metal2 = [node for node in tree if node[0] == "2"]
        for track in range(grid.count):
            for a, b in runs([c for _, c, t in metal1 if t == track], lambda x, y: y == x + 1):
                if a != b:
                    lines.append(f'Wire("{net}", "Metal1", [("{name(a)}", T{track}), ("{name(b)}", T{track})])')
        for column in sorted({c for _, c, _ in metal1}):
            for a, b in runs([t for _, c, t in metal1 if c == column], lambda x, y: y == x + 1):
                if a != b:
                    lines.append(f'Wire("{net}", "Metal1", [("{name(column)}", {level(a, False)}), '
                                 f'("{name(column)}", {level(b, False)})])')
        for track in range(grid.strip_n, grid.strip_p + 1):
            for a, b in runs([c for _, c, t in metal2 if t == track], lambda x, y: y == x + 1):
                if a != b:
                    lines.append(f'Wire("{net}", "Metal2", [("{name(a)}", {level(track, False)}), '
                                 f'("{name(b)}", {level(track, False)})])')
        for column in sorted({c for _, c, _ in metal2}):
            for a, b in runs([t for _, c, t in metal2 if c == column], lambda x, y: y == x + 1):
                if a != b:
                    lines.append(f'Wire("{net}", "Metal2", [("{name(column)}", {level(a, False)}), '
                                 f'("{name(column)}", {level(b, False)})])')
                if grid.columns[column][0] != "d":
                    continue
                slot = grid.columns[column][2]
                for value in range(a, b + 1):
                    owner = slot.n if value == grid.strip_n else slot.p if value == grid.strip_p else None
                    if (owner == net or (0 <= value < grid.count and ("1", column, value) in tree)):
                        lines.append(f'Via("{net}", ("{name(column)}", {level(value, True)}))')
    return lines


def pads(grid, trees, choice):
    def used(net, column, allowed):
        tree = trees[net]
        own = [t for t in allowed if ("1", column, t) in tree]
        joined = [t for t in own if any(node in tree for node in (
            ("1", column - 1, t), ("1", column + 1, t), ("1", column, t - 1), ("1", column, t + 1)))]
        return joined or own[:1]

    result = {}
    for (column, n_net, p_net, allowed), (low, high) in zip(grid.splits, choice):
        result[grid.columns[column][3]] = (used(n_net, column, [t for t in allowed if t <= low]),
                                           used(p_net, column, [t for t in allowed if t >= high]))
    for column, (net, allowed) in grid.gates.items():
        result[grid.columns[column][3]] = (used(net, column, allowed),)
    return result


def tuple_text(levels):
    return "(" + ", ".join(f"T{t}" for t in levels) + ",)"


def apply(path, lines, pad_table, command):
    text = Path(path).read_text()
    start = text.index("WIRES = [")
    end = text.index("LABELS = [")
    block = "".join(f"    {line},\n" for line in lines)
    text = (text[:start] + f"# written by {command}\nWIRES = [\n" + block + "]\n\n" + text[end:])
    text = re.sub(r"# written by [^\n]*\n# written by", "# written by", text)

    start = text.index("COLUMNS = [")
    end = text.index("]\n\n", start) + 1
    columns = text[start:end]
    count = [0]

    def rewrite(match):
        gate = f"g{count[0]}"
        count[0] += 1
        body = re.sub(r", pad(_n|_p)?=\((?:[^()]|\([^()]*\))*\)", "", match.group(0))[:-1]
        entry = pad_table[gate]
        if len(entry) == 2:
            return body + f", pad_n={tuple_text(entry[0])}, pad_p={tuple_text(entry[1])})"
        return body + f", pad={tuple_text(entry[0])})"

    columns = re.sub(r"G\((?:[^()]|\([^()]*\))*\)", rewrite, columns)
    Path(path).write_text(text[:start] + columns + text[end:])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m daxel.layout.plan")
    parser.add_argument("cell")
    parser.add_argument("--seed", type=int, help="default: the recipe's PLAN_SEED")
    parser.add_argument("--combos", type=int, default=10)
    parser.add_argument("--iterations", type=int, default=200)
    parser.add_argument("--growth", type=float, default=1.2)
    parser.add_argument("--apply", action="store_true", help="rewrite the recipe's WIRES and pads")
    args = parser.parse_args(argv)

    try:
        recipe = importlib.import_module(f"daxel.cells.{args.cell}")
        if args.seed is None:
            args.seed = getattr(recipe, "PLAN_SEED", 1)
        grid = Grid(recipe)
        trees, choice = plan(grid, args.seed, args.combos, args.iterations, args.growth)
    except (PlanError, RecipeError, ModuleNotFoundError) as error:
        print(f"plan: {args.cell}: {error}", file=sys.stderr)
        return 1

    lines = wires(grid, trees)
    pad_table = pads(grid, trees, choice)
    if args.apply:
        command = f"python3 -m daxel.layout.plan {args.cell} --apply (seed {args.seed})"
        apply(recipe.__file__, lines, pad_table, command)
    else:
        print("\n".join(lines))
        for gate, entry in pad_table.items():
            print(f"# {gate}: " + " / ".join(tuple_text(levels) for levels in entry))
    return 0


if __name__ == "__main__":
    sys.exit(main())
