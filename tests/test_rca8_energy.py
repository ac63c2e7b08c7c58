# ------------------------------------------------------------------------------
# test_rca8_energy.py : post script and cross-checks of the rca8_energy bench
# ------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rca8_energy"
DECK  = ROOT / "benches" / "rca8_energy.sp"
sys.path.insert(0, str(ROOT / "benches"))

import rca8_energy   # noqa: E402
import rca8_vectors  # noqa: E402
import swing         # noqa: E402
from swing import BenchError  # noqa: E402

VDD = 1.2

# energies of the case log at 1.2 V, in fJ
CASE = {"rca8_fa": 270.0, "rca8_hx": 459.0, "kit_rca8_abc": 231.0, "kit_rca8_mux": 255.0}

# ------------------------------------------------------------------------------
# Case files
# ------------------------------------------------------------------------------


def ideal_sums(vectors, vdd=VDD):
    """Waves of the deck's inputs and sums at each read time, each level on its rail."""
    columns = rca8_energy.INPUTS + [column for adder in rca8_energy.ADDERS for column in adder.outputs()]
    rows = []
    for index, (a, b, ci) in enumerate(vectors):
        bits = [(a >> bit) & 1 for bit in range(8)] + [(b >> bit) & 1 for bit in range(8)] + [ci]
        for adder in rca8_energy.ADDERS:
            total = adder.total(a, b, ci)
            bits += [(total >> position) & 1 for position in range(9)]
        moment = rca8_energy.read_time(index)
        rows.append([moment - 1e-9] + [bit * vdd for bit in bits])
        rows.append([moment + 0.05e-9] + [bit * vdd for bit in bits])
    rows.append([rca8_energy.END_NS * 1e-9] + rows[-1][1:])
    return ["time"] + columns, rows


class Case:
    def __init__(self, folder, log="run.txt", cells="cells.spice"):
        self.folder = folder
        shutil.copy(CASES / log, folder / rca8_energy.LOG)
        shutil.copy(CASES / cells, folder / rca8_energy.CELLS)
        self.header, self.rows = ideal_sums(rca8_vectors.read_vectors())
        self.write()

    def write(self):
        lines = [" ".join(self.header)] + [" ".join(f"{value:.9g}" for value in row) for row in self.rows]
        (self.folder / rca8_energy.SUMS).write_text("\n".join(lines) + "\n")
        return self

    def set_level(self, column, index, level):
        """The level of one column around the read of vector index."""
        for row in self.rows[2 * index:2 * index + 2]:
            row[self.header.index(column)] = level
        return self.write()

    def set_charge(self, supply, value):
        path = self.folder / rca8_energy.LOG
        text, count = re.subn(rf"(?m)^charge_{supply} = .*$", f"charge_{supply} = {value}", path.read_text())
        assert count == 1, supply
        path.write_text(text)
        return self

    def evaluate(self, vectors=rca8_vectors.VECTORS):
        return rca8_energy.evaluate(self.folder, VDD, vectors)


@pytest.fixture
def case(tmp_path):
    return Case(tmp_path)


def charge_for(femtojoules, driver, empty=1.5):
    """The adder's charge in pC that gives an energy, with its drivers' and the empty bank's charge."""
    return femtojoules / 1000 * rca8_energy.VECTORS / VDD - driver + empty

# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------


def test_case_energies(case):
    result = case.evaluate()
    assert result.femtojoules == pytest.approx(CASE)
    assert result.lower == "kit_rca8_abc"
    assert result.ratio == pytest.approx(270.0 / 231.0)
    assert result.ratio_hx == pytest.approx(459.0 / 231.0)


@pytest.mark.parametrize("abc, mux, lower", [(231.0, 255.0, "kit_rca8_abc"), (262.0, 219.0, "kit_rca8_mux")])
def test_lower_kit_adder_sets_the_ratio(case, abc, mux, lower):
    case.set_charge("abc", charge_for(abc, 3.0)).set_charge("mux", charge_for(mux, 2.8))
    result = case.evaluate()
    assert result.lower == lower
    assert result.ratio == pytest.approx(270.0 / min(abc, mux))
    assert result.ratio_hx == pytest.approx(459.0 / min(abc, mux))


