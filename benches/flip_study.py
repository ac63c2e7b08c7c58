# ------------------------------------------------------------------------------
# flip_study.py : flip of netlists with edited widths and wiring
# ------------------------------------------------------------------------------
import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field, replace
from decimal import ROUND_HALF_UP, Decimal, InvalidOperation
from pathlib import Path

import flip
import swing

# ------------------------------------------------------------------------------
# Files and settings
# ------------------------------------------------------------------------------
ROOT       = Path(__file__).resolve().parents[1]
DECK       = ROOT / "benches" / "flip.sp"
INCLUDE    = ROOT / "benches" / "cells.inc"
LIMITS     = ROOT / "signoff" / "daxel.limits.toml"
EXTRACTED  = ROOT / "build" / "extracted"
SCHEMATICS = ROOT / "cells"
OUT        = ROOT / "build" / "flip_study"

KIT         = "ihp-sg13g2"
STUDY_CELLS = ("daxel_xorxnor2_1", "daxel_fa_1", "daxel_fa_2")
CORNER      = "slow_1p08V_m40C"
JOBS        = 3
RUN_MINUTES = 30

GRID_UM  = Decimal("0.005")
FLOOR_UM = Decimal("0.30")

# ------------------------------------------------------------------------------
# Cases of the tables in doc/sizing.rst section 6, as (corners, cases) groups
# ------------------------------------------------------------------------------
FLIP_CORNERS = ("slow_1p08V_m40C", "sf_1p08V_m40C", "fs_1p08V_m40C")
INVERTERS    = "inv_n*1.5,inv_p*1.5"
HOLDERS      = "mfp*1.3,mfn*1.34"
CORE_WIRES   = "core_xor:core_xnor+core_xor:a_n+core_xor:b_n+core_xnor:a_n+core_xnor:b_n"

PRESETS = {
    "table13": [
        (FLIP_CORNERS, ["base="]),
        ((CORNER,), ["wire0=wire*0", "schematic=schematic"]),
    ],
    "table14": [((CORNER,), [
        "base=",
        "inv_n_0.75=inv_n*0.75", "inv_n_1.5=inv_n*1.5", "inv_p_0.75=inv_p*0.75", "inv_p_1.5=inv_p*1.5",
        f"inv_1.5={INVERTERS}", "inv_2=inv_n*2,inv_p*2",
        "core_n_0.75=core_n*0.75", "core_n_1.5=core_n*1.5", "core_n_2=core_n*2",
        "core_p_0.75=core_p*0.75", "core_p_1.5=core_p*1.5",
        "mfn_1.5=mfn*1.5", "mfn_2=mfn*2",
        "mfp_0.6=mfp*0.6", "mfp_0.8=mfp*0.8", "mfp_1.3=mfp*1.3", "mfp_1.6=mfp*1.6",
        "carry_n_1.5=carry_n*1.5", "carry_p_1.5=carry_p*1.5", "sum_n_1.5=sum_n*1.5", "sum_p_1.5=sum_p*1.5",
        "out_0.5=out_n*0.5,out_p*0.5", "out_1.5=out_n*1.5,out_p*1.5",
    ])],
    "table15": [((CORNER,), [
        "wire75=wire*0.75", "wire50=wire*0.5", "wire30=wire*0.3", "wire25=wire*0.25", "wire0=wire*0",
        "core50=wire*0.5@core_xor+core_xnor", "core0=wire*0@core_xor+core_xnor",
        "xx0=wire*0@core_xor:core_xnor",
        "core_inv0=wire*0@core_xor:a_n+core_xor:b_n+core_xnor:a_n+core_xnor:b_n",
        "core_rail0=wire*0@core_xor:VDD+core_xor:VSS+core_xnor:VDD+core_xnor:VSS",
        "core_ci0=wire*0@core_xor:CI+core_xor:ci_n+core_xnor:CI+core_xnor:ci_n",
        "inv0=wire*0@a_n+b_n", "pass0=wire*0@ci_n+co_n+s_n",
    ])],
    "table16": [((CORNER,), [
        f"c3={INVERTERS},mfp*1.3", f"c4={INVERTERS},mfp*1.3,wire*0@{CORE_WIRES}",
        f"inv_1.5_wire50_core={INVERTERS},wire*0.5@core_xor+core_xnor",
        f"inv_1.5_wire0_core={INVERTERS},wire*0@core_xor+core_xnor",
        f"inv_1.5_wire50={INVERTERS},wire*0.5",
        f"c6={INVERTERS},mfp*1.2,wire*0.5", f"c1={INVERTERS},mfp*1.3,wire*0.5",
        f"c9={INVERTERS},mfp*1.3,sum_n*1.5,wire*0.5", f"c7={INVERTERS},{HOLDERS},wire*0.5",
        f"c8={INVERTERS},mfp*1.3,mfn*1.5,wire*0.5", f"c10={INVERTERS},mfp*1.6,mfn*1.34,wire*0.5",
        f"c13={INVERTERS},{HOLDERS},wire*0.6", f"c5={INVERTERS},wire*0.4", f"c2={INVERTERS},mfp*1.3,wire*0.4",
        f"c11={HOLDERS},wire*0.35", f"c12={HOLDERS},wire*0.3",
    ])],
    "table17": [(FLIP_CORNERS, [
        "base=", f"c7={INVERTERS},{HOLDERS},wire*0.5", "wire25=wire*0.25", f"inv_1.5={INVERTERS}",
    ])],
}

