"""Receive-core sizing for the SPDT and the SP3T: block AC runs at 915 MHz joined into each top."""

import json
import math
import os
import re
import sys
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from . import blocks
from . import equations as eq
from . import netlist
from . import topology
from .topology import ROUTE

F0 = 915e6
Z0 = 50.0
ROOT = Path(__file__).resolve().parents[1]
V_JUNCTION = 0.3   # V: the most forward bias the specification allows a junction
CHECK_DB = 0.02    # dB: the SPDT join against the whole switch


JoinError = topology.JoinError


# BLOCK Y MATRICES AS THE TOPOLOGY'S BLOCKS
NEEDED = ("dc_block", "tx_series_on", "tx_series_off", "tx_shunt_on", "tx_shunt_off",
          "core_on", "core_off")


class BlockParts:
    """arms: 2x2 Y of dc_block (pad, inner), tx_series (tx_i, ant_i), core (a, pad); 1x1 Y
    of tx_shunt (tx_i)."""

    def __init__(self, arms):
        missing = [k for k in NEEDED if k not in arms]
        if missing:
            raise JoinError(f"blocks missing: {', '.join(missing)}")
        self.arms = arms

    def check(self):
        """Each arm's on run must pass more than its off run: a swap fails here."""
        for key in ("tx_series", "core"):
            on, off = self.arms[f"{key}_on"], self.arms[f"{key}_off"]
            if abs(on[0, 1]) <= abs(off[0, 1]):
                raise JoinError(f"{key}: the on run passes {abs(on[0, 1]):.3g} S, the off run "
                                f"{abs(off[0, 1]):.3g} S; on and off look swapped")
        on, off = self.arms["tx_shunt_on"], self.arms["tx_shunt_off"]
        if abs(on[0, 0]) <= abs(off[0, 0]):
            raise JoinError("tx_shunt: the on run loads less than the off run; on and off "
                            "look swapped")

    def dc_block(self, net, pad, inner):
        net.add(self.arms["dc_block"], [pad, inner])

    def tx_series(self, net, a, b, on):
        net.add(self.arms["tx_series_on" if on else "tx_series_off"], [a, b])

    def tx_shunt(self, net, top, on):
        net.add(self.arms["tx_shunt_on" if on else "tx_shunt_off"], [top])

    def core(self, net, name, a, pad, on):
        net.add(self.arms["core_on" if on else "core_off"], [a, pad])


def series_y(z):
    g = 1.0 / z
    return np.array([[g, -g], [-g, g]], dtype=complex)


def top_figures(arms, top, wires, route=None):
    return topology.figures(BlockParts(arms), top, wires, route)


def node_voltages(arms, top, state, wires, route=None):
    return topology.node_voltages(BlockParts(arms), top, state, wires, route)


# CANDIDATE RECEIVE CORES
# Device geometry: two halves, rows of fingers; the kit's finger formulas with 0.29 um
# source and drain length
SD_LENGTH = 0.29
FINGER_PITCH = 0.79        # um: L 0.5 plus one source or drain
TUB_X_EDGE = 7.24          # um: both ends of the rows, to the deep n-well's edge
TUB_Y_EDGE = 5.84
ROW_GAP = 1.09
PWELL_INSET = 2.06         # um in total, both sides


@dataclass
class Device:
    halves: int
    rows: int
    fingers: int           # in one row of one half
    finger_um: float

    @property
    def nf(self):
        return self.halves * self.rows * self.fingers

    @property
    def width(self):
        return round(self.nf * self.finger_um, 6)

    def geometry(self):
        nf, fw, w = self.nf, self.finger_um, self.width
        drains, sources = (nf + 1) // 2, (nf + 2) // 2
        return (f"L=0.5 W={w:g} nf={nf} ad={drains * fw * SD_LENGTH:.6g} "
                f"as={sources * fw * SD_LENGTH:.6g} pd={2 * drains * (fw + SD_LENGTH):.6g} "
                f"ps={2 * sources * (fw + SD_LENGTH):.6g} nrd={SD_LENGTH / w:.7g} "
                f"nrs={SD_LENGTH / w:.7g} sa=0 sb=0 sd=0")

    def tub(self):
        """Deep n-well (x, y) in um, as the drawn core's rows set it."""
        x = TUB_X_EDGE + self.halves * self.fingers * FINGER_PITCH
        y = TUB_Y_EDGE + self.rows * self.finger_um + (self.rows - 1) * ROW_GAP
        return x, y

    def junctions(self):
        """(pw2dn area, perimeter), (ps2dn area, perimeter) in um^2 and um."""
        x, y = self.tub()
        well = (x - PWELL_INSET, y - PWELL_INSET)
        return ((well[0] * well[1], 2 * (well[0] + well[1])), (x * y, 2 * (x + y)))

    def label(self):
        return f"{self.halves}x{self.rows}x{self.fingers}x{self.finger_um:g}"