def test_ratio_past_one_is_reported(case, monkeypatch, capsys):
    case.set_charge("fa", charge_for(231.0 * 1.001, 2.4))
    monkeypatch.setenv("SIGNOFF_DIR", str(case.folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert rca8_energy.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert "energy_ratio = 1.00100" in lines
    assert "energy_fj_rca8_fa = 231.231" in lines
    assert "lower kit adder: kit_rca8_abc" in lines


def test_command_prints_every_figure(case):
    environment = dict(os.environ, SIGNOFF_DIR=str(case.folder), SIGNOFF_VDD=str(VDD))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "rca8_energy.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [
        "energy_fj_rca8_fa = 270.000", "energy_fj_rca8_hx = 459.000", "energy_fj_kit_rca8_abc = 231.000",
        "energy_fj_kit_rca8_mux = 255.000", "energy_ratio = 1.16883", "energy_ratio_hx = 1.98701",
        "lower kit adder: kit_rca8_abc"]


@pytest.mark.parametrize("supply, value", [("abc", 1.5 - 3.0), ("mux", 1.5 - 2.8 - 0.01), ("fa", "nan"),
                                           ("drv_none", "inf")])
def test_energy_that_no_run_gives_fails(case, supply, value):
    case.set_charge(supply, value)
    with pytest.raises(BenchError, match="charge_|which no run gives"):
        case.evaluate()

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("column, index", [("fa_s3", 16), ("abc_co", 39), ("mux_s0", 0), ("hx_s7", 25)])
def test_wrong_sum_fails(case, column, index):
    level = case.rows[2 * index][case.header.index(column)]
    case.set_level(column, index, VDD - level)
    adder = next(adder.name for adder in rca8_energy.ADDERS if column in adder.outputs())
    with pytest.raises(BenchError, match=rf"{adder} {column.split('_')[1]} is .* in vector {index + 1} "):
        case.evaluate()


@pytest.mark.parametrize("offset, passes", [(0.119, True), (0.121, False)])
def test_output_must_sit_near_its_rail(case, offset, passes):
    index = 5
    level = case.rows[2 * index][case.header.index("fa_co")]
    case.set_level("fa_co", index, abs(level - offset))
    if passes:
        case.evaluate()
    else:
        with pytest.raises(BenchError, match="rca8_fa co is"):
            case.evaluate()


def test_half_adder_chain_ignores_the_carry_in():
    vectors = rca8_vectors.read_vectors()
    index = next(number for number, (a, b, ci) in enumerate(vectors) if ci)
    hx = next(adder for adder in rca8_energy.ADDERS if adder.name == "rca8_hx")
    a, b, ci = vectors[index]
    assert hx.total(a, b, ci) == a + b


def test_stimulus_other_than_the_vectors_fails(case):
    case.set_level("in_b2", 7, VDD - case.rows[14][case.header.index("in_b2")])
    with pytest.raises(BenchError, match="in_b2 does not hold .* vector 8 .* not that of the vector file"):
        case.evaluate()


def test_missing_sums_fail(case):
    (case.folder / rca8_energy.SUMS).unlink()
    with pytest.raises(BenchError, match="sums.txt is missing"):
        case.evaluate()


def test_short_run_fails(case):
    case.rows = case.rows[:-3]
    case.write()
    with pytest.raises(BenchError, match="before 164 ns"):
        case.evaluate()

# ------------------------------------------------------------------------------
# Vector file
# ------------------------------------------------------------------------------


def test_missing_vector_file_fails(case, tmp_path):
    with pytest.raises(BenchError, match="missing"):
        case.evaluate(tmp_path / "absent.txt")


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:5] + ["22 91 2"] + lines[6:], "expected 'a b ci'"),
    (lambda lines: lines[:5] + ["2291 1"] + lines[6:], "expected 'a b ci'"),
    (lambda lines: lines[:-1], "holds 39 vectors"),
    (lambda lines: lines[:3], "holds no vector"),
])
def test_garbled_vector_file_fails(case, tmp_path, damage, message):
    path = tmp_path / "vectors.txt"
    path.write_text("\n".join(damage(rca8_vectors.VECTORS.read_text().splitlines())) + "\n")
    with pytest.raises(BenchError, match=message):
        case.evaluate(path)

