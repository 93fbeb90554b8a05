#!/usr/bin/env python3
"""The RX core's wiring resistance per RF branch: the core_path bench on the core extracted with
wire resistance, less the same bench on the capacitance-only extraction, at each corner that both
ran. The difference is all that Magic's resistance extraction adds: metal and vias, and also the
local interconnect and contacts of every finger, which the budgets for metal do not name, so a
branch through devices reads above its metal alone.

usage: core_wiring.py RC_RUN C_RUN   (signoff sim --out folders of the two runs)
"""
import argparse
import re
import sys
from pathlib import Path

# figure, branch, budget in ohm (architecture, layout rules for RF metal); the stack's budget
# is 0.05 ohm of row buses a device, three devices
BRANCHES = [
    ("path_r_ohm", "a to the rx pad, through the stack and the blocking capacitor", 0.5),
    ("stack_r_ohm", "a to b, the stack alone", 0.15),
    ("shunt_r_ohm", "b to vss, through the shunt and the return capacitor", 0.3),
]
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


class WiringError(Exception):
    pass


def figures(run):
    """{corner: {figure: ohm}} from the core_path logs of one signoff sim folder"""
    logs = sorted(Path(run).glob("spec/core_path/*/run.log"))
    if not logs:
        raise WiringError(f"{run}: no core_path run")
    found = {}
    for log in logs:
        values = {}
        for name, text in FIGURE.findall(log.read_text()):
            try:
                values[name] = float(text)
            except ValueError:
                raise WiringError(f"{log}: {name} is '{text}'") from None
        missing = [name for name, _, _ in BRANCHES if name not in values]
        if missing:
            raise WiringError(f"{log}: no {', '.join(missing)}")
        found[log.parent.name] = values
    return found


def table(with_wiring, without):
    corners = sorted(set(with_wiring) & set(without))
    if not corners:
        raise WiringError("the two runs share no corner")
    rows = ["| corner | branch | capacitance only (ohm) | with wiring (ohm) | wiring (ohm) | budget (ohm) |",
            "|---|---|---|---|---|---|"]
    over = []
    for corner in corners:
        for name, branch, budget in BRANCHES:
            wiring = with_wiring[corner][name] - without[corner][name]
            rows.append(f"| {corner} | {branch} | {without[corner][name]:.3f} | "
                        f"{with_wiring[corner][name]:.3f} | {wiring:.3f} | {budget:g} |")
            if wiring > budget:
                over.append(f"{corner} {name}")
    return "\n".join(rows), over


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("rc_run")
    parser.add_argument("c_run")
    args = parser.parse_args()
    try:
        text, over = table(figures(args.rc_run), figures(args.c_run))
    except (WiringError, OSError) as error:
        print(f"core_wiring: {error}", file=sys.stderr)
        return 1
    print(text)
    if over:
        print("over budget: " + ", ".join(over))
    return 0


if __name__ == "__main__":
    sys.exit(main())
