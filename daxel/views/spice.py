# ------------------------------------------------------------------------------
# spice.py : SPICE subcircuit from a mapped Verilog netlist
# ------------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")


class NetlistError(Exception):
    pass

# ------------------------------------------------------------------------------
# Port order of the cells
# ------------------------------------------------------------------------------


def subckt_ports(path):
    """{cell: [port, ...]} from the .subckt lines of a SPICE or CDL file."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    ports = {}
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    if not ports:
        raise NetlistError(f"{path} holds no .subckt")
    return ports

# ------------------------------------------------------------------------------
# Verilog
# ------------------------------------------------------------------------------
MODULE   = re.compile(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", re.S)
DECLARE  = re.compile(r"\b(input|output|wire)\s+(?:\[(\d+):(\d+)\]\s*)?(\w+)\s*;")
INSTANCE = re.compile(r"\b(\w+)\s+(\\?\S+)\s*\(((?:\s*\.\w+\s*\([^()]*\)\s*,?)*)\s*\)\s*;")
PIN      = re.compile(r"\.(\w+)\s*\(([^()]*)\)")
PINS     = re.compile(r"\s*\.\w+\s*\([^()]*\)(\s*,\s*\.\w+\s*\([^()]*\))*\s*")
BIT      = re.compile(r"^(\w+)\s*\[(\d+)\]$")
KEYWORDS = {"input", "output", "wire", "assign", "module", "endmodule"}


def net_name(text, widths):
    text = text.strip()
    if text in ("1'h0", "1'b0"):
        return "VSS"
    if text in ("1'h1", "1'b1"):
        return "VDD"
    bit = BIT.match(text)
    if bit:
        name, index = bit[1], int(bit[2])
        if name not in widths or not 0 <= index < widths[name]:
            raise NetlistError(f"{text} is not a declared bit")
        return f"{name}{index}"
    if not re.fullmatch(r"\w+", text):
        raise NetlistError(f"cannot read the net '{text}'")
    if widths.get(text, 1) != 1:
        raise NetlistError(f"the bus {text} is connected whole")
    return text


def read_module(text):
    """(name, ports in bit order, [(cell, instance, {pin: net})]) of the only module."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    modules = MODULE.findall(text)
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    name, header, body = modules[0]
    if re.search(r"\bassign\b", body):
        raise NetlistError(f"{name} has an assign; only mapped cells are converted")

    widths, directions, buses = {}, {}, set()
    for kind, high, low, signal in DECLARE.findall(body):
        if high and int(low) != 0:
            raise NetlistError(f"{signal} does not start at bit 0")
        widths[signal] = int(high) + 1 if high else 1
        if high:
            buses.add(signal)
        if kind != "wire":
            directions[signal] = kind
    ports = []
    for signal in (word.strip() for word in header.split(",")):
        if signal not in directions:
            raise NetlistError(f"port {signal} has no direction")
        ports += [f"{signal}{bit}" for bit in range(widths[signal])] if signal in buses else [signal]

    instances = []
    rest = DECLARE.sub("", body)
    for cell, instance, pins in INSTANCE.findall(rest):
        if cell in KEYWORDS:
            continue
        if not PINS.fullmatch(pins):
            raise NetlistError(f"cannot read the pins of {instance}")
        found = PIN.findall(pins)
        names = [pin for pin, _ in found]
        if len(set(names)) != len(names):
            raise NetlistError(f"{instance} connects a pin twice")
        instances.append((cell, instance.lstrip("\\"), {pin: net_name(net, widths) for pin, net in found}))
    leftover = INSTANCE.sub("", rest).strip()
    if leftover:
        raise NetlistError(f"cannot read '{leftover[:60]}'")
    if not instances:
        raise NetlistError(f"{name} has no cell instance")
    return name, ports, instances

# ------------------------------------------------------------------------------
# SPICE
# ------------------------------------------------------------------------------


def subckt(name, ports, instances, cell_ports, header):
    lines = [header, f".subckt {name} {' '.join(ports + [supply.lower() for supply in SUPPLIES])}"]
    for cell, instance, pins in instances:
        if cell not in cell_ports:
            raise NetlistError(f"no .subckt for the cell {cell} of {instance}")
        order = cell_ports[cell]
        signals = [port for port in order if port not in SUPPLIES]
        if set(pins) != set(signals):
            raise NetlistError(f"{instance} ({cell}) connects {sorted(pins)}, the cell has {sorted(signals)}")
        nets = [pins[port] if port in pins else port.lower() for port in order]
        nets = [net.lower() if net in SUPPLIES else net for net in nets]
        lines.append(f"x{instance.strip('_')} {' '.join(nets)} {cell}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def convert(verilog, cells, generator):
    verilog = Path(verilog)
    if not verilog.is_file():
        raise NetlistError(f"{verilog} is missing")
    name, ports, instances = read_module(verilog.read_text(errors="replace"))
    header = f"* Generated by {generator} from {verilog.name}; do not edit."
    return subckt(name, ports, instances, subckt_ports(cells), header)

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m daxel.views.spice")
    parser.add_argument("verilog", help="mapped netlist of one module")
    parser.add_argument("--cells", required=True, help="SPICE or CDL file with the cells' .subckt lines")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(argv)
    try:
        text = convert(options.verilog, options.cells, "python3 -m daxel.views.spice")
    except NetlistError as problem:
        print(f"spice: {problem}", file=sys.stderr)
        return 1
    Path(options.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
