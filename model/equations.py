"""Closed-form impedances and losses of the stacked switch."""

import math

import numpy as np

Z0 = 50.0


# ONE DEVICE, GATE AND BODY RF FLOATED
# The seed design ("A 900-MHz 30-dBm bulk CMOS transmit/receive switch using stacking
# architecture, high substrate isolation and RF floated body", section 2, Fig. 4 and
# equations 2 to 4).

def gate_capacitance(c_gs, c_gd):
    """C_G: the overlap capacitances in series through the floated gate."""
    return c_gs * c_gd / (c_gs + c_gd)


def body_capacitance(c_sb, c_db):
    """C_B: the source and drain junctions in series through the floated body."""
    return c_sb * c_db / (c_sb + c_db)


def z_on(omega, r_on, c_g, c_b, r_ds=0.0):
    """Z_on: R_on beside C_G and beside R_ds in series with C_B."""
    a = 1.0 - omega**2 * c_g * c_b * r_on * r_ds
    b = c_g * r_on + c_b * r_ds + c_b * r_on
    real = r_on * a + omega**2 * c_b * r_ds * r_on * b
    imag = omega * r_on * (c_b * r_ds * a - b)
    return (real + 1j * imag) / (a**2 + omega**2 * b**2)


def z_off(omega, c_g, c_ds, c_b, r_ds=0.0):
    """Z_off: C_G and C_ds beside R_ds in series with C_B."""
    c_t = c_g + c_ds + c_b
    real = omega**2 * c_b * r_ds * (c_t - c_g - c_ds)
    imag = -omega * (c_t + omega**2 * c_b**2 * r_ds**2 * (c_g + c_ds))
    return (real + 1j * imag) / (omega**4 * c_b**2 * r_ds**2 * (c_g + c_ds)**2 + omega**2 * c_t**2)


def series_loss_db(z, z0=Z0):
    """Insertion loss (on) or isolation (off) of one series impedance between two ports."""
    return 10.0 * math.log10(abs((2 * z0 + z) / (2 * z0))**2)


def capacitor(omega, c):
    return 1.0 / (1j * omega * c)


# A STACK
def stack_impedances(omega, devices, on, compensation=()):
    """Each device's impedance, top first; compensation[k] is the capacitor across device k."""
    impedances = []
    for k, device in enumerate(devices):
        if on:
            z = z_on(omega, device["r_on"], device["c_g"], device["c_b"], device.get("r_ds", 0.0))
        else:
            z = z_off(omega, device["c_g"], device["c_ds"], device["c_b"], device.get("r_ds", 0.0))
            if k < len(compensation) and compensation[k] > 0:
                z = 1.0 / (1.0 / z + 1j * omega * compensation[k])
        impedances.append(z)
    return impedances


# THE NETWORK: SERIES IMPEDANCES, SHUNT ADMITTANCES, 50 OHM PORTS
class Network:
    def __init__(self):
        self.nodes = []
        self.series = []
        self.shunts = []

    def node(self, name):
        if name not in self.nodes:
            self.nodes.append(name)
        return self.nodes.index(name)

    def add_series(self, a, b, z):
        if z == 0:
            raise ValueError(f"zero impedance between {a} and {b}")
        self.series.append((self.node(a), self.node(b), complex(z)))

    def add_shunt(self, a, y):
        self.shunts.append((self.node(a), complex(y)))

    def solve(self, shunts, currents):
        """Node voltages with extra shunt admittances and injected currents, by node name."""
        n = len(self.nodes)
        y = np.zeros((n, n), dtype=complex)
        for a, b, z in self.series:
            y[a, a] += 1 / z
            y[b, b] += 1 / z
            y[a, b] -= 1 / z
            y[b, a] -= 1 / z
        for a, admittance in self.shunts:
            y[a, a] += admittance
        for name, admittance in shunts.items():
            y[self.node(name), self.node(name)] += admittance
        current = np.zeros(n, dtype=complex)
        for name, value in currents.items():
            current[self.node(name)] = value
        v = np.linalg.solve(y, current)
        return {name: v[i] for i, name in enumerate(self.nodes)}

    def voltages(self, ports, source, z0=Z0):
        """Node voltages for a 1 V EMF behind z0 at source, every other port in z0."""
        return self.solve({port: 1 / z0 for port in ports}, {source: 1 / z0})

    def loss_db(self, ports, source, load, z0=Z0):
        """-20 log |S(load, source)|: S21 = 2 V(load) / EMF."""
        v = self.voltages(ports, source, z0)
        return -20.0 * math.log10(abs(2 * v[load]))


# COMPRESSION
def off_device_swing_limit(v_th, vddh, v_junction):
    """Largest peak drain-source swing on one off device.

    Its floated gate and body ride half the swing: the gate, held at -VDDH/2 from the
    source, reaches threshold at 2 (V_th + VDDH/2); a drain or source junction, reverse
    biased by VDDH/2, is v_junction forward at 2 (VDDH/2 + v_junction).
    """
    return 2.0 * min(v_th + vddh / 2.0, vddh / 2.0 + v_junction)


def on_device_swing_limit(v_th, vddh):
    """Largest peak drain-source swing on one on device before its channel pinches off.

    Its floated gate rides the mean of drain and source, VDDH/2 above them: the drain end
    pinches off once half the swing takes the gate-drain voltage below threshold.
    """
    return 2.0 * (vddh / 2.0 - v_th)


def stack_shares(impedances, node_shunts, top_voltage=1.0):
    """Each device's share of an off stack's swing over an even share.

    impedances: top to bottom; node_shunts: admittance to ground at each inner node.
    The top is driven, the bottom is held at ground. Returns (shares, largest fraction
    of the top's swing across one device).
    """
    count = len(impedances)
    if len(node_shunts) != count - 1:
        raise ValueError("one shunt for each inner node")
    network = Network()
    for k, z in enumerate(impedances):
        network.add_series(f"n{k}", f"n{k + 1}", z)
    for k, y in enumerate(node_shunts):
        network.add_shunt(f"n{k + 1}", y)
    # the top driven through a small resistance, the bottom grounded through another
    stiff = 1e9
    v = network.solve({"n0": stiff, f"n{count}": stiff}, {"n0": stiff * top_voltage})
    volts = [v[f"n{k}"] for k in range(count + 1)]
    swings = np.array([abs(volts[k] - volts[k + 1]) for k in range(count)])
    whole = abs(volts[0] - volts[-1])
    return swings / (whole / count), float(swings.max() / abs(volts[0]))


def dbm_available(emf_peak, z0=Z0):
    """Available power of a source of this peak EMF behind z0."""
    return 10.0 * math.log10((emf_peak / 2.0)**2 / (2.0 * z0) / 1e-3)
