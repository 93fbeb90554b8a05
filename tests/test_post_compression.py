import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "post"))

import compression  # noqa: E402
import waves  # noqa: E402

F0 = 915e6
T0 = 5e-9
TSTEP = 20e-9
PSTART = 8.0
NSTEPS = 20  # 8 to 27 dBm
GAIN = -0.8
ARGS = ["--f0", "915e6", "--t0", "5e-9", "--tstep", "20e-9", "--pstart", "8", "--pstep", "1",
        "--nsteps", "20"]


def uneven_time(stop, seed=7):
    """About 64 points a period, steps from half to one and a half of T/64, ending at stop."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, int(stop * F0 * 64 * 1.1) + 100) / (64 * F0)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop - 0.2 / (64 * F0)], stop)


def linear_amplitude(power_dbm):
    return np.sqrt(2 * 50 * 1e-3 * 10 ** ((power_dbm + GAIN) / 10))


def stepped(time, output_of, stop=None):
    """Load voltage; the first half of each step carries junk (uncompressed, 20 % high)."""
    step = np.clip(np.floor((time - T0) / TSTEP), 0, NSTEPS - 1)
    late = (time - T0 - step * TSTEP) >= TSTEP / 2
    power = PSTART + step
    phase = 2 * np.pi * F0 * time + 0.4
    settled = output_of(linear_amplitude(power), phase)
    junk = 1.2 * linear_amplitude(power) * np.sin(phase)
    return np.where(late, settled, junk)


def run(tmp_path, monkeypatch, capsys, args):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = compression.main(args)
    out, err = capsys.readouterr()
    lines = out.splitlines()
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in lines if "=" in line)}
    notes = [line for line in lines if "=" not in line]
    return status, figures, notes, err


def test_designed_compression(tmp_path, monkeypatch, capsys):
    # Flat to 20 dBm, then the gain falls 0.4 dB a dB: 1 dB down at 22.5 dBm.
    def output(amplitude, phase):
        power = 10 * np.log10(amplitude**2 / (2 * 50) / 1e-3) - GAIN
        drop = 0.4 * np.clip(power - 20, 0, None)
        return amplitude * 10 ** (-drop / 20) * np.sin(phase)

    time = uneven_time(T0 + NSTEPS * TSTEP)
    waves.write(tmp_path / "p1db.txt", "time", time, {"v(ant)": stepped(time, output)})
    status, figures, notes, _ = run(tmp_path, monkeypatch, capsys, ["p1db.txt", *ARGS])
    assert status == 0 and notes == []
    assert figures["ip1db_dbm"] == pytest.approx(22.5, abs=0.01)
    assert figures["ip1db_dbm_gain_db"] == pytest.approx(GAIN, abs=0.01)


def test_tanh_limiter(tmp_path, monkeypatch, capsys):
    limit = 2.5  # volts at the load

    def output(amplitude, phase):
        return limit * np.tanh(amplitude * np.sin(phase) / limit)

    # Independent answer: fundamental of limit * tanh(x sin) on a fine grid,
    # 1 dB below the gain of the first step (itself 0.2 dB into compression).
    theta = 2 * np.pi * np.arange(4096) / 4096

    def gain_db(x):
        fundamental = 2 * np.mean(limit * np.tanh(x * np.sin(theta) / limit) * np.sin(theta))
        return 20 * np.log10(fundamental / x)

    first = gain_db(linear_amplitude(PSTART))
    assert -0.3 < first < -0.1
    x1db = brentq(lambda x: gain_db(x) - first + 1.0, 0.1 * limit, 3 * limit)
    expected = 10 * np.log10(x1db**2 / (2 * 50) / 1e-3) - GAIN

    time = uneven_time(T0 + NSTEPS * TSTEP)
    columns = {"v(tx)": np.zeros_like(time), "v(ant)": stepped(time, output)}
    waves.write(tmp_path / "tanh.txt", "time", time, columns)
    status, figures, notes, _ = run(tmp_path, monkeypatch, capsys,
                                    ["tanh.txt", *ARGS, "--column", "v(ant)", "--name", "p1db"])
    assert status == 0 and notes == []
    assert 15 < expected < 25
    assert figures["p1db"] == pytest.approx(expected, abs=0.1)
    assert figures["p1db_gain_db"] == pytest.approx(GAIN + first, abs=0.01)


def test_linear_gives_lower_bound(tmp_path, monkeypatch, capsys):
    time = uneven_time(T0 + NSTEPS * TSTEP)
    signal = stepped(time, lambda amplitude, phase: amplitude * np.sin(phase))
    waves.write(tmp_path / "lin.txt", "time", time, {"v(ant)": signal})
    status, figures, notes, _ = run(tmp_path, monkeypatch, capsys, ["lin.txt", *ARGS])
    assert status == 0
    assert figures == {"ip1db_dbm": 27.0, "ip1db_dbm_gain_db": pytest.approx(GAIN, abs=0.01)}
    assert len(notes) == 1 and "lower bound" in notes[0]


@pytest.mark.parametrize("case, message", [
    ("short", "does not cover"),
    ("column", "no column 'v(rx)'"),
])
def test_unmeasurable_fails(tmp_path, monkeypatch, capsys, case, message):
    stop = T0 + NSTEPS * TSTEP - (5e-9 if case == "short" else 0)
    time = uneven_time(stop)
    signal = stepped(time, lambda amplitude, phase: amplitude * np.sin(phase))
    waves.write(tmp_path / "run.txt", "time", time, {"v(ant)": signal})
    args = ["run.txt", *ARGS] + (["--column", "v(rx)"] if case == "column" else [])
    status, figures, notes, err = run(tmp_path, monkeypatch, capsys, args)
    assert status == 1 and figures == {} and notes == []
    assert message in err and "run.txt" in err
