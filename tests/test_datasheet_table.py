import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import datasheet_table  # noqa: E402

COMMIT = "0123456789abcdef0123456789abcdef01234567"
OTHER = "fedcba9876543210fedcba9876543210fedcba98"

LIMITS = '''
[[spec]]
name = "rx_il"
figure = "sp_rx.il_db"
max = 2.0
unit = "dB"

[[spec]]
name = "ip1db"
figure = "p1db.ip1db_dbm"
min = 18
unit = "dBm"

[[spec]]
name = "tx_rx_iso_stretch"
figure = "sp_tx.iso_db"
min = 35
unit = "dB"
stretch = true
'''

CORE_LIMITS = '''
[[spec]]
name = "rx_path_r"
figure = "core_path.path_r_ohm"
max = 14.5
unit = "ohm"
'''


def record(commit=COMMIT, command="signoff run signoff/x.toml"):
    return (f'command = "{command}"\ncommit = "{commit}"\nclean = true\n'
            "start = 2026-12-24T05:55:31Z\nend = 2026-12-24T06:24:02Z\nexit = 0\n")


def make_run(folder, values, items, notes=(), commit=COMMIT):
    (folder / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{corner},{value},{unit},schematic" for row, corner, value, unit in values]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    report = {"name": folder.name, "verdict": "OPEN",
              "checks": {"spec": {"items": items, "notes": list(notes)}}}
    (folder / "report.json").write_text(json.dumps(report))
    (folder / "run.toml").write_text(record(commit))
    for corner in datasheet_table.CORNERS:
        model = folder / "spec" / "model" / corner
        model.mkdir(parents=True)
        figures = {"model_tx_il_db": 0.7, "sim_tx_il_db": 0.71, "model_rx_il_db": 1.4,
                   "sim_rx_il_db": 1.39, "rx_il_err_db": 0.01, "model_iso_db": 45.0,
                   "sim_iso_db": 45.2, "model_first_limit_dbm": 29.0, "model_nf_db": 1.4,
                   "model_share_txsh_1": 1.0, "sim_share_txsh_1": 1.0,
                   "model_share_rxs_1": 1.01, "sim_share_rxs_1": 1.012,
                   "model_share_rxs_2": 0.99, "sim_share_rxs_2": 0.988,
                   "model_sp3_tx_il_db": 1.1, "model_sp3_rx_il_db": 1.8,
                   "model_sp3_aux_il_db": 1.81, "model_sp3_tx_rx_iso_db": 34.6,
                   "model_sp3_tx_aux_iso_db": 34.6}
        (model / "model.json").write_text(json.dumps({"figures": figures}))
        (model / "command.log").write_text(
            "".join(f"{name} = {value}\n" for name, value in figures.items()))
        for bench, text in (("sp_tx", "il_db = 0.7\niso_db = 45.1\n"),
                            ("stress", "share_txsh_1 = 1.0\nshare_rxs_1 = 1.012\n"
                                       "share_rxs_2 = 0.988\n")):
            post = folder / "spec" / bench / corner
            post.mkdir(parents=True)
            (post / "post.log").write_text(text)
        post = folder / "spec" / "sp_rx" / corner
        post.mkdir(parents=True)
        (post / "post.log").write_text("il_db = 1.36\nrl_ant_db = 10.2547\n")


ITEMS_SIGNOFF = [{"name": "rx_il", "status": "pass", "text": ""},
                 {"name": "ip1db", "status": "error", "text": "",
                  "pending": "tool: p1db stops at its progress check"}]
ITEMS_STANDIN = [{"name": "rx_il", "status": "pass", "text": ""},
                 {"name": "ip1db", "status": "pass", "text": ""}]
NOTES = ["stretch row tx_rx_iso_stretch, missed on the schematic: 30.7 dB (at least 35) at ss_hot"]

SHEET = f"""# Sheet

<!-- BEGIN tables {datasheet_table.GENERATOR}: do not edit by hand -->
old
<!-- END tables -->

End.
"""

README = f"""# IP

<!-- BEGIN results {datasheet_table.GENERATOR}: do not edit by hand -->
<!-- END results -->

| cell | figure |
|---|---|
| rx_core | <!-- figure core rx_path_r tt -->old<!-- /figure --> |
"""

REVIEW = f"""<!-- BEGIN runs {datasheet_table.GENERATOR}: do not edit by hand -->
<!-- END runs -->

| G9 | <!-- figure standin sp_rx.rl_ant_db tt -->old<!-- /figure --> |
| R4 | <!-- figure standin rx_il -->old<!-- /figure --> |
"""


@pytest.fixture
def project(tmp_path):
    values = [("rx_il", "tt", 1.36, "dB"), ("rx_il", "ss_hot", 1.84, "dB"),
              ("rx_il", "ff_cold", 1.13, "dB"), ("tx_rx_iso_stretch", "ss_hot", 30.7, "dB")]
    make_run(tmp_path / "mikstak", values + [("ip1db", "tt", "", "dBm")], ITEMS_SIGNOFF, NOTES)
    make_run(tmp_path / "standin", values + [(r"ip1db", c, 25.0, "dBm")
                                             for c in datasheet_table.CORNERS],
             ITEMS_STANDIN, NOTES)
    make_run(tmp_path / "rx_core", [("rx_path_r", "tt", 5.58661, "ohm"),
                                    ("rx_path_r", "ss_hot", 9.46806, "ohm")],
             [{"name": "rx_path_r", "status": "pass", "text": ""}])
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "core.toml").write_text(CORE_LIMITS)
    (tmp_path / "sheet.md").write_text(SHEET)
    (tmp_path / "README.md").write_text(README)
    (tmp_path / "review.md").write_text(REVIEW)
    return tmp_path