# Layout loads of the drawn core (capacitance-only extraction of today's rx_core), per um of
# device width: stack devices from the 2496 um devices, the shunt from its 1500 um device
STACK_LOADS = {          # farads per um
    "drain_source": 0.399e-12 / 2496,
    "gate_upper": 0.1433e-12 / 2496,
    "gate_lower": 0.1320e-12 / 2496,
    "body_gate": 0.0552e-12 / 2496,
    "body_upper": 0.0372e-12 / 2496,
    "body_lower": 0.0247e-12 / 2496,
    "node_ground": 0.015e-12 / 2496,
}
SHUNT_LOADS = {
    "drain_source": 0.2412e-12 / 1500,
    "gate_upper": 0.0838e-12 / 1500,
    "gate_lower": 0.0839e-12 / 1500,
    "body_gate": 0.0380e-12 / 1500,
    "body_upper": 0.0195e-12 / 1500,
    "body_lower": 0.0196e-12 / 1500,
}
PAD_PLATE = 0.2886e-12       # the RX pad's blocking capacitor, bottom plate to VSS
B_GROUND = 0.0585e-12        # b's own wiring to VSS
A_GROUND = 0.020e-12
MIM_OVERLAP = 0.045          # Magic's metal4-over-metal3 inside each MIM, kept as the rows see it
MIM_AREA = 2.0e-15           # F/um^2, for that overlap only
BLOCK_MIM_UM2 = 20 * 900
RETURN_MIM_UM2 = 40 * 900

# wiring budgets of the redraw (ohms): the RX path, split at the stack's two ends, and the
# shunt branch, put between its return capacitor and VSS
WIRING = {"series_a": 0.25, "series_b": 0.25, "shunt": 0.3}


def float_length(device):
    """Length (um) of the 0.35 um res_high_po floats: 33 um (31 kohm) down to 1.5 mm of width,
    longer below it, so that w R C stays at 1.5 mm's 120 or more."""
    return max(33, round(33 * 1500 / device.width))


@dataclass
class Candidate:
    name: str
    stack: Device
    count: int
    compensation: list          # MIM side in um across device k, top first; 0 for none
    shunt: Device
    tx_series: Device = None    # None: today's
    tx_loads: bool = False      # the drawn stack's layout loads on the TX series device too
    wiring: bool = True
    notes: str = ""

    def label(self):
        comp = "/".join(f"{c:g}" for c in self.compensation) or "none"
        text = (f"{self.count} x {self.stack.width / 1000:.2f} mm ({self.stack.label()}), "
                f"Ccomp {comp} um, shunt {self.shunt.width / 1000:.2f} mm ({self.shunt.label()})")
        tx = self.tx_series or TODAY_TX
        loaded = " with layout loads" if self.tx_loads else ""
        return text + f", TX series {tx.width / 1000:.2f} mm ({tx.label()}){loaded}"


