"""The switch as the model holds it: each device and capacitor in closed form, each node's
physical load from a block run that probes every node, and the tops joined from them."""

import math

import numpy as np

from . import blocks
from . import equations as eq
from . import netlist
from . import topology

V_JUNCTION = 0.3   # V: the most forward bias the specification allows a junction
GROUND = "vss"

PORTS = {
    "tx_series_arm": ["a", "b", "g", "vddh", "vss", "sub1"],
    "tx_shunt_arm": ["top", "ret", "g", "mid", "vddh", "vss", "sub1", "sub2", "sub3"],
    "rx_core": ["a", "b", "rx", "g_series", "g_shunt", "mid", "vddh", "vddl", "vss", "rx_on",
                "tub1", "tub2", "tub_shunt", "body1", "body2", "body_shunt"],
    "dc_block": ["p", "n", "mid", "vss"],
}

# BLOCK RUNS: the block's instance in the deck, and its stacks (top, bottom)
BLOCKS = {
    "tx_series": {"cell": "tx_series_arm", "instance": "xarm",
                  "line": "vg g 0 {gate}\nxarm a b g vddh 0 0 tx_series_arm\n",
                  "stacks": {"tx_series": ("a", "b")}},
    "tx_shunt": {"cell": "tx_shunt_arm", "instance": "xarm",
                 "line": "vg g 0 {gate}\nxarm top ret g mid vddh 0 0 0 0 tx_shunt_arm\n",
                 "stacks": {"tx_shunt": ("top", "ret")}},
    "rx_core": {"cell": "rx_core", "instance": "xcore",
                "line": "vrx_on rx_on 0 {logic}\n"
                        "xcore a b rx g_series g_shunt mid vddh vddl 0 rx_on t1 t2 ts b1 b2 bs "
                        "rx_core\nxtubs t1 t2 ts b1 b2 bs 0 0 0 rx_core_tubs\n",
                "stacks": {"rx_series": ("a", "b"), "rx_shunt": ("b", "ret")},
                "pads": ["rx"]},
    "dc_block": {"cell": "dc_block", "instance": "xblock", "line": "xblock p n mid 0 dc_block\n",
                 "stacks": {}, "pads": ["p", "n"]},
}
# block states: the series device's gate, or the core's rx_on (on: the core passes)
STATE_LINES = {"on": {"gate": "{vdd}", "logic": "{vlogic}"}, "off": {"gate": "0", "logic": "0"}}
# the stacks that conduct in each block state
CONDUCTS = {"tx_series": {"tx_series": True}, "tx_shunt": {"tx_shunt": True},
            "rx_core": {"rx_series": True, "rx_shunt": False}, "dc_block": {}}


class ModelError(Exception):
    pass


# THE NETLIST'S BLOCKS
def stack_of(cell, stack, top, bottom):
    """The switch devices of one stack from top to bottom, each with the nodes it sits
    between. The receive core's shunt is the device on ret, its series stack the others."""
    devices = netlist.switch_devices(cell)
    if stack == "rx_series":
        devices = [d for d in devices if "ret" not in (d[1], d[3])]
    elif stack == "rx_shunt":
        devices = [d for d in devices if "ret" in (d[1], d[3])]
    return [{"name": d[0], "drain": d[1], "gate": d[2], "source": d[3], "body": d[4],
             "geometry": d[5], "width_um": d[6], "upper": upper, "lower": lower}
            for d, upper, lower in netlist.chain(devices, top, bottom)]


def blocks_of(cells_text):
    """Each block's nodes, stacks, MIM capacitors and plain capacitors."""
    cells = netlist.subcircuits(cells_text)
    for name, ports in PORTS.items():
        if name not in cells:
            raise ModelError(f"the netlist holds no {name}")
        if cells[name][0] != ports:
            raise ModelError(f"{name}'s ports are {cells[name][0]}, the model knows {ports}")
    result = {}
    for key, spec in BLOCKS.items():
        cell = cells[spec["cell"]]
        stacks = {name: stack_of(cell, name, *ends) for name, ends in spec["stacks"].items()}
        nodes = []
        for stack in stacks.values():
            for device in stack:
                for node in (device["upper"], device["lower"]):
                    if node not in nodes:
                        nodes.append(node)
        nodes += [p for p in spec.get("pads", []) if p not in nodes]
        result[key] = {"nodes": nodes, "stacks": stacks,
                       "mims": [c for c in netlist.capacitors(cell)
                                if {c[1], c[2]} <= set(nodes) | {GROUND}],
                       "plain": netlist.plain_capacitors(cell)}
    return result


def layout_capacitances(device, plain):
    """The layout's capacitance between the device's terminals, from the plain capacitors
    that the netlist places across them: the extraction's in a drawn block, the stated
    estimates beside a schematic's devices."""
    pairs = {"c_ds": ("drain", "source"), "c_gd": ("gate", "drain"), "c_gs": ("gate", "source"),
             "c_db": ("body", "drain"), "c_sb": ("body", "source")}
    result = {}
    for key, (one, other) in pairs.items():
        ends = {device[one], device[other]}
        result[key] = sum(c[3] for c in plain if {c[1], c[2]} == ends)
    return result


