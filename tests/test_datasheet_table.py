import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import datasheet_table  # noqa: E402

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
'''


def make_run(folder, values):
    (folder / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{corner},{value},dB,extracted" for row, corner, value in values]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    for corner in datasheet_table.CORNERS:
        record = folder / "spec" / "model" / corner
        record.mkdir(parents=True)
        figures = {"model_tx_il_db": 0.7, "model_rx_il_db": 1.4, "sim_rx_il_db": 1.39,
                   "rx_il_err_db": 0.01, "model_iso_db": 45.0, "model_ip1db_dbm": 29.0,
                   "model_nf_db": 1.4}
        (record / "model.json").write_text(json.dumps({"figures": figures}))


def run(tmp_path, signoff_values, standin_values, sheet_text=None):
    make_run(tmp_path / "signoff", signoff_values)
    make_run(tmp_path / "standin", standin_values)
    (tmp_path / "limits.toml").write_text(LIMITS)
    sheet = tmp_path / "sheet.md"
    sheet.write_text(sheet_text if sheet_text is not None else
                     f"# Sheet\n\n{datasheet_table.BEGIN}\nold\n{datasheet_table.END}\n\nEnd.\n")
    status = datasheet_table.main(["--limits", str(tmp_path / "limits.toml"),
                                   "--signoff", str(tmp_path / "signoff"),
                                   "--standin", str(tmp_path / "standin"),
                                   "--signoff-run", "run A", "--standin-run", "run B",
                                   "--bound", "p1db=26", str(sheet)])
    return status, sheet.read_text()


def test_min_typ_max_in_both_orders(tmp_path):
    ups = [("rx_il", "tt", 1.36), ("rx_il", "ss_hot", 1.84), ("rx_il", "ff_cold", 1.13)]
    downs = [("rx_il", "ff_cold", 1.13), ("rx_il", "ss_hot", 1.84), ("rx_il", "tt", 1.36),
             ("ip1db", "tt", 26.0)]
    status, text = run(tmp_path, ups, downs)
    assert status == 0
    line = next(x for x in text.splitlines() if x.startswith("| rx_il "))
    assert "| 1.13 | 1.36 | 1.84 | 1.13 | 1.36 | 1.84 |" in line
    assert "\nold\n" not in text and text.endswith("\n\nEnd.\n")
    assert "| ip1db | >= 18 | dBm | extracted RX core, rest schematic | no figure" in text
    assert ">= 26 | >= 26 | >= 26 |" in text


def test_missing_run_fails(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    sheet = tmp_path / "sheet.md"
    sheet.write_text(f"{datasheet_table.BEGIN}\n{datasheet_table.END}\n")
    status = datasheet_table.main(["--limits", str(tmp_path / "limits.toml"),
                                   "--signoff", str(tmp_path / "none"),
                                   "--standin", str(tmp_path / "none"),
                                   "--signoff-run", "a", "--standin-run", "b", str(sheet)])
    assert status == 1


def test_sheet_without_markers_fails(tmp_path):
    status, text = run(tmp_path, [("rx_il", "tt", 1.3)], [("rx_il", "tt", 1.3)],
                       sheet_text="# no markers\n")
    assert status == 1
    assert text == "# no markers\n"
