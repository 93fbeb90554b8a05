#!/usr/bin/env bash
# Routed sequencer (make flow): worst slack over the flow's slow and fast corners, violations, and
# report_power at the typical corner in the held TX and RX states.
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)

die() { echo "seq_flow.sh: $*" >&2; exit 2; }

: "${PDK_ROOT:?PDK_ROOT is not set}"
command -v openroad >/dev/null || die "openroad not found"
work=${SIGNOFF_DIR:?seq_flow.sh: SIGNOFF_DIR is not set (run it through signoff)}
[ -d "$work" ] || die "no run folder $work"

flow=$root/build/flow/results/sky130hd/seq_bbm/base
reports=$root/build/flow/reports/sky130hd/seq_bbm/base
odb=$flow/6_final.odb
spef=$flow/6_final.spef
sdc=$root/logic/seq_bbm.sdc
drc_report=$reports/5_route_drc.rpt
for f in "$odb" "$spef" "$sdc" "$drc_report" "$root/logic/seq_flow.tcl"; do
  [ -f "$f" ] || die "missing $f (make flow)"
done
# every net's level in the held states, from the gate-level bench (make seq)
levels=$root/build/seq/probe/snapshot.txt
[ -f "$levels" ] || die "missing $levels (make seq)"
# the kit's tt_025C_1v80 view, the one ORFS's sky130hd platform reads when no corners are set
typical_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
[ -f "$typical_lib" ] || die "missing Liberty $typical_lib"

# the flow's own Liberty corners, from logic/config.mk
corner_libs() {
  make -s --no-print-directory -f "$root/logic/config.mk" -f - DESIGN_CONFIG="$root/logic/config.mk" \
    libs <<< 'libs: ; @echo $(SLOW_LIB_FILES) ; echo $(FAST_LIB_FILES)'
}
mapfile -t libs < <(corner_libs) || true
[ "${#libs[@]}" -eq 2 ] || die "no SLOW_LIB_FILES and FAST_LIB_FILES in logic/config.mk"

# one corner loaded at a time
declare -A fig
corners=(slow fast)
for i in 0 1; do
  c=${corners[$i]}
  lib=${libs[$i]}
  [ -f "$lib" ] || die "$c: missing Liberty $lib"
  log=$work/sta_$c.log
  SEQ_FLOW_MODE=timing SEQ_FLOW_LIB=$lib SEQ_FLOW_ODB=$odb SEQ_FLOW_SPEF=$spef SEQ_FLOW_SDC=$sdc \
    SEQ_FLOW_LAYOUT=$([ "$c" = slow ] && echo 1 || echo 0) \
    openroad -exit -no_init -no_splash -threads 2 "$root/logic/seq_flow.tcl" > "$log" 2>&1 \
    || { tail -20 "$log" >&2; die "$c: openroad failed, log in $log"; }
  grep -q '^Error\|^\[ERROR' "$log" && { grep '^Error\|^\[ERROR' "$log" >&2; die "$c: errors in $log"; }
  names=(setup_slack_ns hold_slack_ns max_slew_violations max_cap_violations max_fanout_violations)
  [ "$c" = slow ] && names+=(drc_errors antenna_nets)
  for n in "${names[@]}"; do
    v=$(sed -n "s/^seq_flow_$n = \([-+0-9.eE]*\)$/\1/p" "$log")
    [ "$(wc -w <<< "$v")" -eq 1 ] || die "$c: no single $n in $log"
    fig[$c.$n]=$v
  done
done

# POWER
# 32 MHz from the SDC's clock, every input and register held as in steady TX or RX
log=$work/sta_power.log
SEQ_FLOW_MODE=power SEQ_FLOW_LIB=$typical_lib SEQ_FLOW_ODB=$odb SEQ_FLOW_SPEF=$spef SEQ_FLOW_SDC=$sdc \
  SEQ_FLOW_LEVELS=$levels SEQ_FLOW_LAYOUT=0 \
  openroad -exit -no_init -no_splash -threads 2 "$root/logic/seq_flow.tcl" > "$log" 2>&1 \
  || { tail -20 "$log" >&2; die "power: openroad failed, log in $log"; }
grep -q '^Error\|^\[ERROR\|^\[WARNING' "$log" \
  && { grep '^Error\|^\[ERROR\|^\[WARNING' "$log" >&2; die "power: errors or warnings in $log"; }
power_names=()
for s in tx rx; do
  power_names+=(power_${s}_uw internal_${s}_uw switching_${s}_uw leakage_${s}_nw clock_tree_${s}_uw
                clocked_registers_$s)
done
for n in "${power_names[@]}"; do
  v=$(sed -n "s/^seq_flow_$n = \([-+0-9.eE]*\)$/\1/p" "$log")
  [ "$(wc -w <<< "$v")" -eq 1 ] || die "power: no single $n in $log"
  fig[typical.$n]=$v
done

# the router's report lists what its markers hold
listed=$(grep -c '^violation type:' "$drc_report")
[ "$listed" -eq "${fig[slow.drc_errors]%.*}" ] \
  || die "$drc_report lists $listed DRC errors, the database holds ${fig[slow.drc_errors]}"

for c in "${corners[@]}"; do
  echo "seq_flow.sh: $c: setup ${fig[$c.setup_slack_ns]} ns, hold ${fig[$c.hold_slack_ns]} ns," \
    "max slew ${fig[$c.max_slew_violations]}, max capacitance ${fig[$c.max_cap_violations]}," \
    "max fanout ${fig[$c.max_fanout_violations]}" >&2
done
echo "seq_flow.sh: DRC ${fig[slow.drc_errors]}, antenna ${fig[slow.antenna_nets]}" >&2
echo "seq_flow.sh: power at tt_025C_1v80 ($typical_lib), held TX ${fig[typical.power_tx_uw]} uW," \
  "held RX ${fig[typical.power_rx_uw]} uW, ${fig[typical.clocked_registers_tx]} registers clocked" >&2

python3 - "${fig[slow.setup_slack_ns]}" "${fig[fast.setup_slack_ns]}" \
  "${fig[slow.hold_slack_ns]}" "${fig[fast.hold_slack_ns]}" \
  "${fig[slow.drc_errors]}" "${fig[slow.antenna_nets]}" \
  "${fig[slow.max_slew_violations]}" "${fig[slow.max_cap_violations]}" "${fig[slow.max_fanout_violations]}" \
  "${fig[fast.max_slew_violations]}" "${fig[fast.max_cap_violations]}" "${fig[fast.max_fanout_violations]}" <<'EOF'
import sys
v = [float(x) for x in sys.argv[1:]]
print(f"setup_slack_ns = {min(v[0:2]):.4f}")
print(f"hold_slack_ns = {min(v[2:4]):.4f}")
print(f"violations = {int(sum(v[4:]))}")
EOF
for n in "${power_names[@]}"; do
  echo "sta_$n = ${fig[typical.$n]}"
done
