import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "post"))


@pytest.fixture
def run_post(tmp_path, monkeypatch, capsys):
    """Run a post script's main in tmp_path; return its status, figures and stderr."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def run(module, args):
        status = module.main(args)
        out, err = capsys.readouterr()
        figures = {}
        for line in out.splitlines():
            if " = " in line:
                name, value = line.split(" = ")
                figures[name] = float(value)
        return status, figures, err

    return run