def core_deck(candidate, junction_models):
    """The candidate's receive core as one subckt: ports a rx rx_on mid vddh vddl vss sub."""
    pw, ps = junction_models
    stack, shunt = candidate.stack, candidate.shunt
    lines = [f".subckt sizing_core a rx rx_on mid vddh vddl vss sub\n"]
    wire = WIRING if candidate.wiring else {k: 0.0 for k in WIRING}

    # each wiring budget as a lumped resistor; without wiring its two nodes are one, since a
    # micro-ohm resistor would only spoil the solve's rounding
    top = "n0" if wire["series_a"] else "a"
    bottom = "bstack" if wire["series_b"] else "b"
    ground = "vret" if wire["shunt"] else "vss"
    for name, a, b in (("series_a", "a", top), ("series_b", bottom, "b"), ("shunt", ground, "vss")):
        if wire[name]:
            lines.append(f"rwire_{name} {a} {b} {wire[name]:g}\n")

    def loads(prefix, upper, lower, gate, body, table, scale):
        lines.append(f"c{prefix}_ds {upper} {lower} {table['drain_source'] * scale:.4g}\n"
                     f"c{prefix}_gu {gate} {upper} {table['gate_upper'] * scale:.4g}\n"
                     f"c{prefix}_gl {gate} {lower} {table['gate_lower'] * scale:.4g}\n"
                     f"c{prefix}_bg {body} {gate} {table['body_gate'] * scale:.4g}\n"
                     f"c{prefix}_bu {body} {upper} {table['body_upper'] * scale:.4g}\n"
                     f"c{prefix}_bl {body} {lower} {table['body_lower'] * scale:.4g}\n")

    def unit(prefix, drain, source, gate_net, device, table):
        (pw_area, pw_perim), (ps_area, ps_perim) = device.junctions()
        length = float_length(device)
        lines.append(
            f"xm{prefix} {drain} gate{prefix} {source} body{prefix} {netlist.SWITCH_DEVICE} "
            f"{device.geometry()}\n"
            f"xrg{prefix} {gate_net} gate{prefix} vss sky130_fd_pr__res_high_po W=0.35 L={length:g}\n"
            f"xrb{prefix} body{prefix} vss vss sky130_fd_pr__res_high_po W=0.35 L={length:g}\n"
            f"xrw{prefix} tub{prefix} vddh vss sky130_fd_pr__res_high_po W=0.35 L={length:g}\n"
            f"xdb{prefix} body{prefix} tub{prefix} {pw} area={pw_area:.1f} perim={pw_perim:.1f}\n"
            f"xds{prefix} sub tub{prefix} {ps} area={ps_area:.1f} perim={ps_perim:.1f}\n")
        loads(prefix, drain, source, f"gate{prefix}", f"body{prefix}", table, device.width)

    # series stack from top to b
    lines.append(f"ca_ground a vss {A_GROUND:.4g}\n")
    for k in range(candidate.count):
        upper = f"n{k}" if k else top
        lower = f"n{k + 1}" if k < candidate.count - 1 else bottom
        unit(f"s{k + 1}", upper, lower, "g_series", stack, STACK_LOADS)
        if k < candidate.count - 1:
            lines.append(f"xrsd{k + 1} {lower} mid vss sky130_fd_pr__res_high_po W=0.35 L=22\n"
                         f"cnode{k + 1} {lower} vss {STACK_LOADS['node_ground'] * stack.width:.4g}\n")
        side = candidate.compensation[k] if k < len(candidate.compensation) else 0
        if side > 0:
            lines.append(f"xccomp{k + 1} {upper} {lower} sky130_fd_pr__cap_mim_m3_1 W={side:g} "
                         f"L={side:g} MF=1\n"
                         f"ccomp{k + 1}_overlap {upper} {lower} "
                         f"{MIM_OVERLAP * MIM_AREA * side * side:.4g}\n")
    lines.append(f"cb_ground b vss {B_GROUND:.4g}\n")

    # shunt, its return capacitor and R_SD
    unit("h", "b", "ret", "g_shunt", shunt, SHUNT_LOADS)
    lines.append("xrreturn ret mid vss sky130_fd_pr__res_high_po W=1 L=12.5\n"
                 f"xcreturn ret {ground} sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=40 m=40\n"
                 f"creturn_overlap ret vss {MIM_OVERLAP * MIM_AREA * RETURN_MIM_UM2:.4g}\n")

    # the RX port's blocking capacitor and the gate shifter
    lines.append("xblock rx b mid vss dc_block\n"
                 f"cblock_overlap b rx {MIM_OVERLAP * MIM_AREA * BLOCK_MIM_UM2:.4g}\n"
                 f"cpad rx vss {PAD_PLATE:.4g}\n"
                 "xshift rx_on g_series g_shunt vddh vddl vss level_shifter\n"
                 ".ends\n")
    return "".join(lines)


