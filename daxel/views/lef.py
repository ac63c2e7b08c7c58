# ------------------------------------------------------------------------------
# lef.py : LEF abstracts from the cell layouts
# ------------------------------------------------------------------------------

import argparse
import importlib
import sys
from pathlib import Path

import klayout.db as db

from daxel import tech

# Pin kind: DIRECTION, USE, SHAPE
PIN_KINDS = {
    "input":  ("INPUT",  "SIGNAL", None),
    "output": ("OUTPUT", "SIGNAL", None),
    "power":  ("INOUT",  "POWER",  "ABUTMENT"),
    "ground": ("INOUT",  "GROUND", "ABUTMENT"),
}

# Obstruction layers: LEF name, rule table key
OBS_LAYERS = (
    ("Metal2", "Metal2"),
    ("Via1",   "Via1"),
)


class LefError(Exception):
    pass


# ------------------------------------------------------------------------------
# Rule table
# ------------------------------------------------------------------------------

def rule_table(path=tech.TABLE):
    """Layers and row sizes the writer needs, from the project's rule table loader."""
    try:
        rules = tech.load(path)
    except tech.RuleTableError as error:
        raise LefError(str(error)) from None
    layers = {key: rules.layer(key) for key in
              ("Metal1", "Metal1_pin", "Metal1_txt", "Metal2", "Via1", "prBoundary")}
    row = {key: rules.row(key) for key in ("site_width", "height")}
    return layers, row


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

def to_nm(value, dbu):
    """Integer nanometres of a coordinate, refusing values off the 1 nm grid."""
    nm = value * dbu * 1000.0
    whole = round(nm)
    if abs(nm - whole) > 1e-6:
        raise LefError(f"coordinate {value * dbu:.6f} um is off the 1 nm grid")
    return whole


def format_nm(nm):
    sign = "-" if nm < 0 else ""
    whole, frac = divmod(abs(nm), 1000)
    if frac == 0:
        return f"{sign}{whole}"
    return f"{sign}{whole}.{frac:03d}".rstrip("0")


def rectangles(region, dbu, where):
    """Exact cover of a region by rectangles, as sorted (x0, y0, x1, y1) in nm.

    The region is cut into horizontal bands at every vertex height, and runs of
    equal intervals in neighbouring bands are joined into one rectangle.
    """
    region = region.merged()
    if region.is_empty():
        return []

    heights = set()
    for edge in region.edges().each():
        heights.add(edge.p1.y)
        heights.add(edge.p2.y)
    heights = sorted(heights)
    box = region.bbox()

    # Sweep bands bottom to top
    done = []
    open_runs = {}
    for low, high in zip(heights, heights[1:]):
        band = (region & db.Region(db.Box(box.left, low, box.right, high))).merged()
        intervals = set()
        for polygon in band.each():
            if not polygon.is_box():
                point = polygon.bbox().center()
                raise LefError(f"{where}: shape near ({point.x * dbu:.3f}, {point.y * dbu:.3f}) "
                               f"is not Manhattan and cannot be written as RECT")
            piece = polygon.bbox()
            intervals.add((piece.left, piece.right))

        for interval in list(open_runs):
            if interval not in intervals:
                done.append((interval, open_runs.pop(interval), low))
        for interval in intervals:
            open_runs.setdefault(interval, low)

    for interval, bottom in open_runs.items():
        done.append((interval, bottom, heights[-1]))

    rects = [(to_nm(x0, dbu), to_nm(y0, dbu), to_nm(x1, dbu), to_nm(y1, dbu))
             for (x0, x1), y0, y1 in done]
    return sorted(rects, key=lambda r: (r[1], r[0], r[3], r[2]))


