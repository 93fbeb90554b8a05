import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import blocks, compare, netlist, switch, topology  # noqa: E402
from model import equations as eq  # noqa: E402

OMEGA = 2 * math.pi * 915e6


# KNOWN ANSWERS OF THE EQUATIONS
def test_pure_resistor():
    assert eq.z_on(OMEGA, 50.0, 0.0, 0.0) == pytest.approx(50.0)
    assert eq.series_loss_db(50.0) == pytest.approx(20 * math.log10(1.5))


def test_pure_capacitor():
    c = 0.1e-12
    z = eq.z_off(OMEGA, c, 0.0, 0.0)
    assert z == pytest.approx(1 / (1j * OMEGA * c))
    # 1739 ohm of reactance: |1 - j17.39| is 17.42, 24.82 dB
    assert eq.series_loss_db(z) == pytest.approx(24.82, abs=0.01)


def test_z_on_is_its_three_branches():
    r_on, c_g, c_b, r_ds = 3.0, 0.4e-12, 0.15e-12, 80.0
    y = 1 / r_on + 1j * OMEGA * c_g + 1 / (r_ds + 1 / (1j * OMEGA * c_b))
    assert eq.z_on(OMEGA, r_on, c_g, c_b, r_ds) == pytest.approx(1 / y, rel=1e-12)


def test_z_off_is_its_two_branches():
    c_g, c_ds, c_b, r_ds = 0.2e-12, 0.05e-12, 0.09e-12, 120.0
    y = 1j * OMEGA * (c_g + c_ds) + 1 / (r_ds + 1 / (1j * OMEGA * c_b))
    assert eq.z_off(OMEGA, c_g, c_ds, c_b, r_ds) == pytest.approx(1 / y, rel=1e-12)


def test_series_capacitances_unequal_in_both_orders():
    assert eq.gate_capacitance(1e-12, 3e-12) == pytest.approx(0.75e-12)
    assert eq.gate_capacitance(3e-12, 1e-12) == pytest.approx(0.75e-12)
    assert eq.body_capacitance(2e-12, 0.5e-12) == pytest.approx(0.4e-12)


def test_network_series_and_shunt():
    net = eq.Network()
    net.add_series("P1", "P2", 20.0 - 5j)
    assert net.loss_db(["P1", "P2"], "P1", "P2") == pytest.approx(eq.series_loss_db(20.0 - 5j))
    net = eq.Network()
    net.add_series("P1", "P2", 1e-9)
    net.add_shunt("P2", 1 / 100.0)
    # a 100 ohm shunt between two 50 ohm ports: |1 + 50/200| -> 1.94 dB
    assert net.loss_db(["P1", "P2"], "P1", "P2") == pytest.approx(20 * math.log10(1.25), abs=1e-4)


def test_swapped_on_and_off_fail():
    device = {"r_on": 2.5, "c_g_on": 0.9e-12, "c_g": 0.36e-12, "c_b": 0.14e-12, "c_ds": 0.0}
    on = sum(eq.device_impedance(OMEGA, device, True) for _ in range(3))
    off = sum(eq.device_impedance(OMEGA, device, False) for _ in range(3))
    assert eq.series_loss_db(on) < 1.0
    assert eq.series_loss_db(off) > 20.0
    # on and off swapped: neither state holds
    assert not eq.series_loss_db(off) < 1.0
    assert not eq.series_loss_db(on) > 20.0


def test_layout_c_ds_lowers_isolation():
    device = {"c_g": 0.36e-12, "c_b": 0.14e-12, "c_ds": 0.0}
    bare = eq.series_loss_db(eq.device_impedance(OMEGA, device, False))
    coupled = eq.series_loss_db(eq.device_impedance(OMEGA, dict(device, c_ds=0.45e-12), False))
    # C_off from 0.5 to 0.95 pF: 1/(w C) from 348 to 183 ohm, 4.79 dB
    assert bare - coupled == pytest.approx(4.79, abs=0.01)


