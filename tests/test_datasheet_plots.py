import shlex
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_plots  # noqa: E402
import waves  # noqa: E402

F0 = 915e6
STEP = 20 / F0
POWERS = np.concatenate(([8.0, 12.0, 16.0], np.arange(18.0, 30.5, 1.0)))
PLOTS = ("sparams", "compression", "harmonics", "stack_share", "rx_settle")


def uneven_time(start, stop, seed=7):
    """About 64 points a period, steps from half to one and a half of T/64."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, int((stop - start) * F0 * 64 * 1.1) + 100) / (64 * F0)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop - 0.2 / (64 * F0)], stop)


def stepped(path, knee=None, slope=0.0, h2=lambda p: -70 + 0 * p, h3=lambda p: -80 + 0 * p):
    """A p1db record: flat gain to knee dBm then falling slope dB a dB, H2 and H3 in dBc
    as functions of the step's power; the first half of each step is junk."""
    time = uneven_time(0.0, len(POWERS) * STEP)
    step = np.minimum(np.floor(time / STEP).astype(int), len(POWERS) - 1)
    power = POWERS[step]
    drop = 0 if knee is None else slope * np.clip(power - knee, 0, None)
    amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** ((power - 0.8 - drop) / 10))
    phase = 2 * np.pi * F0 * time + 0.4
    settled = amplitude * (np.sin(phase) + 10 ** (h2(power) / 20) * np.sin(2 * phase + 1.0)
                           + 10 ** (h3(power) / 20) * np.sin(3 * phase - 0.5))
    junk = 1.2 * amplitude * np.sin(phase) + 0.1 * amplitude * np.sin(2 * phase)
    late = (time - step * STEP) >= STEP / 2
    waves.write(path, "time", time, {"p_avail": power, "v(ant)": np.where(late, settled, junk)})


def run_folder(root, bench):
    folder = root / f"standin.sim.{bench}"
    records = folder / "spec" / bench / "tt"
    records.mkdir(parents=True)
    (records / "run.log").write_text("ngspice\n")
    return folder, records


def sp_record(path):
    frequency = np.linspace(0.5e9, 1.5e9, 21)
    s = {f"s_{row}_{col}": np.full(21, 0.01 + 0j) for row in (1, 2, 3) for col in (1, 2, 3)}
    s["s_2_1"] = s["s_1_2"] = np.full(21, 0.9 + 0.1j)
    s["s_3_2"] = s["s_2_3"] = np.full(21, 0.85 - 0.1j)
    waves.write(path, "frequency", frequency, s)


def stress_record(path):
    time = np.arange(0, 400e-9, 1 / (64 * F0))
    tone = np.sin(2 * np.pi * F0 * time)
    waves.write(path, "time", time, {"ds_rxs_1": 1.1 * tone, "ds_rxs_2": 1.0 * tone,
                                     "ds_rxs_3": 0.9 * tone, "ds_txsh_1": tone, "ds_txsh_2": tone})


def settle_record(path):
    # the loss falls to its final value with a 150 ns time constant after 9 us
    time = uneven_time(8.95e-6, 10.6e-6)
    tone = np.sin(2 * np.pi * F0 * time)
    final = 0.085
    envelope = final * (1 - 0.9 * np.exp(-np.clip(time - 9e-6, 0, None) / 150e-9))
    waves.write(path, "time", time, {"v_rx": envelope * tone, "v_ref": final * tone})


def runs(root, p1db=True):
    """Run folders of every bench, synthetic; p1db's record left out when p1db is False."""
    folders = {}
    folders["sp_tx"], records = run_folder(root, "sp_tx")
    sp_record(records / "sp_tx.txt")
    folders["p1db"], records = run_folder(root, "p1db")
    if p1db:
        stepped(records / "p1db_0.txt", knee=20, slope=0.4)
    folders["stress"], records = run_folder(root, "stress")
    stress_record(records / "stress_18.txt")
    stress_record(records / "stress_21.txt")
    folders["settle"], records = run_folder(root, "settle")
    settle_record(records / "settle.txt")
    return folders


def argv(folders, out):
    args = ["--limits", str(ROOT / "signoff" / "mikstak.limits.toml"), "-o", str(out)]
    for bench, folder in folders.items():
        args += [f"--{bench.replace('_', '-')}", str(folder)]
    return args


def test_every_plot_written_small_and_labelled(tmp_path, capsys):
    out = tmp_path / "doc"
    out.mkdir()
    assert datasheet_plots.main(argv(runs(tmp_path), out)) == 0
    printed = capsys.readouterr().out
    assert "P1dB 22.500 dBm" in printed
    for name in PLOTS:
        path = out / f"plot_{name}.png"
        assert path.stat().st_size < 80_000
        with Image.open(path) as image:
            assert image.size == (640, 400)
            description = image.info["Description"]
        assert "scripts/datasheet_plots.py" in description
        assert "stand-in, tt, extracted RX core" in description
        assert "signoff sim signoff/standin.toml" in description