# ------------------------------------------------------------------------------
# Log and netlist
# ------------------------------------------------------------------------------


def test_missing_log_fails(case):
    (case.folder / rca8_energy.LOG).unlink()
    with pytest.raises(BenchError, match="run.log is missing"):
        case.evaluate()


@pytest.mark.parametrize("log, message", [
    ("run_garbled.txt", "charge_mux is '7.2000000000e\\+0.0', not a number"),
    ("run_cut.txt", "holds no charge_drv_mux"),
    ("run_error.txt", "ngspice reported 'Error: no such vector fa_s9'"),
    ("run_timestep.txt", "timestep too small"),
    ("run_aborted.txt", "the run was aborted"),
])
def test_broken_log_fails(tmp_path, log, message):
    with pytest.raises(BenchError, match=message):
        Case(tmp_path, log=log).evaluate()


def test_unextracted_cell_fails(tmp_path):
    with pytest.raises(BenchError, match="tcell_buf is not headed"):
        Case(tmp_path, cells="cells_schematic.spice").evaluate()


def test_missing_cells_fail(case):
    (case.folder / rca8_energy.CELLS).unlink()
    with pytest.raises(BenchError, match="cells.spice is missing"):
        case.evaluate()


def test_command_exits_non_zero(tmp_path):
    Case(tmp_path, log="run_timestep.txt")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "rca8_energy.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "timestep too small" in done.stderr

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------


def test_deck_matches_the_post_script():
    deck = re.sub(r"\n\+", " ", DECK.read_text())
    assert f".tran 100p {rca8_energy.END_NS:g}n 0 {{max_step}}" in deck
    assert f"at={rca8_energy.START_NS:g}n" in deck and f"at={rca8_energy.STOP_NS:g}n" in deck
    assert f"wrdata {rca8_energy.SUMS} all" in deck
    loop = re.search(r"(?m)^foreach supply (.*)$", deck)[1].split()
    assert loop == rca8_energy.supplies()
    for adder in rca8_energy.ADDERS:
        assert re.search(rf"(?m)^x{adder.prefix} .* add_{adder.prefix} 0 {adder.name}$", deck), adder.name
    assert len(rca8_vectors.read_vectors()) == rca8_energy.VECTORS
    assert rca8_energy.STOP_NS - rca8_energy.START_NS == rca8_energy.VECTORS * rca8_vectors.PERIOD

# ------------------------------------------------------------------------------
# Second method: rising crossings of every net of rca8_fa
# ------------------------------------------------------------------------------
CORNER    = "typ_1p20V_25C"
PDK_ROOT  = Path(os.environ.get("PDK_ROOT", "/nonexistent"))
MODELS    = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
DEVICES   = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
SUPPLIES  = {"0", "add_fa", "load"}
NETS      = "nets.txt"
HAND_LOW  = 0.9
HAND_HIGH = 1.6


def corner_settings(name=CORNER):
    limits = tomllib.loads((ROOT / "signoff" / "daxel.limits.toml").read_text())
    return next(entry for entry in limits["corner"] if entry["name"] == name)


def require_tools(*tools):
    for tool in tools:
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so the cross-check cannot run")


def run(argv, cwd=ROOT, log=None, codes=(0,), **environment):
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2", **environment)
    done = subprocess.run(argv, cwd=cwd, env=environment, capture_output=True, text=True)
    if log:
        Path(log).write_text(done.stdout + done.stderr)
    assert done.returncode in codes, \
        f"{' '.join(map(str, argv))} exited with {done.returncode}:\n{done.stdout[-3000:]}{done.stderr}"
    return done.stdout