def layer_region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def layer_texts(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return []
    return list(db.Texts(cell.begin_shapes_rec(index)).each())


# ------------------------------------------------------------------------------
# Macro
# ------------------------------------------------------------------------------

def cell_size(layout, cell, layers, row):
    name = cell.name
    boundary = layer_region(layout, cell, layers["prBoundary"]).merged()
    if boundary.is_empty():
        raise LefError(f"{name}: no prBoundary shape on {layers['prBoundary'][0]}/{layers['prBoundary'][1]}")

    box = boundary.bbox()
    dbu = layout.dbu
    left, bottom = to_nm(box.left, dbu), to_nm(box.bottom, dbu)
    width, height = to_nm(box.width(), dbu), to_nm(box.height(), dbu)
    if (left, bottom) != (0, 0):
        raise LefError(f"{name}: prBoundary starts at ({format_nm(left)}, {format_nm(bottom)}) um, "
                       f"not at the cell origin")
    if width % row["site_width"] != 0:
        raise LefError(f"{name}: width {format_nm(width)} um is not a multiple of the "
                       f"{format_nm(row['site_width'])} um site")
    if height != row["height"]:
        raise LefError(f"{name}: height {format_nm(height)} um is not the "
                       f"{format_nm(row['height'])} um row height")
    return width, height


def assign_pins(layout, cell, pins, layers):
    """Pin name to its merged Metal1 pin polygons, found through the labels."""
    name = cell.name
    pin_polygons = list(layer_region(layout, cell, layers["Metal1_pin"]).merged().each())
    labels = layer_texts(layout, cell, layers["Metal1_txt"])

    # Labels onto pin polygons
    owners = [set() for _ in pin_polygons]
    strangers = [set() for _ in pin_polygons]
    labelled = set()
    for text in labels:
        point = db.Point(text.x, text.y)
        hits = [i for i, polygon in enumerate(pin_polygons) if polygon.inside(point)]
        where = f"({text.x * layout.dbu:.3f}, {text.y * layout.dbu:.3f})"
        if text.string in pins:
            if not hits:
                raise LefError(f"{name}: label {text.string} at {where} lies on no Metal1 pin shape")
            labelled.add(text.string)
            for i in hits:
                owners[i].add(text.string)
        else:
            for i in hits:
                strangers[i].add(text.string)

    # Every pin labelled
    missing = [pin for pin in pins if pin not in labelled]
    if missing:
        raise LefError(f"{name}: no Metal1 text label for pin {', '.join(missing)}")

    # One pin on each polygon
    shapes = {pin: db.Region() for pin in pins}
    for polygon, owner, stranger in zip(pin_polygons, owners, strangers):
        box = polygon.bbox()
        where = f"({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f})"
        if len(owner) > 1:
            raise LefError(f"{name}: labels of pins {', '.join(sorted(owner))} lie on one "
                           f"Metal1 pin shape at {where}")
        if stranger:
            raise LefError(f"{name}: label {', '.join(sorted(stranger))}, which is not a pin, lies on "
                           f"the Metal1 pin shape at {where}")
        if not owner:
            raise LefError(f"{name}: Metal1 pin shape at {where} carries no pin label")
        shapes[owner.pop()].insert(polygon)

    return shapes


def macro_text(layout, cell_name, pins, layers, row):
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"cell {cell_name} is not in the GDS")

    for pin, kind in pins.items():
        if kind not in PIN_KINDS:
            raise LefError(f"{cell_name}: pin {pin} has direction '{kind}', expected one of "
                           f"{', '.join(PIN_KINDS)}")

    dbu = layout.dbu
    width, height = cell_size(layout, cell, layers, row)
    pin_shapes = assign_pins(layout, cell, pins, layers)

    lines = [
        f"MACRO {cell_name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {format_nm(width)} BY {format_nm(height)} ;",
        "  SYMMETRY X Y ;",
        "  SITE CoreSite ;",
    ]

    # Pins
    for pin, kind in pins.items():
        direction, use, shape = PIN_KINDS[kind]
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if shape:
            lines.append(f"    SHAPE {shape} ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [rect_line(rect, 8) for rect in rectangles(pin_shapes[pin], dbu, f"{cell_name} pin {pin}")]
        lines += ["    END", f"  END {pin}"]

    # Obstructions
    metal1 = layer_region(layout, cell, layers["Metal1"])
    obstructions = [("Metal1", metal1 - layer_region(layout, cell, layers["Metal1_pin"]))]
    obstructions += [(lef_name, layer_region(layout, cell, layers[key])) for lef_name, key in OBS_LAYERS]

    obs_lines = []
    for lef_name, region in obstructions:
        rects = rectangles(region, dbu, f"{cell_name} {lef_name}")
        if rects:
            obs_lines.append(f"    LAYER {lef_name} ;")
            obs_lines += [rect_line(rect, 6) for rect in rects]
    if obs_lines:
        lines += ["  OBS", *obs_lines, "  END"]

    lines.append(f"END {cell_name}")
    return "\n".join(lines) + "\n"


def rect_line(rect, indent):
    return " " * indent + "RECT " + " ".join(format_nm(value) for value in rect) + " ;"


# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------

def write_lef(gds_path, macros, out_path, source_note):
    """Write one MACRO for each (cell_name, pins) in macros, in the order given."""
    if "\n" in source_note or "\r" in source_note:
        raise LefError("source note must be a single line")
    if not macros:
        raise LefError("no cells given")

    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise LefError(f"GDS file {gds_path} does not exist")

    layers, row = rule_table()
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise LefError(f"cannot read {gds_path}: {error}") from error

    # Build the whole text first, so that a failure leaves no partial file
    parts = [
        f"# Generated by {source_note}; do not edit.\n",
        "VERSION 5.8 ;\n",
        'BUSBITCHARS "[]" ;\n',
        'DIVIDERCHAR "/" ;\n',
    ]
    for cell_name, pins in macros:
        parts += ["\n", macro_text(layout, cell_name, pins, layers, row)]
    parts.append("\nEND LIBRARY\n")
    text = "".join(parts)

    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    with open(out_path, "w", encoding="ascii", newline="\n") as handle:
        handle.write(text)
    return text


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def recipe_pins(cell_name):
    module_name = "daxel.cells." + cell_name
    try:
        module = importlib.import_module(module_name)
    except ImportError as error:
        raise LefError(f"no recipe {module_name}: {error}") from error

    if getattr(module, "NAME", None) != cell_name:
        raise LefError(f"recipe {module_name} names its cell {getattr(module, 'NAME', None)!r}, not {cell_name}")
    pins = getattr(module, "PINS", None)
    if not isinstance(pins, dict) or not pins:
        raise LefError(f"recipe {module_name} has no PINS dict")
    return pins


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m daxel.views.lef",
                                     description="Write LEF abstracts of Daxel cells from their GDS.")
    parser.add_argument("--gds", required=True, help="library GDS (build/gds/daxel.gds)")
    parser.add_argument("--out", required=True, help="LEF file to write")
    parser.add_argument("cells", nargs="+", help="cell names, in the order of the MACROs")
    args = parser.parse_args(argv)

    try:
        macros = [(name, recipe_pins(name)) for name in args.cells]
        write_lef(args.gds, macros, args.out, f"python3 -m daxel.views.lef from {args.gds}")
    except LefError as error:
        print(f"lef: error: {error}", file=sys.stderr)
        return 1

    print(f"lef: wrote {len(macros)} macros to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