# ------------------------------------------------------------------------------
# Roles
# ------------------------------------------------------------------------------
ROLES = ("inv_n", "inv_p", "core_n", "core_p", "mfn", "mfp",
         "carry_n", "carry_p", "sum_n", "sum_p", "out_n", "out_p")

RAILS    = {"VDD", "VSS"}
CORE     = {"core_xor", "core_xnor"}
INVERTED = {"a_n", "b_n", "ci_n"}
CARRY    = "co_n"
SUM      = "s_n"

SCALE = {"": Decimal(1), "f": Decimal("1e-15"), "p": Decimal("1e-12"), "n": Decimal("1e-9"),
         "u": Decimal("1e-6"), "m": Decimal("1e-3"), "k": Decimal("1e3"), "meg": Decimal("1e6"),
         "g": Decimal("1e9"), "t": Decimal("1e12")}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", re.IGNORECASE)

LOG_ERROR = re.compile(r"^\s*(error|fatal)\b|^\s*\S*error:|unable to open|could not find a valid modelname|"
                       r"no such command|is not a valid .* line|^\s*undefined parameter|"
                       r"too (few|many) parameters for subcircuit", re.IGNORECASE)
FINISHED = "No. of Data Rows"


class StudyError(swing.BenchError):
    pass


def number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise StudyError(f"'{text}' is not a number")
    return Decimal(match[1]) * SCALE[(match[2] or "").lower()]


def spice(value, unit):
    """A value in SI units written with the given suffix."""
    return f"{float(value / SCALE[unit]):.6g}{unit}"

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------


@dataclass
class Device:
    name: str
    nodes: list                  # drain, gate, source, bulk
    model: str
    params: dict                 # name: text as written
    role: str = ""

    @property
    def channel(self):
        return {self.nodes[0], self.nodes[2]}

    def value(self, key):
        return number(self.params[key])

    def text(self):
        return " ".join([self.name, *self.nodes, self.model, *(f"{key}={value}" for key, value in self.params.items())])


@dataclass
class Capacitor:
    name: str
    nodes: list
    value: str
    removed: bool = False

    @property
    def wiring(self):
        return self.name.lower().startswith("cw")

    def text(self):
        line = " ".join([self.name, *self.nodes, self.value])
        return f"* {line} removed" if self.removed else line


@dataclass
class Netlist:
    cell: str
    ports: list
    elements: list
    source: str

    @property
    def devices(self):
        return [element for element in self.elements if isinstance(element, Device)]

    @property
    def nets(self):
        return set(self.ports) | {node for element in self.elements for node in element.nodes}

    def text(self, note=""):
        lines = [f"* {self.cell}, {self.source}{note}", f".subckt {self.cell} {' '.join(self.ports)}"]
        lines += [element.text() for element in self.elements]
        lines.append(f".ends {self.cell}")
        return "\n".join(lines) + "\n"


def logical_lines(text):
    lines = []
    for line_number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StudyError(f"line {line_number}: a continuation with nothing to continue")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:].strip()}")
        else:
            lines.append((line_number, line))
    return lines