# STACK SHARE AND COMPRESSION
def stack_volts(impedances, loads):
    """Node voltages of a stack driven at its top from 1 V, its bottom grounded."""
    net = eq.Network()
    count = len(impedances)
    for k, z in enumerate(impedances):
        net.add_series(f"n{k}", f"n{k + 1}", z)
    for k, y in enumerate(loads, start=1):
        net.add_shunt(f"n{k}", y)
    net.add_shunt(f"n{count}", 1e9)
    v = net.voltages(["n0"], "n0", z0=1e-9)
    return [v[f"n{k}"] / v["n0"] for k in range(count + 1)]


def test_even_stack_shares_evenly():
    shares, fraction = eq.stack_shares(stack_volts([-1000j] * 3, [0j, 0j]))
    assert shares == pytest.approx([1.0, 1.0, 1.0], rel=1e-6)
    assert fraction == pytest.approx(1 / 3, rel=1e-6)


def test_inner_load_puts_the_swing_on_the_top_device():
    load = 1j * OMEGA * 0.3e-12
    shares, _ = eq.stack_shares(stack_volts([-1000j] * 3, [load, load]))
    assert shares[0] > shares[1] > shares[2]
    # a compensation capacitor across the top device evens it out again
    device = {"c_g": 0.36e-12, "c_b": 0.14e-12, "c_ds": 0.0}
    bare = [eq.device_impedance(OMEGA, device, False) for _ in range(3)]
    compensated = [eq.device_impedance(OMEGA, device, False, c) for c in (0.5e-12, 0.15e-12, 0)]
    assert (max(eq.stack_shares(stack_volts(compensated, [load, load]))[0])
            < max(eq.stack_shares(stack_volts(bare, [load, load]))[0]))


def test_a_still_stack_fails():
    with pytest.raises(ValueError):
        eq.stack_shares([0.0, 0.0, 0.0])


def test_swing_limits():
    # junction binds at a usual threshold, the gate at a low one
    assert eq.off_device_swing_limit(1.1, 3.3, 0.3) == pytest.approx(3.9)
    assert eq.off_device_swing_limit(0.1, 3.3, 0.3) == pytest.approx(3.5)
    assert eq.on_device_swing_limit(1.15, 3.3) == pytest.approx(1.0)


def test_available_power():
    emf = 2 * math.sqrt(2 * 1e-3 * 50)
    assert eq.dbm_available(emf) == pytest.approx(0.0)
    assert eq.dbm_available(2 * emf) == pytest.approx(20 * math.log10(2))


# THE NETLIST AND THE RUNS' FILES


def test_stack_follows_the_chain():
    cell = ([], ["XM2 n1 g2 b body2 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=600 nf=76",
                 "XM1 a g1 n1 body1 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=600 nf=76",
                 "XM9 x y z w sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 nf=1"])
    devices = netlist.switch_devices(cell)
    assert [d[0] for d, _, _ in netlist.chain(devices, "a", "b")] == ["XM1", "XM2"]
    with pytest.raises(netlist.NetlistError):
        netlist.chain(devices, "a", "c")


def test_missing_block_fails():
    with pytest.raises(switch.ModelError):
        switch.blocks_of(".subckt tx_series_arm a b g vddh vss sub1\n.ends\n")


def test_garbled_numbers_fail():
    with pytest.raises(netlist.NetlistError):
        netlist.spice_number("12x")
    with pytest.raises(netlist.NetlistError):
        netlist.number("1.5u")
    assert netlist.spice_number("80f") == pytest.approx(80e-15)


def test_missing_or_short_record_fails(tmp_path):
    with pytest.raises(blocks.SimulationError):
        blocks.read_s(tmp_path / "none.txt", 2, 915e6)
    record = tmp_path / "short.txt"
    record.write_text("frequency s_1_1\n9.15e8 0.1 0.0\n")
    with pytest.raises(blocks.SimulationError):
        blocks.read_s(record, 2, 915e6)


def test_s_to_y_of_a_series_resistor():
    # 25 ohm between two 50 ohm ports: S11 = 0.2, S21 = 0.8
    s = np.array([[0.2, 0.8], [0.8, 0.2]], dtype=complex)
    y = blocks.s_to_y(s)
    assert -1 / y[0, 1] == pytest.approx(25.0)
    assert blocks.node_loads(y) == pytest.approx([0.0, 0.0], abs=1e-12)


