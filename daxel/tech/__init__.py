# ------------------------------------------------------------------------------
# __init__.py : rule table loader
# ------------------------------------------------------------------------------
import re
import tomllib
from pathlib import Path

TABLE = Path(__file__).with_name("sg13g2.toml")

RULE_NAME = re.compile(r"^(NW|Act|Gat|pSD|Cnt|M1|Mn|V1)\.[a-z][0-9]?$")

LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Metal1_pin", "Metal1_txt", "Metal2",
          "pSD", "Via1", "NWell", "prBoundary")

AREA_RULES = ("Act.d", "Gat.e", "M1.d", "Mn.d")

ROW_KEYS = ("site_width", "height", "rail_width", "nwell_bottom", "nwell_overhang",
            "tap_height", "psd_overhang", "m1_track_pitch", "m2_track_pitch")


class RuleTableError(ValueError):
    pass


class Rules:
    """Layers and rule values, held in database units (nm, and nm2 for areas)."""

    def __init__(self, layers, rules, row):
        self.layers = layers
        self._rules = rules
        self._row = row

    def __getitem__(self, name):
        if name not in self._rules:
            raise RuleTableError(f"rule {name} is not in the rule table")
        return self._rules[name]

    def row(self, name):
        if name not in self._row:
            raise RuleTableError(f"row value {name} is not in the rule table")
        return self._row[name]

    def layer(self, name):
        if name not in self.layers:
            raise RuleTableError(f"layer {name} is not in the rule table")
        return self.layers[name]


def _nm(value, where, scale=1000):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RuleTableError(f"{where}: value {value!r} is not a number")
    if value < 0:
        raise RuleTableError(f"{where}: value {value} is negative")
    return int(round(value * scale))


def load(path=TABLE):
    path = Path(path)
    if not path.is_file():
        raise RuleTableError(f"rule table {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise RuleTableError(f"rule table {path} cannot be read: {error}") from None

    for section in ("layers", "rules", "row"):
        if not isinstance(data.get(section), dict):
            raise RuleTableError(f"rule table {path} has no [{section}] table")
    unknown = set(data) - {"layers", "rules", "row"}
    if unknown:
        raise RuleTableError(f"rule table {path} has unknown sections {sorted(unknown)}")

    # layers
    layers = {}
    for name, pair in data["layers"].items():
        if name not in LAYERS:
            raise RuleTableError(f"layer {name} is not one the generator draws")
        if (not isinstance(pair, list) or len(pair) != 2
                or not all(isinstance(n, int) and not isinstance(n, bool) and n >= 0 for n in pair)):
            raise RuleTableError(f"layer {name}: {pair!r} is not [layer, datatype]")
        layers[name] = tuple(pair)
    missing = set(LAYERS) - set(layers)
    if missing:
        raise RuleTableError(f"rule table lacks layers {sorted(missing)}")
    if (7, 0) in layers.values():
        raise RuleTableError("nSD (7/0) is never drawn")

    # rules, each under its layout-rule name
    rules = {}
    for name, value in data["rules"].items():
        if not RULE_NAME.match(name):
            raise RuleTableError(f"{name!r} is not a rule name of the SG13G2 layout rules")
        rules[name] = _nm(value, f"rule {name}", 10**6 if name in AREA_RULES else 1000)

    # row conventions
    row = {}
    for name, value in data["row"].items():
        if name not in ROW_KEYS:
            raise RuleTableError(f"row value {name!r} is unknown; rule values belong in [rules]")
        row[name] = _nm(value, f"row {name}")
    missing = set(ROW_KEYS) - set(row)
    if missing:
        raise RuleTableError(f"rule table lacks row values {sorted(missing)}")

    return Rules(layers, rules, row)
