import numpy as np
import pytest

import power
import waves

TIME = np.concatenate([np.linspace(0, 100e-9, 50), np.linspace(100e-9, 1e-6, 7)[1:]])


def record(path, vddh_ua, vddl_ua):
    waves.write(path, "time", TIME, {
        "v(vddh)": np.full_like(TIME, 3.3), "i(vvddh)": -vddh_ua * 1e-6 * np.ones_like(TIME),
        "v(vddl)": np.full_like(TIME, 1.8), "i(vvddl)": -vddl_ua * 1e-6 * np.ones_like(TIME)})


def test_known_power_in_both_orders(tmp_path, run_post):
    record(tmp_path / "a.txt", 10, 2)
    record(tmp_path / "b.txt", 2, 10)
    status, figures, _ = run_post(power, ["--figure", "p_a", "a.txt", "--figure", "p_b", "b.txt",
                                          "--t-from", "0"])
    assert status == 0
    assert figures["p_a"] == pytest.approx(3.3 * 10 + 1.8 * 2, rel=1e-6)
    assert figures["p_b"] == pytest.approx(3.3 * 2 + 1.8 * 10, rel=1e-6)


def test_uneven_steps_are_weighted_by_time(tmp_path, run_post):
    # 50 dense points at 10 uA then 6 sparse ones at 0: the time average is 1 uA.
    current = np.where(TIME < 100e-9 - 1e-12, -10e-6, 0.0)
    waves.write(tmp_path / "a.txt", "time", TIME, {"v(vddh)": np.ones_like(TIME),
                                                    "i(vvddh)": current})
    status, figures, _ = run_post(power, ["--figure", "p", "a.txt", "--t-from", "0"])
    assert status == 0
    assert figures["p"] == pytest.approx(1.0, rel=0.03)


def test_window_leaves_out_start(tmp_path, run_post):
    current = np.where(TIME < 50e-9, -1e-3, -1e-6)
    waves.write(tmp_path / "a.txt", "time", TIME, {"v(vddh)": np.ones_like(TIME),
                                                    "i(vvddh)": current})
    status, figures, _ = run_post(power, ["--figure", "p", "a.txt", "--t-from", "100e-9"])
    assert status == 0 and figures["p"] == pytest.approx(1.0, rel=1e-6)


def test_voltage_without_current_fails(tmp_path, run_post):
    waves.write(tmp_path / "a.txt", "time", TIME, {"v(vddh)": np.ones_like(TIME)})
    status, figures, err = run_post(power, ["--figure", "p", "a.txt", "--t-from", "0"])
    assert status == 1 and figures == {} and "i(vvddh)" in err


def test_missing_file_fails(tmp_path, run_post):
    status, figures, err = run_post(power, ["--figure", "p", "none.txt", "--t-from", "0"])
    assert status == 1 and figures == {} and "none.txt" in err
