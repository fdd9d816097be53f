#!/usr/bin/env bash
# wt_seq through the stock OpenROAD flow

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/seqflow}
work=$run/orfs
config=$root/flow/config.mk
sdc=$root/flow/wt_seq.sdc

note() { echo "seqflow: $*" >&2; }
fail() { echo "seqflow: FAIL: $*" >&2; exit 1; }

# Check tools and the flow
[[ -n ${FLOW_HOME:-} ]] || fail "FLOW_HOME is not set"
[[ -f $FLOW_HOME/Makefile ]] || fail "no ORFS Makefile in $FLOW_HOME"
for tool in make yosys openroad klayout python3; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done

orfs() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" FLOW_VARIANT=seqflow NUM_CORES=2 "$@"
}

# Ask the flow for its folders and corner Liberty
flow_var() {
    local line
    line=$(orfs -s "print-$1" 2>/dev/null | grep "^$1: ") || fail "the flow does not define $1"
    echo "${line#"$1: "}"
}
results=$(flow_var RESULTS_DIR)
reports=$(flow_var REPORTS_DIR)
logs=$(flow_var LOG_DIR)
slow_lib=$(flow_var SLOW_LIB_FILES)
fast_lib=$(flow_var FAST_LIB_FILES)
for lib in "$slow_lib" "$fast_lib"; do
    [[ -f $lib ]] || fail "missing Liberty $lib"
done

# Run the flow from a clean folder
mkdir -p "$run"
rm -rf "$work"
start=$SECONDS
note "running ORFS into $work (log $run/flow.log)"
if ! orfs >"$run/flow.log" 2>&1; then
    tail -n 20 "$run/flow.log" >&2
    fail "the flow failed, see $run/flow.log"
fi
note "flow finished in $((SECONDS - start)) s"

# Read one metric from a flow JSON
# The route metrics repeat the antenna keys. The last entry is the final check, and json keeps it.
metric() {
    python3 - "$1" "$2" <<'EOF'
import json, sys
path, key = sys.argv[1], sys.argv[2]
with open(path) as handle:
    data = json.load(handle)
if key not in data:
    sys.exit(f"{key} not in {path}")
print(data[key])
EOF
}

lesser() {
    awk -v old="$1" -v new="$2" 'BEGIN { print (old == "" || new + 0 < old + 0) ? new : old }'
}

integer() {
    [[ $2 =~ ^[0-9]+$ ]] || fail "$1 does not parse: '$2'"
}

# Count routing DRC markers
drc_report=$reports/5_route_drc.rpt
route_metrics=$logs/5_2_route.json
[[ -f $drc_report ]] || fail "missing $drc_report"
[[ -f $route_metrics ]] || fail "missing $route_metrics"
grep -q "DRT-0198.*Complete detail routing" "$logs/5_2_route.log" \
    || fail "detailed routing did not complete in $logs/5_2_route.log"
drc_markers=$(grep -c "^violation type:" "$drc_report" || true)
drc_count=$(metric "$route_metrics" detailedroute__route__drc_errors) || fail "no DRC count"
integer "routing DRC count" "$drc_count"
[[ $drc_markers -eq $drc_count ]] \
    || fail "$drc_report holds $drc_markers markers against $drc_count in $route_metrics"
note "routing DRC: $drc_count"

# Count antenna nets
# The antenna report is empty when no net breaks the rule, so its count comes from the metrics.
antenna_report=$reports/drt_antennas.log
[[ -f $antenna_report ]] || fail "missing $antenna_report"
antenna_count=$(metric "$route_metrics" detailedroute__antenna__violating__nets) || fail "no antenna count"
integer "antenna count" "$antenna_count"
if [[ $antenna_count -eq 0 && -s $antenna_report ]] || [[ $antenna_count -gt 0 && ! -s $antenna_report ]]; then
    fail "$antenna_report does not agree with $antenna_count antenna nets"
fi
note "antenna nets: $antenna_count"

# Time each corner alone
declare -A liberty=([slow]=$slow_lib [fast]=$fast_lib)
setup_slack=""
hold_slack=""
for corner in slow fast; do
    log=$run/sta_$corner.log
    note "timing at $corner ($log)"
    WT_SEQ_LIBERTY=${liberty[$corner]} WT_SEQ_RESULTS=$results WT_SEQ_SDC=$sdc \
        openroad -no_init -no_splash -threads 1 -exit "$root/flow/corner_sta.tcl" >"$log" 2>&1 \
        || { tail -n 20 "$log" >&2; fail "timing at $corner failed"; }

    for side in max min; do
        value=$(awk -v side="$side" '$1 == "worst" && $2 == "slack" && $3 == side { print $4 }' "$log")
        [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "worst $side slack at $corner does not parse: '$value'"
        note "$corner $side slack: $value ns"
        if [[ $side == max ]]; then
            setup_slack=$(lesser "$setup_slack" "$value")
        else
            hold_slack=$(lesser "$hold_slack" "$value")
        fi
    done
done

# Report the block size
final_metrics=$logs/6_report.json
[[ -f $final_metrics ]] || fail "missing $final_metrics"
cells=$(metric "$final_metrics" finish__design__instance__count__stdcell) || fail "no cell count"
core_area=$(metric "$final_metrics" finish__design__core__area) || fail "no core area"
note "cells: $cells, core area: $core_area um2, wall time: $((SECONDS - start)) s"

# Print the figures
echo "violations = $((drc_count + antenna_count))"
echo "setup_slack_ns = $setup_slack"
echo "hold_slack_ns = $hold_slack"
source "$root/scripts/cpu.sh"
print_cpu
