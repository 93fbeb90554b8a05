"""The model bench: fit the model at this corner, simulate the whole switch's RX loss,
and print the model's figures beside it."""

import json
import sys
from pathlib import Path

from . import blocks, switch
from .netlist import NetlistError

F0 = 915e6
ROOT = Path(__file__).resolve().parents[1]


def main():
    try:
        work, header, cells, vdd = blocks.signoff_environment()
    except blocks.SimulationError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    try:
        params = switch.fit(work, header, cells, ROOT, vdd, F0)
        model = switch.figures(params)
        simulated = blocks.simulated_rx_loss(work, header, cells, ROOT, F0)
    except (blocks.SimulationError, switch.ModelError, NetlistError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    lines = [
        ("rx_il_err_db", abs(model["rx_il_db"] - simulated)),
        ("sim_rx_il_db", simulated),
        ("model_rx_il_db", model["rx_il_db"]),
        ("model_tx_il_db", model["tx_il_db"]),
        ("model_iso_db", model["iso_db"]),
        ("model_ip1db_dbm", model["ip1db_dbm"]),
        ("model_nf_db", model["nf_db"]),
    ]
    for name, value in lines:
        if value != value or abs(value) == float("inf"):
            print(f"model: {name} is {value}", file=sys.stderr)
            return 1
    (work / "model.json").write_text(json.dumps(
        {"figures": dict(lines), "limits_dbm": model["limits_dbm"], "parameters": params},
        indent=1, default=lambda c: [c.real, c.imag]))
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
