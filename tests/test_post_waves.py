import importlib
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "post"
sys.path.insert(0, str(POST))

import waves  # noqa: E402
from waves import PostError  # noqa: E402

# As ngspice 45 writes them (wr_singlescale, wr_vecnames).
TRANSIENT = """\
 time            v(out)          v(in)-v(out)    i(vs)          
 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00 
 1.00000000e-13  1.14524188e-06  5.73766182e-04 -1.14753236e-05 
 2.00000000e-13  3.43116255e-06  1.14639150e-03 -2.29278299e-05 
"""
SPARAMETERS = """\
 frequency       S_1_1           S_1_1           S_2_1           S_2_1          
 5.00000000e+08  5.46945232e-01 -6.00882549e-01  2.26527384e-01  3.00441274e-01 
 1.50000000e+09 -4.56315148e-02 -4.62270623e-01  5.22815757e-01  2.31135311e-01 
"""


def test_reads_real_columns(tmp_path):
    (tmp_path / "tran.txt").write_text(TRANSIENT)
    table = waves.read(tmp_path / "tran.txt")
    assert table.scale_name == "time"
    assert table.names == ["v(out)", "v(in)-v(out)", "i(vs)"]
    assert table.scale == pytest.approx([0, 1e-13, 2e-13])
    assert table.real("i(vs)")[2] == pytest.approx(-2.29278299e-05)
    assert table.real("v(in)-v(out)")[1] == pytest.approx(5.73766182e-04)


def test_reads_complex_pairs(tmp_path):
    (tmp_path / "sp.txt").write_text(SPARAMETERS)
    table = waves.read(tmp_path / "sp.txt")
    assert table.names == ["S_1_1", "S_2_1"]
    assert table.complex("S_1_1")[0] == pytest.approx(0.546945232 - 0.600882549j)
    assert table.complex("S_2_1")[1] == pytest.approx(0.522815757 + 0.231135311j)
    with pytest.raises(PostError, match="complex"):
        table.real("S_2_1")


def test_relative_names_follow_signoff_dir(tmp_path, monkeypatch):
    (tmp_path / "tran.txt").write_text(TRANSIENT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert waves.read("tran.txt").names[0] == "v(out)"


def test_write_reads_back(tmp_path):
    scale = np.linspace(1e9, 2e9, 5)
    s = np.exp(1j * scale / 1e9) * 0.3
    waves.write(tmp_path / "w.txt", "frequency", scale, {"S_1_1": s, "x": scale * 2})
    table = waves.read(tmp_path / "w.txt")
    assert table.complex("S_1_1") == pytest.approx(s, rel=1e-8)
    assert table.real("x") == pytest.approx(scale * 2)


def test_repeated_scale_keeps_last_row(tmp_path):
    waves.write(tmp_path / "w.txt", "time", [0, 1, 1, 2], {"v": [5, 6, 7, 8]})
    table = waves.read(tmp_path / "w.txt")
    assert list(table.scale) == [0, 1, 2]
    assert list(table.real("v")) == [5, 7, 8]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n\n", "empty"),
    (" time v\n", "no data rows"),
    (" time\n 0\n", "no vector names"),
    (" 0.0 1.0\n 1.0 2.0\n", "not names"),
    (" time v\n 0 1\n 1 2 3\n", "line 3 has 3 fields"),
    (" time v\n 0 1\n 1 abc\n", "line 3 is not all numbers"),
    (" time v\n 0 1\n 1 nan\n", "nan"),
    (" time v\n 0 1\n\n 1 2\n", "line 3 has 0 fields"),
    (" time v\n 1 1\n 0 2\n", "backwards"),
    (" time v time w\n 0 1 0 2\n", "appears twice"),
    (" time v w v\n 0 1 2 3\n", "appears twice"),
])
def test_bad_files_fail(tmp_path, text, message):
    (tmp_path / "bad.txt").write_text(text)
    with pytest.raises(PostError, match=message) as error:
        waves.read(tmp_path / "bad.txt")
    assert "bad.txt" in str(error.value)


def test_missing_file_and_column_fail(tmp_path):
    with pytest.raises(PostError, match="gone.txt"):
        waves.read(tmp_path / "gone.txt")
    (tmp_path / "tran.txt").write_text(TRANSIENT)
    with pytest.raises(PostError, match="no column 'v\\(ant\\)'"):
        waves.read(tmp_path / "tran.txt").real("v(ant)")


def test_phasor_of_resampled_tone_on_uneven_grid(tmp_path):
    f0 = 915e6
    rng = np.random.default_rng(3)
    time = np.cumsum(rng.uniform(0.5, 1.5, 4000)) / (64 * f0)
    values = 0.1 + 2.0 * np.cos(2 * np.pi * f0 * time - 0.7)
    waves.write(tmp_path / "w.txt", "time", time, {"v": values})
    table = waves.read(tmp_path / "w.txt")
    start = 10 / f0
    samples = waves.resample(table, "v", start, start + 40 / f0, 40 * 64)
    value = waves.phasor(samples, 40)
    assert abs(value) == pytest.approx(2.0, rel=1e-6)
    assert np.angle(value) == pytest.approx(-0.7 + 2 * np.pi * f0 * start - 20 * np.pi, abs=1e-5)
    with pytest.raises(PostError, match="does not cover"):
        waves.resample(table, "v", start, time[-1] + 1 / f0, 64)


def test_figure_lines_refuse_non_numbers():
    assert waves.figure_lines([("a_db", 1.5), ("n", 3)], ["plain note"]) == [
        "a_db = 1.5", "n = 3", "plain note"]
    with pytest.raises(PostError):
        waves.figure_lines([("a_db", float("inf"))])


SCRIPTS = {
    "sparams.py": ["--mode", "tx", "run.txt"],
    "compression.py": ["run.txt", "--f0", "915e6"],
    "harmonics.py": ["run.txt", "--f0", "915e6", "--t-from", "0"],
    "settle.py": ["run.txt", "--f0", "915e6", "--t-fall", "10e-9", "--every", "37",
                  "--length", "8"],
    "stack.py": ["run.txt"],
    "deadtime.py": ["run.txt"],
    "power.py": ["--figure", "p_uw", "run.txt", "--t-from", "0", "--period", "1", "--periods", "1"],
}


@pytest.mark.parametrize("script", sorted(SCRIPTS))
@pytest.mark.parametrize("content", [None, "", " time v\n", " time v\n 0 1\n 1 x\n"])
def test_scripts_fail_on_missing_or_garbled_file(tmp_path, monkeypatch, capsys, script, content):
    if content is not None:
        (tmp_path / "run.txt").write_text(content)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    module = importlib.import_module(script[:-3])
    assert module.main(SCRIPTS[script]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "run.txt" in err


def test_scripts_exit_non_zero_from_the_command_line(tmp_path):
    pending = sorted(SCRIPTS)
    running = []
    while pending or running:
        while pending and len(running) < 2:
            script = pending.pop()
            process = subprocess.Popen(
                [sys.executable, str(POST / script), *SCRIPTS[script]], cwd=ROOT,
                env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
            running.append((script, process))
        script, process = running.pop(0)
        out, err = process.communicate(timeout=60)
        assert process.returncode == 1, script
        assert out == "", script
        assert f"{script}: error: " in err and "run.txt" in err, script
