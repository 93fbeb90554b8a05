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


# ONE DEVICE IN ITS STACK
def device_impedance(omega, device, on, compensation=0.0):
    """Z_on or Z_off of one device with its compensation capacitor across it. On, the
    layout's C_ds is put beside Z_on as well, where it hardly counts."""
    if on:
        z = z_on(omega, device["r_on"], device["c_g_on"], device["c_b"], device.get("r_ds", 0.0))
        across = compensation + device["c_ds"]
    else:
        z = z_off(omega, device["c_g"], device["c_ds"], device["c_b"], device.get("r_ds", 0.0))
        across = compensation
    if across > 0:
        z = 1.0 / (1.0 / z + 1j * omega * across)
    return z


# THE NETWORK: NODAL ADMITTANCE OF BLOCKS, 50 OHM PORTS
class NetworkError(Exception):
    pass


class Network:
    """Blocks joined by node name; node '0' is ground."""

    def __init__(self):
        self.nodes = []
        self.parts = []

    def add(self, y, nodes):
        y = np.asarray(y, dtype=complex)
        if y.shape != (len(nodes), len(nodes)):
            raise NetworkError(f"a {y.shape} matrix on {len(nodes)} nodes")
        if not np.all(np.isfinite(y)):
            raise NetworkError(f"a block on {nodes} has a non-finite admittance")
        for node in nodes:
            if node != "0" and node not in self.nodes:
                self.nodes.append(node)
        self.parts.append((y, list(nodes)))

    def add_series(self, a, b, z):
        if z == 0:
            raise NetworkError(f"zero impedance between {a} and {b}")
        g = 1.0 / complex(z)
        self.add([[g, -g], [-g, g]], [a, b])

    def add_shunt(self, a, y):
        self.add([[y]], [a])

    def matrix(self):
        n = len(self.nodes)
        total = np.zeros((n, n), dtype=complex)
        for y, nodes in self.parts:
            index = [self.nodes.index(x) if x != "0" else -1 for x in nodes]
            for i, row in enumerate(index):
                for j, col in enumerate(index):
                    if row >= 0 and col >= 0:
                        total[row, col] += y[i, j]
        return total

    def terminated(self, ports, z0=Z0):
        missing = [p for p in ports if p not in self.nodes]
        if missing:
            raise NetworkError(f"ports not in the network: {missing}")
        y = self.matrix()
        for port in ports:
            k = self.nodes.index(port)
            y[k, k] += 1.0 / z0
        return y

    def voltages(self, ports, source, z0=Z0):
        """Node voltages for a 1 V EMF behind z0 at source, every other port in z0."""
        y = self.terminated(ports, z0)
        current = np.zeros(len(self.nodes), dtype=complex)
        current[self.nodes.index(source)] = 1.0 / z0
        v = np.linalg.solve(y, current)
        return dict(zip(self.nodes, v))

    def s(self, ports, z0=Z0):
        """S matrix among the port nodes, each port in z0."""
        y = self.terminated(ports, z0)
        index = [self.nodes.index(p) for p in ports]
        s = np.zeros((len(ports), len(ports)), dtype=complex)
        for col, source in enumerate(index):
            current = np.zeros(len(self.nodes), dtype=complex)
            current[source] = 1.0 / z0
            v = np.linalg.solve(y, current)
            s[:, col] = 2.0 * v[index]
            s[col, col] -= 1.0
        return s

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


def stack_shares(volts):
    """Each device's share of a stack's swing over an even share, and its largest fraction
    of the top node's swing; volts: the stack's nodes, top first."""
    swings = np.array([abs(volts[k] - volts[k + 1]) for k in range(len(volts) - 1)])
    whole = abs(volts[0] - volts[-1])
    if whole == 0 or volts[0] == 0:
        raise ValueError("the stack does not swing")
    return list(swings / (whole / len(swings))), float(swings.max() / abs(volts[0]))


def dbm_available(emf_peak, z0=Z0):
    """Available power of a source of this peak EMF behind z0."""
    return 10.0 * math.log10((emf_peak / 2.0)**2 / (2.0 * z0) / 1e-3)
