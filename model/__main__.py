"""The model bench: fit the model at this corner, simulate the whole switch in both states,
and print the model's figures beside the simulated ones."""

import json
import math
import sys
from pathlib import Path

from . import blocks, netlist, switch, topology
from .equations import stack_shares
from .netlist import NetlistError

F0 = 915e6
ROOT = Path(__file__).resolve().parents[1]
DUT = "xdut"                          # the switch's instance in benches/include/switch.spice
STACK_NAMES = {"tx_shunt": "txsh", "rx_series": "rxs"}   # as the stress bench names them


def switch_probes(params):
    """The whole switch's node for each off stack's nodes: {stack: [node, ...]}, top first."""
    cells = netlist.subcircuits((ROOT / "ip" / "mikstak.spice").read_text())
    if "mikstak_switch" not in cells:
        raise NetlistError("ip/mikstak.spice holds no mikstak_switch")
    probes = {}
    for key, stack in switch.OFF_STACKS:
        cell = switch.BLOCKS[key]["cell"]
        placed = [netlist.instance(line) for line in cells["mikstak_switch"][1]
                  if line.split()[0].lower().startswith("x")]
        placed = [p for p in placed if p[2] == cell]
        if len(placed) != 1:
            raise NetlistError(f"mikstak_switch places {len(placed)} {cell}, one expected")
        name, nodes, _, _ = placed[0]
        ports = dict(zip(switch.PORTS[cell], nodes))
        devices = params["blocks"][key]["stacks"][stack]
        chain = [devices[0]["upper"]] + [d["lower"] for d in devices]
        probes[stack] = [f"{DUT}.{ports[n]}" if n in ports else f"{DUT}.{name}.{n}"
                         for n in chain]
    return {stack: [p.lower() for p in nodes] for stack, nodes in probes.items()}


def simulated(work, header, cells, params):
    probes = switch_probes(params)
    every = [p for nodes in probes.values() for p in nodes]
    s_tx, volts = blocks.whole_switch(work, header, cells, ROOT, F0, True, every)
    s_rx, _ = blocks.whole_switch(work, header, cells, ROOT, F0, False)
    return {
        "tx_il_db": topology.loss_db(s_tx, 1, 0),
        "iso_db": topology.loss_db(s_tx, 2, 0),
        "rx_il_db": topology.loss_db(s_rx, 2, 1),
        "shares": {stack: stack_shares([volts[p] for p in nodes])[0]
                   for stack, nodes in probes.items()},
    }


def figure_lines(model, sim, residuals):
    spdt, sp3t = model["spdt"], model["sp3t"]
    lines = [
        ("rx_il_err_db", abs(spdt["rx_il_db"] - sim["rx_il_db"])),
        ("sim_rx_il_db", sim["rx_il_db"]),
        ("model_rx_il_db", spdt["rx_il_db"]),
        ("tx_il_err_db", abs(spdt["tx_il_db"] - sim["tx_il_db"])),
        ("sim_tx_il_db", sim["tx_il_db"]),
        ("model_tx_il_db", spdt["tx_il_db"]),
        ("iso_err_db", abs(spdt["tx_rx_iso_db"] - sim["iso_db"])),
        ("sim_iso_db", sim["iso_db"]),
        ("model_iso_db", spdt["tx_rx_iso_db"]),
        ("model_first_limit_dbm", model["first_limit_dbm"]),
        ("model_nf_db", spdt["rx_il_db"]),
    ]
    for stack, short in STACK_NAMES.items():
        for k, share in enumerate(model["shares"][stack], start=1):
            lines.append((f"model_share_{short}_{k}", share))
        for k, share in enumerate(sim["shares"][stack], start=1):
            lines.append((f"sim_share_{short}_{k}", share))
    for key in ("tx_il_db", "rx_il_db", "aux_il_db", "tx_rx_iso_db", "tx_aux_iso_db"):
        lines.append((f"model_sp3_{key}", sp3t[key]))
    # each node's residual as a conductance and a capacitance
    omega = 2 * math.pi * F0
    for run, nodes in residuals.items():
        for node, y in nodes.items():
            lines.append((f"resid_{run}_{node}_g_ms", y.real * 1e3))
            lines.append((f"resid_{run}_{node}_c_ff", y.imag / omega * 1e15))
    return lines


def main():
    try:
        work, header, cells, vdd = blocks.signoff_environment()
    except blocks.SimulationError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    try:
        params = switch.fit(work, header, cells, ROOT, vdd, F0)
        model = switch.figures(params)
        sim = simulated(work, header, cells, params)
    except (blocks.SimulationError, switch.ModelError, topology.JoinError, NetlistError,
            OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    lines = figure_lines(model, sim, params["residuals"])
    for name, value in lines:
        if not math.isfinite(value):
            print(f"model: {name} is {value}", file=sys.stderr)
            return 1
    (work / "model.json").write_text(json.dumps(
        {"figures": dict(lines), "spdt": model["spdt"], "sp3t": model["sp3t"],
         "limits_dbm": model["limits_dbm"], "shares": model["shares"],
         "sim_shares": sim["shares"], "parameters": params},
        indent=1, default=lambda c: [c.real, c.imag]))
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
