#!/usr/bin/env bash
# The sequencer through ORFS (logic/config.mk) into build/flow; two threads.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)

: "${FLOW_HOME:?flow.sh: FLOW_HOME is not set}"
: "${PDK_ROOT:?flow.sh: PDK_ROOT is not set}"
for tool in yosys openroad klayout; do
  command -v "$tool" >/dev/null || { echo "flow.sh: $tool not found" >&2; exit 1; }
done

# a fresh run: ORFS does not follow changes of its configuration
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"
# the flow's pictures need a private run-time folder for Qt
mkdir -m 700 "$work/runtime"
export XDG_RUNTIME_DIR=$work/runtime
results=$work/results/sky130hd/seq_bbm/base
fail() {
  tail -30 "$work/flow.log" >&2
  # no routed database that make would take for a finished run
  rm -f "$results/6_final.odb"
  echo "flow.sh: $*, log in build/flow/flow.log" >&2
  exit 1
}

# ORFS's own make runs its steps one after another: a -j from a calling make (make test runs
# the flow beside other jobs) reaches it through MAKEFLAGS and breaks its step order
unset MAKEFLAGS MFLAGS MAKELEVEL
start=$(date +%s)
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/logic/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
  > "$work/flow.log" 2>&1 || fail "ORFS failed"
for f in 6_final.odb 6_final.spef 6_final.gds; do
  [ -s "$results/$f" ] || fail "ORFS left no $f"
done
echo "flow.sh: done in $(( $(date +%s) - start )) s, log in build/flow/flow.log"
