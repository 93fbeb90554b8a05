"""Block simulations that give the model its parameters: each switch device by op, each arm by AC."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import netlist

DEVICE_INNER = "msky130_fd_pr__nfet_g5v0d10v5"
OP_VALUES = ("gds", "vth", "cgs", "cgd", "cds", "cgso", "cgdo", "capbs", "capbd")
Z0 = 50.0


class SimulationError(Exception):
    pass


def signoff_environment():
    """(run folder, header, cell netlist, VDD) of a command bench, from signoff's environment"""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError) as error:
        raise SimulationError("SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD are "
                              f"needed ({error})") from None


def run_ngspice(deck_path):
    """Run one deck in its folder; a non-zero exit or an ngspice error fails."""
    deck_path = Path(deck_path)
    log = deck_path.with_suffix(".log")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                stdout=out, stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if status != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        tail = "\n".join(text.splitlines()[-15:])
        raise SimulationError(f"{deck_path.name} failed (exit {status}), see {log}:\n{tail}")
    return text


def deck_head(title, header, cells):
    return (f"{title}\n.include {header}\n.include {cells}\n"
            "vvddh vddh 0 {vdd}\nvvddl vddl 0 {vlogic}\nvmid mid 0 {vdd/2}\n")


# ONE DEVICE BY OP
# Each switch device alone at its bias in the switch: source and drain at mid, body at
# VSS, gate at VDDH (on) or VSS (off).
BIAS = {"on": "{vdd}", "off": "0"}


def device_op(work, header, cells, devices, capacitors):
    """devices: {key: geometry}; capacitors: {key: geometry}. Returns ({key: {state: values}},
    {key: farads})."""
    lines = [deck_head("Switch devices and capacitors at their bias", header, cells)]
    probes = []
    for key, geometry in devices.items():
        for state, gate in BIAS.items():
            name = f"xd_{key}_{state}"
            lines.append(f"{name} d_{key}_{state} g_{key}_{state} mid 0 "
                         f"{netlist.SWITCH_DEVICE} {geometry}\n"
                         f"vd_{key}_{state} d_{key}_{state} 0 {{vdd/2}}\n"
                         f"vg_{key}_{state} g_{key}_{state} 0 {gate}\n")
            for value in OP_VALUES:
                probes.append((f"{key}.{state}.{value}", f"@m.{name}.{DEVICE_INNER}[{value}]"))
    for key, geometry in capacitors.items():
        lines.append(f"xc_{key} c_{key} 0 {netlist.MIM} {geometry}\nvc_{key} c_{key} 0 0\n")
        probes.append((f"cap.{key}", f"@c.xc_{key}.c1[capacitance]"))
    lines.append(".control\nop\n")
    for k, (label, vector) in enumerate(probes):
        lines.append(f"let p{k} = {vector}\necho \"probe {label} $&p{k}\"\n")
    lines.append(".endc\n.end\n")
    deck = Path(work) / "model_devices.sp"
    deck.write_text("".join(lines))
    text = run_ngspice(deck)
    found = dict(re.findall(r"^probe (\S+) (\S+)$", text, re.MULTILINE))
    values = {}
    for label, _ in probes:
        if label not in found:
            raise SimulationError(f"model_devices.sp printed no {label}")
        try:
            values[label] = float(found[label])
        except ValueError:
            raise SimulationError(f"model_devices.sp: {label} is '{found[label]}'") from None
    result = {}
    for key in devices:
        result[key] = {state: {v: values[f"{key}.{state}.{v}"] for v in OP_VALUES}
                       for state in BIAS}
    caps = {key: values[f"cap.{key}"] for key in capacitors}
    return result, caps


# ONE ARM BY AC
def arm_y(work, header, cells, name, body, ports, f0):
    """Y matrix at f0 of a block between 50 ohm ports held at mid by their DC value."""
    lines = [deck_head(f"Arm {name} by AC", header, cells), body]
    for k, node in enumerate(ports, start=1):
        lines.append(f"vp{k} {node} 0 dc {{vdd/2}} ac {1 if k == 1 else 0} portnum {k} z0 {Z0:g}\n")
    names = " ".join(f"s_{i}_{j}" for i in range(1, len(ports) + 1) for j in range(1, len(ports) + 1))
    lines.append(f".control\nset wr_singlescale\nset wr_vecnames\nop\n"
                 f"sp lin 3 {f0 - 1e6:.6g} {f0 + 1e6:.6g} 0\n"
                 f"wrdata model_{name}.txt {names}\n.endc\n.end\n")
    deck = Path(work) / f"model_{name}.sp"
    deck.write_text("".join(lines))
    run_ngspice(deck)
    return s_to_y(read_s(Path(work) / f"model_{name}.txt", len(ports), f0))