def tx_series_deck(cell_text, device, loads=False):
    """The netlist's tx_series_arm at another width: its tub junctions scaled with the width
    (area) and its square root (perimeter); with loads, the drawn stack's layout loads too."""
    cells = netlist.subcircuits(cell_text)
    if "tx_series_arm" not in cells:
        raise JoinError("the netlist holds no tx_series_arm")
    ports, body = cells["tx_series_arm"]
    widths = [netlist.number(netlist.instance(line)[3]["w"]) for line in body
              if netlist.instance(line)[2] == netlist.SWITCH_DEVICE]
    if len(widths) != 1:
        raise JoinError(f"tx_series_arm holds {len(widths)} switch devices, one expected")
    ratio = device.width / widths[0]
    out = [f".subckt sizing_tx_series {' '.join(ports)}\n"]
    for line in body:
        name, nodes, model, parameters = netlist.instance(line)
        if model == netlist.SWITCH_DEVICE:
            line = f"{name} {' '.join(nodes)} {model} {device.geometry()}"
            if loads:
                drain, gate, source, body = nodes
                line += "\n" + "".join(
                    f"cload_{key} {a} {b} {STACK_LOADS[key] * device.width:.4g}\n"
                    for key, a, b in (("drain_source", drain, source), ("gate_upper", gate, drain),
                                      ("gate_lower", gate, source), ("body_gate", body, gate),
                                      ("body_upper", body, drain), ("body_lower", body, source))
                ).rstrip("\n")
        elif model.endswith(("pw2dn", "ps2dn")):
            area = netlist.number(parameters["area"]) * ratio
            perim = netlist.number(parameters["perim"]) * math.sqrt(ratio)
            line = f"{name} {' '.join(nodes)} {model} area={area:.1f} perim={perim:.1f}"
        out.append(line + "\n")
    out.append(".ends\n")
    return "".join(out)


def junction_models(cell_text):
    cells = netlist.subcircuits(cell_text)
    if "standin_diode_pw2dn" in cells:
        return "standin_diode_pw2dn", "standin_diode_ps2dn"
    return ("sky130_fd_pr__model__parasitic__diode_pw2dn",
            "sky130_fd_pr__model__parasitic__diode_ps2dn")


# BLOCK RUNS
TX_DECKS = {
    "tx_series": ("vg g 0 {gate}\nxarm a b g vddh 0 0 {cell}\n", ["a", "b"]),
    # ngspice's sp needs two ports: the second is a dummy resistor, dropped from the matrix
    "tx_shunt": ("vg g 0 {gate}\nxarm top ret g mid vddh 0 0 0 0 tx_shunt_arm\n"
                 "rdummy dummy 0 1k\n", ["top", "dummy"]),
    "dc_block": ("xblock p n mid 0 dc_block\n", ["p", "n"]),
}
GATE = {"on": "{vdd}", "off": "0"}
CORE_LOGIC = {"on": "{vlogic}", "off": "0"}


def netlist_core_body(cell_text, logic):
    """The netlist's rx_core and its tub junctions, joined by port name: tubs and bodies
    between the two, substrate pins and vss on ground."""
    cells = netlist.subcircuits(cell_text)
    for name in ("rx_core", "rx_core_tubs"):
        if name not in cells:
            raise JoinError(f"the netlist holds no {name}")
    fixed = {"vss": "0"}
    core = [fixed.get(p, p) for p in cells["rx_core"][0]]
    tubs = ["0" if p.startswith("sub") else p for p in cells["rx_core_tubs"][0]]
    loose = set(tubs) - set(core) - {"0"}
    if loose:
        raise JoinError(f"rx_core_tubs has ports that rx_core lacks: {sorted(loose)}")
    return (f"vrx_on rx_on 0 {logic}\n"
            f"xcore {' '.join(core)} rx_core\nxtubs {' '.join(tubs)} rx_core_tubs\n")


def tx_arms(work, header, cells, tx_series=None, loads=False):
    text = Path(cells).read_text()
    arms = {}
    extra = ""
    cell = "tx_series_arm"
    if tx_series is not None:
        extra = tx_series_deck(text, tx_series, loads)
        cell = "sizing_tx_series"
    tag = f"_{tx_series.label().replace('.', 'p')}" if tx_series else ""
    tag += "_loaded" if loads else ""
    for state, gate in GATE.items():
        body, ports = TX_DECKS["tx_series"]
        arms[f"tx_series_{state}"] = blocks.arm_y(
            work, header, cells, f"sizing_tx_series{tag}_{state}",
            extra + body.replace("{gate}", gate).replace("{cell}", cell), ports, F0)
        body, ports = TX_DECKS["tx_shunt"]
        arms[f"tx_shunt_{state}"] = blocks.arm_y(
            work, header, cells, f"sizing_tx_shunt_{state}", body.replace("{gate}", gate), ports,
            F0)[:1, :1]
    body, ports = TX_DECKS["dc_block"]
    arms["dc_block"] = blocks.arm_y(work, header, cells, "sizing_dc_block", body, ports, F0)
    return arms