def test_plain_capacitors_and_garbled_line():
    cell = ([], ["Cds1 a b 0.454p m=1", "Cw4 a xseries_n1 4.592e-13", "Cgd1 gate1 a 0.146p m=2"])
    found = netlist.plain_capacitors(cell)
    assert [c[3] for c in found] == pytest.approx([0.454e-12, 0.4592e-12, 0.292e-12])
    with pytest.raises(netlist.NetlistError):
        netlist.plain_capacitors(([], ["Cbad a b"]))
    with pytest.raises(netlist.NetlistError):
        netlist.plain_capacitors(([], ["Cbad a b 1x"]))


# THE BLOCKS AS THE NETLIST HOLDS THEM
DEVICE = "sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W={w} nf=10 ad=1 as=1 pd=1 ps=1"
MIM = "sky130_fd_pr__cap_mim_m3_1"
CELLS = f"""
.subckt tx_series_arm a b g vddh vss sub1
XM1 a gate1 b body1 {DEVICE.format(w=2520)}
Cds1 a b 0.454p m=1
Cgd1 gate1 a 0.146p m=1
Cgs1 gate1 b 0.146p m=1
.ends
.subckt tx_shunt_arm top ret g mid vddh vss sub1 sub2 sub3
XM1 top gate1 n1 body1 {DEVICE.format(w=750)}
XM2 n1 gate2 ret body2 {DEVICE.format(w=750)}
XCcomp1 n1 top {MIM} W=12.3 L=12.3 MF=1 m=1
XCreturn ret vss {MIM} W=30 L=30 MF=40 m=40
Cds1 top n1 0.150p m=1
.ends
.subckt rx_core a b rx g_series g_shunt mid vddh vddl vss rx_on tub1 tub2 tub_shunt body1 body2 body_shunt
X7 xseries_n1 xseries_gate1 a body1 {DEVICE.format(w=2496)}
X1 xseries_n1 xseries_gate2 b body2 {DEVICE.format(w=2496)}
X0 b xshunt_gate1 ret body_shunt {DEVICE.format(w=765)}
X2 vss reset g_series vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
X44 xseries_n1 a {MIM} l=8 w=8
X40 ret vss {MIM} l=30 w=30
X62 b rx {MIM} l=30 w=30
Cw4 a xseries_n1 4.592e-13
Cw14 b xseries_n1 4.5184e-13
Cw7 b ret 1.556e-13
Cw8 b rx 1.85634e-12
Cw3 a xseries_gate1 1.4779e-13
Cw54 rx vss 2.9414e-13
.ends
.subckt dc_block p n mid vss
XCblock n p {MIM} W=30 L=30 MF=20 m=20
.ends
"""


def test_blocks_and_their_layout_capacitances():
    found = switch.blocks_of(CELLS)
    core = found["rx_core"]
    assert core["nodes"] == ["a", "xseries_n1", "b", "ret", "rx"]
    series = core["stacks"]["rx_series"]
    assert [d["name"] for d in series] == ["X7", "X1"]
    layout = switch.layout_capacitances(series[0], core["plain"])
    # the extraction's drain-to-source coupling, not the compensation MIM beside it
    assert layout["c_ds"] == pytest.approx(459.2e-15)
    assert layout["c_gs"] == pytest.approx(147.79e-15)   # X7's source is a
    assert switch.layout_capacitances(series[1], core["plain"])["c_ds"] == pytest.approx(451.84e-15)
    shunt = core["stacks"]["rx_shunt"]
    assert switch.layout_capacitances(shunt[0], core["plain"])["c_ds"] == pytest.approx(155.6e-15)
    arm = found["tx_series"]
    layout = switch.layout_capacitances(arm["stacks"]["tx_series"][0], arm["plain"])
    assert (layout["c_ds"], layout["c_gd"], layout["c_gs"]) == pytest.approx((454e-15, 146e-15, 146e-15))
    shunt_arm = found["tx_shunt"]
    assert shunt_arm["nodes"] == ["top", "n1", "ret"]
    assert {(c[1], c[2]) for c in shunt_arm["mims"]} == {("n1", "top"), ("ret", "vss")}


