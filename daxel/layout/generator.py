# ------------------------------------------------------------------------------
# generator.py : row-cell layout from a recipe and the rule table
# ------------------------------------------------------------------------------
import importlib
from dataclasses import dataclass, field, replace

import klayout.db as db

from daxel import tech

RAILS = ("VDD", "VSS")


class RecipeError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Recipe vocabulary
# ------------------------------------------------------------------------------
@dataclass
class D:
    """Diffusion slot: the nMOS and pMOS nets between two gates (None: no diffusion)."""
    n: str | None
    p: str | None = "same"
    contact: bool = True
    contacts: int | tuple = 1       # per slot, or (nMOS row, pMOS row); 0 leaves the strip uncontacted
    side: str | tuple | None = None  # contacts at the "rail" or "channel" edge; default CONTACT_SIDE
    pitch: float | None = None      # distance (um) from the previous slot, in place of the recipe's

    def __post_init__(self):
        if self.p == "same":
            self.p = {"VSS": "VDD"}.get(self.n, self.n)


@dataclass
class G:
    """Gate slot: gate nets and widths (um) of the nMOS and pMOS devices in one column."""
    n: str | None
    p: str | None = "same"
    wn: float = 0.0
    wp: float = 0.0
    pad: tuple | None = None        # heights (um) of the contacted pads of a shared gate; () for none
    pad_n: tuple | None = None      # split column: pads of the nMOS gate
    pad_p: tuple | None = None      # split column: pads of the pMOS gate
    pitch: float | None = None      # distance (um) from the previous slot, in place of the recipe's

    def __post_init__(self):
        if self.p == "same":
            self.p = self.n


@dataclass
class Wire:
    net: str
    layer: str
    points: list
    width: float | None = None


@dataclass
class Via:
    net: str
    at: tuple
    orientation: str = "v"


@dataclass
class Pad:
    """Contacted poly pad, for a pad away from a gate column (on a jog, for example)."""
    net: str
    at: tuple
    orientation: str = "v"


@dataclass
class Label:
    net: str
    at: tuple


@dataclass
class Placement:
    """Slot coordinates after placement, in nm."""
    d: list = field(default_factory=list)
    g: list = field(default_factory=list)
    width: int = 0