def shunt_wiring(arms, ohms):
    """The TX shunt's branch with its wiring in series."""
    out = dict(arms)
    for state in GATE:
        y = arms[f"tx_shunt_{state}"][0, 0]
        out[f"tx_shunt_{state}"] = np.array([[1.0 / (1.0 / y + ohms)]])
    return out


def netlist_core_arms(work, header, cells):
    text = Path(cells).read_text()
    arms = {}
    for state, logic in CORE_LOGIC.items():
        arms[f"core_{state}"] = blocks.arm_y(work, header, cells, f"sizing_core_netlist_{state}",
                                             netlist_core_body(text, logic), ["a", "rx"], F0)
    return arms


def candidate_core_arms(work, header, cells, candidate):
    """The candidate core's Y in both states, and the off stack's node voltages with ANT driven."""
    models = junction_models(Path(cells).read_text())
    subckt = core_deck(candidate, models)
    wired = candidate.wiring
    nodes = (["n0" if wired else "a"] + [f"n{k}" for k in range(1, candidate.count)]
             + ["bstack" if wired else "b"])
    arms, shares = {}, None
    for state, logic in CORE_LOGIC.items():
        name = f"sizing_core_{candidate.name}_{state}"
        body = subckt + f"vrx_on rx_on 0 {logic}\nxcore a rx rx_on mid vddh vddl 0 0 sizing_core\n"
        arms[f"core_{state}"] = blocks.arm_y(work, header, cells, name, body, ["a", "rx"], F0)
        if state == "off":
            shares = stack_swings(work, name, nodes)
    return arms, shares


def stack_swings(work, name, nodes):
    """Rerun the off core's deck as AC with its port sources, a driven: each inner node."""
    deck = Path(work) / f"model_{name}.sp"
    text = deck.read_text()
    # the core's port a is the deck's own node a
    vectors = [f"v({n})" if n == "a" else f"v(xcore.{n})" for n in nodes]
    lets = "".join(f"let re{k} = real({vector})\nlet im{k} = imag({vector})\n"
                   f"echo \"probe {n} $&re{k} $&im{k}\"\n"
                   for k, (n, vector) in enumerate(zip(nodes, vectors)))
    ac = f"ac lin 1 {F0:.6g} {F0:.6g}\n" + lets
    swing_deck = Path(work) / f"{name}_swing.sp"
    swing_deck.write_text(re.sub(r"sp lin [^\n]*\nwrdata [^\n]*\n", ac, text, count=1)
                          .replace(f"Arm {name} by AC", f"Off stack {name}, node swings"))
    output = blocks.run_ngspice(swing_deck)
    found = {m[0]: complex(float(m[1]), float(m[2]))
             for m in re.findall(r"^probe (\S+) (\S+) (\S+)$", output, re.MULTILINE)}
    missing = [n for n in nodes if n not in found]
    if missing:
        raise blocks.SimulationError(f"{swing_deck.name} printed no {', '.join(missing)}")
    return [found[n] for n in nodes]


# COMPRESSION: THE FIRST LIMIT
def first_limits(vdd, v_th_off, v_th_on, fraction, v_ant, v_tx_i):
    """TX input power (dBm) where an off receive device, or the on TX series device, meets
    its swing limit, for voltages per 1 V EMF at TX."""
    off = eq.off_device_swing_limit(v_th_off, vdd, V_JUNCTION)
    on = eq.on_device_swing_limit(v_th_on, vdd)
    return (eq.dbm_available(off / fraction / abs(v_ant)),
            eq.dbm_available(on / abs(v_tx_i - v_ant)))


def thresholds(work, header, cells, devices):
    ops, _ = blocks.device_op(work, header, cells, devices, {})
    return {key: (op["off"]["vth"], op["on"]["vth"]) for key, op in ops.items()}


# CANDIDATES
TODAY_STACK = Device(2, 6, 26, 8)
TODAY_SHUNT = Device(2, 4, 25, 7.5)
TODAY_TX = Device(2, 4, 25, 7.5)
SHUNT_077 = Device(2, 3, 17, 7.5)
SHUNT_102 = Device(2, 4, 17, 7.5)
TX_202 = Device(2, 5, 27, 7.5)
TX_252 = Device(2, 6, 28, 7.5)


