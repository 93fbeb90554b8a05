"""Datasheet plots from the stand-in's runs at tt: datasheet_plots.py --sp-tx RUN ... -o doc

Each RUN is a run folder of `signoff sim signoff/standin.toml BENCH --corner tt`
(build/signoff/standin.sim.BENCH); its records are read from RUN/spec/BENCH/tt.
Every record is read and measured before any PNG is written.
"""

import argparse
import datetime
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "post"))

import compression  # noqa: E402
import harmonics  # noqa: E402
import settle  # noqa: E402
import sparams  # noqa: E402
import stack  # noqa: E402
import waves  # noqa: E402
from waves import PostError  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNER = "tt"
CAPTION = "stand-in, tt, extracted RX core"
SIZE = (6.4, 4.0)
DPI = 100

# AS THE BENCHES' POST LINES IN signoff/benches.toml
F0 = 915e6
STRESS_T_FROM = 300e-9
HARM_T_FROM = 300e-9
SETTLE_T_FALL = 9e-6
SETTLE_EVERY = 37
SETTLE_LENGTH = 8
SETTLE_MEASURE = 3
SETTLE_TOL_DB = 0.5

# as the decks drive them
P1DB_RECORD = "p1db_0.txt"
HARM_DBM = 14.0
SETTLE_AVAILABLE_DBM = -10.0
STRESS_RECORDS = {18: "stress_18.txt", 21: "stress_21.txt"}
STACK_NAMES = {"txsh": "TX shunt", "rxs": "RX series"}

# rows of signoff/mikstak.limits.toml drawn as limits
LIMIT_ROWS = {"ip1db": "min", "h2": "max", "h3": "max", "stack_share": "max", "rx_settle": "max"}


class PlotError(Exception):
    """A run folder, record or limit that cannot give a plot."""


# RUNS AND LIMITS
class Run:
    """The records of one bench's run at tt, and how that run was made."""

    def __init__(self, bench, folder):
        self.bench = bench
        self.folder = Path(folder)
        self.records = self.folder / "spec" / bench / CORNER
        if not self.records.is_dir():
            raise PlotError(f"{bench}: no {self.records} (run: signoff sim signoff/standin.toml "
                            f"{bench} --corner {CORNER})")

    def record(self, name):
        path = self.records / name
        if not path.is_file():
            raise PlotError(f"{self.bench}: missing record {path}")
        return path

    def read(self, name):
        return waves.read(str(self.record(name).resolve()))

    def when(self):
        """UTC time at which the run's ngspice log was last written."""
        log = self.record("run.log")
        stamp = datetime.datetime.fromtimestamp(log.stat().st_mtime, datetime.timezone.utc)
        return stamp.strftime("%Y-%m-%dT%H:%M:%SZ")

    def made_by(self):
        return f"signoff sim signoff/standin.toml {self.bench} --corner {CORNER}, {self.when()}"


def limits(path):
    try:
        rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{path}: cannot read: {error}") from None
    found = {}
    for name, side in LIMIT_ROWS.items():
        if name not in rows or side not in rows[name]:
            raise PlotError(f"{path}: no row '{name}' with a {side}")
        found[name] = float(rows[name][side])
    return found


def figures_of(module, argv, what):
    """Figures of a post script's measure(argv), by name."""
    figures, _ = module.measure(argv)
    named = dict(figures)
    if not named:
        raise PlotError(f"{what}: no figures")
    return named


# MEASURES
def sparam_curve(run, record, row, col):
    """(frequency, |S(row, col)| in dB, its value at F0) from an sp record."""
    table = run.read(record)
    network = sparams.network(table)
    curve = 20 * np.log10(np.abs(network.s[:, row - 1, col - 1]))
    at_f0 = waves.db20(sparams.magnitude(table, network, row, col, F0))
    return network.f, curve, at_f0


def compression_curve(table):
    """Available power, gain and output power per settled step, and the 1 dB point or None."""
    available, gains, _ = compression.step_gains(table, "v(ant)", "p_avail", F0)
    found = compression.one_db_point(available, gains)
    point = None if found is None else found[0]
    return {"available": available, "gain": gains, "output": available + gains, "p1db": point}