# FITTING
def device_parameters(op, layout):
    """The seed design's terms of one device: BSIM4's overlap, intrinsic and junction
    capacitances at its bias, with the layout's capacitance between the same terminals."""
    on, off = op["on"], op["off"]

    def gate(values):
        return eq.gate_capacitance(values["cgso"] + abs(values["cgs"]) + layout["c_gs"],
                                   values["cgdo"] + abs(values["cgd"]) + layout["c_gd"])
    return {
        "r_on": 1.0 / on["gds"],
        "c_g_on": gate(on),
        "c_g": gate(off),
        "c_b": eq.body_capacitance(off["capbs"] + layout["c_sb"], off["capbd"] + layout["c_db"]),
        "c_ds": layout["c_ds"],
        "v_th": off["vth"],
        "v_th_on": on["vth"],
    }


def geometry_key(geometry):
    """A deck-safe name for a capacitor geometry such as 'w=30 l=30'."""
    return geometry.replace("=", "").replace(" ", "_").replace(".", "p")


def probe_node(key, node):
    """The block run's name for one of its nodes: its own port, or inside the instance."""
    spec = BLOCKS[key]
    ports = PORTS[spec["cell"]]
    return node if node in ports else f"{spec['instance']}.{node}"


def block_run(work, header, cells_path, key, nodes, state, f0):
    """Y at f0 among every node of the block, each a 50 ohm port held at mid."""
    line = BLOCKS[key]["line"]
    for field, value in STATE_LINES[state].items():
        line = line.replace("{" + field + "}", value)
    return blocks.arm_y(work, header, cells_path, f"{key}_{state}", line,
                        [probe_node(key, n) for n in nodes], f0)


def fit(work, header, cells_path, root, vdd, f0):
    text = open(cells_path).read()
    found = blocks_of(text)

    # each switch device and capacitor at its bias
    geometries, cap_geometries = {}, {}
    for key, block in found.items():
        for stack, devices in block["stacks"].items():
            for k, device in enumerate(devices):
                geometries[f"{stack}_{k}"] = device["geometry"]
        for mim in block["mims"]:
            cap_geometries[geometry_key(mim[3])] = mim[3]
    ops, unit_caps = blocks.device_op(work, header, cells_path, geometries, cap_geometries)

    params = {"vdd": vdd, "f0": f0, "blocks": {}}
    for key, block in found.items():
        stacks = {}
        for stack, devices in block["stacks"].items():
            fitted = []
            for k, device in enumerate(devices):
                layout = layout_capacitances(device, block["plain"])
                entry = device_parameters(ops[f"{stack}_{k}"], layout)
                entry.update({field: device[field] for field in ("name", "width_um", "upper", "lower")})
                entry["layout"] = layout
                fitted.append(entry)
            stacks[stack] = fitted
        across = {frozenset((d["upper"], d["lower"])) for s in block["stacks"].values() for d in s}
        capacitors = []
        for mim in block["mims"]:
            capacitors.append([mim[1], mim[2], unit_caps[geometry_key(mim[3])] * mim[4], "mim"])
        for name, a, b, farads in block["plain"]:
            if a in block["nodes"] and b in block["nodes"] and frozenset((a, b)) not in across:
                capacitors.append([a, b, farads, "wiring"])
        params["blocks"][key] = {"nodes": block["nodes"], "stacks": stacks,
                                 "capacitors": capacitors}
    params["wires"] = topology.wires(open(f"{root}/ip/mikstak.spice").read())

    # every node of each block by AC, in each state
    omega = 2 * math.pi * f0
    runs = {}
    for key, block in params["blocks"].items():
        states = ["on"] if key == "dc_block" else ["on", "off"]
        for state in states:
            y = block_run(work, header, cells_path, key, block["nodes"], state, f0)
            runs[f"{key}_{state}"] = y
            loads = blocks.node_loads(y)
            # the MIMs to ground are the model's own capacitors, so they leave the loads
            for a, b, farads, kind in block["capacitors"]:
                if kind == "mim" and GROUND in (a, b):
                    node = a if b == GROUND else b
                    loads[block["nodes"].index(node)] -= 1j * omega * farads
            block.setdefault("loads", {})[state] = dict(zip(block["nodes"], loads))
    params["residuals"] = residuals(params, runs)
    return params


