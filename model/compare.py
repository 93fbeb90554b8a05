"""The model beside the benches, corner by corner, from signoff run folders.

usage: python3 -m model.compare RUN_FOLDER [RUN_FOLDER...]
"""

import math
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
LINE = re.compile(r"^(\w+) = (\S+)$")
# the model's figure, the bench and its figure
LOSSES = [("TX loss", "model_tx_il_db", "sp_tx", "il_db"),
          ("RX loss", "model_rx_il_db", "sp_rx", "il_db"),
          ("isolation", "model_iso_db", "sp_tx", "iso_db")]
STACKS = {"txsh": "TX shunt", "rxs": "RX series"}


class CompareError(Exception):
    pass


def read_figures(path):
    """{name: value} from a bench's printed figures, one 'name = value' a line."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CompareError(f"{path}: {error.strerror}") from None
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise CompareError(f"{path}: unread line '{line.strip()}'")
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise CompareError(f"{path}: {match.group(1)} is '{match.group(2)}'")
        figures[match.group(1)] = value
    if not figures:
        raise CompareError(f"{path}: no figures")
    return figures


def collect(folders):
    """{corner: {bench: figures}} from every folder; a bench found twice at a corner fails."""
    found = {}
    for folder in folders:
        spec = Path(folder) / "spec"
        if not spec.is_dir():
            raise CompareError(f"{folder}: not a signoff run folder (no spec/)")
        for bench, log in (("model", "command.log"), ("sp_tx", "post.log"),
                           ("sp_rx", "post.log"), ("stress", "post.log")):
            for corner in CORNERS:
                path = spec / bench / corner / log
                if not path.exists():
                    continue
                if bench in found.get(corner, {}):
                    raise CompareError(f"{bench} at {corner} is in more than one folder")
                found.setdefault(corner, {})[bench] = read_figures(path)
    corners = [c for c in CORNERS if "model" in found.get(c, {})]
    if not corners:
        raise CompareError("no model bench record in " + ", ".join(str(f) for f in folders))
    for corner in corners:
        missing = [b for b in ("sp_tx", "sp_rx", "stress") if b not in found[corner]]
        if missing:
            raise CompareError(f"{corner}: no {', '.join(missing)} beside the model")
    return {c: found[c] for c in corners}


def figure(figures, name, where):
    if name not in figures:
        raise CompareError(f"{where} printed no {name}")
    return figures[name]


def loss_table(found):
    lines = ["| corner | figure | model | bench | model - bench |", "|---|---|---|---|---|"]
    for corner, benches in found.items():
        for label, name, bench, bench_name in LOSSES:
            model = figure(benches["model"], name, f"model at {corner}")
            value = figure(benches[bench], bench_name, f"{bench} at {corner}")
            lines.append(f"| {corner} | {label} (dB) | {model:.3f} | {value:.3f} ({bench}) "
                         f"| {model - value:+.3f} |")
    return lines


def share_table(found):
    lines = ["| corner | device | model | whole switch, AC | stress, 18 dBm |",
             "|---|---|---|---|---|"]
    for corner, benches in found.items():
        for short, label in STACKS.items():
            k = 1
            while f"share_{short}_{k}" in benches["stress"]:
                model = figure(benches["model"], f"model_share_{short}_{k}", f"model at {corner}")
                ac = figure(benches["model"], f"sim_share_{short}_{k}", f"model at {corner}")
                large = benches["stress"][f"share_{short}_{k}"]
                lines.append(f"| {corner} | {label} {k} | {model:.3f} | {ac:.3f} | {large:.3f} |")
                k += 1
            if k == 1:
                raise CompareError(f"stress at {corner} printed no share_{short}_1")
            if f"model_share_{short}_{k}" in benches["model"]:
                raise CompareError(f"the model has more {label} devices than stress at {corner}")
    return lines


def tables(found):
    return "\n".join(loss_table(found) + [""] + share_table(found)) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0].startswith("-"):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        sys.stdout.write(tables(collect(argv)))
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