def step_harmonics(table, column="v(ant)", power_column="p_avail", f0=F0):
    """Available power and H2, H3 in dBc for each step, over the window compression.py measures.

    The last half of each step, whole periods ending at its end, fitted on the step alone.
    """
    powers, h2, h3 = [], [], []
    for power, first, last in compression.steps_of(table, power_column):
        step_start, step_end = table.scale[first], table.scale[last]
        periods = waves.whole_periods((step_end - step_start) / 2, f0)
        if periods < 2:
            raise PlotError(f"{table.path}: half the step at {power:.6g} dBm is shorter "
                            "than 2 periods")
        samples = waves.resample(table, column, step_end - periods / f0, step_end,
                                 periods * compression.PER_PERIOD,
                                 fit_from=step_start, fit_to=step_end)
        tones = [abs(waves.phasor(samples, periods, order)) for order in (1, 2, 3)]
        if min(tones) <= 0:
            raise PlotError(f"{table.path}: a harmonic is exactly zero in the step at "
                            f"{power:.6g} dBm")
        powers.append(power)
        h2.append(waves.db20(tones[1] / tones[0]))
        h3.append(waves.db20(tones[2] / tones[0]))
    return np.array(powers), np.array(h2), np.array(h3)


def stack_shares(path):
    """{stack: [share of device 1, 2, ...]} from stack.py's figures."""
    figures = figures_of(stack, [str(path), "--t-from", str(STRESS_T_FROM)], path)
    shares = {}
    for name, value in figures.items():
        parts = name.split("_")
        if parts[0] == "share" and len(parts) == 3:
            shares.setdefault(parts[1], {})[int(parts[2])] = value
    if not shares:
        raise PlotError(f"{path}: stack.py gave no share_ figures")
    return {key: [devices[index] for index in sorted(devices)] for key, devices in shares.items()}


def settle_argv(path):
    return [str(path), "--f0", str(F0), "--t-fall", str(SETTLE_T_FALL),
            "--every", str(SETTLE_EVERY), "--length", str(SETTLE_LENGTH),
            "--measure", str(SETTLE_MEASURE), "--tol-db", str(SETTLE_TOL_DB)]


def loss_db(amplitude, available_dbm=SETTLE_AVAILABLE_DBM):
    """Loss from the available power to a 50 ohm load of peak `amplitude`."""
    return available_dbm - 10 * np.log10(np.asarray(amplitude) ** 2 / (2 * 50.0) / 1e-3)


def settle_curve(path):
    table = waves.read(str(path))
    shape = (F0, SETTLE_T_FALL, SETTLE_EVERY, SETTLE_LENGTH, SETTLE_MEASURE)
    amplitudes, centres = settle.burst_amplitudes(table, "v_rx", *shape)
    reference, _ = settle.burst_amplitudes(table, "v_ref", *shape)
    figures = figures_of(settle, settle_argv(path), path)
    return {"time_ns": (centres - SETTLE_T_FALL) * 1e9, "loss": loss_db(amplitudes),
            "final": float(loss_db(np.exp(np.log(reference).mean()))),
            "settle_ns": figures["rx_settle_ns"]}


