#!/usr/bin/env bash
# ==============================================================================
# run_sequencer.sh: wake sequencer benches in Icarus
# ==============================================================================

set -u

root=$(cd "$(dirname "$0")/.." && pwd)
rtl=$root/rtl/wake_sequencer.sv
tb=$root/tb
model=$root/model/droop_canceller_model.sv
cells=${PDK_ROOT:?PDK_ROOT must point at the process kits}/sky130A/libs.ref/sky130_fd_sc_hd/verilog

if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR
    mkdir -p "$work"
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

die() {
    echo "run_sequencer: $*" >&2
    exit 1
}

# Prints the value of the last "NAME = N" line of a log, or fails.
figure() {
    local value
    value=$(sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2" | tail -n 1)
    [ -n "$value" ] || die "no '$1' line in $2"
    echo "$value"
}

simulate() {
    local name=$1
    shift
    iverilog -g2012 -o "$work/$name.vvp" "$@" > "$work/$name.build.log" 2>&1 ||
        die "iverilog failed for $name, see $work/$name.build.log"
    vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1 ||
        die "vvp failed for $name, see $work/$name.log"
}

for file in "$rtl" "$model" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"; do
    [ -f "$file" ] || die "missing $file"
done

# ------------------------------------------------------------------------------
# Kit-cell netlist
# ------------------------------------------------------------------------------
# The reset test also runs on the netlist that the stock flow synthesises,
# because RTL case defaults clear unknown state that the cells keep. Flop
# outputs get a 0.2 ns unit delay so that they never change on a sample.

FLOW_WORK=$work/flow "$root/flow/run_flow.sh" synth > "$work/synth.log" 2>&1 ||
    die "flow synthesis failed, see $work/synth.log"
netlist=$work/flow/results/sky130hd/wake_sequencer/base/1_2_yosys.v
[ -s "$netlist" ] || die "no synthesised netlist at $netlist"
grep -q 'sky130_fd_sc_hd__df' "$netlist" || die "no kit flops in $netlist"

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

simulate function      "$rtl" "$model" "$tb/wake_sequencer_tb.sv"
simulate reset_rtl     "$rtl" "$tb/wake_sequencer_reset_tb.sv"
simulate reset_netlist -DFUNCTIONAL -DUNIT_DELAY=#0.2 \
    "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$netlist" "$tb/wake_sequencer_reset_tb.sv"

failures=$(figure failures "$work/function.log")                   || exit 1
unknown_rtl=$(figure unknown_outputs "$work/reset_rtl.log")         || exit 1
unknown_netlist=$(figure unknown_outputs "$work/reset_netlist.log") || exit 1

echo "failures = $failures"
echo "unknown_outputs = $((unknown_rtl + unknown_netlist))"