def spice_number(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", word.lower())
    assert match, f"'{word}' is not a SPICE number"
    return float(match[1]) * scale.get(match[2], 1.0)


def subcircuits(text):
    """{name: (ports, [words of each element])} of every .subckt in a netlist."""
    found, current = {}, None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current:
            found[current][1].append(words)
    return found


def flatten(library, words, nets, path, devices, capacitors):
    """Devices and capacitors below one instance, on the full names of their nets."""
    ports, body = library[words[-1]]
    assert len(ports) == len(nets), f"{path}: {len(nets)} nets for {words[-1]}"
    mapping = dict(zip(ports, nets))

    def full(net):
        return mapping.get(net, f"{path}.{net}")

    for element in body:
        plain = [word for word in element if "=" not in word]
        if element[0].startswith("x") and plain[-1] in DEVICES:
            pairs = (word.split("=", 1) for word in element if "=" in word)
            settings = {key: spice_number(value) for key, value in pairs}
            drain, gate, source = (full(net) for net in plain[1:4])
            devices.append((DEVICES[plain[-1]], drain, gate, source, settings))
        elif element[0].startswith("x"):
            flatten(library, plain, [full(net) for net in plain[1:-1]], f"{path}.{plain[0]}", devices, capacitors)
        elif element[0].startswith("c"):
            capacitors.append((full(element[1]), full(element[2]), spice_number(element[3])))
        else:
            raise AssertionError(f"{path}: no rule for the element {element[0]}")


def instance(deck, name):
    line = re.search(rf"(?m)^{name} .*$", deck)
    assert line, f"the run deck has no instance {name}"
    return line[0].lower().split()


def adder_network(run_folder):
    """Devices and capacitors of xfa, and of the load inverters on its outputs."""
    deck = re.sub(r"\n\+", " ", (run_folder / "run.sp").read_text())
    library = subcircuits(deck) | subcircuits((run_folder / "cells.spice").read_text())
    adder, adder_capacitors, loads, load_capacitors = [], [], [], []
    words = instance(deck, "xfa")
    flatten(library, words, words[1:-1], "xfa", adder, adder_capacitors)
    words = instance(deck, "xload_fa")
    flatten(library, words, words[1:-1], "xload_fa", loads, load_capacitors)
    return adder, adder_capacitors, loads, load_capacitors


def mean_geometry(devices):
    """Diffusion area and perimeter of each device type per metre of width, over both sides."""
    geometry = {}
    for kind in DEVICES.values():
        own = [settings for device, *_, settings in devices if device == kind]
        width = sum(2 * settings["w"] for settings in own)
        geometry[kind] = (sum(settings["ad"] + settings["as"] for settings in own) / width,
                          sum(settings["pd"] + settings["ps"] for settings in own) / width)
    return geometry


def model_lines(corner):
    return [f".lib {MODELS}/models/cornerMOSlv.lib mos_{corner['process']}", f".temp {corner['temp']}",
            f".param vdd={corner['vdd']}"]


def integrator():
    """The bench's own charge integrator, taken from its deck."""
    return re.search(r"(?ms)^\.subckt rca8_charge .*?^\.ends rca8_charge$", DECK.read_text())[0]


def ngspice(folder, deck, name):
    (folder / f"{name}.sp").write_text(deck)
    shutil.copy(MODELS / ".spiceinit", folder / ".spiceinit")
    text = run(["ngspice", "-b", f"{name}.sp"], cwd=folder, log=folder / f"{name}.log")
    if re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|aborted", text):
        pytest.fail(f"ngspice failed on {name}.sp:\n{text[-2000:]}")
    return text


def printed(text, name):
    found = re.findall(rf"(?im)^{name}\s*=\s*(\S+)\s*$", text)
    assert len(found) == 1, f"ngspice printed {name} {len(found)} times"
    return float(found[0])


def device_capacitance(folder, corner, geometry):
    """{(type, 'gate' or 'diffusion'): F per metre of width}, as charge over a 0 to VDD ramp at L = 0.13 um."""
    lines = [f"* device capacitance at {CORNER}", *model_lines(corner), integrator(),
             "vdd vdd 0 {vdd}", "vramp ramp 0 pwl(0 0 1n 0 2n {vdd})"]
    rails = {"nmos": "0", "pmos": "vdd"}
    for kind, (area, perimeter) in geometry.items():
        rail = rails[kind]
        size = f"w=1u l=0.13u ad={area * 1e6:.4f}p as={area * 1e6:.4f}p pd={perimeter:.4f}u ps={perimeter:.4f}u"
        lines += [f"xq_{kind}_gate q_{kind}_gate ramp {kind}_gate rca8_charge",
                  f"x{kind}_gate {rail} {kind}_gate {rail} {rail} sg13_lv_{kind} {size}",
                  f"xq_{kind}_diffusion q_{kind}_diffusion ramp {kind}_diffusion rca8_charge",
                  f"x{kind}_diffusion {kind}_diffusion {rail} {rail} {rail} sg13_lv_{kind} {size}"]
    nodes = [f"q_{kind}_{part}" for kind in rails for part in ("gate", "diffusion")]
    lines += [".ic " + " ".join(f"v({node})=0" for node in nodes), ".tran 1p 3n 0 5p", ".control", "run"]
    lines += [f"meas tran {node} find v({node}) at=2.9n" for node in nodes]
    lines += [".endc", ".end"]
    text = ngspice(folder, "\n".join(lines) + "\n", "capacitance")
    # the integrators hold pC, and the devices are 1 um wide
    return {(kind, part): printed(text, f"q_{kind}_{part}") * 1e-12 / corner["vdd"] / 1e-6
            for kind in rails for part in ("gate", "diffusion")}


def net_capacitance(devices, capacitors, per_width, counted):
    farads = dict.fromkeys(counted, 0.0)
    for first, second, value in capacitors:
        for net in {first, second}:
            if net in farads:
                farads[net] += value
    for kind, drain, gate, source, settings in devices:
        width = settings["w"] * settings.get("m", 1.0)
        if gate in farads:
            farads[gate] += per_width[(kind, "gate")] * width
        for net in (drain, source):
            if net in farads:
                farads[net] += per_width[(kind, "diffusion")] * width
    return farads


def rising_crossings(time, wave, level, start, stop):
    count = 0
    for index in range(1, len(time)):
        if start <= time[index] <= stop and wave[index - 1] < level <= wave[index]:
            count += 1
    return count


SIGNOFF_RUN = ROOT / "build" / "signoff" / "daxel" / "spec" / "rca8_energy" / CORNER


def signoff_run(folder=SIGNOFF_RUN):
    """The typical-corner folder of the last sign-off run, and its rca8_fa energy."""
    # make check signs off before pytest, so the bench's own run is read rather than repeated
    run_folder = folder
    post = run_folder / "post.log"
    assert post.is_file(), f"{post} is missing; run make signoff before this test"
    rca8_energy.check_log(run_folder)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", post.read_text()))
    assert "energy_fj_rca8_fa" in figures, f"the post script printed no energy_fj_rca8_fa:\n{post.read_text()}"
    return run_folder, float(figures["energy_fj_rca8_fa"])


def rerun_with_nets(run_folder, spice_folder, folder, nets):
    """The run deck again, with every net of the adder written out in full."""
    folder.mkdir()
    shutil.copy(run_folder / "cells.spice", folder / "cells.spice")
    deck = (run_folder / "run.sp").read_text()
    saves = [".save " + " ".join(f"v({net})" for net in nets[start:start + 8]) for start in range(0, len(nets), 8)]
    deck = deck.replace("\n.control\n", "\n" + "\n".join(saves) + "\n.control\n", 1)
    writes = ["set wr_singlescale", "set wr_vecnames", f"wrdata {NETS} " + " ".join(f"v({net})" for net in nets)]
    deck, count = re.subn(r"(?m)^run$", "run\n" + "\n".join(writes), deck, count=1)
    assert count == 1, "the run deck has no 'run' line"
    (folder / "run.sp").write_text(deck)
    run(["ngspice", "-b", "run.sp"], cwd=folder, log=folder / rca8_energy.LOG, SPICE_USERINIT_DIR=str(spice_folder))
    return folder


def read_nets(path, nets):
    with open(path) as stream:
        header = stream.readline().split()
    columns = [name if name in header else f"v({name})" for name in nets]
    time, waves = swing.read_waves(path, columns, rca8_energy.END_NS)
    return time, {net: waves[column] for net, column in zip(nets, columns)}


def test_crossings_match_the_bench_energy(tmp_path):
    require_tools("signoff", "ngspice")
    corner = corner_settings()
    vdd = corner["vdd"]

    run_folder, bench = signoff_run()
    devices, capacitors, loads, load_capacitors = adder_network(run_folder)
    touched = {net for _, drain, gate, source, _ in devices for net in (drain, gate, source)}
    touched |= {net for first, second, _ in capacitors for net in (first, second)}
    counted = sorted(touched - SUPPLIES)
    inputs = [net for net in counted if re.fullmatch(r"fa_(a\d|b\d|ci)", net)]
    assert len(inputs) == 17 and all(f"fa_s{bit}" in counted for bit in range(8)) and "fa_co" in counted

    per_width = device_capacitance(tmp_path, corner, mean_geometry(devices))
    farads = net_capacitance(devices + loads, capacitors + load_capacitors, per_width, counted)

    folder = rerun_with_nets(run_folder, run_folder.parents[2] / "spice", tmp_path / "nets", counted)
    again = rca8_energy.evaluate(folder, vdd).femtojoules["rca8_fa"]
    assert again == pytest.approx(bench, rel=1e-4), "the rerun with more saves gave another bench energy"
    time, waves = read_nets(folder / NETS, counted)

    start, stop = rca8_energy.START_NS * 1e-9, rca8_energy.STOP_NS * 1e-9
    rises = {net: rising_crossings(time, waves[net], vdd / 2, start, stop) for net in counted}
    joules = {net: rises[net] * farads[net] * vdd ** 2 for net in counted}
    pins = sum(joules[net] for net in inputs) / rca8_energy.VECTORS * 1e15
    nets = sum(joules[net] for net in counted if net not in inputs) / rca8_energy.VECTORS * 1e15
    hand = pins + nets

    summary = ["device capacitance (fF/um): " + ", ".join(f"{kind} {part} {value * 1e9:.3f}"
                                                        for (kind, part), value in per_width.items()),
               f"nets {len(counted)}, rising crossings {sum(rises.values())}, "
               f"capacitance {sum(farads.values()) * 1e15:.1f} fF",
               f"adder nets {nets:.1f} fJ, drivers' pin charge {pins:.1f} fJ, hand sum {hand:.1f} fJ",
               f"bench {bench:.1f} fJ, hand sum over bench {hand / bench:.3f}"]
    print("\n".join(summary))
    assert HAND_LOW <= hand / bench <= HAND_HIGH, "\n".join(summary)

# ------------------------------------------------------------------------------
# Second method: an ideal load
# ------------------------------------------------------------------------------
LOAD_FARADS = 10e-15
LOAD_TOLERANCE = 0.05


def test_inverter_charging_a_capacitor(tmp_path):
    require_tools("signoff", "ngspice")
    corner = corner_settings()
    vdd = corner["vdd"]

    run(["signoff", "extract", "signoff/kitref.toml", "sg13g2_inv_1"])
    netlist = ROOT / "build" / "extracted" / "sg13g2_inv_1.spice"
    assert "extracted by Magic" in netlist.read_text().split("\n", 1)[0]

    # The run holds two copies, one with the capacitor and one without. Their
    # input falls once, so each output rises once.
    lines = [f"* ideal load of sg13g2_inv_1 at {CORNER}", *model_lines(corner), f".include {netlist}", integrator(),
             "vdd vdd 0 {vdd}", "vin in 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)",
             "xq_load q_load vdd supply_load rca8_charge", "xq_open q_open vdd supply_open rca8_charge",
             "xload y_load in supply_load 0 sg13g2_inv_1", "xopen y_open in supply_open 0 sg13g2_inv_1",
             f"cload y_load 0 {LOAD_FARADS}",
             ".ic v(q_load)=0 v(q_open)=0", ".tran 1p 4n 0 5p", ".control", "run",
             "meas tran q_load_start find v(q_load) at=0.5n", "meas tran q_load_end find v(q_load) at=3.9n",
             "meas tran q_open_start find v(q_open) at=0.5n", "meas tran q_open_end find v(q_open) at=3.9n",
             "meas tran y_load_end find v(y_load) at=3.9n", ".endc", ".end"]
    text = ngspice(tmp_path, "\n".join(lines) + "\n", "load")
    assert printed(text, "y_load_end") > 0.99 * vdd, "the loaded output did not rise"

    extra = (printed(text, "q_load_end") - printed(text, "q_load_start")
             - printed(text, "q_open_end") + printed(text, "q_open_start")) * 1e-12
    expected = LOAD_FARADS * vdd ** 2
    print(f"extra energy {extra * vdd * 1e15:.3f} fJ against C x VDD^2 = {expected * 1e15:.3f} fJ")
    assert extra * vdd == pytest.approx(expected, rel=LOAD_TOLERANCE)
