import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import core_wiring


def run_folder(root, corner, path, stack, shunt):
    log = root / "spec" / "core_path" / corner / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text(f"path_r_ohm = {path}\nstack_r_ohm = {stack}\nshunt_r_ohm = {shunt}\n")
    return root


def test_known_wiring_and_budgets(tmp_path):
    with_wiring = core_wiring.figures(run_folder(tmp_path / "rc", "tt", 8.0, 7.1, 4.5))
    without = core_wiring.figures(run_folder(tmp_path / "c", "tt", 7.6, 7.0, 4.0))
    text, over = core_wiring.table(with_wiring, without)
    assert "| 0.400 | 0.5 |" in text
    assert "| 0.100 | 0.15 |" in text
    assert over == ["tt shunt_r_ohm"]


def test_order_of_the_runs_matters(tmp_path):
    high = core_wiring.figures(run_folder(tmp_path / "rc", "tt", 9.0, 8.0, 5.0))
    low = core_wiring.figures(run_folder(tmp_path / "c", "tt", 8.0, 7.0, 4.0))
    _, over = core_wiring.table(high, low)
    assert len(over) == 3
    _, over = core_wiring.table(low, high)
    assert over == []


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(core_wiring.WiringError):
        core_wiring.figures(tmp_path)
    log = run_folder(tmp_path / "a", "tt", 1, 1, 1) / "spec" / "core_path" / "tt" / "run.log"
    log.write_text("path_r_ohm = 1\nstack_r_ohm = nan?\nshunt_r_ohm = 1\n")
    with pytest.raises(core_wiring.WiringError):
        core_wiring.figures(tmp_path / "a")
    log.write_text("path_r_ohm = 1\n")
    with pytest.raises(core_wiring.WiringError):
        core_wiring.figures(tmp_path / "a")


def test_runs_without_a_common_corner_fail(tmp_path):
    a = core_wiring.figures(run_folder(tmp_path / "a", "tt", 1, 1, 1))
    b = core_wiring.figures(run_folder(tmp_path / "b", "ss_hot", 1, 1, 1))
    with pytest.raises(core_wiring.WiringError):
        core_wiring.table(a, b)