def parse_device(words, where):
    nodes, model, rest = words[1:5], words[5], words[6:]
    if not re.search(r"[np]mos", model, re.IGNORECASE):
        raise StudyError(f"{where}: {words[0]} is a {model}, not an nMOS or pMOS device")
    params = {}
    for word in rest:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise StudyError(f"{where}: '{word}' is not a parameter of {words[0]}")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise StudyError(f"{where}: {words[0]} has no {key}")
        number(params[key])
    for key in ("as", "ad", "ps", "pd"):
        if key in params:
            number(params[key])
    return Device(words[0], nodes, model, params)


def parse_netlist(text, cell, source):
    subckt, ports, elements, ended = None, [], [], False
    for line_number, line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        at = f"{source}:{line_number}"
        if head == ".subckt":
            if subckt is not None or len(words) < 2:
                raise StudyError(f"{at}: the netlist must hold exactly one subcircuit")
            subckt, ports = words[1], words[2:]
        elif head == ".ends":
            if subckt is None or ended:
                raise StudyError(f"{at}: .ends without its .subckt")
            ended = True
        elif head == ".end":
            continue
        elif subckt is None or ended:
            raise StudyError(f"{at}: '{line[:40]}' is outside the subcircuit")
        elif head[0] in "xm":
            if len(words) < 6:
                raise StudyError(f"{at}: {words[0]} has too few nodes")
            elements.append(parse_device(words, at))
        elif head[0] == "c":
            if len(words) != 4:
                raise StudyError(f"{at}: {words[0]} is not a capacitor of two nodes and a value")
            number(words[3])
            elements.append(Capacitor(words[0], words[1:3], words[3]))
        else:
            raise StudyError(f"{at}: '{line[:40]}' is neither a device nor a capacitor")
    if subckt is None or not ended:
        raise StudyError(f"{source}: no complete .subckt {cell}")
    if subckt != cell:
        raise StudyError(f"{source}: the subcircuit is {subckt}, not {cell}")
    netlist = Netlist(cell, ports, elements, source)
    if not netlist.devices:
        raise StudyError(f"{source}: {cell} has no devices")
    missing = sorted(CORE - netlist.nets)
    if missing:
        raise StudyError(f"{source}: {cell} has no net {', '.join(missing)}")
    find_roles(netlist)
    return netlist


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT) if path.is_relative_to(ROOT) else path)


def read_netlist(cell, schematic=False):
    path = (SCHEMATICS if schematic else EXTRACTED) / f"{cell}.spice"
    if not path.is_file():
        hint = "" if schematic else f" (signoff extract signoff/daxel.toml {' '.join(STUDY_CELLS)} writes it)"
        raise StudyError(f"{shown(path)} is missing{hint}")
    return parse_netlist(path.read_text(errors="replace"), cell, shown(path))

# ------------------------------------------------------------------------------
# Role finding
# ------------------------------------------------------------------------------


def role_kind(device, inputs, outputs):
    channel, gate = device.channel, device.nodes[1]
    if channel & RAILS:
        others = channel - RAILS
        other = next(iter(others)) if len(others) == 1 else None
        if gate in inputs and other in INVERTED:
            return "inv"
        if gate in CORE and other in CORE:
            return "mf"
        if other in outputs:
            return "out"
        return None
    if SUM in channel:
        return "sum"
    if CARRY in channel:
        return "carry"
    if channel & CORE and channel - CORE <= INVERTED:
        return "core"
    return None


def find_roles(netlist):
    """Gives every device its role from the nets on its terminals."""
    gates = {device.nodes[1] for device in netlist.devices}
    channels = {node for device in netlist.devices for node in device.channel}
    inputs = {port for port in netlist.ports if port in gates and port not in channels and port not in RAILS}
    outputs = set(netlist.ports) - inputs - RAILS
    for device in netlist.devices:
        kind = role_kind(device, inputs, outputs)
        if kind is None:
            raise StudyError(f"{netlist.source}: {device.name} ({' '.join(device.nodes[:3])}) has no known role")
        polarity = "n" if re.search("nmos", device.model, re.IGNORECASE) else "p"
        device.role = f"mf{polarity}" if kind == "mf" else f"{kind}_{polarity}"

# ------------------------------------------------------------------------------
# Edits
# ------------------------------------------------------------------------------