def test_node_loads_hold_no_series_element():
    # a 3 ohm device and a 2 pF capacitor between the nodes, 1 mS and 0.1 pF to ground
    net = eq.Network()
    net.add_series("a", "b", 3.0)
    net.add_series("b", "c", eq.capacitor(OMEGA, 2e-12))
    net.add_shunt("a", 1e-3)
    net.add_shunt("c", 1j * OMEGA * 0.1e-12)
    loads = blocks.node_loads(net.matrix())
    assert loads == pytest.approx([1e-3, 0, 1j * OMEGA * 0.1e-12], abs=1e-12)


# THE CLOSED FORM JOINED INTO EACH TOP
BIG = 1.0          # F: a block or return capacitor as a short
OPEN = 1e-21       # F: an off device as a near-open


def device(upper, lower, r_on, c_g=OPEN, c_b=0.0, c_ds=0.0, v_th=1.1):
    return {"name": f"{upper}-{lower}", "upper": upper, "lower": lower, "width_um": 1000.0,
            "r_on": r_on, "c_g_on": 0.0, "c_g": c_g, "c_b": c_b, "c_ds": c_ds, "v_th": v_th,
            "v_th_on": v_th}


def block(nodes, stacks, capacitors, states=("on", "off")):
    return {"nodes": nodes, "stacks": stacks, "capacitors": capacitors,
            "loads": {state: {n: 0j for n in nodes} for state in states}}


def resistor_params(tx=10.0, rx=(12.0, 8.0), shunt=5.0, **terms):
    """Every on device a resistor, every off one a near-open, every capacitor a short."""
    def stack(nodes, ohms):
        return [device(nodes[k], nodes[k + 1], r, **terms) for k, r in enumerate(ohms)]
    return {"vdd": 3.3, "f0": 915e6, "wires": {}, "blocks": {
        "tx_series": block(["a", "b"], {"tx_series": stack(["a", "b"], [tx])}, []),
        "tx_shunt": block(["top", "n1", "ret"], {"tx_shunt": stack(["top", "n1", "ret"],
                                                                   [shunt / 2, shunt / 2])},
                          [["ret", "vss", BIG, "mim"]]),
        "rx_core": block(["a", "n1", "b", "ret", "rx"],
                         {"rx_series": stack(["a", "n1", "b"], rx),
                          "rx_shunt": stack(["b", "ret"], [shunt])},
                         [["ret", "vss", BIG, "mim"], ["b", "rx", BIG, "mim"]]),
        "dc_block": block(["p", "n"], {}, [["p", "n", BIG, "mim"]], ("on",)),
    }}


def test_spdt_of_resistors():
    figures = switch.figures(resistor_params())["spdt"]
    assert figures["tx_il_db"] == pytest.approx(20 * math.log10(1.1), abs=1e-4)
    assert figures["rx_il_db"] == pytest.approx(20 * math.log10(1.2), abs=1e-4)
    assert figures["tx_rx_iso_db"] > 100


def test_sp3t_of_resistors():
    parts = switch.ClosedForm(resistor_params())
    figures = topology.figures(parts, "sp3t", {}, route=(2.0, 0.0))
    assert figures["tx_il_db"] == pytest.approx(20 * math.log10(1.1), abs=1e-4)
    assert figures["rx_il_db"] == pytest.approx(20 * math.log10(1.2), abs=1e-4)
    # AUX through its 2 ohm route as well
    assert figures["aux_il_db"] == pytest.approx(20 * math.log10(1.22), abs=1e-4)
    assert figures["tx_aux_iso_db"] > 100
    assert figures["rx_aux_iso_db"] > 100


def test_swapped_state_fails():
    params = resistor_params()
    # a receive device whose on run does not conduct and whose off run does
    params["blocks"]["rx_core"]["stacks"]["rx_series"][0].update(r_on=1e15, c_g=1e-6)
    with pytest.raises(topology.JoinError, match="swapped"):
        switch.figures(params)
    with pytest.raises(topology.JoinError):
        topology.network(switch.ClosedForm(resistor_params()), "spdt", "aux", {})


def realistic_params():
    """Off devices with the drawn core's capacitances, return capacitors of 36 pF."""
    params = resistor_params(tx=2.5, rx=(2.5, 2.5), shunt=8.0, c_g=0.36e-12, c_b=0.14e-12,
                             c_ds=0.45e-12)
    for block_params in params["blocks"].values():
        for capacitor in block_params["capacitors"]:
            capacitor[2] = 36e-12
    return params


