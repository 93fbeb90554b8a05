"""The switch as the model holds it: parameters fitted from block simulations, and the
closed-form network that gives its loss, isolation, compression and noise."""

import math

from . import blocks
from . import equations as eq
from . import netlist

V_JUNCTION = 0.3   # V: the most forward bias the specification allows a junction

PORTS = {
    "tx_series_arm": ["a", "b", "g", "vddh", "vss", "sub1"],
    "tx_shunt_arm": ["top", "ret", "g", "mid", "vddh", "vss", "sub1", "sub2", "sub3"],
    "rx_core": ["a", "b", "rx", "g_series", "g_shunt", "mid", "vddh", "vddl", "vss", "rx_on",
                "tub1", "tub2", "tub_shunt", "body1", "body2", "body_shunt"],
    "dc_block": ["p", "n", "mid", "vss"],
}

# each arm by AC: the deck's lines and its ports, for each state
ARM_DECKS = {
    "tx_series": ("vg g 0 {gate}\nxarm a b g vddh 0 0 tx_series_arm\n", ["a", "b"]),
    "tx_shunt": ("vg g 0 {gate}\nxarm top ret g mid vddh 0 0 0 0 tx_shunt_arm\n"
                 "rdummy dummy 0 1k\n", ["top", "dummy"]),
    "rx_core": ("vrx_on rx_on 0 {logic}\n"
                "xcore a b rx g_series g_shunt mid vddh vddl 0 rx_on t1 t2 ts b1 b2 bs rx_core\n"
                "xtubs t1 t2 ts b1 b2 bs 0 0 0 rx_core_tubs\n", ["a", "b", "rx"]),
    "dc_block": ("xblock p n mid 0 dc_block\n", ["p", "n"]),
}
GATE = {"on": "{vdd}", "off": "0"}
LOGIC = {"rx": "{vlogic}", "tx": "0"}


class ModelError(Exception):
    pass


# THE NETLIST'S ARMS
def arms_of(cells_text):
    cells = netlist.subcircuits(cells_text)
    for name, ports in PORTS.items():
        if name not in cells:
            raise ModelError(f"the netlist holds no {name}")
        if cells[name][0] != ports:
            raise ModelError(f"{name}'s ports are {cells[name][0]}, the model knows {ports}")
    core = netlist.switch_devices(cells["rx_core"])
    stacks = {
        "tx_series": (cells["tx_series_arm"], netlist.chain(
            netlist.switch_devices(cells["tx_series_arm"]), "a", "b")),
        "tx_shunt": (cells["tx_shunt_arm"], netlist.chain(
            netlist.switch_devices(cells["tx_shunt_arm"]), "top", "ret")),
        "rx_series": (cells["rx_core"], netlist.chain(
            [d for d in core if "ret" not in (d[1], d[3])], "a", "b")),
        "rx_shunt": (cells["rx_core"], netlist.chain(
            [d for d in core if "ret" in (d[1], d[3])], "b", "ret")),
    }
    arms = {}
    for key, (cell, chain) in stacks.items():
        caps = netlist.capacitors(cell)
        across = []
        for _, upper, lower in chain:
            across.append([c for c in caps if {c[1], c[2]} == {upper, lower}])
        arms[key] = {"devices": [(d[0], d[5], d[6]) for d, _, _ in chain], "compensation": across,
                     "return": [c for c in caps if {c[1], c[2]} == {"ret", "vss"}]}
    blocks_caps = {
        "block": [c for c in netlist.capacitors(cells["dc_block"]) if {c[1], c[2]} == {"p", "n"}],
        "rx_block": [c for c in netlist.capacitors(cells["rx_core"]) if {c[1], c[2]} == {"b", "rx"}],
    }
    for key, found in blocks_caps.items():
        if not found:
            raise ModelError(f"no blocking capacitor found for {key}")
    for key in ("tx_shunt", "rx_shunt"):
        if not arms[key]["return"]:
            raise ModelError(f"no return capacitor found in {key}")
    return arms, blocks_caps


