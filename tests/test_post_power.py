import numpy as np
import pytest

import power
import waves

TIME = np.concatenate([np.linspace(0, 100e-9, 50), np.linspace(100e-9, 1e-6, 7)[1:]])
PERIOD = 31.25e-9
WINDOW = ["--period", "100e-9", "--periods", "9"]


def record(path, vddh_ua, vddl_ua):
    waves.write(path, "time", TIME, {
        "v(vddh)": np.full_like(TIME, 3.3), "i(vvddh)": -vddh_ua * 1e-6 * np.ones_like(TIME),
        "v(vddl)": np.full_like(TIME, 1.8), "i(vvddl)": -vddl_ua * 1e-6 * np.ones_like(TIME)})


def clocked(path, t_end=150e-9):
    # 1 mA in the first 5 ns of each period, 0.1 mA elsewhere: 0.244 mA on average
    time = np.arange(0, t_end + 1e-12, 0.05e-9)
    phase = np.mod(time - 7e-9, PERIOD)
    current = np.where(phase < 5e-9, -1e-3, -0.1e-3)
    waves.write(path, "time", time, {"v(vddl)": np.ones_like(time), "i(vvddl)": current})


def test_known_power_in_both_orders(tmp_path, run_post):
    record(tmp_path / "a.txt", 10, 2)
    record(tmp_path / "b.txt", 2, 10)
    status, figures, _ = run_post(power, ["--figure", "p_a", "a.txt", "--figure", "p_b", "b.txt",
                                          "--t-from", "0"] + WINDOW)
    assert status == 0
    assert figures["p_a"] == pytest.approx(3.3 * 10 + 1.8 * 2, rel=1e-6)
    assert figures["p_b"] == pytest.approx(3.3 * 2 + 1.8 * 10, rel=1e-6)


def test_one_supply_alone(tmp_path, run_post):
    record(tmp_path / "a.txt", 10, 2)
    status, figures, _ = run_post(power, ["--supply-figure", "p_l", "a.txt", "vddl",
                                          "--figure", "p", "a.txt", "--t-from", "0"] + WINDOW)
    assert status == 0
    assert figures["p_l"] == pytest.approx(1.8 * 2, rel=1e-6)
    assert figures["p"] == pytest.approx(3.3 * 10 + 1.8 * 2, rel=1e-6)


def test_whole_periods_from_any_phase(tmp_path, run_post):
    # 4.16 periods from 20 ns read 0.239 mA; whole periods from any start read 0.244
    clocked(tmp_path / "c.txt")
    for start in ("20e-9", "23.3e-9", "30e-9"):
        status, figures, _ = run_post(power, ["--figure", "p", "c.txt", "--t-from", start,
                                              "--period", str(PERIOD), "--periods", "3"])
        assert status == 0
        assert figures["p"] == pytest.approx(244, rel=2e-3)


def test_uneven_steps_are_weighted_by_time(tmp_path, run_post):
    # 50 dense points at 10 uA then 6 sparse ones at 0: the time average is 1 uA.
    current = np.where(TIME < 100e-9 - 1e-12, -10e-6, 0.0)
    waves.write(tmp_path / "a.txt", "time", TIME, {"v(vddh)": np.ones_like(TIME),
                                                    "i(vvddh)": current})
    status, figures, _ = run_post(power, ["--figure", "p", "a.txt", "--t-from", "0",
                                          "--period", "100e-9", "--periods", "10"])
    assert status == 0
    assert figures["p"] == pytest.approx(1.0, rel=0.03)


def test_window_leaves_out_start(tmp_path, run_post):
    current = np.where(TIME < 50e-9, -1e-3, -1e-6)
    waves.write(tmp_path / "a.txt", "time", TIME, {"v(vddh)": np.ones_like(TIME),
                                                    "i(vvddh)": current})
    status, figures, _ = run_post(power, ["--figure", "p", "a.txt", "--t-from", "100e-9"]
                                  + WINDOW)
    assert status == 0 and figures["p"] == pytest.approx(1.0, rel=1e-6)


def test_window_past_record_fails(tmp_path, run_post):
    clocked(tmp_path / "c.txt", t_end=140e-9)
    status, figures, err = run_post(power, ["--figure", "p", "c.txt", "--t-from", "20e-9",
                                            "--period", str(PERIOD), "--periods", "4"])
    assert status == 1 and figures == {} and "does not cover 4 periods" in err


@pytest.mark.parametrize("window, message", [
    (["--period", "31.25e-9", "--periods", "0"], "at least one"),
    (["--period", "0", "--periods", "4"], "not positive"),
])
def test_empty_window_fails(tmp_path, run_post, window, message):
    clocked(tmp_path / "c.txt")
    status, figures, err = run_post(power, ["--figure", "p", "c.txt", "--t-from", "20e-9"]
                                    + window)
    assert status == 1 and figures == {} and message in err


def test_voltage_without_current_fails(tmp_path, run_post):
    waves.write(tmp_path / "a.txt", "time", TIME, {"v(vddh)": np.ones_like(TIME)})
    status, figures, err = run_post(power, ["--figure", "p", "a.txt", "--t-from", "0"] + WINDOW)
    assert status == 1 and figures == {} and "i(vvddh)" in err


def test_missing_supply_fails(tmp_path, run_post):
    record(tmp_path / "a.txt", 10, 2)
    status, figures, err = run_post(power, ["--supply-figure", "p", "a.txt", "vdda",
                                            "--t-from", "0"] + WINDOW)
    assert status == 1 and figures == {} and "no v(vdda)" in err


def test_missing_file_fails(tmp_path, run_post):
    status, figures, err = run_post(power, ["--figure", "p", "none.txt", "--t-from", "0"] + WINDOW)
    assert status == 1 and figures == {} and "none.txt" in err