# READING EVERY RUN
def gather(args):
    data = {"limits": limits(args.limits), "made_by": {}}

    run = Run("sp_tx", args.sp_tx)
    data["sp_tx"] = {"s21": sparam_curve(run, "sp_tx.txt", sparams.ANT, sparams.TX),
                     "s31": sparam_curve(run, "sp_tx.txt", sparams.RX, sparams.TX)}
    data["made_by"]["sparams"] = [run.made_by()]
    if args.sp_rx:
        run = Run("sp_rx", args.sp_rx)
        data["sp_rx"] = {"s32": sparam_curve(run, "sp_rx.txt", sparams.RX, sparams.ANT)}
        data["made_by"]["sparams"].append(run.made_by())

    run = Run("p1db", args.p1db)
    table = run.read(P1DB_RECORD)
    data["compression"] = compression_curve(table)
    data["harmonics"] = step_harmonics(table)
    data["made_by"]["compression"] = [run.made_by()]
    data["made_by"]["harmonics"] = [run.made_by()]
    if args.harm:
        run = Run("harm", args.harm)
        path = run.record("harm.txt").resolve()
        figures = figures_of(harmonics, [str(path), "--f0", str(F0), "--t-from", str(HARM_T_FROM)],
                             path)
        data["harm"] = (figures["h2_dbc"], figures["h3_dbc"])
        data["made_by"]["harmonics"].append(run.made_by())

    run = Run("stress", args.stress)
    data["stress"] = {dbm: stack_shares(run.record(name).resolve())
                      for dbm, name in STRESS_RECORDS.items()}
    data["made_by"]["stack_share"] = [run.made_by()]

    run = Run("settle", args.settle)
    data["settle"] = settle_curve(run.record("settle.txt").resolve())
    data["made_by"]["rx_settle"] = [run.made_by()]
    return data


# PLOTS
def save(figure, out, name, made_by):
    description = (f"Generated by scripts/datasheet_plots.py from the stand-in's runs at tt "
                   f"({CAPTION}): " + "; ".join(made_by))
    path = Path(out) / f"plot_{name}.png"
    figure.savefig(path, dpi=DPI, metadata={"Description": description})
    plt.close(figure)
    return path


