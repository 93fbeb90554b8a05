#!/usr/bin/env bash
# Routed sequencer (make flow): worst slack over the flow's slow and fast corners, and violations.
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
  SEQ_FLOW_LIB=$lib SEQ_FLOW_ODB=$odb SEQ_FLOW_SPEF=$spef SEQ_FLOW_SDC=$sdc \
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
