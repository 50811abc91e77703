#!/usr/bin/env bash
# tune_ctrl through the stock ORFS flow for ihp-sg13g2, then its figures
set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$project/build/flow}
variant=${FLOW_VARIANT:-base}
jobs=${FLOW_JOBS:-2}

fail() { echo "flow: $*" >&2; exit 1; }

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold ORFS"
for tool in yosys openroad klayout; do
    command -v $tool >/dev/null || fail "$tool is not on PATH"
done

# every file the flow writes stays under $work
mkdir -p "$work"
flow_make() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$project/flow/config.mk" PROJECT_DIR="$project" \
        WORK_HOME="$work" FLOW_VARIANT="$variant" NUM_CORES="$jobs" "$@"
}

start=$(date +%s)
flow_make clean_all >/dev/null 2>&1 || true
flow_make finish > "$work/flow.log" 2>&1 || fail "ORFS stopped, see $work/flow.log"
flow_make drc >> "$work/flow.log" 2>&1 || fail "KLayout DRC stopped, see $work/flow.log"

results=$work/results/ihp-sg13g2/tune_ctrl/$variant
reports=$work/reports/ihp-sg13g2/tune_ctrl/$variant
export RESULTS_DIR=$results PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2 SDC=$project/flow/constraint.sdc
libs=$FLOW_HOME/platforms/ihp-sg13g2/lib
for corner in slow fast; do
    case $corner in
        slow) lib=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    CORNER=$corner LIB=$lib openroad -no_init -exit "$project/flow/slack.tcl" > "$reports/slack_$corner.rpt" 2>&1 \
        || fail "slack report at $corner failed, see $reports/slack_$corner.rpt"
done

python3 "$project/flow/figures.py" --reports "$reports" || exit 1
echo "run_s = $(( $(date +%s) - start ))"