def two_stack(stack, comp, shunt, tx):
    name = (f"n2_{stack.width / 1000:.2f}_c{comp}_h{shunt.width / 1000:.2f}"
            f"_tx{tx.width / 1000:.2f}").replace(".", "p")
    return Candidate(name, stack, 2, [comp], shunt, tx_series=tx)


CANDIDATES = [
    # today's core, and one knob at a time
    Candidate("today", TODAY_STACK, 3, [16, 9], TODAY_SHUNT, notes="today's sizes"),
    Candidate("today_bare", TODAY_STACK, 3, [16, 9], TODAY_SHUNT, wiring=False,
              notes="today's sizes, against the drawn core"),
    Candidate("n3_2p02", Device(2, 6, 21, 8), 3, [14, 8], TODAY_SHUNT, notes="narrower stack"),
    Candidate("n3_2p98", Device(2, 6, 31, 8), 3, [17.5, 10], TODAY_SHUNT, notes="wider stack"),
    Candidate("n3_nocomp", TODAY_STACK, 3, [0, 0], TODAY_SHUNT, notes="no compensation"),
    Candidate("n3_comp12", TODAY_STACK, 3, [12, 7], TODAY_SHUNT, notes="smaller compensation"),
    Candidate("n3_h0p77", TODAY_STACK, 3, [16, 9], SHUNT_077, notes="narrower shunt"),
    Candidate("n3_tx2p02", TODAY_STACK, 3, [16, 9], TODAY_SHUNT, tx_series=TX_202,
              notes="wider TX series"),
    Candidate("n4_3p36", Device(2, 6, 35, 8), 4, [18, 12, 8], TODAY_SHUNT, notes="four devices"),
    Candidate("n2_1p68", Device(2, 5, 21, 8), 2, [10], TODAY_SHUNT, notes="two devices"),
    # three devices with every lever that helps
    Candidate("n3_2p98_best", Device(2, 6, 31, 8), 3, [14, 8], SHUNT_077, tx_series=TX_252,
              notes="three devices, all levers"),
    # two devices: stack, compensation, shunt and TX series
    two_stack(Device(2, 5, 21, 8), 8, SHUNT_077, TX_202),
    two_stack(Device(2, 5, 25, 8), 8, SHUNT_077, TX_202),
    two_stack(Device(2, 5, 25, 8), 8, SHUNT_102, TX_202),
    two_stack(Device(2, 5, 29, 8), 8, SHUNT_077, TX_202),
    two_stack(Device(2, 5, 29, 8), 8, SHUNT_077, TX_252),
    two_stack(Device(2, 5, 29, 8), 8, SHUNT_102, TX_252),
    two_stack(TODAY_STACK, 8, SHUNT_077, TX_202),
    two_stack(TODAY_STACK, 0, SHUNT_077, TX_252),
    two_stack(TODAY_STACK, 8, SHUNT_077, TX_252),
    two_stack(TODAY_STACK, 10, SHUNT_077, TX_252),
    two_stack(TODAY_STACK, 8, SHUNT_102, TX_252),
    # the TX series device with the drawn stack's layout loads, as the drawn TX core will have
    Candidate("n2_2p50_c8_h0p77_tx2p52_loaded", TODAY_STACK, 2, [8], SHUNT_077, tx_series=TX_252,
              tx_loads=True, notes="chosen, TX series with layout loads"),
    Candidate("n2_2p32_c8_h0p77_tx2p52_loaded", Device(2, 5, 29, 8), 2, [8], SHUNT_077,
              tx_series=TX_252, tx_loads=True, notes="TX series with layout loads"),
    Candidate("n2_2p50_c8_h0p77_tx2p02_loaded", TODAY_STACK, 2, [8], SHUNT_077, tx_series=TX_202,
              tx_loads=True, notes="TX series with layout loads"),
]
CHOSEN = "n2_2p50_c8_h0p77_tx2p52"


def candidate_list(names=None):
    if not names:
        return CANDIDATES
    chosen = [c for c in CANDIDATES if c.name in names]
    if len(chosen) != len(names):
        raise JoinError(f"unknown candidates: {set(names) - {c.name for c in chosen}}")
    return chosen