def test_missing_record_fails_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "doc"
    out.mkdir()
    assert datasheet_plots.main(argv(runs(tmp_path, p1db=False), out)) == 1
    assert "missing record" in capsys.readouterr().err
    assert not list(out.iterdir())


def test_missing_run_folder_fails(tmp_path, capsys):
    out = tmp_path / "doc"
    out.mkdir()
    folders = runs(tmp_path)
    folders["settle"] = tmp_path / "nowhere"
    assert datasheet_plots.main(argv(folders, out)) == 1
    assert "settle" in capsys.readouterr().err
    assert not list(out.iterdir())


def test_garbled_record_fails(tmp_path, capsys):
    out = tmp_path / "doc"
    out.mkdir()
    folders = runs(tmp_path)
    record = folders["p1db"] / "spec" / "p1db" / "tt" / "p1db_0.txt"
    lines = record.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    record.write_text("\n".join(lines) + "\n")
    assert datasheet_plots.main(argv(folders, out)) == 1
    assert "not all numbers" in capsys.readouterr().err
    assert not list(out.iterdir())


def test_one_db_point_known(tmp_path):
    # 1 dB down at 22.5 dBm; output is input plus gain
    stepped(tmp_path / "p.txt", knee=20, slope=0.4)
    curve = datasheet_plots.compression_curve(waves.read(str(tmp_path / "p.txt")))
    assert curve["p1db"] == pytest.approx(22.5, abs=0.01)
    assert curve["gain"][0] == pytest.approx(-0.8, abs=0.01)
    assert np.allclose(curve["output"], curve["available"] + curve["gain"])


def test_uncompressed_sweep_has_no_point(tmp_path):
    stepped(tmp_path / "p.txt")
    curve = datasheet_plots.compression_curve(waves.read(str(tmp_path / "p.txt")))
    assert curve["p1db"] is None
    assert curve["available"][-1] == pytest.approx(POWERS[-1])


def test_step_harmonics_known(tmp_path):
    def h2(power):
        return -70 + 1.5 * (power - 8)

    def h3(power):
        return -85 + 2.0 * (power - 8)

    stepped(tmp_path / "p.txt", h2=h2, h3=h3)
    powers, second, third = datasheet_plots.step_harmonics(waves.read(str(tmp_path / "p.txt")))
    assert np.allclose(powers, POWERS)
    assert np.allclose(second, h2(POWERS), atol=0.02)
    assert np.allclose(third, h3(POWERS), atol=0.02)


def test_loss_from_amplitude():
    # -10 dBm available into 50 ohm is 0.1 V peak
    assert datasheet_plots.loss_db(0.1) == pytest.approx(0.0, abs=1e-9)
    assert datasheet_plots.loss_db(0.05) == pytest.approx(6.0206, abs=1e-3)


def test_settle_curve_known(tmp_path):
    settle_record(tmp_path / "s.txt")
    curve = datasheet_plots.settle_curve(tmp_path / "s.txt")
    assert curve["final"] == pytest.approx(float(datasheet_plots.loss_db(0.085)), abs=1e-3)
    assert curve["time_ns"][0] == pytest.approx(8 / F0 * 1e9 - 1.5 / F0 * 1e9, abs=0.01)
    # loss within 0.5 dB once 0.9 exp(-t / 150 ns) <= 1 - 10^(-0.5 / 20)
    expected = -150 * np.log((1 - 10 ** (-0.5 / 20)) / 0.9)
    assert curve["settle_ns"] == pytest.approx(expected, abs=15)


def test_limits_read_and_missing_row(tmp_path):
    found = datasheet_plots.limits(ROOT / "signoff" / "mikstak.limits.toml")
    assert found["h2"] == -40 and found["stack_share"] == 1.4
    (tmp_path / "l.toml").write_text('[[spec]]\nname = "h2"\nfigure = "harm.h2_dbc"\nmax = -40\n')
    with pytest.raises(datasheet_plots.PlotError, match="ip1db"):
        datasheet_plots.limits(tmp_path / "l.toml")


def test_post_arguments_as_benches_toml():
    benches = {bench["name"]: bench for bench in
               tomllib.loads((ROOT / "signoff" / "benches.toml").read_text())["bench"]}

    def option(bench, flag):
        words = shlex.split(benches[bench]["post"])
        return float(words[words.index(flag) + 1])

    assert option("settle", "--f0") == datasheet_plots.F0
    assert option("settle", "--t-fall") == datasheet_plots.SETTLE_T_FALL
    assert option("settle", "--every") == datasheet_plots.SETTLE_EVERY
    assert option("settle", "--length") == datasheet_plots.SETTLE_LENGTH
    assert option("harm", "--t-from") == datasheet_plots.HARM_T_FROM
    assert option("stress", "--t-from") == datasheet_plots.STRESS_T_FROM
    assert option("p1db", "--f0") == datasheet_plots.F0
