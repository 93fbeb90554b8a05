import argparse
import json
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# kit power pins onto the block's two rails
POWER = {"VGND": "vss", "VNB": "vss", "VPWR": "vddl", "VPB": "vddl"}
RAILS = ("vddl", "vss")
CONSTANT = {"0": "vss", "1": "vddl"}
# ngspice's ground names
RESERVED = set(RAILS) | {"0", "gnd"}
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*\Z")


class NetlistError(Exception):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    nets: list  # in the subcircuit's pin order
    pins: dict  # signal pin -> bit (int, or "0"/"1")
    directions: dict


@dataclass
class Netlist:
    name: str
    ports: list  # (spice name, direction, bit, verilog reference)
    instances: list
    shorts: list  # (port, other net): one node under two names
    spice: dict  # bit -> spice net name
    verilog: dict  # bit -> verilog reference
    declarations: list = field(default_factory=list)  # (verilog name, width, left, right)
    aliases: list = field(default_factory=list)  # (verilog reference, bit)
    hidden: list = field(default_factory=list)  # bits with made-up names
    cells: dict = field(default_factory=dict)  # kit cell -> its definition, for the copies


@dataclass
class Cell:
    pins: list
    body: list  # device lines, continuations joined


def read_library(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the cell library {path}: {error.strerror}")
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) >= 2:
            pins = []
            for word in words[2:]:
                if word.lower() == "params:" or "=" in word:
                    break
                pins.append(word)
            current = cells[words[1]] = Cell(pins, [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            current.body.append(" ".join(words))
    if not cells:
        raise NetlistError(f"no .subckt in the cell library {path}")
    return cells


def read_pin_orders(path):
    return {name: cell.pins for name, cell in read_library(path).items()}


# KIT CELL COPIES WITH JUNCTIONS
# The kit's cell netlists give no junction areas, and ngspice then takes them as zero. The
# netlist uses copies of the cells under names of its own (a subckt defined twice keeps its
# first definition in ngspice, and the benches include the kit's library too).
KIT_PREFIX = "sky130_fd_sc_hd__"
COPY_PREFIX = "seq_sc_hd__"
MOSFETS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt",
           "sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__special_pfet_01v8_hvt"}
JUNCTIONS = ("ad", "as", "pd", "ps")
EXTENSION = 0.29  # um of diffusion beyond the gate on each side of a finger
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*\Z")


def spice_number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def junctions(width, fingers):
    # The kit's formula, from its xschem MOSFET symbols (libs.tech/xschem/sky130_fd_pr), with W
    # and the results in the units of its .option scale=1u (um, um^2). Of nf fingers' nf + 1
    # diffusion strips, the drain takes int((nf+1)/2) and the source int((nf+2)/2):
    #   ad = int((nf+1)/2) * W/nf * 0.29    pd = 2 * int((nf+1)/2) * (W/nf + 0.29)
    #   as = int((nf+2)/2) * W/nf * 0.29    ps = 2 * int((nf+2)/2) * (W/nf + 0.29)
    finger = width / fingers
    drain, source = (fingers + 1) // 2, (fingers + 2) // 2
    return {"ad": drain * finger * EXTENSION, "as": source * finger * EXTENSION,
            "pd": 2 * drain * (finger + EXTENSION), "ps": 2 * source * (finger + EXTENSION)}


def copy_name(cell):
    if not cell.startswith(KIT_PREFIX):
        raise NetlistError(f"cell {cell} is not a {KIT_PREFIX} cell")
    return COPY_PREFIX + cell[len(KIT_PREFIX):]


def device_with_junctions(line, cell):
    words = line.split()
    if words[0][0].lower() != "x" or len(words) < 6:
        raise NetlistError(f"{cell}: '{line}' is not a four-terminal device")
    model = words[5]
    if model not in MOSFETS:
        raise NetlistError(f"{cell}: device {words[0]} ({model}) has no junction formula")
    params = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or not value:
            raise NetlistError(f"{cell}: device {words[0]} has a garbled parameter '{word}'")
        params[key.lower()] = value
    if "w" not in params:
        raise NetlistError(f"{cell}: device {words[0]} has no width")
    fingers = spice_number(params.get("nf", "1"))
    if fingers < 1 or fingers != int(fingers):
        raise NetlistError(f"{cell}: device {words[0]} has nf = {params['nf']}")
    # the kit writes W scaled (w=420000u is 0.42 um)
    areas = junctions(spice_number(params["w"]), int(fingers))
    added = [f"{key}={areas[key]:.6g}" for key in JUNCTIONS if key not in params]
    return " ".join(words + added)


def cell_copy(cell, definition):
    lines = [" ".join([".subckt", copy_name(cell)] + definition.pins)]
    for line in definition.body:
        lines.append(device_with_junctions(line, cell))
    lines.append(".ends")
    return lines


def flag(value):
    # yosys writes attributes as binary strings
    try:
        return int(str(value), 2) != 0
    except ValueError:
        return bool(value)


def load_module(path, top=None):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not valid JSON: {error}")
    modules = data.get("modules") if isinstance(data, dict) else None
    if not isinstance(modules, dict) or not modules:
        raise NetlistError(f"{path} has no Yosys modules")
    if top is None:
        tops = [n for n, m in modules.items() if flag(m.get("attributes", {}).get("top", 0))]
        if len(tops) != 1:
            raise NetlistError(f"{path}: {len(tops)} top modules, name one with --top")
        top = tops[0]
    module = modules.get(top)
    if not isinstance(module, dict):
        raise NetlistError(f"{path} has no module {top}")
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"{path}: module {top} has no '{key}' table")
    return top, module, modules


