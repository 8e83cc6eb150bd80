#!/usr/bin/env bash
# Wake sequencer through the stock OpenROAD flow

set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/openroad.sh OUTPUT_FOLDER" >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "$1")
: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
stage=sky130hd/wake_sequencer/base
results=$out/results/$stage

# Refuse an output folder inside the flow, the kit or the source tree
case "$out/" in
    "$FLOW_HOME"/*|"$PDK_ROOT"/*|/opt/*|"$root"/|"$root"/flow/*|"$root"/rtl/*|"$root"/cells/*|"$root"/benches/*)
        echo "openroad.sh: $out is not a place for flow products" >&2
        exit 2 ;;
esac

# Clear the products of an earlier run, so that the flow never reuses them
mkdir -p "$out"
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results" "$out/runtime" "$out/figures"
rm -f "$out/wake_sequencer.spice"
mkdir -p "$out/runtime" "$out/figures"

# Copy the KLayout deck with one thread, since it asks for four
deck=$out/runtime/sky130hd.lydrc
sed 's/^threads(4)$/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$deck"
if ! grep -qx 'threads(1)' "$deck"; then
    echo "openroad.sh: the KLayout deck no longer sets threads(4), check $deck" >&2
    exit 1
fi

# Run every stage and the DRC on two cores, with the products in the output folder
# Clear an outer make's job flags, since the stock flow's stages fail when make runs them in parallel.
orfs() {
    (cd "$out" && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/wake_sequencer.mk" \
        WORK_HOME="$out" \
        NUM_CORES=2 \
        KLAYOUT_DRC_FILE="$deck" \
        "$@")
}
echo "openroad.sh: stock flow of wake_sequencer into $out"
orfs > "$out/flow.log" 2>&1 || { tail -n 40 "$out/flow.log"; echo "openroad.sh: the flow failed, see $out/flow.log" >&2; exit 1; }
awk '/^Log +Elapsed/ { table = "" } { table = table $0 "\n" } /^Total/ { last = table } END { printf "%s", last }' "$out/flow.log"
echo "openroad.sh: KLayout DRC of the final GDS"
orfs drc > "$out/drc.log" 2>&1 || { tail -n 40 "$out/drc.log"; echo "openroad.sh: the DRC failed, see $out/drc.log" >&2; exit 1; }

# Read the final design at each corner alone, with the committed constraints
declare -A corner_lib=([slow]=ss_n40C_1v60 [fast]=ff_100C_1v95)
for corner in slow fast; do
    echo "openroad.sh: timing and rules at the $corner corner (${corner_lib[$corner]})"
    RESULTS_DIR=$results \
    REPORT_CORNER=$corner \
    REPORT_LIB=$kit/lib/sky130_fd_sc_hd__${corner_lib[$corner]}.lib \
    REPORT_SDC=$root/flow/wake_sequencer.sdc \
    REPORT_FILE=$out/figures/$corner.rpt \
        openroad -no_init -no_splash -threads 2 -exit "$root/flow/wake_sequencer_report.tcl" \
        > "$out/figures/$corner.log" 2>&1 \
        || { tail -n 20 "$out/figures/$corner.log"; echo "openroad.sh: the $corner report failed" >&2; exit 1; }
done

# Write the routed netlist for the macro
python3 "$root/flow/wake_sequencer_spice.py" "$results/6_final_supplies.v" "$kit/spice/sky130_fd_sc_hd.spice" \
    "$out/wake_sequencer.spice" --spef "$results/6_final.spef" --blackbox "$kit/verilog/sky130_fd_sc_hd__blackbox.v"

# Print the figures
python3 "$root/flow/wake_sequencer_figures.py" "$out" "$out/figures"