def test_a_shunt_term_moves_the_isolation():
    base = switch.figures(realistic_params())["spdt"]
    params = realistic_params()
    params["blocks"]["rx_core"]["stacks"]["rx_shunt"][0]["r_on"] *= 10
    weaker = switch.figures(params)["spdt"]
    # 8 to 80 ohm of RX shunt: the isolation falls by about 14 dB
    assert base["tx_rx_iso_db"] - weaker["tx_rx_iso_db"] == pytest.approx(14, abs=3)
    params = realistic_params()
    for device_params in params["blocks"]["tx_shunt"]["stacks"]["tx_shunt"]:
        device_params["c_ds"] *= 10
    assert switch.figures(params)["spdt"]["tx_il_db"] > base["tx_il_db"] + 0.1


def test_residual_is_the_closed_form_miss():
    params = realistic_params()
    params["blocks"]["tx_series"]["loads"]["on"]["a"] = 2e-3 + 0j
    exact = switch.block_matrix(params, "tx_series", "on")
    # the simulation's device is 2 ohm where the model holds 2.5
    simulated = exact + (1 / 2.0 - 1 / 2.5) * np.array([[1, -1], [-1, 1]])
    residual = switch.residuals(params, {"tx_series_on": simulated})["tx_series_on"]
    assert residual["a"] == pytest.approx(0.1, abs=1e-4)
    assert residual["b"] == pytest.approx(0.1, abs=1e-4)


def test_first_limit_is_the_least():
    result = switch.figures(realistic_params())
    assert result["first_limit_dbm"] == min(result["limits_dbm"].values())
    assert set(result["shares"]) == {"tx_shunt", "rx_series"}


# THE MODEL BESIDE THE BENCHES
def write_run(root, corner="tt", model_extra="", stress="share_txsh_1 = 0.93\nshare_txsh_2 = 1.07\n"
              "share_rxs_1 = 1.01\nshare_rxs_2 = 0.99\n"):
    texts = {
        ("model", "command.log"): "model_tx_il_db = 0.903\nmodel_rx_il_db = 1.543\nmodel_iso_db = 34.25\n"
        + "".join(f"model_share_{s}_{k} = 1.0\nsim_share_{s}_{k} = 1.0\n"
                  for s in ("txsh", "rxs") for k in (1, 2)) + model_extra,
        ("sp_tx", "post.log"): "il_db = 0.900\niso_db = 34.47\n",
        ("sp_rx", "post.log"): "il_db = 1.512\n",
        ("stress", "post.log"): stress,
    }
    for (bench, name), text in texts.items():
        folder = root / "spec" / bench / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(text)


def test_compare_known_answer(tmp_path):
    write_run(tmp_path)
    text = compare.tables(compare.collect([tmp_path]))
    assert "| tt | TX loss (dB) | 0.903 | 0.900 (sp_tx) | +0.003 |" in text
    assert "| tt | isolation (dB) | 34.250 | 34.470 (sp_tx) | -0.220 |" in text
    assert "| tt | TX shunt 2 | 1.000 | 1.000 | 1.070 |" in text


def test_compare_missing_and_garbled_fail(tmp_path):
    with pytest.raises(compare.CompareError):
        compare.collect([tmp_path])
    write_run(tmp_path)
    (tmp_path / "spec" / "stress" / "tt" / "post.log").unlink()
    with pytest.raises(compare.CompareError, match="stress"):
        compare.collect([tmp_path])
    write_run(tmp_path, stress="share_txsh_1 = nan\n")
    with pytest.raises(compare.CompareError):
        compare.collect([tmp_path])
    write_run(tmp_path, model_extra="model: ngspice failed\n")
    with pytest.raises(compare.CompareError, match="unread"):
        compare.collect([tmp_path])
    # stress with a third RX device that the model lacks
    write_run(tmp_path, stress="share_txsh_1 = 1\nshare_txsh_2 = 1\nshare_rxs_1 = 1\n"
              "share_rxs_2 = 1\nshare_rxs_3 = 1\n")
    with pytest.raises(compare.CompareError):
        compare.tables(compare.collect([tmp_path]))