# THE CLOSED FORM, BLOCK BY BLOCK
class ClosedForm:
    """Places each block's closed-form elements and node loads into a network."""

    def __init__(self, params):
        self.params = params
        self.omega = 2 * math.pi * params["f0"]

    def place(self, net, key, state, names):
        """names: {block node: network node}; the block's other nodes become key.node."""
        block = self.params["blocks"][key]

        def node(name):
            if name == GROUND:
                return "0"
            return names.get(name, f"{names.get('prefix', key)}.{name}")
        conducts = CONDUCTS[key]
        for stack, devices in block["stacks"].items():
            on = conducts[stack] == (state == "on")
            compensation = self.compensation(block, devices)
            for device, across in zip(devices, compensation):
                z = eq.device_impedance(self.omega, device, on, across)
                net.add_series(node(device["upper"]), node(device["lower"]), z)
        stack_pairs = {frozenset((d["upper"], d["lower"]))
                       for devices in block["stacks"].values() for d in devices}
        for a, b, farads, kind in block["capacitors"]:
            if kind == "mim" and frozenset((a, b)) in stack_pairs:
                continue
            net.add_series(node(a), node(b), eq.capacitor(self.omega, farads))
        for name, load in block["loads"][state].items():
            net.add_shunt(node(name), load)

    @staticmethod
    def compensation(block, devices):
        return [sum(c[2] for c in block["capacitors"]
                    if c[3] == "mim" and {c[0], c[1]} == {d["upper"], d["lower"]})
                for d in devices]

    # the topology's blocks
    def check(self):
        for block in self.params["blocks"].values():
            for stack, devices in block["stacks"].items():
                on = sum(eq.device_impedance(self.omega, d, True) for d in devices)
                off = sum(eq.device_impedance(self.omega, d, False) for d in devices)
                if abs(on) >= abs(off):
                    raise topology.JoinError(
                        f"{stack}: on {abs(on):.3g} ohm, off {abs(off):.3g} ohm; on and off "
                        "look swapped")

    def dc_block(self, net, pad, inner):
        self.place(net, "dc_block", "on", {"p": pad, "n": inner})

    def tx_series(self, net, a, b, on):
        self.place(net, "tx_series", "on" if on else "off", {"a": a, "b": b})

    def tx_shunt(self, net, top, on):
        self.place(net, "tx_shunt", "on" if on else "off", {"top": top})

    def core(self, net, name, a, pad, on):
        self.place(net, "rx_core", "on" if on else "off", {"a": a, "rx": pad, "prefix": name})


def block_matrix(params, key, state):
    """The model's Y of one block alone, among its nodes."""
    net = eq.Network()
    nodes = params["blocks"][key]["nodes"]
    ClosedForm(params).place(net, key, state, {n: n for n in nodes})
    y = net.matrix()
    index = [net.nodes.index(n) for n in nodes]
    return y[np.ix_(index, index)]


def residuals(params, runs):
    """At each node of each block run: the simulated admittance with the other nodes held,
    less the model's. The loads are the run's, so this is what the closed forms of the
    elements at the node miss."""
    result = {}
    for name, y in runs.items():
        key, state = name.rsplit("_", 1)
        model = block_matrix(params, key, state)
        nodes = params["blocks"][key]["nodes"]
        result[name] = {n: complex(y[i, i] - model[i, i]) for i, n in enumerate(nodes)}
    return result


# THE SWITCH
# the off stacks in transmit, and where the SPDT places their blocks' nodes
OFF_STACKS = (("tx_shunt", "tx_shunt"), ("rx_core", "rx_series"))
SPDT_NAMES = {"tx_shunt": {"top": "tx_i"}, "rx_core": {"a": "ant_i", "rx": "RX", "prefix": "rx"}}


def spdt_node(key, node):
    names = SPDT_NAMES[key]
    return names.get(node, f"{names.get('prefix', key)}.{node}")


def off_stack_volts(params, volts):
    """{stack: [node voltage]}, top first, from the SPDT's node voltages."""
    result = {}
    for key, stack in OFF_STACKS:
        devices = params["blocks"][key]["stacks"][stack]
        nodes = [devices[0]["upper"]] + [d["lower"] for d in devices]
        result[stack] = [volts[spdt_node(key, n)] for n in nodes]
    return result


def compression(params, volts):
    """TX input power (dBm) at which each limit is met, for node voltages per 1 V EMF at
    TX: each off device's swing and the on TX series device's pinch-off. No limit is a
    1 dB compression point; the least of them is the first limit."""
    vdd = params["vdd"]
    limits = {}
    stacks = off_stack_volts(params, volts)
    for key, stack in OFF_STACKS:
        devices = params["blocks"][key]["stacks"][stack]
        nodes = stacks[stack]
        for k, device in enumerate(devices):
            largest = eq.off_device_swing_limit(device["v_th"], vdd, V_JUNCTION)
            limits[f"{stack}_{k + 1}"] = eq.dbm_available(largest / abs(nodes[k] - nodes[k + 1]))
    swing = abs(volts["tx_i"] - volts["ant_i"])
    largest = min(eq.on_device_swing_limit(d["v_th_on"], vdd)
                  for d in params["blocks"]["tx_series"]["stacks"]["tx_series"])
    limits["tx_series_pinch_off"] = eq.dbm_available(largest / swing)
    return limits


def figures(params):
    parts = ClosedForm(params)
    wires = dict(params["wires"])
    volts = topology.node_voltages(parts, "spdt", "tx", wires)
    limits = compression(params, volts)
    return {
        "spdt": topology.figures(parts, "spdt", wires),
        "sp3t": topology.figures(parts, "sp3t", wires, topology.ROUTE),
        "shares": {stack: eq.stack_shares(nodes)[0]
                   for stack, nodes in off_stack_volts(params, volts).items()},
        "limits_dbm": limits,
        "first_limit_dbm": min(limits.values()),
    }