def scaled_width(width_um, factor):
    steps = (width_um * factor / GRID_UM).quantize(Decimal(1), rounding=ROUND_HALF_UP)
    return max(FLOOR_UM, steps * GRID_UM)


def scale_device(device, factor):
    """The device with its width scaled, its diffusion areas by the same ratio, its perimeters by twice the change."""
    old = device.value("w")
    new = scaled_width(old * Decimal("1e6"), factor) * Decimal("1e-6")
    params = dict(device.params)
    params["w"] = spice(new, "u")
    for key in ("as", "ad"):
        if key in params:
            params[key] = spice(device.value(key) * new / old, "p")
    for key in ("ps", "pd"):
        if key in params:
            params[key] = spice(device.value(key) + 2 * (new - old), "u")
    return replace(device, params=params)


@dataclass
class Wiring:
    factor: Decimal
    nets: tuple = ()
    pairs: tuple = ()

    def matches(self, capacitor):
        if not capacitor.wiring:
            return False
        if not self.nets and not self.pairs:
            return True
        ends = set(capacitor.nodes)
        return bool(ends & set(self.nets)) or any(ends == set(pair) for pair in self.pairs)

    def text(self):
        targets = [*self.nets, *(":".join(pair) for pair in self.pairs)]
        return f"wire*{self.factor}" + (f"@{'+'.join(targets)}" if targets else "")


def scale_capacitor(capacitor, factor):
    if factor == 0:
        return replace(capacitor, removed=True)
    return replace(capacitor, value=f"{float(number(capacitor.value) * factor):.6g}")


@dataclass
class Case:
    name: str
    text: str
    schematic: bool = False
    widths: dict = field(default_factory=dict)
    gates: dict = field(default_factory=dict)
    wiring: list = field(default_factory=list)

    @property
    def netlists(self):
        return "schematic" if self.schematic else "extracted"


def factor_of(text, case, term, zero=False):
    try:
        value = Decimal(text)
    except InvalidOperation:
        value = None
    if value is None or not value.is_finite() or value < 0 or (value == 0 and not zero):
        kind = "a number of 0 or more" if zero else "a positive number"
        raise StudyError(f"case {case}: the factor of '{term}' must be {kind}")
    return value


def parse_case(text):
    name, equals, spec = text.partition("=")
    if not equals or not re.fullmatch(r"[\w.+-]+", name):
        raise StudyError(f"'{text}' is not a case NAME=EDIT,EDIT,... (NAME of letters, digits and _ . + -)")
    case = Case(name, spec)
    for term in filter(None, (part.strip() for part in spec.split(","))):
        if term == "schematic":
            case.schematic = True
            continue
        subject, star, rest = term.partition("*")
        if not star:
            raise StudyError(f"case {name}: '{term}' is not ROLE*FACTOR, wire*FACTOR or schematic")
        if subject == "wire":
            factor, at, targets = rest.partition("@")
            nets, pairs = [], []
            if at and not targets:
                raise StudyError(f"case {name}: '{term}' names no net after @")
            for target in filter(None, targets.split("+")) if at else ():
                ends = target.split(":")
                if len(ends) == 1:
                    nets.append(ends[0])
                elif len(ends) == 2 and all(ends):
                    pairs.append(tuple(ends))
                else:
                    raise StudyError(f"case {name}: '{target}' is neither NET nor NET:NET")
            case.wiring.append(Wiring(factor_of(factor, name, term, zero=True), tuple(nets), tuple(pairs)))
        elif subject in ROLES:
            if subject in case.widths:
                raise StudyError(f"case {name}: {subject} is scaled twice")
            factor, at, gates = rest.partition("@")
            if at:
                nets = gates.split("+")
                if not all(nets):
                    raise StudyError(f"case {name}: '{term}' names an empty gate net after @")
                case.gates[subject] = frozenset(nets)
            case.widths[subject] = factor_of(factor, name, term)
        else:
            raise StudyError(f"case {name}: unknown role '{subject}' (roles: {', '.join(ROLES)})")
    return case