def read_s(path, count, f0):
    """S at f0 from a wrdata file of s_i_j columns (singlescale: frequency, then re, im)."""
    try:
        rows = path.read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"{path}: {error.strerror}") from None
    if len(rows) < 2:
        raise SimulationError(f"{path}: no data")
    data = np.array([[float(x) for x in row.split()] for row in rows[1:]])
    if data.shape[1] != 1 + 2 * count * count:
        raise SimulationError(f"{path}: {data.shape[1]} columns, {1 + 2 * count * count} expected")
    row = data[np.argmin(np.abs(data[:, 0] - f0))]
    if abs(row[0] - f0) > 1e-6 * f0:
        raise SimulationError(f"{path}: no point at {f0:g} Hz")
    pairs = row[1:].reshape(-1, 2)
    return (pairs[:, 0] + 1j * pairs[:, 1]).reshape(count, count)


def s_to_y(s, z0=Z0):
    unit = np.eye(s.shape[0])
    return (unit - s) @ np.linalg.inv(unit + s) / z0


def node_loads(y):
    """Each node's admittance to ground: the current into it with every node at 1 V. No
    element between two of the nodes carries any, so only the paths to ground are left
    (floated gates and bodies, tubs, R_SD, wiring, anything to ground)."""
    return y.sum(axis=1)


# THE WHOLE SWITCH
def whole_switch(work, header, cells, root, f0, transmit, probes=()):
    """S among TX, ANT and RX of the whole switch in one state, as sp_tx and sp_rx hold it,
    and the probed nodes' voltages for a 1 V EMF behind 50 ohm at TX."""
    name = "model_switch_" + ("tx" if transmit else "rx")
    columns = " ".join(f"s_{i}_{j}" for i in (1, 2, 3) for j in (1, 2, 3))
    lines = [
        f"Whole switch, {'transmit' if transmit else 'receive'}, TX ANT RX\n"
        f".include {header}\n.include {cells}\n"
        f".include {root}/ip/mikstak.spice\n.include {root}/benches/include/switch.spice\n"
        f".include {root}/benches/include/held.spice\n.param txen={1 if transmit else 0}\n"
        "vtx tx 0 dc 0 ac 1 portnum 1 z0 50\nvant ant 0 dc 0 ac 0 portnum 2 z0 50\n"
        "vrx rx 0 dc 0 ac 0 portnum 3 z0 50\n"
        ".control\nset wr_singlescale\nset wr_vecnames\nop\n"
        f"source {root}/benches/include/state.ngs\n"
        f"sp lin 3 {f0 - 1e6:.6g} {f0 + 1e6:.6g} 0\n"
        f"wrdata {name}.txt {columns}\n"]
    if probes:
        # the port sources are 1 V behind their z0 in an ac run too
        lines.append(f"ac lin 1 {f0:.6g} {f0:.6g}\n")
        for k, node in enumerate(probes):
            lines.append(f"let re{k} = real(v({node}))\nlet im{k} = imag(v({node}))\n"
                         f"echo \"probe {node} $&re{k} $&im{k}\"\n")
    lines.append(".endc\n.end\n")
    deck = Path(work) / f"{name}.sp"
    deck.write_text("".join(lines))
    output = run_ngspice(deck)
    s = read_s(Path(work) / f"{name}.txt", 3, f0)
    found = {m[0]: complex(float(m[1]), float(m[2]))
             for m in re.findall(r"^probe (\S+) (\S+) (\S+)$", output, re.MULTILINE)}
    missing = [node for node in probes if node not in found]
    if missing:
        raise SimulationError(f"{deck.name} printed no {', '.join(missing)}")
    return s, {node: found[node] for node in probes}