# THE STUDY AT ONE CORNER
def sizes(candidate):
    tx = candidate.tx_series or TODAY_TX
    return {
        "count": candidate.count,
        "stack_um": candidate.stack.width, "stack": candidate.stack.label(),
        "stack_tub_um": [round(x, 1) for x in candidate.stack.tub()],
        "compensation_um": candidate.compensation,
        "shunt_um": candidate.shunt.width, "shunt": candidate.shunt.label(),
        "shunt_tub_um": [round(x, 1) for x in candidate.shunt.tub()],
        "tx_series_um": tx.width, "tx_series": tx.label(), "tx_loads": candidate.tx_loads,
        "wiring": candidate.wiring,
    }


def study(work, header, cells, vdd, names=None):
    wires = topology.wires((ROOT / "ip" / "mikstak.spice").read_text())
    result = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "check": {}, "candidates": {},
              "started": utc_now(), "route": {"ohms": ROUTE[0], "farads": ROUTE[1]},
              "wiring_ohms": WIRING}
    base = tx_arms(work, header, cells)

    # the SPDT join with the netlist's own core against the whole switch
    result["core_view"] = ("extraction" if "rx_core, extracted" in Path(cells).read_text()
                           else "schematic")
    core = netlist_core_arms(work, header, cells)
    joined = top_figures({**base, **core}, "spdt", wires)
    s_tx, _ = blocks.whole_switch(work, header, cells, ROOT, F0, True)
    s_rx, _ = blocks.whole_switch(work, header, cells, ROOT, F0, False)
    whole = {"tx_il_db": topology.loss_db(s_tx, 1, 0), "tx_rx_iso_db": topology.loss_db(s_tx, 2, 0),
             "rx_il_db": topology.loss_db(s_rx, 2, 1)}
    result["check"] = {"joined": {k: joined[k] for k in whole}, "whole": whole,
                       "error_db": max(abs(joined[k] - whole[k]) for k in ("tx_il_db", "rx_il_db"))}
    result["netlist_core"] = {"spdt": joined,
                           "sp3t": top_figures({**base, **core}, "sp3t", wires, ROUTE)}

    devices = {}
    for candidate in candidate_list(names):
        devices[f"{candidate.name}_stack"] = (candidate.stack.geometry().replace("sa=0 sb=0 sd=0", "")
                                              .strip())
        tx = candidate.tx_series or TODAY_TX
        devices[f"{candidate.name}_tx"] = tx.geometry().replace("sa=0 sb=0 sd=0", "").strip()
    vth = thresholds(work, header, cells, devices)

    tx_cache = {}
    for candidate in candidate_list(names):
        device = candidate.tx_series or TODAY_TX
        key = (device.label(), candidate.tx_loads)
        if key not in tx_cache:
            tx_cache[key] = tx_arms(work, header, cells, device, candidate.tx_loads)
        tx = tx_cache[key]
        if candidate.wiring:
            tx = shunt_wiring(tx, WIRING["shunt"])
        core, volts = candidate_core_arms(work, header, cells, candidate)
        arms = {**tx, **core}
        shares, fraction = eq.stack_shares(volts)
        entry = {"label": candidate.label(), "notes": candidate.notes, "shares": shares,
                 "sizes": sizes(candidate), "fraction": fraction}
        for top in ("spdt", "sp3t"):
            figures = top_figures(arms, top, wires, ROUTE if top == "sp3t" else None)
            v = node_voltages(arms, top, "tx", wires, ROUTE if top == "sp3t" else None)
            off, on = first_limits(
                vdd, vth[f"{candidate.name}_stack"][0], vth[f"{candidate.name}_tx"][1],
                fraction, v["ant_i"], v["tx_i"])
            figures["ip1db_off_stack_dbm"] = off
            figures["ip1db_tx_pinch_dbm"] = on
            figures["ip1db_first_dbm"] = min(off, on)
            # peak drain-source swing of the worst off receive device at 18 dBm
            emf = 2 * math.sqrt(2 * Z0 * 1e-3 * 10 ** (18 / 10))
            figures["vds_18dbm_v"] = emf * abs(v["ant_i"]) * fraction
            entry[top] = figures
        entry["share_max"] = max(shares)
        result["candidates"][candidate.name] = entry
    result["finished"] = utc_now()
    return result


def utc_now():
    return datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


# THE TABLE, FROM ONE RUN A CORNER
GOALS = {"tx_il_db": 1.15, "rx_il_db": 1.85, "aux_il_db": 1.85}