def apply_case(case, netlists):
    """Edited copies of the netlists, and the widths each edited role ends at in each of them."""
    edited, widths = {}, {role: {} for role in case.widths}
    known = set().union(*(netlist.nets for netlist in netlists.values()))
    for wiring in case.wiring:
        unknown = [net for net in [*wiring.nets, *(end for pair in wiring.pairs for end in pair)] if net not in known]
        if unknown:
            raise StudyError(f"case {case.name}: no netlist has the net {', '.join(dict.fromkeys(unknown))}")

    matched = {role: 0 for role in case.widths}
    hits = [0] * len(case.wiring)
    for cell, netlist in netlists.items():
        elements = []
        for element in netlist.elements:
            if (isinstance(element, Device) and element.role in case.widths
                    and element.nodes[1] in case.gates.get(element.role, (element.nodes[1],))):
                element = scale_device(element, case.widths[element.role])
                matched[element.role] += 1
                widths[element.role].setdefault(cell, set()).add(element.value("w") * Decimal("1e6"))
            elif isinstance(element, Capacitor):
                for index, wiring in enumerate(case.wiring):
                    if wiring.matches(element) and not element.removed:
                        element = scale_capacitor(element, wiring.factor)
                        hits[index] += 1
            elements.append(element)
        edited[cell] = replace(netlist, elements=elements)

    idle = [role + (f"@{'+'.join(sorted(case.gates[role]))}" if role in case.gates else "")
            for role, count in matched.items() if not count]
    if idle:
        raise StudyError(f"case {case.name}: no device has the role {', '.join(idle)}")
    idle = [wiring.text() for wiring, count in zip(case.wiring, hits) if not count]
    if idle:
        raise StudyError(f"case {case.name}: {', '.join(idle)} matches no wiring capacitor in the "
                         f"{case.netlists} netlists")
    return edited, widths


def width_text(widths, cells):
    parts = []
    for role, found in widths.items():
        per_cell = ["/".join(f"{width.normalize():f}" for width in sorted(found[cell])) if cell in found else "-"
                    for cell in cells]
        parts.append(f"{role} {' '.join(per_cell)}")
    return "; ".join(parts)

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    def __str__(self):
        return f"{self.process}, {self.vdd:g} V, {self.temp:g} C"


def read_corners(path=LIMITS):
    table = tomllib.loads(Path(path).read_text())
    return {entry["name"]: Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
            for entry in table.get("corner", [])}


def model_lines(corner, pdk_root):
    """The kit's corner sections without mismatch, as the sign-off tool loads them."""
    folder = f"{pdk_root}/{KIT}/libs.tech/ngspice/models"
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = {"MOSlv": f"mos_{corner.process}", "MOShv": f"mos_{corner.process}", "RES": "res_typ",
                "CAP": "cap_typ", "HBT": "hbt_typ", "DIO": f"dio_{diode}"}
    lines = [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]
    return lines + [f".include {folder}/sg13g2_bondpad.lib"]


def study_include(text, cells=STUDY_CELLS):
    """cells.inc with the blocks of the other cells left out."""
    shorts = {cell.short for cell in swing.CELLS}
    wanted = {name.removeprefix("daxel_") for name in cells}

    def owner(line):
        for word in re.findall(r"[\w.]+", line.lower()):
            for short in shorts:
                names, prefixes = (f"x{short}", f"daxel_{short}"), (f"x{short}_", f"x{short}.", f"{short}_")
                if word in names or word.startswith(prefixes):
                    return short
        return None

    kept = [line for line in text.splitlines() if line.lstrip().startswith("*") or owner(line) in wanted | {None}]
    body = [line for line in kept if not line.lstrip().startswith("*")]
    strays = sorted({word for line in body for word in re.findall(r"daxel_\w+", line)} - set(cells))
    if strays:
        raise StudyError(f"{INCLUDE.name} instantiates {', '.join(strays)}, which the study cannot place")
    for cell in cells:
        if not any(line.split() and line.split()[-1] == cell for line in body):
            raise StudyError(f"{INCLUDE.name} has no instance of {cell}")
    if not any(re.match(r"\s*\.subckt\s+load2\b", line, re.IGNORECASE) for line in body):
        raise StudyError(f"{INCLUDE.name} has no subcircuit load2")
    return "\n".join(kept) + "\n"


