import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import blocks, sizing, topology  # noqa: E402
from model import equations as eq  # noqa: E402

OPEN = 1e-9    # S: an off arm as a near-open


def series(ohms):
    return sizing.series_y(ohms)


def resistor_arms(tx_ohms=10.0, core_ohms=20.0, shunt_ohms=5.0):
    """Every block a resistor: on arms pass, off arms are near-open, blocks are shorts."""
    return {
        "dc_block": series(1e-6),
        "tx_series_on": series(tx_ohms),
        "tx_series_off": series(1 / OPEN),
        "tx_shunt_on": np.array([[1 / shunt_ohms]]),
        "tx_shunt_off": np.array([[OPEN]]),
        "core_on": series(core_ohms),
        "core_off": series(1 / OPEN),
    }


# KNOWN ANSWERS
def test_series_resistor_between_two_ports():
    net = eq.Network()
    net.add_series("P1", "P2", 50.0)
    s = net.s(["P1", "P2"])
    assert topology.loss_db(s, 1, 0) == pytest.approx(20 * math.log10(1.5))
    assert abs(s[0, 0]) == pytest.approx(1 / 3)


def test_spdt_of_resistors():
    arms = resistor_arms()
    figures = sizing.top_figures(arms, "spdt", wires={})
    # 10 ohm between 50 ohm ports: 20 log(1.1)
    assert figures["tx_il_db"] == pytest.approx(20 * math.log10(1.1), abs=1e-4)
    # receive: 20 ohm in series, the TX side near-open behind its 5 ohm shunt
    assert figures["rx_il_db"] == pytest.approx(20 * math.log10(1.2), abs=1e-4)
    assert figures["tx_rx_iso_db"] > 100


def test_sp3t_of_resistors():
    arms = resistor_arms()
    figures = sizing.top_figures(arms, "sp3t", wires={}, route=(2.0, 0.0))
    assert figures["tx_il_db"] == pytest.approx(20 * math.log10(1.1), abs=1e-4)
    assert figures["rx_il_db"] == pytest.approx(20 * math.log10(1.2), abs=1e-4)
    # AUX also through its 2 ohm route
    assert figures["aux_il_db"] == pytest.approx(20 * math.log10(1.22), abs=1e-4)
    assert figures["tx_aux_iso_db"] > 100


def test_shunt_capacitance_at_ant_costs_loss():
    arms = resistor_arms()
    bare = sizing.top_figures(arms, "spdt", wires={})["tx_il_db"]
    loaded = sizing.top_figures(arms, "spdt", wires={"ant_i": 1e-12})["tx_il_db"]
    # 1 pF at 915 MHz beside 25 ohm: about 0.09 dB more
    assert loaded - bare == pytest.approx(0.09, abs=0.03)


# STATES
def test_swapped_states_fail():
    arms = resistor_arms()
    arms["core_on"], arms["core_off"] = arms["core_off"], arms["core_on"]
    with pytest.raises(sizing.JoinError, match="swapped"):
        sizing.top_figures(arms, "spdt", wires={})
    arms = resistor_arms()
    arms["tx_shunt_on"], arms["tx_shunt_off"] = arms["tx_shunt_off"], arms["tx_shunt_on"]
    with pytest.raises(sizing.JoinError, match="swapped"):
        sizing.top_figures(arms, "spdt", wires={})


def test_unknown_state_fails():
    with pytest.raises(sizing.JoinError):
        topology.network(sizing.BlockParts(resistor_arms()), "spdt", "aux", wires={})


# MISSING AND GARBLED INPUT
def test_missing_block_fails():
    arms = resistor_arms()
    del arms["tx_series_off"]
    with pytest.raises(sizing.JoinError, match="tx_series_off"):
        sizing.top_figures(arms, "spdt", wires={})


def test_sp3t_without_route_fails():
    with pytest.raises(sizing.JoinError, match="route"):
        sizing.top_figures(resistor_arms(), "sp3t", wires={})


def test_wrong_shape_and_nan_fail():
    net = eq.Network()
    with pytest.raises(eq.NetworkError):
        net.add(np.eye(3), ["a", "b"])
    with pytest.raises(eq.NetworkError):
        net.add([[float("nan")]], ["a"])


def test_garbled_s_file_fails(tmp_path):
    path = tmp_path / "s.txt"
    path.write_text("frequency s_1_1 s_1_2 s_2_1 s_2_2\n9.15e8 0.1 0.2 nan\n")
    with pytest.raises((blocks.SimulationError, ValueError)):
        blocks.read_s(path, 2, 915e6)
    with pytest.raises(blocks.SimulationError):
        blocks.read_s(tmp_path / "none.txt", 2, 915e6)


def test_table_of_garbled_result_fails(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps({"corner": "tt"}))
    with pytest.raises(sizing.JoinError):
        sizing.table([path], "test")
    path.write_text("{not json")
    with pytest.raises(sizing.JoinError):
        sizing.table([path], "test")


# GEOMETRY BY THE KIT'S FINGER FORMULAS
def test_device_geometry_of_todays_stack_device():
    device = sizing.Device(2, 6, 26, 8)
    assert device.width == 2496 and device.nf == 312
    text = device.geometry()
    for expected in ("ad=361.92", "as=364.24", "pd=2586.48", "ps=2603.06"):
        assert expected in text
    x, y = device.tub()
    # the drawn core's stack tub, 48.32 x 59.29 um
    assert (x, y) == pytest.approx((48.32, 59.29), abs=0.01)


def test_stack_shares():
    shares, fraction = eq.stack_shares([1.0, 0.5, 0.0])
    assert shares == pytest.approx([1.0, 1.0])
    assert fraction == pytest.approx(0.5)
    shares, fraction = eq.stack_shares([1.0, 0.4, 0.0])
    assert max(shares) == pytest.approx(1.2)
    assert fraction == pytest.approx(0.6)