# FITTING
def device_parameters(op):
    on, off = op["on"], op["off"]
    c_b = eq.body_capacitance(off["capbs"], off["capbd"])
    return {
        "r_on": 1.0 / on["gds"],
        "c_g_on": eq.gate_capacitance(on["cgso"] + abs(on["cgs"]), on["cgdo"] + abs(on["cgd"])),
        "c_g": eq.gate_capacitance(off["cgso"] + abs(off["cgs"]), off["cgdo"] + abs(off["cgd"])),
        "c_b": c_b,
        "c_ds": abs(off["cds"]),
        "v_th": off["vth"],
        "v_th_on": on["vth"],
    }


def geometry_key(geometry):
    """A deck-safe name for a capacitor geometry such as 'w=30 l=30'."""
    return geometry.replace("=", "").replace(" ", "_").replace(".", "p")


def fit(work, header, cells_path, root, vdd, f0):
    text = open(cells_path).read()
    arms, blocking = arms_of(text)
    geometries = {}
    for key, arm in arms.items():
        for k, (_, geometry, _) in enumerate(arm["devices"]):
            geometries[f"{key}_{k}"] = geometry
    cap_geometries = {}
    for found in [c for arm in arms.values() for group in arm["compensation"] for c in group] \
            + [c for arm in arms.values() for c in arm["return"]] \
            + [c for group in blocking.values() for c in group]:
        cap_geometries[geometry_key(found[3])] = found[3]
    ops, unit_caps = blocks.device_op(work, header, cells_path, geometries, cap_geometries)

    def farads(group):
        return sum(unit_caps[geometry_key(c[3])] * c[4] for c in group)

    params = {"vdd": vdd, "f0": f0, "arms": {}}
    for key, arm in arms.items():
        devices = []
        for k, (name, _, width) in enumerate(arm["devices"]):
            device = device_parameters(ops[f"{key}_{k}"])
            device["name"] = name
            device["width_um"] = width
            devices.append(device)
        params["arms"][key] = {"devices": devices,
                               "compensation": [farads(g) for g in arm["compensation"]],
                               "return": farads(arm["return"])}
    params["block"] = farads(blocking["block"])
    params["rx_block"] = farads(blocking["rx_block"])
    wires = netlist.wire_capacitors(open(f"{root}/ip/mikstak.spice").read(), "mikstak_switch",
                                    ["tx_i", "ant_i"])
    params["wires"] = wires

    # each arm by AC, in each state
    y = {}
    for state, gate in GATE.items():
        for arm in ("tx_series", "tx_shunt"):
            body, ports = ARM_DECKS[arm]
            y[f"{arm}_{state}"] = blocks.arm_y(work, header, cells_path, f"{arm}_{state}",
                                               body.replace("{gate}", gate), ports, f0)
    for state, logic in LOGIC.items():
        body, ports = ARM_DECKS["rx_core"]
        y[f"rx_core_{state}"] = blocks.arm_y(work, header, cells_path, f"rx_core_{state}",
                                             body.replace("{logic}", logic), ports, f0)
    body, ports = ARM_DECKS["dc_block"]
    y["dc_block"] = blocks.arm_y(work, header, cells_path, "dc_block", body, ports, f0)
    params["shunts"] = shunts_from_ac(params, y)
    return params


def arm_impedance(params, key, on):
    omega = 2 * math.pi * params["f0"]
    arm = params["arms"][key]
    devices = [dict(d, c_g=d["c_g_on"] if on else d["c_g"]) for d in arm["devices"]]
    return sum(eq.stack_impedances(omega, devices, on, arm["compensation"]))


def shunt_arm_admittance(params, key, on):
    omega = 2 * math.pi * params["f0"]
    return 1.0 / (arm_impedance(params, key, on) + eq.capacitor(omega, params["arms"][key]["return"]))


def shunts_from_ac(params, y):
    """Each node's admittance to ground that the equations do not hold: the tubs' junctions
    through the floated bodies, the gate resistors, wiring and, in the drawn core, the
    extracted capacitance. From the Pi equivalent of each arm's AC, less its equations."""
    pi = {key: blocks.pi_shunts(value) for key, value in y.items()}
    shunts = {}
    for state in GATE:
        on = state == "on"
        shunts[f"tx_series_{state}"] = (complex(pi[f"tx_series_{state}"][0]),
                                        complex(pi[f"tx_series_{state}"][1]))
        shunts[f"tx_shunt_{state}"] = complex(
            y[f"tx_shunt_{state}"][0, 0] - shunt_arm_admittance(params, "tx_shunt", on))
    for state in LOGIC:
        shunt_on = state == "tx"
        shunts[f"rx_core_{state}"] = (
            complex(pi[f"rx_core_{state}"][0]),
            complex(pi[f"rx_core_{state}"][1] - shunt_arm_admittance(params, "rx_shunt", shunt_on)),
            complex(pi[f"rx_core_{state}"][2]))
    shunts["dc_block"] = (complex(pi["dc_block"][0]), complex(pi["dc_block"][1]))
    return shunts


