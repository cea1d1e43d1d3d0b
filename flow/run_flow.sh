#!/usr/bin/env bash
# ==============================================================================
# run_flow.sh: wake sequencer through the stock sky130hd flow
# ==============================================================================

set -u

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point at the process kits}"

stage=${1:-all}
case $stage in
    all|synth) ;;
    *) echo "usage: run_flow.sh [synth]" >&2; exit 2 ;;
esac

# The flow writes its results, logs and reports under WORK_HOME, which is
# kept outside the repository and cleared so that make rebuilds every step.
if [ -n "${FLOW_WORK:-}" ]; then
    work=$FLOW_WORK
elif [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR/flow
else
    work=$(mktemp -d /tmp/wake_sequencer_flow.XXXXXX)
fi
mkdir -p "$work"
rm -rf "$work/objects" "$work/logs" "$work/results" "$work/reports"

# A parent make's flags (-j, --keep-going, --output-sync) reach here through
# signoff when the configurations run side by side, and the flow's makefile
# then lost its floorplan SDC. The flow runs its steps one after another.
orfs() {
    env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
        make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="${NUM_CORES:-2}" "$@"
}

die() {
    echo "run_flow: $*" >&2
    exit 1
}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

if [ "$stage" = synth ]; then
    orfs synth > "$work/flow.log" 2>&1 || die "synthesis failed, see $work/flow.log"
    exit 0
fi

orfs > "$work/flow.log" 2>&1 || die "flow failed, see $work/flow.log"

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# Slack is the worst of the slow and fast corners, read again from the final
# database with the extracted parasitics.

logs=$work/logs/sky130hd/wake_sequencer/base
results=$work/results/sky130hd/wake_sequencer/base

orfs run RUN_SCRIPT="$root/flow/report_slack.tcl" RUN_LOG_NAME_STEM=slack \
    > "$work/slack.log" 2>&1 || die "slack report failed, see $work/slack.log"

worst() {
    local values
    values=$(sed -n "s/^slack \(slow\|fast\) $1 \(-\{0,1\}[0-9][0-9.]*\)\$/\2/p" "$work/slack.log")
    [ "$(echo "$values" | grep -c .)" -eq 2 ] || die "no $1 slack for both corners in $work/slack.log"
    echo "$values" | sort -g | head -n 1
}

violations=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\.$/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$violations" ] || die "no violation count in $logs/5_2_route.log"
[ -s "$results/6_final.gds" ] || die "no final GDS in $results"

setup=$(worst setup) || exit 1
hold=$(worst hold) || exit 1

grep '^slack ' "$work/slack.log"
echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