def table(paths, run):
    results = []
    for path in paths:
        try:
            result = json.loads(Path(path).read_text())
            result["candidates"], result["corner"]
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise JoinError(f"{path}: not a sizing result ({error})") from None
        results.append(result)
    names = list(results[0]["candidates"])
    for result in results[1:]:
        if list(result["candidates"]) != names:
            raise JoinError(f"{result['corner']} holds other candidates than {results[0]['corner']}")
    lines = [f"Made by `{run}`; " + ", ".join(
        f"{r['corner']} {r['started']} to {r['finished']}" for r in results) + ".", ""]
    lines += ["| candidate | stack | Ccomp (um) | RX shunt | TX series | note |",
              "|---|---|---|---|---|---|"]
    for name in names:
        size = results[0]["candidates"][name]["sizes"]
        comp = " / ".join(f"{c:g}" for c in size["compensation_um"] if c) or "none"
        mark = " (chosen)" if name == CHOSEN else ""
        lines.append(
            f"| {name}{mark} | {size['count']} x {size['stack_um'] / 1000:.2f} mm "
            f"({size['stack']}, tub {size['stack_tub_um'][0]:.0f} x {size['stack_tub_um'][1]:.0f} um) "
            f"| {comp} | {size['shunt_um'] / 1000:.2f} mm ({size['shunt']}) "
            f"| {size['tx_series_um'] / 1000:.2f} mm ({size['tx_series']})"
            f"{', layout loads' if size.get('tx_loads') else ''} "
            f"| {results[0]['candidates'][name]['notes'] or ''}{'' if size['wiring'] else ', no wiring'} |")
    for result in results:
        lines += ["", f"At {result['corner']} (losses and isolation in dB; P1dB the first limit, dBm; "
                  f"check: the SPDT join with the {result.get('core_view', 'netlist')}'s core is "
                  f"{result['check']['error_db']:.3f} dB off the whole switch):", "",
                  "| candidate | SPDT TX | SPDT RX | SPDT iso | SP3T TX | SP3T RX | SP3T AUX "
                  "| TX-RX iso | TX-AUX iso | share | P1dB |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
        for name in names:
            entry = result["candidates"][name]
            spdt, sp3t = entry["spdt"], entry["sp3t"]

            def cell(figures, key):
                value = figures[key]
                over = key in GOALS and value > GOALS[key]
                return f"**{value:.3f}**" if over else f"{value:.3f}"
            lines.append(
                f"| {name} | {cell(spdt, 'tx_il_db')} | {cell(spdt, 'rx_il_db')} "
                f"| {spdt['tx_rx_iso_db']:.1f} | {cell(sp3t, 'tx_il_db')} | {cell(sp3t, 'rx_il_db')} "
                f"| {cell(sp3t, 'aux_il_db')} | {sp3t['tx_rx_iso_db']:.1f} | {sp3t['tx_aux_iso_db']:.1f} "
                f"| {entry['share_max']:.2f} | {min(spdt['ip1db_first_dbm'], sp3t['ip1db_first_dbm']):.1f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "table":
        if len(argv) < 4 or argv[1] != "--run":
            print("usage: python3 -m model.sizing table --run TEXT RESULT.json...", file=sys.stderr)
            return 2
        try:
            sys.stdout.write(table(argv[3:], argv[2]))
        except JoinError as error:
            print(f"sizing: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        work, header, cells, vdd = blocks.signoff_environment()
    except blocks.SimulationError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    names = os.environ.get("SIZING_CANDIDATES", "").split()
    try:
        result = study(work, header, cells, vdd, names)
    except (blocks.SimulationError, JoinError, netlist.NetlistError, OSError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    (work / "sizing.json").write_text(json.dumps(result, indent=1))
    check = result["check"]
    print(f"join_err_db = {check['error_db']:.6g}")
    for key, value in check["whole"].items():
        print(f"whole_{key} = {value:.6g}")
        print(f"joined_{key} = {check['joined'][key]:.6g}")
    for top, figures in result["netlist_core"].items():
        for key, value in figures.items():
            print(f"core_{top}_{key} = {value:.6g}")
    for name, entry in result["candidates"].items():
        for top in ("spdt", "sp3t"):
            for key, value in entry[top].items():
                print(f"{name}_{top}_{key} = {value:.6g}")
        print(f"{name}_share_max = {entry['share_max']:.6g}")
    if check["error_db"] > CHECK_DB:
        print(f"sizing: the SPDT join is {check['error_db']:.4f} dB off the whole switch "
              f"(at most {CHECK_DB})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
