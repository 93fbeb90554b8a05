"""The switch's devices and capacitors as the simulated netlist holds them."""

import re

SWITCH_DEVICE = "sky130_fd_pr__nfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"
LEAST_SWITCH_WIDTH = 100.0   # um: the shifters' devices are a few um


class NetlistError(Exception):
    pass


def subcircuits(text):
    """{name: (ports, [instance lines])}, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    result = {}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            current = words[1]
            if current not in result:
                result[current] = (ports, [])
            else:
                current = None   # a repeated definition: ngspice keeps the first
        elif keyword == ".ends":
            current = None
        elif current and not keyword.startswith("."):
            result[current][1].append(line)
    return result


def instance(line):
    """(name, nodes, model, {parameter: text}) of an X line."""
    words = line.split()
    positional = [w for w in words[1:] if "=" not in w]
    parameters = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
    return words[0], positional[:-1], positional[-1], parameters


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)", text)
    if not match:
        raise NetlistError(f"not a plain number: {text}")
    return float(text)


def switch_devices(cell):
    """Switch devices of a cell: (name, drain, gate, source, body, geometry text, width in um)."""
    found = []
    for line in cell[1]:
        name, nodes, model, parameters = instance(line)
        if model != SWITCH_DEVICE or number(parameters.get("w", "0")) < LEAST_SWITCH_WIDTH:
            continue
        geometry = " ".join(f"{k}={v}" for k, v in parameters.items() if k not in ("mult", "m"))
        if parameters.get("m", "1") != "1" or parameters.get("mult", "1") != "1":
            raise NetlistError(f"{name}: a multiplied switch device is not modelled")
        found.append((name, *nodes, geometry, number(parameters["w"])))
    return found


def capacitors(cell):
    """MIM capacitors of a cell: (name, node, node, geometry text, count)."""
    found = []
    for line in cell[1]:
        name, nodes, model, parameters = instance(line)
        if model != MIM:
            continue
        count = int(number(parameters.get("m", "1")))
        geometry = f"w={parameters['w']} l={parameters['l']}"
        found.append((name, nodes[0], nodes[1], geometry, count))
    return found


def plain_capacitors(cell):
    """C lines of a cell: (name, node, node, farads)."""
    found = []
    for line in cell[1]:
        words = line.split()
        if not words[0].lower().startswith("c"):
            continue
        positional = [w for w in words[1:] if "=" not in w]
        parameters = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
        if len(positional) != 3:
            raise NetlistError(f"unread capacitor line: {line}")
        count = int(number(parameters.get("m", "1")))
        found.append((words[0], positional[0], positional[1], spice_number(positional[2]) * count))
    return found


def chain(devices, top, bottom):
    """The devices between top and bottom in order, each as (device, upper node, lower node)."""
    remaining = list(devices)
    ordered = []
    node = top
    while node != bottom:
        step = [d for d in remaining if node in (d[1], d[3])]
        if len(step) != 1:
            raise NetlistError(f"no single device continues the stack at {node}")
        device = step[0]
        remaining.remove(device)
        lower = device[3] if device[1] == node else device[1]
        ordered.append((device, node, lower))
        node = lower
    if remaining:
        raise NetlistError(f"devices off the stack from {top} to {bottom}: "
                           + ", ".join(d[0] for d in remaining))
    return ordered


def wire_capacitors(text, subcircuit, nodes):
    """Plain C lines on the named nodes of one subcircuit of a hand-written file (farads)."""
    cell = subcircuits(text).get(subcircuit)
    if cell is None:
        raise NetlistError(f"no subckt {subcircuit}")
    total = {node: 0.0 for node in nodes}
    for line in cell[1]:
        words = line.split()
        if not words[0].lower().startswith("c") or len(words) < 4:
            continue
        a, b, value = words[1], words[2], words[3]
        if b.lower() != "vss" or a not in total:
            continue
        total[a] += spice_number(value)
    return total


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise NetlistError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)