def run(project, documents=("sheet.md", "README.md", "review.md")):
    return datasheet_table.main(["--limits", str(project / "limits.toml"),
                                 "--signoff", str(project / "mikstak"),
                                 "--standin", str(project / "standin"),
                                 "--core", str(project / "rx_core"),
                                 "--core-limits", str(project / "core.toml"),
                                 "--bound", "p1db=25"]
                                + [str(project / name) for name in documents])


def test_datasheet_min_typ_max(project):
    assert run(project) == 0
    text = (project / "sheet.md").read_text()
    line = next(x for x in text.splitlines() if x.startswith("| rx_il "))
    assert "| 1.13 | 1.36 | 1.84 | 1.13 | 1.36 | 1.84 |" in line
    assert "\nold\n" not in text and text.endswith("<!-- END tables -->\n\nEnd.\n")
    assert ">= 25 | >= 25 | >= 25 |" in text
    assert "commit 0123456, 2026-12-24 05:55 to 06:24 UTC, SIGNOFF OPEN" in text


def test_readme_results_and_figures(project):
    assert run(project) == 0
    text = (project / "README.md").read_text()
    assert "| rx_il | <= 2 dB | 1.84 dB at ss_hot | met | 1.84 dB at ss_hot | met |" in text
    assert "| ip1db | >= 18 dBm | no figure | pending (tool) | >= 25 dBm at every corner | met |" \
        in text
    assert "| tx_rx_iso_stretch | >= 35 dB (stretch) | 30.7 dB at ss_hot | missed |" in text
    assert "| rx_path_r | <= 14.5 ohm | 9.468 ohm at ss_hot | met |" in text
    assert "<!-- figure core rx_path_r tt -->5.587 ohm at tt<!-- /figure -->" in text
    review = (project / "review.md").read_text()
    assert "-->10.25 dB at tt<!--" in review and "-->1.84 dB at ss_hot<!--" in review
    assert "RX core: `signoff run signoff/x.toml`" in review


def test_rerun_gives_the_same_text(project):
    assert run(project) == 0
    first = [(project / name).read_text() for name in ("sheet.md", "README.md", "review.md")]
    assert run(project) == 0
    assert first == [(project / name).read_text() for name in ("sheet.md", "README.md", "review.md")]


def test_missing_record_fails(project):
    (project / "standin" / "run.toml").unlink()
    assert run(project) == 1
    assert "old" in (project / "sheet.md").read_text()


@pytest.mark.parametrize("text", [
    "command = \"signoff run\"\ncommit = \n",
    record(commit="e131bee"),
    record().replace("clean = true", "clean = \"yes\""),
    record().replace("05:55:31Z", "05:55:31+01:00"),
    record().replace("end = 2026-12-24T06:24:02Z", "end = 2026-12-24T05:00:00Z"),
    record().replace("exit = 0\n", ""),
])
def test_garbled_record_fails(project, text):
    (project / "mikstak" / "run.toml").write_text(text)
    assert run(project) == 1
    assert "old" in (project / "sheet.md").read_text()


def test_runs_of_two_commits_fail(project):
    (project / "mikstak" / "run.toml").write_text(record(commit=OTHER))
    assert run(project) == 1


def test_missing_report_fails(project):
    (project / "rx_core" / "report.json").unlink()
    assert run(project) == 1


def test_garbled_report_fails(project):
    (project / "standin" / "report.json").write_text("{\"verdict\": \"OPEN\"}")
    assert run(project) == 1


def test_stretch_row_without_word_fails(project):
    report = json.loads((project / "mikstak" / "report.json").read_text())
    report["checks"]["spec"]["notes"] = []
    (project / "mikstak" / "report.json").write_text(json.dumps(report))
    assert run(project) == 1


def test_unknown_figure_fails(project):
    (project / "review.md").write_text("| x | <!-- figure standin no_row -->a<!-- /figure --> |\n")
    assert run(project) == 1


def test_bench_figure_missing_fails(project):
    (project / "review.md").write_text("<!-- figure standin sp_rx.rl_rx_db tt -->a<!-- /figure -->\n")
    assert run(project) == 1


def test_document_without_markers_fails(project):
    (project / "sheet.md").write_text("# no markers\n")
    assert run(project) == 1
    assert (project / "sheet.md").read_text() == "# no markers\n"


def test_unpaired_marker_fails(project):
    (project / "sheet.md").write_text(SHEET.replace("<!-- END tables -->", "<!-- END runs -->"))
    assert run(project) == 1


def test_a_passing_row_held_on_the_pending_list(project):
    pending = project / "pending"
    pending.write_text("mikstak:spec:rx_il  tool: 0.06 dB off the stand-in\n")
    assert datasheet_table.main(["--limits", str(project / "limits.toml"),
                                 "--signoff", str(project / "mikstak"),
                                 "--standin", str(project / "standin"),
                                 "--core", str(project / "rx_core"),
                                 "--core-limits", str(project / "core.toml"),
                                 "--pending", str(pending), str(project / "README.md")]) == 0
    text = (project / "README.md").read_text()
    assert "| rx_il | <= 2 dB | 1.84 dB at ss_hot | met, held pending (tool) | 1.84 dB at ss_hot | met |" \
        in text


def test_a_pending_row_without_reason_fails(project):
    pending = project / "pending"
    pending.write_text("mikstak:spec:rx_il\n")
    assert datasheet_table.main(["--limits", str(project / "limits.toml"),
                                 "--signoff", str(project / "mikstak"),
                                 "--standin", str(project / "standin"),
                                 "--core", str(project / "rx_core"),
                                 "--core-limits", str(project / "core.toml"),
                                 "--pending", str(pending), str(project / "README.md")]) == 1