def safe(name):
    # ngspice folds case and splits on odd characters
    text = re.sub(r"[^a-z0-9_]", "_", name.lower()).strip("_") or "net"
    return "n" + text if text[0].isdigit() else text


def unique(name, taken):
    candidate, count = name, 1
    while candidate in taken:
        candidate = f"{name}_{count}"
        count += 1
    taken.add(candidate)
    return candidate


def verilog_name(name):
    return name if IDENTIFIER.match(name) else f"\\{name} "


def bit_labels(name, info):
    # (spice label, verilog reference) of each bit of a port or net
    bits = info["bits"]
    if len(bits) == 1:
        return [(name, verilog_name(name))]
    offset = int(info.get("offset", 0))
    upto = flag(info.get("upto", 0))
    labels = []
    for position in range(len(bits)):
        index = offset + (len(bits) - 1 - position if upto else position)
        labels.append((f"{name}_{index}", f"{verilog_name(name)}[{index}]"))
    return labels


def check_bits(what, bits):
    if not isinstance(bits, list) or not bits:
        raise NetlistError(f"{what} has no bits")
    for bit in bits:
        if not (isinstance(bit, int) or bit in ("0", "1", "x", "z")):
            raise NetlistError(f"{what} has a garbled bit {bit!r}")


def build(name, module, modules, pin_orders):
    taken = set(RESERVED)
    spice, verilog = {}, {}
    ports, shorts = [], []
    drivers, loads = {}, {}

    for port, info in module["ports"].items():
        check_bits(f"port {port}", info.get("bits"))
        direction = info.get("direction")
        if direction not in ("input", "output", "inout"):
            raise NetlistError(f"port {port} has no direction")
        for bit, (label, reference) in zip(info["bits"], bit_labels(port, info)):
            net = safe(label)
            if net in taken:
                raise NetlistError(f"port {port} clashes with net {net}")
            taken.add(net)
            ports.append((net, direction, bit, reference))
            if bit in CONSTANT:
                shorts.append((net, CONSTANT[bit]))
                continue
            if isinstance(bit, str):
                raise NetlistError(f"port {port} is undriven ('{bit}')")
            if bit in spice:
                shorts.append((net, spice[bit]))
                continue
            spice[bit], verilog[bit] = net, reference
            if direction != "output":
                drivers[bit] = f"input port {port}"
            else:
                loads.setdefault(bit, []).append(f"output port {port}")

    declarations, aliases = [], []
    public = sorted(n for n, i in module["netnames"].items() if not flag(i.get("hide_name", 0)))
    for net in public:
        info = module["netnames"][net]
        check_bits(f"net {net}", info.get("bits"))
        if net not in module["ports"]:
            low = int(info.get("offset", 0))
            high = low + len(info["bits"]) - 1
            left, right = (low, high) if flag(info.get("upto", 0)) else (high, low)
            declarations.append((verilog_name(net), len(info["bits"]), left, right))
        for bit, (label, reference) in zip(info["bits"], bit_labels(net, info)):
            if not isinstance(bit, int):
                continue
            if bit not in spice:
                spice[bit], verilog[bit] = unique(safe(label), taken), reference
            elif net not in module["ports"]:
                aliases.append((reference, bit))

    # made-up names stay clear of the Verilog names too
    taken |= set(public) | set(module["ports"])
    hidden = []

    def net_of(bit):
        if bit not in spice:
            spice[bit] = verilog[bit] = unique(f"net{bit}", taken)
            hidden.append(bit)
        return spice[bit]

    instances, names = [], set(RESERVED)
    for cell_name, cell in module["cells"].items():
        if not isinstance(cell, dict) or not isinstance(cell.get("connections"), dict):
            raise NetlistError(f"cell {cell_name} has no connections")
        kind = cell.get("type", "")
        where = f"{cell_name} ({kind})"
        if kind.startswith("$"):
            raise NetlistError(f"cell {where} is an unmapped Yosys cell")
        if kind not in pin_orders:
            raise NetlistError(f"unknown cell {kind} (instance {cell_name}): not in the cell library")
        order = pin_orders[kind]
        connections = cell["connections"]
        directions = cell.get("port_directions") or {
            p: i.get("direction") for p, i in modules.get(kind, {}).get("ports", {}).items()}
        for pin in connections:
            if pin not in order:
                raise NetlistError(f"port {pin} of {where} has no pin order in the cell library")
        pins = {}
        for pin in order:
            if pin in POWER:
                continue
            if pin not in connections:
                if directions.get(pin) == "output":
                    pins[pin] = None  # left open
                    continue
                raise NetlistError(f"pin {pin} of {where} is not connected")
            bits = connections[pin]
            check_bits(f"pin {pin} of {where}", bits)
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of {where} has {len(bits)} bits")
            bit, direction = bits[0], directions.get(pin)
            if direction == "output":
                if not isinstance(bit, int):
                    raise NetlistError(f"output pin {pin} of {where} drives a constant")
                if bit in drivers:
                    raise NetlistError(f"net {net_of(bit)} has two drivers: {drivers[bit]} and {where}")
                drivers[bit] = where
            elif direction == "input":
                if bit in ("x", "z"):
                    raise NetlistError(f"input pin {pin} of {where} is undriven ('{bit}')")
                if isinstance(bit, int):
                    loads.setdefault(bit, []).append(where)
            else:
                raise NetlistError(f"pin {pin} of {where} is neither input nor output")
            pins[pin] = bit

        # named after the cell if it has a name, else after the net it drives
        outputs = [b for p, b in pins.items() if directions.get(p) == "output" and b is not None]
        if not flag(cell.get("hide_name", 0)):
            stem = safe(cell_name)
        elif outputs:
            stem = net_of(outputs[0])
        else:
            stem = "cell"
        instance = unique("x" + stem, names)
        nets = []
        for pin in order:
            if pin in POWER:
                nets.append(POWER[pin])
            elif pins[pin] is None:
                nets.append(unique(f"{instance}_{safe(pin)}", taken))
            elif isinstance(pins[pin], str):
                nets.append(CONSTANT[pins[pin]])
            else:
                nets.append(net_of(pins[pin]))
        instances.append(Instance(instance, kind, nets, pins, directions))

    for bit, readers in loads.items():
        if bit not in drivers:
            raise NetlistError(f"net {net_of(bit)} is read by {readers[0]} but has no driver")
    return Netlist(name, ports, instances, shorts, spice, verilog, declarations, aliases, hidden)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def spice_text(netlist, source):
    lines = [
        f"* generated by scripts/netlist_seq.py from {shown(source)}; edit the RTL, not this file",
        f"* the kit's cells as {COPY_PREFIX}* copies, with junction areas by the kit's formula",
        ".subckt " + " ".join([netlist.name] + [p[0] for p in netlist.ports] + list(RAILS)),
    ]
    for instance in netlist.instances:
        lines.append(" ".join([instance.name] + instance.nets + [copy_name(instance.cell)]))
    for port, net in netlist.shorts:
        lines.append(f"* {port} is the same node as {net}")
        lines.append(f"vshort_{port} {port} {net} 0")
    lines.append(".ends")
    for cell in sorted(netlist.cells):
        lines.append("")
        lines.extend(cell_copy(cell, netlist.cells[cell]))
    return "\n".join(lines) + "\n"


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_name(path.name + ".part")
    scratch.write_text(text)
    os.replace(scratch, path)


def default_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set and no --library given")
    return Path(root) / KIT_SPICE


def load(json_path, library=None, top=None):
    cells = read_library(library or default_library())
    name, module, modules = load_module(json_path, top)
    netlist = build(name, module, modules, {n: c.pins for n, c in cells.items()})
    netlist.cells = {i.cell: cells[i.cell] for i in netlist.instances}
    return netlist


def main(argv=None):
    parser = argparse.ArgumentParser(description="Yosys JSON to a SPICE subcircuit of kit cells")
    parser.add_argument("json", help="Yosys JSON netlist")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--library", help="kit cell SPICE (default: from PDK_ROOT)")
    parser.add_argument("--top", help="module to write (default: the top attribute)")
    args = parser.parse_args(argv)
    try:
        netlist = load(args.json, args.library, args.top)
        write(args.output, spice_text(netlist, args.json))
    except NetlistError as error:
        print(f"netlist_seq: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