# ------------------------------------------------------------------------------
# Cell builder
# ------------------------------------------------------------------------------
class CellBuilder:
    def __init__(self, recipe, rules=None, planning=False):
        self.planning = planning
        self.recipe = recipe
        self.rules = rules or tech.load()
        self.name = recipe.NAME
        self.ports = dict(recipe.PINS)
        self.nets = set(self.ports) | set(recipe.NETS)
        for rail in RAILS:
            if rail not in self.ports:
                raise RecipeError(f"{self.name}: port {rail} is missing")
        self.shapes = {}    # (layer name, net) -> db.Region
        self.turns = {}     # (gate name, pad height) -> "v" or "h"
        self.texts = []     # (layer name, text, x, y)

        r = self.rules
        half_tap = r.row("tap_height") // 2
        self.height = r.row("height")
        self.n_bottom = half_tap + r["pSD.c1"] + r["pSD.j"]
        # Metal2 is drawn 10 nm over Mn.a so that a wire between two neighbouring tracks meets Mn.d
        self.m2_width = r["Mn.a"] + 10
        self.p_top = self.height - half_tap - r["pSD.d1"] - r["pSD.i"]

        # devices hug the channel when the recipe gives its edges (nMOS top, pMOS bottom)
        self.rows = None
        if getattr(recipe, "ROWS", None) is not None:
            n_top, p_bottom = (self.um(value) for value in recipe.ROWS)
            well = r.row("nwell_bottom")
            if n_top > well - r["NW.d"] or p_bottom < well + r["NW.c"]:
                raise RecipeError(f"{self.name}: ROWS {recipe.ROWS} break NW.d or NW.c")
            self.rows = (n_top, p_bottom)

    # helpers ---------------------------------------------------------------
    def um(self, value):
        return int(round(value * 1000))

    def check_net(self, net, where):
        if net not in self.nets:
            raise RecipeError(f"{self.name}: unknown net {net!r} in {where}")

    def add(self, layer, net, box):
        self.rules.layer(layer)
        left, bottom, right, top = box
        if right <= left or top <= bottom:
            raise RecipeError(f"{self.name}: empty {layer} shape {box} on {net}")
        self.shapes.setdefault((layer, net), db.Region()).insert(db.Box(left, bottom, right, top))

    # placement ---------------------------------------------------------------
    def place(self):
        r = self.rules
        cont = r["Cnt.a"]
        gate = r["Gat.a1"]
        contacted = cont // 2 + r["Cnt.f"] + gate // 2
        to_gate = contacted
        break_pitch = cont + 2 * r["Cnt.c"] + r["Act.b"]
        margin = 110 + r["Cnt.c"] + cont // 2
        pitch = getattr(self.recipe, "PITCH", None)
        if pitch is not None:
            if self.um(pitch) < contacted:
                raise RecipeError(f"{self.name}: PITCH {pitch} is below the contacted minimum "
                                  f"{contacted / 1000}")
            to_gate = self.um(pitch)

        rail_gate = min(contacted + 10, to_gate)
        if getattr(self.recipe, "RAIL_PITCH", None) is not None:
            rail_gate = max(self.um(self.recipe.RAIL_PITCH), contacted)

        def spacing(slot):
            # Rail slots carry nothing into the channel, so their gates sit near the contacted
            # pitch. The extra 10 nm keeps a pad contact Cnt.e clear of a wider neighbour's Activ.
            if not slot.contact:
                return (gate + r["Gat.b"]) // 2
            if slot.n in RAILS + (None,) and slot.p in RAILS + (None,):
                return rail_gate
            return to_gate

        def step(slot, previous):
            diffusion = slot if isinstance(slot, D) else previous
            if slot.pitch is None:
                return spacing(diffusion)
            value = self.um(slot.pitch)
            least = contacted if diffusion.contact else spacing(diffusion)
            if value < least:
                raise RecipeError(f"{self.name}: slot pitch {slot.pitch} is below {least / 1000}")
            return value

        placement = Placement()
        self.slots = []
        x = None
        for number, group in enumerate(self.recipe.COLUMNS):
            if not group or not isinstance(group[0], D) or not isinstance(group[-1], D):
                raise RecipeError(f"{self.name}: group {number} must start and end with a diffusion slot")
            previous = None
            for slot in group:
                if isinstance(slot, D):
                    if previous is None:
                        x = margin if x is None else x + break_pitch
                    else:
                        x += step(slot, previous)
                    placement.d.append(x)
                elif isinstance(slot, G):
                    if not isinstance(previous, D):
                        raise RecipeError(f"{self.name}: two gates without a diffusion slot between")
                    x += step(slot, previous)
                    placement.g.append(x)
                else:
                    raise RecipeError(f"{self.name}: unknown slot {slot!r}")
                self.slots.append((slot, x, number))
                previous = slot
        site = r.row("site_width")
        needed = x + margin
        width = getattr(self.recipe, "WIDTH", None)
        if width is not None:
            placement.width = self.um(width)
        else:
            placement.width = -(-needed // site) * site
        if placement.width < needed:
            raise RecipeError(f"{self.name}: {placement.width / 1000} um is narrower than the "
                              f"{needed / 1000} um needed")
        if placement.width % site:
            raise RecipeError(f"{self.name}: width {placement.width / 1000} um is not a multiple of "
                              f"{site / 1000} um")
        sites = getattr(self.recipe, "SITES", None)
        if sites is not None and placement.width > sites * site:
            raise RecipeError(f"{self.name}: the columns need {placement.width // site} sites, "
                              f"more than the {sites} of SITES")
        self.placement = placement
        self.width = placement.width
        return placement

    # coordinates in recipes --------------------------------------------------
    def x(self, spec):
        if isinstance(spec, (int, float)):
            return self.um(spec)
        if isinstance(spec, tuple):
            return self.x(spec[0]) + self.um(spec[1])
        if isinstance(spec, str) and spec[:1] in "dg" and spec[1:].isdigit():
            table = self.placement.d if spec[0] == "d" else self.placement.g
            index = int(spec[1:])
            if index >= len(table):
                raise RecipeError(f"{self.name}: no slot {spec}")
            return table[index]
        raise RecipeError(f"{self.name}: x position {spec!r} not understood")

    def y(self, spec, xspec):
        if isinstance(spec, (int, float)):
            return self.um(spec)
        if spec in ("n", "p"):
            if not (isinstance(xspec, str) and xspec.startswith("d")):
                raise RecipeError(f"{self.name}: y {spec!r} needs a diffusion slot as x")
            strip = self.strips.get((xspec, spec))
            if strip is None:
                raise RecipeError(f"{self.name}: slot {xspec} has no {spec} strip")
            return strip[2]
        raise RecipeError(f"{self.name}: y position {spec!r} not understood")

    def point(self, spec):
        xspec, yspec = spec
        return self.x(xspec), self.y(yspec, xspec)

    # devices ---------------------------------------------------------------
    def draw_devices(self):
        r = self.rules
        cont = r["Cnt.a"]
        gate = r["Gat.a1"]
        self.strips = {}
        slots = self.slots
        d_index = 0
        g_index = 0

        widths = {}    # slot position -> (wn, wp) of each gate
        for slot, x, group in slots:
            if isinstance(slot, G):
                widths[x] = (self.um(slot.wn), self.um(slot.wp))

        for position, (slot, x, group) in enumerate(slots):
            if isinstance(slot, D):
                neighbours = []
                for step in (-1, 1):
                    k = position + step
                    if 0 <= k < len(slots) and slots[k][2] == group and isinstance(slots[k][0], G):
                        neighbours.append(slots[k])
                for row, net in (("n", slot.n), ("p", slot.p)):
                    if net is None:
                        continue
                    self.check_net(net, f"diffusion slot d{d_index}")
                    if row == "n" and net == "VDD" or row == "p" and net == "VSS":
                        raise RecipeError(f"{self.name}: {net} in the {row} row at d{d_index}")
                    heights = [widths[gx][0 if row == "n" else 1] for gs, gx, _ in neighbours
                               if (gs.n if row == "n" else gs.p) is not None]
                    heights = [h for h in heights if h > 0]
                    if not heights:
                        raise RecipeError(f"{self.name}: d{d_index} has {row} diffusion but no {row} device")
                    if not slot.contact:
                        if len(set(heights)) != 1 or len(heights) != 2:
                            raise RecipeError(f"{self.name}: d{d_index} without contact needs two equal devices")
                        continue
                    height = min(heights)
                    bottom, top = self.row_span(row, height)
                    side = slot.side or getattr(self.recipe, "CONTACT_SIDE", "rail")
                    if net in RAILS and self.rows is not None and getattr(self.recipe, "RAIL_REACH", False):
                        # the source reaches toward its rail and is contacted there, which frees the
                        # levels between its row and the channel for tracks across the slot
                        if row == "n":
                            bottom = min(bottom, r.row("tap_height") // 2 + r["pSD.c1"] + r["pSD.d"])
                        else:
                            top = max(top, self.height - r.row("tap_height") // 2 - r["pSD.d1"] - r["pSD.c"])
                        side = "rail"
                    self.add("Activ", net, (x - cont // 2 - r["Cnt.c"], bottom, x + cont // 2 + r["Cnt.c"], top))
                    count = slot.contacts
                    if isinstance(count, tuple):
                        count = count[0 if row == "n" else 1]
                    if isinstance(side, tuple):
                        side = side[0 if row == "n" else 1]
                    if side not in ("rail", "channel"):
                        raise RecipeError(f"{self.name}: d{d_index} contact side {side!r} is not rail or channel")
                    self.draw_contacts(net, row, x, bottom, top, f"d{d_index}", count, side)
                d_index += 1
            elif isinstance(slot, G):
                self.draw_gate(slot, x, g_index)
                g_index += 1

    def row_span(self, row, width):
        if self.rows is not None:
            n_top, p_bottom = self.rows
            span = (n_top - width, n_top) if row == "n" else (p_bottom, p_bottom + width)
            if span[0] < self.n_bottom or span[1] > self.p_top:
                raise RecipeError(f"{self.name}: a {width / 1000} um {row} device does not fit ROWS")
            return span
        if row == "n":
            return self.n_bottom, self.n_bottom + width
        return self.p_top - width, self.p_top

    def draw_contacts(self, net, row, x, bottom, top, name, count=1, side="rail"):
        r = self.rules
        cont = r["Cnt.a"]
        pitch = cont + r["Cnt.b"]
        room = top - bottom - 2 * r["Cnt.c"]
        if count < 0:
            raise RecipeError(f"{self.name}: {count} contacts at {name}")
        if room < cont + (max(count, 1) - 1) * pitch:
            raise RecipeError(f"{self.name}: {row} diffusion at {name} is too narrow for {count} contacts")

        # contacts sit at the rail side so that the channel stays free for tracks, unless the slot
        # asks for the channel side
        rows = max(count, 1)
        if (row == "n") == (side == "rail"):
            first = bottom + r["Cnt.c"]
        else:
            first = top - r["Cnt.c"] - cont - (rows - 1) * pitch
        for k in range(count):
            y = first + k * pitch
            self.add("Cont", net, (x - cont // 2, y, x + cont // 2, y + cont))
        low = first - r["M1.c1"]
        high = first + (rows - 1) * pitch + cont + r["M1.c1"]
        centre = (low + high) // 2
        if net == "VSS":
            low = 0
        if net == "VDD":
            high = self.height
        self.add("Metal1", net, (x - cont // 2, low, x + cont // 2, high))
        self.strips[(name, row)] = (low, high, centre)

    def draw_gate(self, slot, x, index):
        r = self.rules
        gate = r["Gat.a1"]
        cap = r["Gat.c"]
        name = f"g{index}"
        entry = getattr(self.recipe, "PADS", {}).get(name)
        if entry:
            slot = replace(slot, pad=tuple(entry["np"]) if "np" in entry else slot.pad,
                           pad_n=tuple(entry["n"]) if "n" in entry else slot.pad_n,
                           pad_p=tuple(entry["p"]) if "p" in entry else slot.pad_p)
        devices = []
        for row, net, width in (("n", slot.n, slot.wn), ("p", slot.p, slot.wp)):
            if net is None:
                continue
            self.check_net(net, f"gate slot {name}")
            if width <= 0:
                raise RecipeError(f"{self.name}: {row} device at {name} has no width")
            width = self.um(width)
            if width < r["Act.a"]:
                raise RecipeError(f"{self.name}: {row} device at {name} is narrower than Act.a")
            bottom, top = self.row_span(row, width)
            devices.append((row, net, bottom, top))
            # diffusion under the gate, out to Act.c past each edge
            reach = gate // 2 + r["Act.c"]
            self.add("Activ", "", (x - reach, bottom, x + reach, top))

        if self.planning and slot.pad is None and slot.pad_n is None and slot.pad_p is None:
            return
        if slot.n is not None and slot.n == slot.p:
            pads = self.heights(slot.pad if slot.pad is not None else slot.pad_n, name)
            n_bottom = min([devices[0][2] - cap] + pads)
            p_top = max([devices[1][3] + cap] + pads)
            self.add("GatPoly", slot.n, (x - gate // 2, n_bottom, x + gate // 2, p_top))
            self.draw_pads(slot.n, x, pads, name=name)
            return
        for row, net, bottom, top in devices:
            pads = slot.pad_n if row == "n" else slot.pad_p
            if pads is None and len(devices) == 1:
                pads = slot.pad
            label = f"{row} gate at {name}"
            pads = self.heights(pads, label)
            low = min([bottom - cap] + pads)
            high = max([top + cap] + pads)
            self.add("GatPoly", net, (x - gate // 2, low, x + gate // 2, high))
            self.draw_pads(net, x, pads, name=label)

    def heights(self, pads, name):
        if pads is None:
            raise RecipeError(f"{self.name}: {name} has no pad")
        if isinstance(pads, (int, float)):
            pads = (pads,)
        # a pad is a height, or (height, "h") for end caps to the sides
        values = []
        for pad in pads:
            height, turn = (pad, "v") if isinstance(pad, (int, float)) else pad
            if turn not in ("v", "h"):
                raise RecipeError(f"{self.name}: {name} pad turn {turn!r} is not v or h")
            values.append(self.um(height))
            self.turns[(name, self.um(height))] = turn
        return sorted(values)

    def draw_pads(self, net, x, pads, orientation="v", name=None):
        if not pads:
            return
        r = self.rules
        cont = r["Cnt.a"]
        half = cont // 2 + r["Cnt.d"]

        # one poly plate under every pad of the column, so no notch opens between two of them,
        # unless the pads are far apart, when each gets its own plate on the gate
        plates = [[pads[0], pads[0]]]
        for y in pads[1:]:
            if self.rows is None or y - plates[-1][1] <= 2 * half + self.rules["Gat.b"]:
                plates[-1][1] = y
            else:
                plates.append([y, y])
        for low, high in plates:
            self.add("GatPoly", net, (x - half, low - half, x + half, high + half))
        for y in pads:
            turn = self.turns.get((name, y), orientation)
            cap = cont // 2 + r["M1.c1"]
            side = cont // 2
            if turn == "h":
                side, cap = cap, side
            self.add("Cont", net, (x - cont // 2, y - cont // 2, x + cont // 2, y + cont // 2))
            self.add("Metal1", net, (x - side, y - cap, x + side, y + cap))

    # wiring ----------------------------------------------------------------
    def draw_wires(self):
        r = self.rules
        for wire in getattr(self.recipe, "WIRES", []):
            if isinstance(wire, Via):
                self.check_net(wire.net, "via")
                self.draw_via(wire)
                continue
            if isinstance(wire, Pad):
                self.check_net(wire.net, "pad")
                x, y = self.point(wire.at)
                self.draw_pads(wire.net, x, [y], wire.orientation)
                continue
            if not isinstance(wire, Wire):
                raise RecipeError(f"{self.name}: unknown wiring item {wire!r}")
            self.check_net(wire.net, "wire")
            if wire.layer not in ("Metal1", "Metal2", "GatPoly"):
                raise RecipeError(f"{self.name}: wires are drawn on Metal1, Metal2 or GatPoly, "
                                  f"not {wire.layer!r}")
            default = {"Metal1": r["M1.a"], "Metal2": self.m2_width, "GatPoly": r["Gat.a1"]}[wire.layer]
            width = self.um(wire.width) if wire.width else default
            points = [self.point(p) for p in wire.points]
            if len(points) < 2:
                raise RecipeError(f"{self.name}: wire on {wire.net} needs two points")
            for (x0, y0), (x1, y1) in zip(points, points[1:]):
                if x0 != x1 and y0 != y1:
                    raise RecipeError(f"{self.name}: wire on {wire.net} is not Manhattan at "
                                      f"({x0}, {y0})-({x1}, {y1})")
                half = width // 2
                self.add(wire.layer, wire.net, (min(x0, x1) - half, min(y0, y1) - half,
                                                max(x0, x1) + half, max(y0, y1) + half))

    def draw_via(self, via):
        r = self.rules
        x, y = self.point(via.at)
        half = r["V1.a"] // 2
        self.add("Via1", via.net, (x - half, y - half, x + half, y + half))
        side = half + r["V1.c"]
        cap = half + r["V1.c1"]
        side2 = max(half + r["Mn.c"], self.m2_width // 2)
        cap2 = half + r["Mn.c1"]
        if isinstance(via.at[1], str):
            # a lone contact strip under the via is below M1.d, so the landing grows to meet it
            side = max(side, 150)
            cap = max(cap, -(-r["M1.d"] // (4 * side)) + 10)
        if via.orientation == "v":
            self.add("Metal1", via.net, (x - side, y - cap, x + side, y + cap))
            self.add("Metal2", via.net, (x - side2, y - cap2, x + side2, y + cap2))
        else:
            self.add("Metal1", via.net, (x - cap, y - side, x + cap, y + side))
            self.add("Metal2", via.net, (x - cap2, y - side2, x + cap2, y + side2))

    # row frame ---------------------------------------------------------------
    def draw_frame(self):
        r = self.rules
        w = self.width
        h = self.height
        rail = r.row("rail_width") // 2
        tap = r.row("tap_height") // 2
        psd = r.row("psd_overhang")
        well = r.row("nwell_overhang")
        cont = r["Cnt.a"]
        site = r.row("site_width")

        self.add("Metal1", "VSS", (0, -rail, w, rail))
        self.add("Metal1", "VDD", (0, h - rail, w, h + rail))
        self.add("Activ", "VSS", (0, -tap, w, tap))
        self.add("Activ", "VDD", (0, h - tap, w, h + tap))
        self.add("pSD", "", (-psd, -tap - r["pSD.c1"], w + psd, tap + r["pSD.c1"]))
        for k in range(w // site):
            centre = k * site + site // 2
            self.add("Cont", "VSS", (centre - cont // 2, -cont // 2, centre + cont // 2, cont // 2))
            self.add("Cont", "VDD", (centre - cont // 2, h - cont // 2, centre + cont // 2, h + cont // 2))

        well_bottom = r.row("nwell_bottom")
        self.add("NWell", "", (-well, well_bottom, w + well, h + tap + r["NW.e"]))
        self.add("pSD", "", (-psd, well_bottom, w + psd, h - tap - r["pSD.d1"]))
        self.add("prBoundary", "", (0, 0, w, h))
        self.texts.append(("Metal1_txt", "VSS", w // 2, 0))
        self.texts.append(("Metal1_txt", "VDD", w // 2, h))

    def draw_labels(self):
        for label in getattr(self.recipe, "LABELS", []):
            self.check_net(label.net, "label")
            x, y = self.point(label.at)
            self.texts.append(("Metal1_txt", label.net, x, y))
        labelled = {text for _, text, _, _ in self.texts}
        for port in self.ports:
            if port not in labelled:
                raise RecipeError(f"{self.name}: port {port} has no label")

    def close_notches(self):
        # gaps between two shapes of one net (a via landing beside a strip) are notches
        # to the deck, so each net's metal is closed by half the spacing rule
        for layer, rule in (("Metal1", "M1.b"), ("Metal2", "Mn.b")):
            half = self.rules[rule] // 2
            for (name, net), region in list(self.shapes.items()):
                if name == layer and net:
                    closed = region.merged().sized(half).sized(-half)
                    self.shapes[(name, net)] = closed | region

        # poly notches are closed the same way, but never within Gat.d of diffusion
        activ = db.Region()
        for (name, _), region in self.shapes.items():
            if name == "Activ":
                activ.insert(region)
        keep_out = activ.merged().sized(self.rules["Gat.d"])
        half = self.rules["Gat.b"] // 2
        for (name, net), region in list(self.shapes.items()):
            if name == "GatPoly" and net:
                merged = region.merged()
                added = merged.sized(half).sized(-half) - merged - keep_out
                self.shapes[(name, net)] = region | added

    def fill_min_area(self):
        # a lone via landing is below the area rule, so it is lengthened where the spacing allows;
        # in the compact style the piece first becomes its bounding box, so no notch is left
        for layer, area_rule, space_rule in (("Metal1", "M1.d", "M1.b"), ("Metal2", "Mn.d", "Mn.b")):
            least = self.rules[area_rule]
            space = self.rules[space_rule]
            for (name, net), region in list(self.shapes.items()):
                if name != layer or not net:
                    continue
                others = db.Region()
                for (other_name, other_net), other in self.shapes.items():
                    if other_name == layer and other_net != net:
                        others.insert(other)
                grown = region.merged()
                for polygon in region.merged().each():
                    if polygon.area() >= least:
                        continue
                    box = polygon.bbox()
                    if self.rows is not None:
                        grown.insert(box)
                        if box.area() >= least:
                            continue
                    for vertical in (box.height() >= box.width(), box.height() < box.width()):
                        span = box.width() if vertical else box.height()
                        filled = box.area() if self.rows is not None else polygon.area()
                        extra = -(-(least - filled) // span // 10) * 10 + 10
                        candidates = ([db.Box(box.left, box.top, box.right, box.top + extra),
                                       db.Box(box.left, box.bottom - extra, box.right, box.bottom)] if vertical else
                                      [db.Box(box.right, box.bottom, box.right + extra, box.top),
                                       db.Box(box.left - extra, box.bottom, box.left, box.top)])
                        fit = [c for c in candidates
                               if (db.Region(c).sized(space - 1) & others).is_empty()]
                        if fit:
                            grown.insert(fit[0])
                            break
                self.shapes[(name, net)] = grown.merged()

    # own checks --------------------------------------------------------------
    def check(self):
        by_layer = {}
        for (layer, net), region in self.shapes.items():
            if net:
                by_layer.setdefault(layer, []).append((net, region.merged()))
        conducting = ("Metal1", "Metal2", "GatPoly", "Cont", "Via1")
        for layer in conducting:
            entries = by_layer.get(layer, [])
            for i, (net_a, region_a) in enumerate(entries):
                for net_b, region_b in entries[i + 1:]:
                    if not (region_a.sized(1) & region_b).is_empty():
                        box = (region_a.sized(1) & region_b).bbox()
                        raise RecipeError(f"{self.name}: {net_a} and {net_b} touch on {layer} at "
                                          f"({box.left / 1000}, {box.bottom / 1000})")
        for _, text, x, y in self.texts:
            region = self.shapes.get(("Metal1", text))
            if region is None or not region.merged().interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))):
                raise RecipeError(f"{self.name}: label {text} does not sit on its own Metal1")
        used = {net for (_, net) in self.shapes if net}
        for net in self.nets:
            if net not in used:
                raise RecipeError(f"{self.name}: net {net} is declared but never drawn")

    # output ----------------------------------------------------------------
    def build(self):
        self.place()
        self.draw_frame()
        self.draw_devices()
        self.draw_wires()
        self.draw_labels()
        self.close_notches()
        self.fill_min_area()
        self.check()
        return self

    def write_into(self, layout):
        cell = layout.create_cell(self.name)
        merged = {}
        for (layer, net), region in self.shapes.items():
            merged.setdefault(layer, db.Region()).insert(region)
            if layer == "Metal1" and net in self.ports:
                # the pin is the labelled Metal1 piece; pieces joined only through Metal2 stay inner metal
                points = db.Region()
                for _, text, x, y in self.texts:
                    if text == net:
                        points.insert(db.Box(x - 1, y - 1, x + 1, y + 1))
                pin = region.merged().interacting(points)
                merged.setdefault("Metal1_pin", db.Region()).insert(pin)
        for layer, region in merged.items():
            number, datatype = self.rules.layer(layer)
            index = layout.layer(number, datatype)
            shapes = region.merged() if layer != "prBoundary" else region
            cell.shapes(index).insert(shapes)
        for layer, text, x, y in self.texts:
            number, datatype = self.rules.layer(layer)
            cell.shapes(layout.layer(number, datatype)).insert(db.Text(text, db.Trans(x, y)))
        return cell


def arrange(groups, order):
    """Groups of slots in the given order, each (index, flipped); a flipped group is reversed."""
    if sorted(index for index, _ in order) != list(range(len(groups))):
        raise RecipeError(f"order {order} does not use each of the {len(groups)} groups once")
    return [list(reversed(groups[index])) if flipped else list(groups[index]) for index, flipped in order]


def recipe(name):
    try:
        return importlib.import_module(f"daxel.cells.{name}")
    except ModuleNotFoundError:
        raise RecipeError(f"no recipe daxel/cells/{name}.py") from None


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def build_cell(name, rules=None):
    return CellBuilder(recipe(name), rules).build()