# THE SWITCH
def network(params, transmit):
    omega = 2 * math.pi * params["f0"]
    s = params["shunts"]
    tx_state = "on" if transmit else "off"
    shunt_state = "off" if transmit else "on"
    core = "tx" if transmit else "rx"
    net = eq.Network()
    for pad, inner in (("TX", "tx_i"), ("ANT", "ant_i")):
        net.add_series(pad, inner, eq.capacitor(omega, params["block"]))
        net.add_shunt(pad, s["dc_block"][0])
        net.add_shunt(inner, s["dc_block"][1])
        net.add_shunt(inner, 1j * omega * params["wires"][inner])
    net.add_series("tx_i", "ant_i", arm_impedance(params, "tx_series", transmit))
    net.add_shunt("tx_i", s[f"tx_series_{tx_state}"][0])
    net.add_shunt("ant_i", s[f"tx_series_{tx_state}"][1])
    net.add_shunt("tx_i", shunt_arm_admittance(params, "tx_shunt", not transmit)
                  + s[f"tx_shunt_{shunt_state}"])
    net.add_series("ant_i", "rx_i", arm_impedance(params, "rx_series", not transmit))
    net.add_shunt("rx_i", shunt_arm_admittance(params, "rx_shunt", transmit))
    net.add_series("rx_i", "RX", eq.capacitor(omega, params["rx_block"]))
    net.add_shunt("ant_i", s[f"rx_core_{core}"][0])
    net.add_shunt("rx_i", s[f"rx_core_{core}"][1])
    net.add_shunt("RX", s[f"rx_core_{core}"][2])
    return net


PORT_NODES = ["TX", "ANT", "RX"]


def compression(params, net):
    """Input power at TX where the first limit is met: an off stack's device swing
    (RX series stack at ant_i, TX shunt stack at tx_i) or the on TX series device's
    pinch-off. Returns (dBm, {limit: dBm})."""
    omega = 2 * math.pi * params["f0"]
    v = net.voltages(PORT_NODES, "TX")
    limits = {}
    s = params["shunts"]
    terminal = {
        # one device terminal's load to ground per um of width, from the series arms' AC
        "rx_series": s["rx_core_tx"][0] / params["arms"]["rx_series"]["devices"][0]["width_um"],
        "tx_shunt": s["tx_series_off"][0] / params["arms"]["tx_series"]["devices"][0]["width_um"],
    }
    for key, top in (("rx_series", "ant_i"), ("tx_shunt", "tx_i")):
        arm = params["arms"][key]
        devices = arm["devices"]
        impedances = eq.stack_impedances(omega, devices, False, arm["compensation"])
        inner = [2 * terminal[key] * devices[k]["width_um"] for k in range(len(devices) - 1)]
        _, fraction = eq.stack_shares(impedances, inner)
        swing = min(eq.off_device_swing_limit(d["v_th"], params["vdd"], V_JUNCTION) for d in devices)
        limits[key] = eq.dbm_available(swing / fraction / abs(v[top]))
    swing = abs(v["tx_i"] - v["ant_i"])
    largest = min(eq.on_device_swing_limit(d["v_th_on"], params["vdd"])
                  for d in params["arms"]["tx_series"]["devices"])
    limits["tx_series_pinch_off"] = eq.dbm_available(largest / swing)
    return min(limits.values()), limits


def figures(params):
    receive = network(params, transmit=False)
    transmit = network(params, transmit=True)
    rx_il = receive.loss_db(PORT_NODES, "ANT", "RX")
    ip1db, limits = compression(params, transmit)
    return {
        "tx_il_db": transmit.loss_db(PORT_NODES, "TX", "ANT"),
        "rx_il_db": rx_il,
        "iso_db": transmit.loss_db(PORT_NODES, "TX", "RX"),
        "ip1db_dbm": ip1db,
        "nf_db": rx_il,
        "limits_dbm": limits,
    }