def deck_text(case, corner, pdk_root, bench):
    if not re.search(r"(?im)^\s*\.include\s+\"?cells\.inc\"?\s*$", bench):
        raise StudyError(f"{DECK.name} no longer includes cells.inc")
    lines = [f"* flip study, case {case.name} at {corner}", *model_lines(corner, pdk_root),
             ".option seed=1", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", ".include cells.spice"]
    return "\n".join(lines) + "\n" + bench


def write_run(folder, case, corner, netlists, widths_note, pdk_root, bench, include):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    note = f", case {case.name} ({case.text or 'as built'})" + (f", widths {widths_note}" if widths_note else "")
    (folder / "cells.spice").write_text("".join(netlist.text(note) for netlist in netlists.values()))
    (folder / "cells.inc").write_text(include)
    (folder / "run.sp").write_text(deck_text(case, corner, pdk_root, bench))

    # ngspice takes its OpenMP threads from num_threads (two unless set) and not from
    # OMP_NUM_THREADS, so one thread is asked for in the start-up file.
    startup = (Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(startup.rstrip("\n") + "\n\nset num_threads=1\n")

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------


def check_errors(folder):
    """Raises on a missing, failed or unfinished ngspice log."""
    swing.check_log(folder)
    path = Path(folder) / swing.LOG
    text = path.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if LOG_ERROR.search(line)]
    if errors:
        raise StudyError(f"{shown(path)}: ngspice reports '{errors[0][:120]}'")
    if FINISHED not in text:
        raise StudyError(f"{shown(path)} does not report a finished run")


def read_run(folder, vdd, cells, code=0):
    check_errors(folder)
    if code:
        raise StudyError(f"{shown(Path(folder) / swing.LOG)}: ngspice exited with {code}")
    return flip.evaluate(folder, vdd, cells)


def environment(pdk_root, folder):
    return os.environ | {"PDK_ROOT": str(pdk_root), "PDK": KIT, "OMP_NUM_THREADS": "1",
                         "SPICE_USERINIT_DIR": str(folder)}


def run_ngspice(folder, pdk_root):
    command = ["ngspice", "-b", "run.sp"]

    # Without line buffering a message on stderr can land inside a line of the log.
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL", *command]
    start = time.monotonic()
    with open(folder / swing.LOG, "w") as log:
        try:
            done = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  env=environment(pdk_root, folder), timeout=RUN_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise StudyError(f"{shown(folder)}: ngspice took more than {RUN_MINUTES} minutes") from None
    return done.returncode, time.monotonic() - start


@dataclass
class Result:
    case: Case
    corner: Corner
    widths: str
    seconds: float = 0.0
    figures: dict = None
    problem: str = ""


def simulate(job, pdk_root, cells):
    folder, result = job
    try:
        code, result.seconds = run_ngspice(folder, pdk_root)
        result.figures = read_run(folder, result.corner.vdd, cells, code)
    except swing.BenchError as problem:
        result.problem = str(problem)
    return result


def prepare(plan, table, pdk_root):
    bench, include = DECK.read_text(), study_include(INCLUDE.read_text())
    netlists = {}
    jobs = []
    for case, corners in plan:
        if case.schematic not in netlists:
            netlists[case.schematic] = {cell: read_netlist(cell, case.schematic) for cell in STUDY_CELLS}
        edited, widths = apply_case(case, netlists[case.schematic])
        note = width_text(widths, STUDY_CELLS)
        for corner in corners:
            folder = OUT / table / case.name / corner.name
            write_run(folder, case, corner, edited, note, pdk_root, bench, include)
            jobs.append((folder, Result(case, corner, note)))
    return jobs

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------


def ps_text(row, digits):
    return "inf" if math.isinf(row["ps"]) else f"{row['ps']:.{digits}f}"


def write_table(path, results, cells):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["case", "corner", "netlists", "edits", "widths_um",
                        *(f"{cell.name}_flip_ps" for cell in cells),
                        *(f"{cell.name}_slowest" for cell in cells), "ngspice_s"])
        for result in results:
            rows = [result.figures[f"{cell.name}_flip_ps"] for cell in cells]
            table.writerow([result.case.name, result.corner.name, result.case.netlists, result.case.text,
                            result.widths, *(ps_text(row, 3) for row in rows),
                            *(f"{row['node']} {row['state']} from {row['from']}" for row in rows),
                            f"{result.seconds:.1f}"])


