"""The SPDT and the SP3T as joins of their blocks, in each state."""

import math

from . import equations as eq
from . import netlist

F0 = 915e6

# which receive cores are on; the TX series arm is on only in transmit, its shunt otherwise
STATES = {
    "spdt": {"tx": (), "rx": ("rx",)},
    "sp3t": {"tx": (), "rx": ("rx",), "aux": ("aux",)},
}
PORTS = {"spdt": ["TX", "ANT", "RX"], "sp3t": ["TX", "ANT", "RX", "AUX"]}

# ROUTE OF THE SECOND CORE
# From ANT's node to the AUX core's a: about 150 um of a 30 um metal4/metal5 sheet, 0.047 ohm
# a square on metal4 (5 squares), with 8.5 aF/um^2 and 40 aF/um of fringe to the substrate
ROUTE = (0.25, 150 * 30 * 8.5e-18 + 2 * 150 * 40e-18)


class JoinError(Exception):
    pass


def wires(text):
    """The SPDT's wiring capacitors to VSS at the nodes the joins hold, from ip/mikstak.spice:
    the pads' plates at TX and ANT, and the routes at tx_i and ant_i."""
    return netlist.wire_capacitors(text, "mikstak_switch", ["TX", "ANT", "tx_i", "ant_i"])


def network(parts, top, state, wires, route=None, omega=2 * math.pi * F0):
    """The top's network in one state. parts places each block (dc_block, tx_series,
    tx_shunt, core) between named nodes; wires: {node: farads} to ground; route: (ohms,
    farads) from ANT's node to the second core, half the capacitance at each end."""
    if top not in STATES or state not in STATES[top]:
        raise JoinError(f"no state {state} in {top}")
    parts.check()
    on_cores = STATES[top][state]
    transmit = state == "tx"
    net = eq.Network()
    parts.dc_block(net, "TX", "tx_i")
    parts.dc_block(net, "ANT", "ant_i")
    for node, farads in wires.items():
        net.add_shunt(node, 1j * omega * farads)
    parts.tx_series(net, "tx_i", "ant_i", transmit)
    parts.tx_shunt(net, "tx_i", not transmit)
    parts.core(net, "rx", "ant_i", "RX", "rx" in on_cores)
    if top == "sp3t":
        if route is None:
            raise JoinError("the SP3T needs the second core's route")
        ohms, farads = route
        net.add_shunt("ant_i", 0.5j * omega * farads)
        net.add_series("ant_i", "aux_a", ohms)
        net.add_shunt("aux_a", 0.5j * omega * farads)
        parts.core(net, "aux", "aux_a", "AUX", "aux" in on_cores)
    return net


def loss_db(s, load, source):
    return -20.0 * math.log10(abs(s[load, source]))


def figures(parts, top, wires, route=None):
    """Losses, isolations and return losses (dB) of every state of the top."""
    ports = PORTS[top]
    k = {p: i for i, p in enumerate(ports)}
    result = {}
    s = network(parts, top, "tx", wires, route).s(ports)
    result["tx_il_db"] = loss_db(s, k["ANT"], k["TX"])
    result["tx_rx_iso_db"] = loss_db(s, k["RX"], k["TX"])
    result["rl_tx_db"] = loss_db(s, k["TX"], k["TX"])
    result["rl_ant_tx_db"] = loss_db(s, k["ANT"], k["ANT"])
    if top == "sp3t":
        result["tx_aux_iso_db"] = loss_db(s, k["AUX"], k["TX"])
    receive = ["rx"] + (["aux"] if top == "sp3t" else [])
    for throw in receive:
        s = network(parts, top, throw, wires, route).s(ports)
        pad = k[throw.upper()]
        result[f"{throw}_il_db"] = loss_db(s, pad, k["ANT"])
        result[f"rl_ant_{throw}_db"] = loss_db(s, k["ANT"], k["ANT"])
        result[f"rl_{throw}_db"] = loss_db(s, pad, pad)
    if top == "sp3t":
        s = network(parts, top, "rx", wires, route).s(ports)
        result["rx_aux_iso_db"] = loss_db(s, k["AUX"], k["RX"])
    return result


def node_voltages(parts, top, state, wires, route=None):
    """Node voltages for a 1 V EMF behind 50 ohm at TX."""
    return network(parts, top, state, wires, route).voltages(PORTS[top], "TX")