def plot_sparams(data):
    panels = 2 if "sp_rx" in data else 1
    figure, axes = plt.subplots(1, panels, figsize=SIZE, squeeze=False, layout="constrained")
    left = axes[0][0]
    for key, label in (("s21", "S21, TX to ANT"), ("s31", "S31, TX to RX")):
        frequency, curve, at_f0 = data["sp_tx"][key]
        left.plot(frequency / 1e9, curve, label=f"{label}: {at_f0:.2f} dB")
    left.set_title("transmit mode", fontsize=9)
    panel_list = [left]
    if panels == 2:
        right = axes[0][1]
        frequency, curve, at_f0 = data["sp_rx"]["s32"]
        right.plot(frequency / 1e9, curve, color="C2", label=f"S32, ANT to RX: {at_f0:.2f} dB")
        right.set_title("receive mode", fontsize=9)
        panel_list.append(right)
    for axis in panel_list:
        axis.axvline(F0 / 1e9, color="grey", linestyle=":", label="915 MHz")
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel("|S| (dB)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="lower left")
    figure.suptitle(f"S-parameters, 50 ohm ports ({CAPTION})", fontsize=10)
    return figure


def plot_compression(data, limit):
    curve = data["compression"]
    figure, output = plt.subplots(figsize=SIZE, layout="constrained")
    gain = output.twinx()
    output.plot(curve["available"], curve["output"], "o-", color="C0", markersize=4,
                label="output power at ANT")
    gain.plot(curve["available"], curve["gain"], "s-", color="C1", markersize=4,
              label="gain")
    output.set_xlabel("available input power at TX (dBm)")
    output.set_ylabel("output power at ANT (dBm)", color="C0")
    gain.set_ylabel("gain (dB)", color="C1")
    reference = curve["gain"][0]
    gain.set_ylim(reference - 1.6, reference + 0.4)
    gain.axhline(reference - 1.0, color="C1", linestyle="--", linewidth=0.8,
                 label="1 dB below the first step's gain")
    if curve["p1db"] is not None:
        output.axvline(curve["p1db"], color="C3", label=f"input P1dB {curve['p1db']:.1f} dBm")
        note = f"input P1dB {curve['p1db']:.1f} dBm"
    else:
        top = curve["available"][-1]
        drop = reference - curve["gain"][-1]
        note = (f"no 1 dB compression up to the sweep's top, {top:.0f} dBm\n"
                f"(gain {drop:.2f} dB below the first step's there)")
        output.axvline(limit, color="C3", linestyle=":",
                       label=f"specification limit, {limit:.0f} dBm")
    output.text(0.02, 0.97, note, transform=output.transAxes, va="top", fontsize=8)
    handles = output.get_legend_handles_labels()
    more = gain.get_legend_handles_labels()
    output.legend(handles[0] + more[0], handles[1] + more[1], fontsize=7, loc="lower right")
    output.grid(alpha=0.3)
    output.set_title(f"TX to ANT compression, 915 MHz, per settled step ({CAPTION})", fontsize=9)
    return figure


def plot_harmonics(data, limit):
    powers, h2, h3 = data["harmonics"]
    figure, axis = plt.subplots(figsize=SIZE, layout="constrained")
    axis.plot(powers, h2, "o-", color="C0", markersize=4, label="H2, p1db steps")
    axis.plot(powers, h3, "s-", color="C1", markersize=4, label="H3, p1db steps")
    if "harm" in data:
        bench_h2, bench_h3 = data["harm"]
        axis.plot([HARM_DBM], [bench_h2], "D", color="C0", markerfacecolor="none", markersize=8,
                  label=f"H2, harm bench at {HARM_DBM:.0f} dBm: {bench_h2:.1f} dBc")
        axis.plot([HARM_DBM], [bench_h3], "D", color="C1", markerfacecolor="none", markersize=8,
                  label=f"H3, harm bench at {HARM_DBM:.0f} dBm: {bench_h3:.1f} dBc")
    axis.axhline(limit, color="C3", linestyle="--", label=f"limit {limit:.0f} dBc")
    axis.set_xlabel("available input power at TX (dBm)")
    axis.set_ylabel("harmonic at ANT (dBc)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    axis.set_title(f"Harmonics at ANT, transmit mode ({CAPTION})", fontsize=9)
    return figure


def plot_stack_share(data, limit):
    figure, axis = plt.subplots(figsize=SIZE, layout="constrained")
    labels, positions = [], []
    runs = sorted(data["stress"])
    width = 0.8 / len(runs)
    for number, dbm in enumerate(runs):
        bars, where = [], []
        for stack_number, key in enumerate(sorted(data["stress"][dbm])):
            for index, share in enumerate(data["stress"][dbm][key]):
                slot = stack_number * 4 + index
                bars.append(share)
                where.append(slot + (number - (len(runs) - 1) / 2) * width)
                if number == 0:
                    labels.append(f"{STACK_NAMES.get(key, key)}\n{index + 1}")
                    positions.append(slot)
        axis.bar(where, bars, width=width, label=f"{dbm} dBm into TX")
    axis.axhline(1.0, color="grey", linewidth=0.8, linestyle=":")
    axis.axhline(limit, color="C3", linestyle="--", label=f"limit {limit:g} (at 18 dBm)")
    axis.set_xticks(positions, labels, fontsize=8)
    axis.set_ylabel("device swing / even share")
    axis.set_xlabel("off device; 1 is at the signal end (TX shunt: TX, RX series: ANT)",
                    fontsize=8)
    axis.set_ylim(0, max(limit * 1.3, axis.get_ylim()[1]))
    axis.legend(fontsize=7, loc="upper center", ncols=3)
    axis.grid(axis="y", alpha=0.3)
    axis.set_title(f"Off stacks' drain-source swing over an even share ({CAPTION})", fontsize=9)
    return figure


def plot_rx_settle(data, limit):
    curve = data["settle"]
    final = curve["final"]
    figure, axes = plt.subplots(1, 2, figsize=SIZE, layout="constrained")
    for axis, zoom in zip(axes, (False, True)):
        axis.plot(curve["time_ns"], curve["loss"], "o-", markersize=3, label="RX loss, each burst")
        axis.axhline(final, color="grey", linewidth=0.8, label=f"final value {final:.2f} dB")
        axis.axhspan(final - SETTLE_TOL_DB, final + SETTLE_TOL_DB, color="grey", alpha=0.2,
                     label=f"final \u00b1{SETTLE_TOL_DB:g} dB")
        axis.axvline(curve["settle_ns"], color="C2",
                     label=f"within it from {curve['settle_ns']:.0f} ns")
        axis.axvline(limit, color="C3", linestyle="--", label=f"limit {limit:.0f} ns")
        axis.set_xlabel("time after TXEN falls (ns)")
        axis.grid(alpha=0.3)
        if zoom:
            axis.set_ylim(final - 1.0, final + 3.0)
            axis.set_title("near the final value", fontsize=9)
        else:
            axis.set_ylim(bottom=0)
            axis.set_ylabel("ANT to RX loss (dB)")
            axis.set_title("whole record", fontsize=9)
    axes[1].legend(fontsize=7, loc="upper right")
    figure.suptitle(f"RX loss after TXEN falls, -10 dBm bursts ({CAPTION})", fontsize=10)
    return figure


def draw(data, out):
    limit = data["limits"]
    made_by = data["made_by"]
    return [
        save(plot_sparams(data), out, "sparams", made_by["sparams"]),
        save(plot_compression(data, limit["ip1db"]), out, "compression", made_by["compression"]),
        save(plot_harmonics(data, max(limit["h2"], limit["h3"])), out, "harmonics",
             made_by["harmonics"]),
        save(plot_stack_share(data, limit["stack_share"]), out, "stack_share",
             made_by["stack_share"]),
        save(plot_rx_settle(data, limit["rx_settle"]), out, "rx_settle", made_by["rx_settle"]),
    ]


def summary(data):
    """The figures each plot shows, as lines for the log."""
    lines = []
    for key, label in (("s21", "S21"), ("s31", "S31")):
        lines.append(f"sparams: {label} at 915 MHz = {data['sp_tx'][key][2]:.3f} dB")
    if "sp_rx" in data:
        lines.append(f"sparams: S32 (receive) at 915 MHz = {data['sp_rx']['s32'][2]:.3f} dB")
    curve = data["compression"]
    lines.append(f"compression: top {curve['available'][-1]:.6g} dBm, gain "
                 f"{curve['gain'][0]:.3f} dB at {curve['available'][0]:.6g} dBm, change "
                 f"{curve['gain'][-1] - curve['gain'][0]:.3f} dB; P1dB "
                 + ("none in the sweep" if curve["p1db"] is None else f"{curve['p1db']:.3f} dBm"))
    powers, h2, h3 = data["harmonics"]
    for power, second, third in zip(powers, h2, h3):
        lines.append(f"harmonics: {power:.6g} dBm: H2 {second:.2f} dBc, H3 {third:.2f} dBc")
    if "harm" in data:
        lines.append(f"harmonics: harm bench {HARM_DBM:g} dBm: H2 {data['harm'][0]:.2f} dBc, "
                     f"H3 {data['harm'][1]:.2f} dBc")
    for dbm in sorted(data["stress"]):
        for key, shares in sorted(data["stress"][dbm].items()):
            lines.append(f"stack_share: {dbm} dBm {key}: "
                         + ", ".join(f"{share:.3f}" for share in shares))
    settled = data["settle"]
    lines.append(f"rx_settle: {settled['settle_ns']:.1f} ns, final loss {settled['final']:.3f} dB")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet_plots.py", description=__doc__.splitlines()[0])
    parser.add_argument("--limits", required=True, help="signoff/mikstak.limits.toml")
    parser.add_argument("--sp-tx", required=True, metavar="RUN")
    parser.add_argument("--sp-rx", metavar="RUN", help="adds the receive-mode panel")
    parser.add_argument("--p1db", required=True, metavar="RUN")
    parser.add_argument("--harm", metavar="RUN", help="adds the harm bench's 14 dBm points")
    parser.add_argument("--stress", required=True, metavar="RUN")
    parser.add_argument("--settle", required=True, metavar="RUN")
    parser.add_argument("-o", "--out", required=True, help="folder for the PNGs")
    args = parser.parse_args(argv)
    try:
        if not Path(args.out).is_dir():
            raise PlotError(f"{args.out}: no such folder")
        data = gather(args)
    except (PlotError, PostError) as error:
        print(f"datasheet_plots.py: error: {error}", file=sys.stderr)
        return 1
    for line in summary(data):
        print(line)
    for path in draw(data, args.out):
        print(f"wrote {path} ({path.stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
