import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "post"))

import harmonics  # noqa: E402
import waves  # noqa: E402

F0 = 915e6
T_FROM = 20e-9
STOP = 80e-9


def uneven_time(seed=11):
    """About 64 points a period, denser near the peaks as an adaptive step would be."""
    rng = np.random.default_rng(seed)
    time = [0.0]
    while time[-1] < STOP:
        crowding = 1 + 0.5 * np.sin(4 * np.pi * F0 * time[-1])
        time.append(time[-1] + crowding * rng.uniform(0.6, 1.4) / (64 * F0))
    return np.array(time[:-1] + [STOP])


def tone(time, h2_dbc, h3_dbc):
    phase = 2 * np.pi * F0 * time
    return (0.05 + 1.7 * np.sin(phase + 0.2)
            + 1.7 * 10 ** (h2_dbc / 20) * np.cos(2 * phase + 1.1)
            + 1.7 * 10 ** (h3_dbc / 20) * np.sin(3 * phase - 0.5))


def run(tmp_path, monkeypatch, capsys, args):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = harmonics.main(args)
    out, err = capsys.readouterr()
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in out.splitlines())}
    return status, figures, err


@pytest.mark.parametrize("h2, h3", [(-50, -60), (-60, -50), (-70, -80), (-80, -70)])
def test_known_harmonics_on_uneven_grid(tmp_path, monkeypatch, capsys, h2, h3):
    time = uneven_time()
    # Start-up junk before t-from must not count.
    junk = np.where(time < T_FROM - 1e-9, 0.3 * np.sin(4 * np.pi * F0 * time), 0)
    waves.write(tmp_path / "h.txt", "time", time,
                {"v(tx)": np.zeros_like(time), "v(ant)": tone(time, h2, h3) + junk})
    status, figures, _ = run(tmp_path, monkeypatch, capsys,
                             ["h.txt", "--f0", "915e6", "--t-from", "20e-9", "--column", "v(ant)"])
    assert status == 0
    assert list(figures) == ["h2_dbc", "h3_dbc"]
    assert figures["h2_dbc"] == pytest.approx(h2, abs=0.2)
    assert figures["h3_dbc"] == pytest.approx(h3, abs=0.2)


def test_clean_tone_reads_far_below_70_dbc(tmp_path, monkeypatch, capsys):
    time = uneven_time()
    waves.write(tmp_path / "h.txt", "time", time, {"v(ant)": tone(time, -300, -300)})
    status, figures, _ = run(tmp_path, monkeypatch, capsys,
                             ["h.txt", "--f0", "915e6", "--t-from", "20e-9"])
    assert status == 0
    assert figures["h2_dbc"] < -100 and figures["h3_dbc"] < -100


def test_less_than_a_period_fails(tmp_path, monkeypatch, capsys):
    time = uneven_time()
    waves.write(tmp_path / "h.txt", "time", time, {"v(ant)": tone(time, -50, -60)})
    status, figures, err = run(tmp_path, monkeypatch, capsys,
                               ["h.txt", "--f0", "915e6", "--t-from", "79.5e-9"])
    assert status == 1 and figures == {}
    assert "less than one period" in err and "h.txt" in err


def test_missing_column_fails(tmp_path, monkeypatch, capsys):
    time = uneven_time()
    waves.write(tmp_path / "h.txt", "time", time, {"v(ant)": tone(time, -50, -60)})
    status, figures, err = run(tmp_path, monkeypatch, capsys,
                               ["h.txt", "--f0", "915e6", "--t-from", "20e-9", "--column", "v(rx)"])
    assert status == 1 and figures == {} and "no column 'v(rx)'" in err
