import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import blocks, netlist, switch  # noqa: E402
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
    device = {"r_on": 2.5, "c_g": 0.36e-12, "c_b": 0.14e-12, "c_ds": 0.0}
    on = sum(eq.stack_impedances(OMEGA, [device] * 3, True))
    off = sum(eq.stack_impedances(OMEGA, [device] * 3, False))
    assert eq.series_loss_db(on) < 1.0
    assert eq.series_loss_db(off) > 20.0
    # on and off swapped: neither state holds
    assert not eq.series_loss_db(off) < 1.0
    assert not eq.series_loss_db(on) > 20.0


# STACK SHARE AND COMPRESSION
def test_even_stack_shares_evenly():
    shares, fraction = eq.stack_shares([-1000j] * 3, [0j, 0j])
    assert shares == pytest.approx([1.0, 1.0, 1.0])
    assert fraction == pytest.approx(1 / 3)


def test_inner_load_puts_the_swing_on_the_top_device():
    load = 1j * OMEGA * 0.3e-12
    shares, _ = eq.stack_shares([-1000j] * 3, [load, load])
    assert shares[0] > shares[1] > shares[2]
    # a compensation capacitor across the top device evens it out again
    device = {"c_g": 0.36e-12, "c_b": 0.14e-12, "c_ds": 0.0}
    bare = eq.stack_impedances(OMEGA, [device] * 3, False)
    compensated = eq.stack_impedances(OMEGA, [device] * 3, False, [0.5e-12, 0.15e-12])
    assert (eq.stack_shares(compensated, [load, load])[0].max()
            < eq.stack_shares(bare, [load, load])[0].max())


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


def test_missing_arm_fails():
    with pytest.raises(switch.ModelError):
        switch.arms_of(".subckt tx_series_arm a b g vddh vss sub1\n.ends\n")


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
    assert blocks.pi_shunts(y) == pytest.approx([0.0, 0.0], abs=1e-12)
