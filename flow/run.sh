#!/usr/bin/env bash
# Conversion logic through the stock OpenROAD flow, with its slack and route figures
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow

fail() {
    echo "flow: $*" >&2
    exit 1
}

: "${FLOW_HOME:?FLOW_HOME must point at the flow directory of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"
command -v openroad > /dev/null || fail "openroad is not on PATH"

# Fresh work area
# The tools' scratch and settings files go under build/flow too. Two threads
# keep the run within its share of the machine, and a fixed count keeps the
# routed result the same from run to run.
rm -rf "$work"
mkdir -p "$work/home" "$work/tmp" "$work/figures"
mkdir -m 700 "$work/runtime"
export HOME=$work/home TMPDIR=$work/tmp XDG_RUNTIME_DIR=$work/runtime
export NUM_CORES=2

orfs=(make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile"
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

settings=$("${orfs[@]}" -s print-RESULTS_DIR print-LOG_DIR print-SLOW_LIB_FILES print-FAST_LIB_FILES \
    2> "$work/settings.log") || fail "the flow's Makefile could not be read, see $work/settings.log"
setting() {
    sed -n "s/^$1: //p" <<< "$settings"
}
results=$(setting RESULTS_DIR)
logs=$(setting LOG_DIR)
slow_lib=$(setting SLOW_LIB_FILES)
fast_lib=$(setting FAST_LIB_FILES)
for file in "$slow_lib" "$fast_lib"; do
    [[ -f $file ]] || fail "no Liberty file '$file'"
done
[[ -n $results && -n $logs ]] || fail "the flow's Makefile gave no results or log folder"

# Synthesis to final report
# The GDS is not built, because no figure here needs it.
"${orfs[@]}" "$logs/6_report.log" > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    fail "the flow stopped, see $work/flow.log"
}
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
    [[ -s $file ]] || fail "the flow left no $file"
done

# Timing at both corners
FLOW_RESULTS=$results FLOW_REPORTS=$work/figures FLOW_SDC=$root/flow/lunro_logic.sdc \
FLOW_SLOW_LIB=$slow_lib FLOW_FAST_LIB=$fast_lib \
    openroad -no_init -exit "$root/flow/report.tcl" > "$work/report.log" 2>&1 || {
    tail -n 20 "$work/report.log" >&2
    fail "timing report failed, see $work/report.log"
}
grep -q '^\[ERROR' "$work/report.log" && fail "openroad reported an error, see $work/report.log"
[[ -s $work/figures/figures.txt ]] || fail "the timing report wrote no figures"

number='-?[0-9]+(\.[0-9]+)?'
setup=$(sed -nE "s/^setup_slack_ns = ($number)$/\1/p" "$work/figures/figures.txt")
hold=$(sed -nE "s/^hold_slack_ns = ($number)$/\1/p" "$work/figures/figures.txt")

# Violations left by the last pass of detailed routing
violations=$(python3 - "$logs/5_2_route.json" <<'EOF'
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
EOF
) || fail "no routing violation count in $logs/5_2_route.json"

[[ -n $setup && -n $hold && $violations =~ ^[0-9]+$ ]] || fail "a figure could not be read"
# CPU time of the tools, for the cost of CI
times > "$work/times.txt"
cpu=$(tail -n 1 "$work/times.txt" | awk '{ total = 0; for (i = 1; i <= 2; i++) { split($i, part, "m"); total += part[1] * 60 + part[2] } printf "%.0f", total }')
echo "# flow CPU seconds = $cpu"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