def print_table(results, cells):
    name_width = max([4, *(len(result.case.name) for result in results)])
    print(f"{'case':<{name_width}}  {'corner':<16} " + " ".join(f"{cell.name:>16}" for cell in cells))
    for result in results:
        values = [ps_text(result.figures[f"{cell.name}_flip_ps"], 1) for cell in cells]
        print(f"{result.case.name:<{name_width}}  {result.corner.name:<16} "
              + " ".join(f"{value:>16}" for value in values))

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------


def arguments(argv):
    parser = argparse.ArgumentParser(prog="flip_study.py", description="Flip of the extracted cells with "
                                     "edited device widths and wiring, on the flip bench.")
    parser.add_argument("cases", nargs="*", metavar="NAME=EDIT,...",
                        help=f"edits ROLE*FACTOR or ROLE*FACTOR@GATE+GATE (roles {', '.join(ROLES)}), "
                             "wire*FACTOR, wire*FACTOR@NET+NET, wire*FACTOR@NET:NET, or schematic; "
                             "NAME= alone runs the netlists as they are")
    parser.add_argument("--corners", help=f"corners of signoff/daxel.limits.toml, comma separated "
                                          f"(default {CORNER})")
    parser.add_argument("--preset", choices=sorted(PRESETS),
                        help="the cases and corners of a table of doc/sizing.rst, in place of NAME=EDIT,...")
    parser.add_argument("--table", help="name of the CSV table in build/flip_study (default the preset, or study)")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at once (default {JOBS})")
    options = parser.parse_args(argv)
    if options.preset and (options.cases or options.corners):
        parser.error("--preset takes neither cases nor --corners")
    if not options.preset and not options.cases:
        parser.error("give cases NAME=EDIT,... or --preset")
    if options.jobs < 1:
        parser.error("--jobs must be 1 or more")
    options.table = options.table or options.preset or "study"
    if not re.fullmatch(r"[\w.+-]+", options.table):
        parser.error("--table takes a name of letters, digits and _ . + -")
    return options


def study_plan(options):
    """(case, corners) of every case asked for."""
    known = read_corners()
    if options.preset:
        groups = [(corners, texts) for corners, texts in PRESETS[options.preset]]
    else:
        groups = [([name.strip() for name in (options.corners or CORNER).split(",") if name.strip()], options.cases)]

    plan = []
    for names, texts in groups:
        unknown = [name for name in names if name not in known]
        if unknown or not names:
            raise StudyError(f"unknown corner {', '.join(unknown) or '(none given)'} (corners: {', '.join(known)})")
        corners = [known[name] for name in dict.fromkeys(names)]
        plan += [(parse_case(text), corners) for text in texts]
    names = [case.name for case, _ in plan]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise StudyError(f"case {', '.join(twice)} is given twice")
    return plan


def study(options):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not Path(pdk_root, KIT).is_dir():
        raise StudyError(f"PDK_ROOT must point to the folder that holds {KIT}")
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on the PATH")
    plan = study_plan(options)
    cells = tuple(cell for cell in swing.CELLS if cell.name in STUDY_CELLS)

    # A failed command must leave no table behind that looks current.
    table = OUT / f"{options.table}.csv"
    table.unlink(missing_ok=True)
    jobs = prepare(plan, options.table, pdk_root)

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        running = [pool.submit(simulate, job, pdk_root, cells) for job in jobs]
        for done in as_completed(running):
            result = done.result()
            state = "failed" if result.problem else "done"
            print(f"{result.case.name} at {result.corner.name}: {state} in {result.seconds:.0f} s", flush=True)
    results = [run.result() for run in running]
    wall = time.monotonic() - start

    failed = [result for result in results if result.problem]
    if failed:
        for result in failed:
            print(f"flip_study.py: {result.case.name} at {result.corner.name}: {result.problem}", file=sys.stderr)
        raise StudyError(f"{len(failed)} of {len(results)} runs failed, no table written")

    write_table(table, results, cells)
    print()
    print_table(results, cells)
    print()
    total = sum(result.seconds for result in results)
    print(f"{len(results)} ngspice runs, {total:.0f} s of ngspice time, {wall:.0f} s wall, table {shown(table)}")
    return results


def main(argv=None):
    try:
        study(arguments(argv))
    except swing.BenchError as problem:
        print(f"flip_study.py: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
